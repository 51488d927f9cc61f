"""Rows of ringed device groups with routing channels between them."""

import math
from dataclasses import dataclass, field, replace

import klayout.db as db

from motcap import draw, tech
from motcap.primitives.base import Drawn, Terminal
from motcap.primitives.guard_ring import guard_ring

CHANNEL_MARGIN = 0.45
SLOT_MARGIN = 0.2      # slot centre to the end of the strip it lands on
TRACK_END = 0.2
ITEM_GAP = 1.0
COLUMN_SEARCH = 40     # slots beyond the outermost stub that a column may move to
SUPPLY_STUB_PITCH = 4  # slots between the stubs of one supply bus
LANDING_LENGTH = 0.72  # a lone met3 pad of stub width meets m3.6 (0.24 um2)
SPACED_SLOTS = 2       # free slots either side of a spaced net's column


class RouteError(RuntimeError):
    """The router found no room."""


@dataclass
class Placement:
    drawn: Drawn
    dx: float
    dy: float
    left: float    # the x range that the item owns, for its terminals to reach into
    right: float


@dataclass
class Row:
    name: str
    ring: str          # ptap, ntap, or None for a row with no devices in the substrate
    body: str
    items: list = field(default_factory=list)   # Placement
    crossable: bool = True                      # False: no column may pass over the row (met3 inside)


@dataclass
class Stub:
    net: str
    row: int           # the channel whose track it reaches
    slot: int
    terminal: Terminal
    home: int = None   # the row of its terminal, when that is not row


def owned_width(item):
    """Room for one stub a terminal beside the item."""
    return max(item.bbox().width(), len(item.terminals) * tech.SLOT_PITCH + 2 * SLOT_MARGIN)


def side_by_side(*drawn, gap=ITEM_GAP, dy=0.0):
    """Items placed left to right, each centred in the width it owns, bottoms aligned."""
    items, x = [], 0.0
    for item in drawn:
        box, width = item.bbox(), owned_width(item)
        dx = tech.snap(x + (width - box.width()) / 2 - box.left)
        items.append(Placement(item, dx, tech.snap(dy - box.bottom), tech.snap(x), tech.snap(x + width)))
        x += width + gap
    return items


def mirrored(layout, drawn, name):
    """drawn in mirror image about x = 0, in a cell of its own."""
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans(db.DTrans.M90)))
    flip = lambda box: db.DBox(-box.right, box.bottom, -box.left, box.top)
    terminals = [replace(terminal, drawn=flip(terminal.drawn), reach=flip(terminal.reach)) for terminal in drawn.terminals]
    return Drawn(cell, terminals, [device.mirrored() for device in drawn.devices], nwell=drawn.nwell)


def renamed(rows, net, device):
    """Rows of a block placed inside another: every net through net(name), every device through device(name).

    The cells are shared, because no primitive draws a net name.
    """
    result = []
    for row in rows:
        items = []
        for place in row.items:
            drawn = place.drawn
            terminals = [replace(terminal, net=net(terminal.net)) for terminal in drawn.terminals]
            devices = [replace(item, name=device(item.name), drain=net(item.drain), gate=net(item.gate),
                               source=net(item.source), body=net(item.body)) for item in drawn.devices]
            items.append(replace(place, drawn=Drawn(drawn.cell, terminals, devices, nwell=drawn.nwell)))
        result.append(Row(row.name, row.ring, net(row.body), items, row.crossable))
    return result


def slot_x(slot):
    return round(slot * tech.SLOT_PITCH, 6)


def slot_range(left, right):
    """First and last slot whose x lies in left..right, um. Floor division alone put a slot that sits
    exactly on an end out of range when the end carried a rounding error."""
    return math.ceil(left / tech.SLOT_PITCH - 1e-6), math.floor(right / tech.SLOT_PITCH + 1e-6)


def _build_row(layout, prefix, row):
    cell = layout.create_cell(f"{prefix}_{row.name}")
    content = db.DBox()
    for place in row.items:
        box = place.drawn.bbox().moved(db.DVector(place.dx, place.dy))
        content += db.DBox(place.left, box.bottom, place.right, box.top)
    shift = tech.snap(-content.center().x)
    terminals, devices = [], []
    for place in row.items:
        item, dx, dy = place.drawn, place.dx, place.dy
        cell.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(db.DVector(dx + shift, dy))))
        for terminal in item.terminals:
            moved = terminal.moved(dx + shift, dy)
            # A capacitor's bus keeps the reach its primitive gave, beside the units.
            if terminal.layer not in (tech.MET1, tech.MET3, tech.MET4):
                moved.reach = db.DBox(place.left + shift, moved.reach.bottom, place.right + shift, moved.reach.top)
            terminals.append(moved)
        devices += [device.moved(dx + shift, dy) for device in item.devices]
    content = content.moved(db.DVector(shift, 0))
    if row.ring is None:
        return Drawn(cell, terminals, devices)
    inner = content.enlarged(tech.RING_CLEARANCE, tech.RING_CLEARANCE)
    inner = db.DBox(tech.snap(inner.left - tech.GRID), tech.snap(inner.bottom - tech.GRID),
                    tech.snap(inner.right + tech.GRID), tech.snap(inner.top + tech.GRID))
    ring = guard_ring(layout, f"{prefix}_{row.name}_ring", inner, row.ring, row.body)
    cell.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    terminals += ring.terminals
    return Drawn(cell, terminals, devices, nwell=ring.nwell)


class Slots:
    """Which vertical levels each slot already carries."""

    def __init__(self):
        self.used = {}

    def free(self, slot, levels):
        return not (self.used.get(slot, set()) & levels)

    def take(self, slot, levels):
        self.used.setdefault(slot, set()).update(levels)

    def nearest(self, centre, low, high, levels, mirrored=None, clear=0):
        """The free slot in low..high nearest to centre (an x in um), with clear free slots either side.
        mirrored: (low, high) that the slot's mirror image about x = 0 must also lie in and be free,
        for a partner on the other side."""
        order = sorted(range(low, high + 1), key=lambda slot: (abs(slot_x(slot) - centre), abs(slot)))
        free = lambda slot: all(self.free(near, levels) for near in range(slot - clear, slot + clear + 1))
        for slot in order:
            if not free(slot):
                continue
            if mirrored is None:
                return slot
            if abs(slot) > clear and mirrored[0] <= -slot <= mirrored[1] and free(-slot):
                return slot
        return None


def via3(cell, x, y, pads):
    """A via3 with pads on the given layers; a pad on met3 alone is long enough for the met3 area rule."""
    draw.centred(cell, tech.VIA3, x, y, tech.VIA3_SIZE, tech.VIA3_SIZE)
    if tech.MET3 in pads:
        draw.centred(cell, tech.MET3, x, y, tech.STUB_WIDTH, LANDING_LENGTH)
    if tech.MET4 in pads:
        draw.centred(cell, tech.MET4, x, y, tech.STUB_WIDTH, tech.STUB_WIDTH)


def partner_of(terminal, terminals, mirror):
    """The terminal that is terminal's mirror image about x = 0 on the partner net, or None."""
    if mirror is None:
        return None
    net = mirror.get(terminal.net, terminal.net)
    centre = terminal.drawn.center()
    for other in terminals:
        if (other is not terminal and other.net == net and other.layer == terminal.layer and other.down == terminal.down
                and abs(other.drawn.center().x + centre.x) < 1e-3 and abs(other.drawn.center().y - centre.y) < 1e-3
                and abs(other.drawn.width() - terminal.drawn.width()) < 1e-3):
            return other
    return None


def assemble(layout, name, rows, ports, inner=(), mirror=None, spaced=()):
    """Place rows bottom to top, ring each, and route every net. Returns the top cell's Drawn.

    Ports get a label and a pin shape; inner nets that benches probe get a label alone.

    Every terminal rises on a met3 stub to a met2 track in the channel above its row. A net that
    has terminals in more than one row joins its tracks through a met3 column. Stubs and columns
    share one grid of vertical slots, and no two of them overlap in a slot.

    mirror maps each net of one half to its partner in the other. A terminal whose mirror image
    about x = 0 lies on the partner net then gets the mirror image of its stub, and partner nets get
    mirrored columns and the same track in every channel, so the halves are wired alike.

    Nets in spaced keep the slots beside their columns and the tracks beside their own free, which
    takes most of their coupling to other nets off them.
    """
    top = layout.create_cell(name)
    built = [_build_row(layout, name, row) for row in rows]
    supplies = {row.body for row in rows}
    slots = Slots()
    partner_net = (lambda net: mirror.get(net, net)) if mirror is not None else (lambda net: None)

    # STUBS
    stubs = []
    for index, row in enumerate(built):
        levels = {2 * index, 2 * index + 1}
        order = sorted(row.terminals, key=lambda terminal: (terminal.reach.width(), terminal.reach.center().x))
        placed = set()
        for terminal in order:
            if id(terminal) in placed:
                continue
            low, high = slot_range(terminal.reach.left + SLOT_MARGIN, terminal.reach.right - SLOT_MARGIN)
            # A stub that drops runs below its row's content, so only the channel below is taken.
            channel, needs = (index - 1, {2 * index - 1}) if terminal.down else (index, levels)
            if channel < 0:
                raise RouteError(f"{name}: {terminal.net} in row {rows[index].name} has no channel below")
            partner = partner_of(terminal, row.terminals, mirror)
            slot = None
            if partner is not None:
                mirrored = slot_range(partner.reach.left + SLOT_MARGIN, partner.reach.right - SLOT_MARGIN)
                slot = slots.nearest(terminal.drawn.center().x, low, high, needs, mirrored)
            if slot is not None:
                slots.take(-slot, needs)
                stubs.append(Stub(partner.net, channel, -slot, partner, index))
                placed.add(id(partner))
            else:
                slot = slots.nearest(terminal.drawn.center().x, low, high, needs)
            if slot is None:
                raise RouteError(f"{name}: no free slot for {terminal.net} in row {rows[index].name}")
            slots.take(slot, needs)
            stubs.append(Stub(terminal.net, channel, slot, terminal, index))

        # A supply bus also rises at spaced free slots along its length, because one via stack
        # and track left the sinks 6.5 mV above their reference at 240 uA. With a mirror the slots
        # are taken in mirrored pairs, nearest the middle first.
        for stub in [stub for stub in stubs if stub.home == index and stub.net in supplies]:
            if stub.terminal.layer != tech.MET2:
                continue
            drawn = stub.terminal.drawn
            taken = [stub.slot]
            low, high = slot_range(drawn.left + SLOT_MARGIN, drawn.right - SLOT_MARGIN)
            apart = lambda slot: min(abs(slot - other) for other in taken) >= SUPPLY_STUB_PITCH
            if mirror is not None and low == -high:
                for slot in range(0, high + 1):
                    pair = {slot, -slot}
                    if all(apart(one) and slots.free(one, levels) for one in pair) and (slot == 0 or 2 * slot >= SUPPLY_STUB_PITCH):
                        for one in sorted(pair):
                            slots.take(one, levels)
                            taken.append(one)
                            stubs.append(Stub(stub.net, index, one, stub.terminal, index))
                continue
            for slot in range(low, high + 1):
                if apart(slot) and slots.free(slot, levels):
                    slots.take(slot, levels)
                    taken.append(slot)
                    stubs.append(Stub(stub.net, index, slot, stub.terminal, index))

    # A capacitor array's plates are met3, so columns keep out of its row's width.
    for index, row in enumerate(rows):
        if not row.crossable:
            box = built[index].bbox()
            for stub in stubs:
                if stub.home == index:
                    box += db.DPoint(slot_x(stub.slot), box.center().y)   # buses run out to their stubs
            low = int((box.left - tech.MET3_SPACE - tech.STUB_WIDTH) // tech.SLOT_PITCH)
            high = int(-(-(box.right + tech.MET3_SPACE + tech.STUB_WIDTH) // tech.SLOT_PITCH))
            for slot in range(low, high + 1):
                slots.take(slot, {2 * index})

    # COLUMNS
    rows_of = {}
    for stub in stubs:
        rows_of.setdefault(stub.net, set()).add(stub.row)
    columns = []   # (net, slot, low row, high row)
    widest = max(max(abs(row.bbox().left), abs(row.bbox().right)) for row in built)   # dense rows leave room only outside
    done = set()
    for net in sorted(rows_of, key=lambda net: -(max(rows_of[net]) - min(rows_of[net]))):
        low, high = min(rows_of[net]), max(rows_of[net])
        if low == high or net in done:
            continue
        levels = set(range(2 * low + 1, 2 * high + 2))
        xs = [slot_x(stub.slot) for stub in stubs if stub.net == net]
        span = int(max(max(abs(x) for x in xs), widest) / tech.SLOT_PITCH) + COLUMN_SEARCH
        # Supplies get a column at each end of their stubs as well as in the middle.
        centres = [min(xs), sum(xs) / len(xs), max(xs)] if net in supplies else [sum(xs) / len(xs)]
        # A partner net takes the mirror image of this net's column, about the middle of the two.
        partner = partner_net(net)
        paired = partner not in (None, net) and partner in rows_of and rows_of[partner] == rows_of[net]
        if paired:
            others = [slot_x(stub.slot) for stub in stubs if stub.net == partner]
            centres = [(sum(xs) / len(xs) - sum(others) / len(others)) / 2]
        for centre in centres:
            slot = slots.nearest(centre, -span, span, levels, (-span, span) if paired else None,
                                 clear=SPACED_SLOTS if net in spaced else 0)
            if slot is None:
                raise RouteError(f"{name}: no free slot for the column of {net}")
            chosen = [slot, -slot] if paired else [slot]
            for one in chosen:
                for near in (range(one - SPACED_SLOTS, one + SPACED_SLOTS + 1) if net in spaced else [one]):
                    slots.take(near, levels)
            columns.append((net, slot, low, high))
            if paired:
                columns.append((partner, -slot, low, high))
        if paired:
            done.add(partner)

    # TRACKS
    tracks = []   # per channel: {net: (track index, low slot, high slot)}
    for index in range(len(built)):
        spans = {}
        for stub in stubs:
            if stub.row == index:
                spans.setdefault(stub.net, []).append(stub.slot)
        for net, slot, low, high in columns:
            if net in spans:
                spans[net].append(slot)
        placed, taken = {}, []   # taken: per track, the slot ranges it carries
        fits = lambda number, first, last: number >= len(taken) or all(last < low or high < first for low, high in taken[number])
        for net in sorted(spans, key=lambda net: (min(spans[net]), net)):
            if net in placed:
                continue
            first, last = min(spans[net]), max(spans[net])
            # A partner net gets the same track where the two spans do not overlap.
            partner = partner_net(net)
            wanted = [(net, first, last)]
            if partner not in (None, net) and partner in spans and partner not in placed:
                low, high = min(spans[partner]), max(spans[partner])
                if high < first or last < low:
                    wanted.append((partner, low, high))
            around = (-1, 0, 1) if net in spaced else (0,)
            track = next(number for number in range(len(taken) + 2)
                         if all(fits(number + step, low - abs(step), high + abs(step))
                                for _, low, high in wanted for step in around if number + step >= 0))
            while track + 1 >= len(taken):
                taken.append([])
            for one, low, high in wanted:
                for step in around:
                    if track + step >= 0:
                        taken[track + step].append((low - abs(step), high + abs(step)))
                placed[one] = (track, low, high)
        tracks.append(placed)

    # VERTICAL PLACEMENT
    row_y, track_y, y = [], [], 0.0
    for index, row in enumerate(built):
        box = row.bbox()
        row_y.append(tech.snap(y - box.bottom))
        y += box.height()
        count = max([track for track, _, _ in tracks[index].values()], default=0) + 1
        base = y + CHANNEL_MARGIN
        track_y.append([tech.snap(base + number * tech.TRACK_PITCH) for number in range(count)])
        y = base + (count - 1) * tech.TRACK_PITCH + CHANNEL_MARGIN
        y = tech.snap(y)

    # ROWS AND WELLS
    devices = []
    for index, row in enumerate(built):
        top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(db.DVector(0, row_y[index]))))
        devices += [device.moved(0, row_y[index]) for device in row.devices]
    for index in range(len(built) - 1):
        below, above = built[index], built[index + 1]
        if below.nwell and above.nwell:
            low_box = below.bbox().moved(db.DVector(0, row_y[index]))
            high_box = above.bbox().moved(db.DVector(0, row_y[index + 1]))
            left, right = max(low_box.left, high_box.left), min(low_box.right, high_box.right)
            draw.box(top, tech.NWELL, left, low_box.top - 1.0, right, high_box.bottom + 1.0)

    # STUBS, EXTENSIONS AND VIAS
    half = tech.STUB_WIDTH / 2
    for stub in stubs:
        terminal = stub.terminal.moved(0, row_y[stub.home])
        x = slot_x(stub.slot)
        y0 = terminal.drawn.center().y
        track, _, _ = tracks[stub.row][stub.net]
        y1 = track_y[stub.row][track]
        reach = {tech.MET2: tech.VIA2_SIZE / 2 + tech.MET2_VIA2_END, tech.LI1: 0.125, tech.MET1: 0,
                 tech.MET3: tech.VIA3_SIZE / 2 + tech.MET3_VIA3_END, tech.MET4: tech.VIA3_SIZE / 2 + 0.1}[terminal.layer]
        if reach and (x - reach < terminal.drawn.left or x + reach > terminal.drawn.right):
            draw.box(top, terminal.layer, min(terminal.drawn.left, x - reach), terminal.drawn.bottom,
                     max(terminal.drawn.right, x + reach), terminal.drawn.top)
        # A bus carries its via3 inside its own width, so no pad on the bus's layer crowds the next bus.
        if terminal.down and terminal.layer in (tech.MET3, tech.MET4):
            # A met3 stub would cross the met3 buses below this one, so a bus that drops does so on met4.
            if terminal.layer == tech.MET3:
                via3(top, x, y0, [tech.MET4])
            draw.box(top, tech.MET4, x - half, y0 + half, x + half, y1 - half)
            via3(top, x, y1, [tech.MET3, tech.MET4])
        elif terminal.layer == tech.MET4:
            via3(top, x, y0, [tech.MET3])
        else:
            draw.via_stack(top, x, y0, terminal.layer, tech.MET3)
        if not (terminal.down and terminal.layer in (tech.MET3, tech.MET4)):
            draw.box(top, tech.MET3, x - half, y0 - half, x + half, y1 + half)
        draw.centred(top, tech.VIA2, x, y1, tech.VIA2_SIZE, tech.VIA2_SIZE)
    for net, slot, low, high in columns:
        x = slot_x(slot)
        y0 = track_y[low][tracks[low][net][0]]
        y1 = track_y[high][tracks[high][net][0]]
        draw.box(top, tech.MET3, x - half, y0 - half, x + half, y1 + half)
        for channel in range(low, high + 1):
            if net in tracks[channel]:
                draw.centred(top, tech.VIA2, x, track_y[channel][tracks[channel][net][0]], tech.VIA2_SIZE, tech.VIA2_SIZE)

    # TRACKS AND LABELS
    labelled = set()
    for channel, placed in enumerate(tracks):
        for net, (track, first, last) in sorted(placed.items()):
            y = track_y[channel][track]
            draw.box(top, tech.MET2, slot_x(first) - TRACK_END, y - tech.TRACK_WIDTH / 2,
                     slot_x(last) + TRACK_END, y + tech.TRACK_WIDTH / 2)
            if net in ports and net not in labelled:
                draw.label(top, tech.MET2, net, slot_x(first), y)
                labelled.add(net)
            elif net in inner and net not in labelled:
                draw.label(top, tech.MET2, net, slot_x(first), y, pin=False)
                labelled.add(net)
    missing = [net for net in [*ports, *inner] if net not in labelled]
    if missing:
        raise RouteError(f"{name}: ports or inner nets with no terminal: {', '.join(missing)}")
    return Drawn(top, [], devices)
