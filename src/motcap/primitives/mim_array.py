import math
from dataclasses import dataclass, replace

import klayout.db as db

from motcap import draw, tech
from motcap.primitives.base import Capacitor, Drawn, Terminal
from motcap.primitives.mosfet import SizeError

ENCLOSURE = tech.MET3_CAPM_ENCLOSURE
KEEP = tech.CAPM_MET3_SPACE            # capm to any met3 that is not its own plate
TRACK = round(max(tech.VIA3_SIZE + 2 * tech.MET4_VIA3_ENCLOSURE, tech.VIA2_SIZE + 2 * tech.MET3_VIA2_ENCLOSURE,
                  tech.MET3_WIDTH, tech.MET4_WIDTH), 3)
SPACE = max(tech.MET3_SPACE, tech.MET4_SPACE)
JUMPER3 = round(tech.VIA3_SIZE + 2 * tech.MET3_VIA3_ENCLOSURE, 3)
JUMPER3_END = round(tech.VIA3_SIZE / 2 + tech.MET3_VIA3_END, 3)
JUMPER2 = round(tech.VIA2_SIZE + 2 * tech.MET2_VIA2_ENCLOSURE, 3)
JUMPER2_END = round(tech.VIA2_SIZE / 2 + tech.MET2_VIA2_END, 3)
PAD4 = round(tech.VIA3_SIZE / 2 + tech.MET4_VIA3_ENCLOSURE, 3)
LAND = round(TRACK / 2 + SPACE + PAD4, 3)   # first bus to the via that ends a track
COVER_INSET = round(tech.CAPM_VIA3_ENCLOSURE - tech.MET4_VIA3_ENCLOSURE, 3)
DROP_PAD = 1.2        # met4 pad under a drop; the router may grow it toward the next drop
DROP_PITCH = round(DROP_PAD + tech.MET4_SPACE, 3)


@dataclass(frozen=True)
class CapacitorGroup:
    name: str
    top: str
    bottom: str
    count: int


def _ceil(value, step=2 * tech.GRID):
    return round(math.ceil(value / step - 1e-6) * step, 6)


def _row_pitch(l):
    return _ceil(l + max(tech.CAPM_SPACE, 2 * ENCLOSURE + tech.CAPM_PLATE_SPACE))


class Channel:
    """x offsets, from the right edge of a column's capm, of what the channel to its right holds.

    The top-plate zone comes first: a met4 stub from the unit lands on a met3 jumper that runs under
    the met4 top tracks. The bottom-plate zone follows: a met2 riser from the plate's tab runs under
    the met3 bottom tracks. Jumpers and risers cross their whole zone, whichever track they end on.
    """

    def __init__(self, tracks, pitch):
        self.land = round(KEEP + JUMPER3_END, 3)
        self.stub_end = round(self.land + PAD4, 3)
        first = self.stub_end + tech.MET4_SPACE + TRACK / 2
        self.top = [round(first + index * pitch, 3) for index in range(tracks)]
        self.jumper = (round(self.land - JUMPER3_END, 3), round(self.top[-1] + JUMPER3_END, 3))
        first = self.jumper[1] + tech.MET3_SPACE + TRACK / 2
        self.bottom = [round(first + index * pitch, 3) for index in range(tracks)]
        self.tab_via = round(tech.VIA2_CAPM_SPACE + tech.VIA2_SIZE / 2, 3)
        self.tab_end = round(self.tab_via + tech.VIA2_SIZE / 2 + tech.MET3_VIA2_ENCLOSURE, 3)
        self.riser = (round(self.tab_via - JUMPER2_END, 3), round(self.bottom[-1] + JUMPER2_END, 3))
        self.end = round(self.bottom[-1] + TRACK / 2, 3)
        self.width = _ceil(self.end + KEEP)


def check_inputs(name, w, l, groups, dummy):
    """The groups as CapacitorGroup, or a SizeError that names the bad value."""
    for key, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise SizeError(f"{name}: {key} = {value!r} is not a positive size")
        if not tech.on_grid(value):
            raise SizeError(f"{name}: {key} = {value!r} is off the {tech.GRID} um grid")
        if value < tech.CAPM_WIDTH - 1e-9:
            raise SizeError(f"{name}: {key} = {value!r} is under the {tech.CAPM_WIDTH} um that capm.1 allows")
    if not isinstance(groups, (list, tuple)) or not groups:
        raise SizeError(f"{name}: no capacitor groups")

    checked = []
    for index, group in enumerate(groups):
        if not isinstance(group, CapacitorGroup):
            if not isinstance(group, (list, tuple)) or len(group) != 4:
                raise SizeError(f"{name}: group {index} = {group!r} is not (name, top, bottom, count)")
            group = CapacitorGroup(*group)
        for key in ("name", "top", "bottom"):
            value = getattr(group, key)
            if not isinstance(value, str) or not value.strip() or value != value.strip():
                raise SizeError(f"{name}: group {index} {key} = {value!r} is not a name")
        count = group.count
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SizeError(f"{name}: group {group.name!r} count = {count!r} is not a positive whole number")
        if group.top == group.bottom:
            raise SizeError(f"{name}: group {group.name!r} has both plates on {group.top!r}")
        if any(other.name == group.name for other in checked):
            raise SizeError(f"{name}: group name {group.name!r} appears twice")
        checked.append(group)

    if (not isinstance(dummy, (list, tuple)) or len(dummy) != 2
            or not all(isinstance(net, str) and net.strip() for net in dummy)):
        raise SizeError(f"{name}: dummy = {dummy!r} is not a pair of nets (top, bottom)")
    if dummy[0] == dummy[1]:
        raise SizeError(f"{name}: dummy plates are both on {dummy[0]!r}; LVS drops shorted dummies, give two nets")
    plates = {net for group in checked for net in (group.top, group.bottom)}
    for net in dummy:
        if net in plates:
            raise SizeError(f"{name}: dummy net {net!r} is also a plate of a capacitor group")
    tops = {group.top for group in checked}
    for group in checked:
        if group.bottom in tops:
            raise SizeError(f"{name}: net {group.bottom!r} is a top plate and a bottom plate; join them outside the array")
    return checked


def _check_space(name, space):
    if (not isinstance(space, (int, float)) or isinstance(space, bool) or not tech.on_grid(space)
            or space < SPACE - 1e-9):
        raise SizeError(f"{name}: space = {space!r} is not a size on the {tech.GRID} um grid of at least {SPACE} um")


def _fits(counts, rows, cols):
    cells = rows * cols
    odd = sum(count % 2 for count in counts)
    extras = max(odd - cells % 2, 0)
    return sum(count // 2 for count in counts) + (extras + 1) // 2 <= cells // 2


def place(counts, rows, cols, column_pitch, row_pitch):
    """Group index (or None) of each core cell (row, column), point-symmetric about the core's centre.

    Even counts take pairs of cells mirrored through the centre, so their centroid is the centre.
    An odd count leaves one unit over: the first such group takes the centre cell when there is one,
    and the others share mirrored pairs two by two, nearest the centre first.
    """
    mirror = lambda cell: (rows - 1 - cell[0], cols - 1 - cell[1])
    distance = lambda cell: math.hypot((cell[1] - (cols - 1) / 2) * column_pitch, (cell[0] - (rows - 1) / 2) * row_pitch)
    cells = [(row, column) for row in range(rows) for column in range(cols)]
    pairs = sorted((cell for cell in cells if cell < mirror(cell)), key=lambda cell: (distance(cell), cell))
    pairs = [(cell, mirror(cell)) for cell in pairs]
    centre = [cell for cell in cells if cell == mirror(cell)]
    assigned = {cell: None for cell in cells}

    odd = [index for index, count in enumerate(counts) if count % 2]
    if centre and odd:
        assigned[centre[0]] = odd.pop(0)
    for first in range(0, len(odd), 2):
        cell_a, cell_b = pairs.pop(0)
        assigned[cell_a] = odd[first]
        if first + 1 < len(odd):
            assigned[cell_b] = odd[first + 1]

    left = [count // 2 for count in counts]
    while any(left):
        for index in range(len(counts)):
            if left[index]:
                cell_a, cell_b = pairs.pop(0)
                assigned[cell_a] = assigned[cell_b] = index
                left[index] -= 1
    return assigned


def _shape(w, l, counts, buses, pitch, rows=None):
    """(rows, columns) of the core that gives the least bounding box."""
    total = sum(counts)
    row_pitch = _row_pitch(l)
    zones = 2 * (KEEP + buses * pitch)
    best = None
    for count in ([rows] if rows else range(1, total + 1)):
        cols = max(1, -(-total // count))
        while not _fits(counts, count, cols):
            cols += 1
        column_pitch = _ceil(w + Channel(count + 1, pitch).width)
        width, height = (cols + 2) * column_pitch, (count + 2) * row_pitch + zones
        score = (round(width * height, 3), abs(width - height), count)
        if best is None or score < best[0]:
            best = (score, count, cols)
    return best[1], best[2]


def mim_array(layout, name, w, l, groups, dummy, rows=None, space=SPACE, buses="split", drops=None):
    """Common-centroid cap_mim_m3_1 units of equal size in a full ring of dummy units.

    groups: (name, top, bottom, count) or CapacitorGroup. dummy: (top net, bottom net) of every
    dummy. Each unit has a track of its own in the channel to its right, met4 for the top plate and
    met3 for the bottom plate, running the whole height of the array to a bus of its net: met4
    above the array for top plates, met3 below it for bottom plates. rows fixes the core's row count,
    and space sets the gap between neighbouring tracks and buses, which couple groups to each other.
    buses="below" puts the met4 buses below the array as well, between it and the met3 buses, and
    each track then runs only from its unit down, so every plate leaves the array on one side. Each
    bus then drops, under a column of units where no track runs, to a met4 pad below all buses; drops
    lists the nets left to right (default: top nets, then bottom nets), and the pads are the terminals.
    """
    groups = check_inputs(name, w, l, groups, dummy)
    if rows is not None and (not isinstance(rows, int) or isinstance(rows, bool) or rows < 1):
        raise SizeError(f"{name}: rows = {rows!r} is not a positive whole number")
    if buses not in ("split", "below"):
        raise SizeError(f"{name}: buses = {buses!r} is not 'split' or 'below'")
    if drops is not None and buses != "below":
        raise SizeError(f"{name}: drops are drawn only with buses = 'below'")
    _check_space(name, space)
    pitch = round(TRACK + space, 3)
    counts = [group.count for group in groups]
    top_nets = list(dict.fromkeys([group.top for group in groups] + [dummy[0]]))
    bottom_nets = list(dict.fromkeys([group.bottom for group in groups] + [dummy[1]]))
    core_rows, core_cols = _shape(w, l, counts, max(len(top_nets), len(bottom_nets)), pitch, rows)
    order = list(drops) if drops is not None else top_nets + bottom_nets
    if buses == "below" and sorted(order) != sorted(top_nets + bottom_nets):
        raise SizeError(f"{name}: drops = {order!r} is not every bus net once")
    core = place(counts, core_rows, core_cols, _ceil(w + Channel(core_rows + 1, pitch).width), _row_pitch(l))
    return _draw(layout, name, w, l, groups, dummy, core, core_rows, core_cols, pitch, buses, order)


def mirrored_array(layout, name, w, l, groups, dummy, mirror, cells, space=SPACE, drops=None, stack=None, ring_top=True):
    """Two halves in mirror image about a vertical axis, each with its buses below it.

    groups are the left half's, placed as cells gives them: a list of rows, lowest first, each a list
    of group names or None for a dummy, left to right. The right half holds the same groups with every
    name and net changed by mirror, so each unit of one half faces its partner with alike wiring. The
    dummy buses of both halves meet on the axis. drops lists every bus net left to right: the left
    half's plates with the dummy top net, then the right half's with the dummy bottom net. stack gives
    the left half's top nets and bottom nets, dummies included, in the order of their buses from the
    array outward (default: the groups' order, then the dummy). ring_top=False leaves out the dummy
    row above the core, for a top row of groups whose matching does not matter.
    """
    groups = check_inputs(name, w, l, groups, dummy)
    if not isinstance(ring_top, bool):
        raise SizeError(f"{name}: ring_top = {ring_top!r} is not True or False")
    missing = [key for group in groups for key in (group.name, group.top, group.bottom) if key not in mirror]
    if missing:
        raise SizeError(f"{name}: mirror gives no partner for {', '.join(missing)}")
    right = [CapacitorGroup(mirror[group.name], mirror[group.top], mirror[group.bottom], group.count) for group in groups]
    check_inputs(name, w, l, groups + right, dummy)
    _check_space(name, space)

    # PLACEMENT
    if (not isinstance(cells, (list, tuple)) or not cells or not all(isinstance(row, (list, tuple)) for row in cells)
            or len({len(row) for row in cells}) != 1 or not cells[0]):
        raise SizeError(f"{name}: cells = {cells!r} is not a list of rows of equal length")
    index = {group.name: number for number, group in enumerate(groups)}
    core = {}
    for row, names in enumerate(cells):
        for column, unit in enumerate(names):
            if unit is not None and unit not in index:
                raise SizeError(f"{name}: cells name {unit!r}, which is not a group")
            core[(row, column)] = index.get(unit)
    for group in groups:
        placed = sum(1 for number in core.values() if number == index[group.name])
        if placed != group.count:
            raise SizeError(f"{name}: cells place {placed} units of {group.name!r}, which has {group.count}")

    # DROPS
    plates = lambda half: {net for group in half for net in (group.top, group.bottom)}
    order = list(drops) if drops is not None else [net for group in groups for net in (group.top, group.bottom)] + list(dummy) + \
        [net for group in reversed(right) for net in (group.bottom, group.top)]
    cut = len(order) // 2
    left_order, right_order = order[:cut], order[cut:][::-1]
    if (sorted(left_order) != sorted(plates(groups) | {dummy[0]}) or sorted(right_order) != sorted(plates(right) | {dummy[1]})):
        raise SizeError(f"{name}: drops = {order!r} is not the left half's plates with {dummy[0]!r}, "
                        f"then the right half's with {dummy[1]!r}")

    # BUS ORDER
    tops = [group.top for group in groups] + [dummy[0]]
    bottoms = [group.bottom for group in groups] + [dummy[1]]
    if stack is None:
        stack = (tops, bottoms)
    if (not isinstance(stack, (list, tuple)) or len(stack) != 2 or sorted(stack[0]) != sorted(dict.fromkeys(tops))
            or sorted(stack[1]) != sorted(dict.fromkeys(bottoms))):
        raise SizeError(f"{name}: stack = {stack!r} is not the left half's top nets and its bottom nets, each once")
    flipped = tuple([mirror.get(net, net) for net in nets] for nets in stack)

    # HALVES
    pitch = round(TRACK + space, 3)
    rows, columns = len(cells), len(cells[0])
    (left_half, axis) = _draw(layout, f"{name}_left", w, l, groups, dummy, core, rows, columns, pitch, "below", left_order,
                              half=True, stack=stack, ring_top=ring_top)
    (right_half, _) = _draw(layout, f"{name}_right", w, l, right, dummy, core, rows, columns, pitch, "below", right_order,
                            half=True, stack=flipped, ring_top=ring_top)
    cell = layout.create_cell(name)
    flip = db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0))
    cell.insert(db.DCellInstArray(left_half.cell.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(right_half.cell.cell_index(), flip))
    cell.flatten(True)
    mirrored = lambda box: db.DBox(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)
    terminals = left_half.terminals + [replace(terminal, drawn=mirrored(terminal.drawn), reach=mirrored(terminal.reach))
                                       for terminal in right_half.terminals]
    devices = left_half.devices + [replace(device, x=round(2 * axis - device.x, 4)) for device in right_half.devices]
    cell.set_property("rows", rows + (2 if ring_top else 1))
    cell.set_property("columns", 2 * (columns + 1))
    return Drawn(cell, terminals, devices)


def _draw(layout, name, w, l, groups, dummy, core, core_rows, core_cols, pitch, buses, order, half=False, stack=None,
          ring_top=True):
    """The array with core cells assigned as core gives them. half: no dummy column on the right, and
    the buses run to an axis a space past the last channel, the dummy buses onto it, for a mirror image.
    stack: the top nets and the bottom nets in the order of their buses from the array outward."""
    top_nets = list(dict.fromkeys([group.top for group in groups] + [dummy[0]]))
    bottom_nets = list(dict.fromkeys([group.bottom for group in groups] + [dummy[1]]))
    if stack is not None:
        top_nets, bottom_nets = list(stack[0]), list(stack[1])
    full = Channel(core_rows + 1, pitch)
    row_pitch = _row_pitch(l)
    all_rows, all_cols = core_rows + (2 if ring_top else 1), core_cols + (1 if half else 2)
    # With every bus below, the two dummy columns need one track of each plate, so their channels are
    # narrow; the core keeps its pitch, and so its centroid.
    ends = ((0,) if half else (0, all_cols - 1)) if buses == "below" else ()
    channels = [Channel(1, pitch) if column in ends else full for column in range(all_cols)]
    dummy_tracks = [0 if column in ends else core_rows for column in range(all_cols)]
    column_x = [0.0]
    for channel in channels[:-1]:
        column_x.append(round(column_x[-1] + _ceil(w + channel.width), 3))
    cell = layout.create_cell(name)

    # UNITS
    devices, tracks, used, highest = [], {}, [0] * len(groups), {}
    for row in range(all_rows):
        for column in range(all_cols):
            x0, y0 = column_x[column], row * row_pitch
            channel, dummy_track = channels[column], dummy_tracks[column]
            x1, y1 = round(x0 + w, 3), round(y0 + l, 3)
            index = core.get((row - 1, column - 1))
            if index is None:
                top, bottom, track = dummy[0], dummy[1], dummy_track
                unit = f"{name}_dummy_{sum(device.dummy for device in devices)}"
            else:
                group = groups[index]
                top, bottom, track = group.top, group.bottom, row - 1
                unit = f"{group.name}_{used[index]}"
                used[index] += 1
            devices.append(Capacitor(unit, top, bottom, w, l, round(x0 + w / 2, 4), round(y0 + l / 2, 4),
                                     dummy=index is None))
            tracks[(column, track)] = (top, bottom)
            highest[(column, track)] = row   # rows run upward, so the last is the highest

            draw.box(cell, tech.CAPM, x0, y0, x1, y1)
            draw.box(cell, tech.MET3, x0 - ENCLOSURE, y0 - ENCLOSURE, x1 + ENCLOSURE, y1 + ENCLOSURE)
            low, high = tech.CAPM_VIA3_ENCLOSURE + tech.GRID, -tech.CAPM_VIA3_ENCLOSURE - tech.GRID
            space = max(tech.VIA3_SPACE, tech.MIM_VIA3_PITCH - tech.VIA3_SIZE)
            for y in draw.cut_centres(y0 + low, y1 + high, tech.VIA3_SIZE, space):
                draw.cut_row(cell, tech.VIA3, y, x0 + low, x1 + high, tech.VIA3_SIZE, space)
            draw.box(cell, tech.MET4, x0 + COVER_INSET, y0 + COVER_INSET, x1 - COVER_INSET, y1 - COVER_INSET)

            # Top plate: stub, jumper under the top tracks, up to its own track
            middle = tech.snap(y0 + l / 2)
            draw.box(cell, tech.MET4, x1 - COVER_INSET - TRACK, middle - TRACK / 2, x1 + channel.stub_end,
                     middle + TRACK / 2)
            draw.box(cell, tech.MET3, x1 + channel.jumper[0], middle - JUMPER3 / 2, x1 + channel.jumper[1],
                     middle + JUMPER3 / 2)
            for x in (channel.land, channel.top[track]):
                draw.centred(cell, tech.VIA3, x1 + x, middle, tech.VIA3_SIZE, tech.VIA3_SIZE)

            # Bottom plate: tab, riser under the bottom tracks, up to its own track
            draw.box(cell, tech.MET3, x1, middle - TRACK / 2, x1 + channel.tab_end, middle + TRACK / 2)
            draw.box(cell, tech.MET2, x1 + channel.riser[0], middle - JUMPER2 / 2, x1 + channel.riser[1],
                     middle + JUMPER2 / 2)
            for x in (channel.tab_via, channel.bottom[track]):
                draw.centred(cell, tech.VIA2, x1 + x, middle, tech.VIA2_SIZE, tech.VIA2_SIZE)

    # TRACKS AND BUSES
    top_edge = (all_rows - 1) * row_pitch + l
    if buses == "split":
        top_bus = {net: tech.snap(top_edge + KEEP + TRACK / 2 + index * pitch) for index, net in enumerate(top_nets)}
        bottom_bus = {net: tech.snap(-KEEP - TRACK / 2 - index * pitch) for index, net in enumerate(bottom_nets)}
        top_land = round(min(top_bus.values()) - LAND, 3)
    else:
        # The met4 buses lie nearest the array. A met4 bus drops on met3 across the met4 buses below it
        # and turns to met4 at turn, a met4 space below them, before it crosses the met3 buses.
        # The met3 of a drop ends a jumper's end above its bus, so the first bus sits that much lower.
        top_bus = {net: tech.snap(-KEEP - JUMPER3_END - index * pitch) for index, net in enumerate(top_nets)}
        turn = tech.snap(min(top_bus.values()) - TRACK / 2 - tech.MET4_SPACE - PAD4)
        first = turn - JUMPER3_END - tech.MET3_SPACE - TRACK / 2
        bottom_bus = {net: tech.snap(first - index * pitch) for index, net in enumerate(bottom_nets)}
        top_land = round(max(top_bus.values()) + LAND, 3)
    bottom_land = round(max(bottom_bus.values()) + LAND, 3)
    for (column, track), (top, bottom) in sorted(tracks.items()):
        x1 = column_x[column] + w
        channel = channels[column]
        # A track starts at the middle of the highest unit on it; a dummy track serves all its column's dummies.
        middle = tech.snap(highest[(column, track)] * row_pitch + l / 2)
        x = round(x1 + channel.top[track], 3)
        if buses == "split":
            draw.box(cell, tech.MET4, x - TRACK / 2, -ENCLOSURE, x + TRACK / 2, top_land + PAD4)
            draw.box(cell, tech.MET3, x - JUMPER3 / 2, top_land - JUMPER3_END, x + JUMPER3 / 2,
                     max(top_bus.values()) + JUMPER3_END)
        else:
            draw.box(cell, tech.MET4, x - TRACK / 2, top_land - PAD4, x + TRACK / 2, middle + PAD4)
            draw.box(cell, tech.MET3, x - JUMPER3 / 2, min(top_bus.values()) - JUMPER3_END, x + JUMPER3 / 2,
                     top_land + JUMPER3_END)
        for y in (top_land, top_bus[top]):
            draw.centred(cell, tech.VIA3, x, y, tech.VIA3_SIZE, tech.VIA3_SIZE)

        x = round(x1 + channel.bottom[track], 3)
        high = top_edge + ENCLOSURE if buses == "split" else middle + TRACK / 2
        draw.box(cell, tech.MET3, x - TRACK / 2, bottom_land - TRACK / 2, x + TRACK / 2, high)
        draw.box(cell, tech.MET2, x - JUMPER2 / 2, min(bottom_bus.values()) - JUMPER2_END, x + JUMPER2 / 2,
                 bottom_land + JUMPER2_END)
        for y in (bottom_land, bottom_bus[bottom]):
            draw.centred(cell, tech.VIA2, x, y, tech.VIA2_SIZE, tech.VIA2_SIZE)

    left, right = -ENCLOSURE, round(column_x[-1] + w + channels[-1].end, 3)
    axis = _ceil(right + SPACE / 2, tech.GRID)
    terminals = []
    for spec, layer_buses in ((tech.MET4, top_bus), (tech.MET3, bottom_bus)):
        for net, y in layer_buses.items():
            end = axis if half and net in dummy else right
            drawn = draw.box(cell, spec, left, y - TRACK / 2, end, y + TRACK / 2)
            draw.label(cell, spec, net, tech.snap(left + 0.5), y)
            if buses == "split":
                terminals.append(Terminal(net, spec, drawn, drawn))

    # DROPS
    if buses == "below":
        # Pad centres under the units, clear of the channels' tracks and risers.
        spots = [round(column_x[column] + DROP_PAD / 2 + index * DROP_PITCH, 3) for column in range(all_cols)
                 for index in range(int((w - DROP_PAD) // DROP_PITCH) + 1)]
        if len(spots) < len(order):
            raise SizeError(f"{name}: {len(order)} drops need more room under the units than {len(spots)} places")
        chosen = [spots[round(index * (len(spots) - 1) / max(len(order) - 1, 1))] for index in range(len(order))]
        flush = max(PAD4, tech.STUB_WIDTH / 2)   # a router stub as wide as the pad is tall ends flush with it
        pad_y = tech.snap(min(bottom_bus.values()) - TRACK / 2 - tech.MET4_SPACE - flush)
        # Below the buses no met4 is drawn but the drops, so a pad may grow to a met4 space short of the
        # midpoint to its neighbour, where the router finds a free slot.
        last = round(axis - tech.MET4_SPACE / 2, 3) if half else right
        bounds = [left] + [(a + b) / 2 for a, b in zip(chosen, chosen[1:])] + [last]
        for index, (net, x) in enumerate(zip(order, chosen)):
            if net in top_bus:
                y = top_bus[net]
                draw.box(cell, tech.MET3, x - JUMPER3 / 2, turn - JUMPER3_END, x + JUMPER3 / 2, y + JUMPER3_END)
                for via in (y, turn):
                    draw.centred(cell, tech.VIA3, x, via, tech.VIA3_SIZE, tech.VIA3_SIZE)
                high = turn + PAD4
            else:
                y = bottom_bus[net]
                draw.centred(cell, tech.VIA3, x, y, tech.VIA3_SIZE, tech.VIA3_SIZE)
                high = y + PAD4
            draw.box(cell, tech.MET4, x - PAD4, pad_y - PAD4, x + PAD4, high)
            drawn = draw.box(cell, tech.MET4, x - DROP_PAD / 2, pad_y - flush, x + DROP_PAD / 2, pad_y + flush)
            reach_left = bounds[index] + (tech.MET4_SPACE / 2 if index else 0)
            reach_right = bounds[index + 1] - (tech.MET4_SPACE / 2 if index + 1 < len(order) else 0)
            reach = db.DBox(tech.snap(reach_left), drawn.bottom, tech.snap(reach_right), drawn.top)
            terminals.append(Terminal(net, tech.MET4, drawn, reach, down=True))

    cell.set_property("rows", all_rows)
    cell.set_property("columns", all_cols)
    drawn = Drawn(cell, terminals, devices)
    return (drawn, axis) if half else drawn
