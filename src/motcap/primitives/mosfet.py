from dataclasses import dataclass

import klayout.db as db

from motcap import draw, tech
from motcap.primitives.base import Device, Drawn, Terminal

GATE_OFFSET = 0.45      # active top to the first gate bar centre
PAD_HEIGHT = tech.LICON_SIZE + 2 * tech.LICON_POLY_END
PAD_WIDTH = tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCLOSURE
BAR_HEIGHT = 0.23
BUS_BELOW = 0.35        # active bottom to the first bus centre of a field below it
STRIPE_WIDTH = 0.26


class SizeError(ValueError):
    """A size that the generators cannot draw."""


@dataclass
class Finger:
    name: str
    gate: str
    source: str
    drain: str


def check_size(model, w, l, what="device"):
    if model not in tech.DEVICES:
        raise SizeError(f"{what}: unknown device {model!r}")
    for key, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise SizeError(f"{what}: {key} = {value!r} is not a positive size")
        if not tech.on_grid(value):
            raise SizeError(f"{what}: {key} = {value!r} is off the {tech.GRID} um grid")
    if w < tech.MIN_WIDTH[model]:
        raise SizeError(f"{what}: w = {w!r} is under the {tech.MIN_WIDTH[model]} um that {model} allows")
    if l < tech.MIN_LENGTH[model]:
        raise SizeError(f"{what}: l = {l!r} is under the {tech.MIN_LENGTH[model]} um that {model} allows")


def orient(fingers):
    """(finger, left net, right net, starts a segment) for each finger, sharing diffusion where it can."""
    placed, previous = [], None
    for finger in fingers:
        if finger.source == previous:
            placed.append((finger, finger.source, finger.drain, False))
        elif finger.drain == previous:
            placed.append((finger, finger.drain, finger.source, False))
        else:
            placed.append((finger, finger.source, finger.drain, True))
        previous = placed[-1][2]
    return placed


def bus_count_fits(w, count):
    return (count - 1) * tech.BUS_PITCH + 0.16 <= w + 1e-9


def mirror_half(placed, mapping):
    """The left half's placed fingers followed by their mirror image, with nets and devices renamed.

    Finger names are renumbered per device so that a device that straddles the middle keeps
    unique finger names.
    """
    rename = lambda net: mapping.get(net, net)
    right = []
    for finger, left_net, right_net, _ in reversed(placed):
        device = finger.name.rsplit("_", 1)[0]
        right.append((Finger(rename(device), rename(finger.gate), rename(finger.source), rename(finger.drain)),
                      rename(right_net), rename(left_net), False))
    whole, counts = [], {}
    for index, (finger, left_net, right_net, _) in enumerate(placed + right):
        device = finger.name.rsplit("_", 1)[0] if index < len(placed) else finger.name
        number = counts.get(device, 0)
        counts[device] = number + 1
        starts = not whole or whole[-1][2] != left_net
        whole.append((Finger(f"{device}_{number}", finger.gate, finger.source, finger.drain), left_net, right_net, starts))
    return whole


def chain(layout, name, model, w, l, fingers, body, mirror=None):
    """Fingers in a row, sharing diffusion wherever neighbours have a net in common.

    Each diffusion net gets a met2 bus across the active and each gate net a li1 bar above it.
    With mirror (a map of net and device names), fingers are the left half, and the right half is
    drawn as its mirror image.
    """
    check_size(model, w, l, name)
    if not fingers:
        raise SizeError(f"{name}: no fingers")
    channel = tech.DEVICES[model]["channel"]

    placed = orient(fingers)
    if mirror is not None:
        placed = mirror_half(placed, mirror)

    # X POSITIONS
    gates, regions, segments = [], [], []   # gate left edges; (centre, net, shared); (x0, x1)
    x = 0.0
    for index, (finger, left, right, starts) in enumerate(placed):
        if starts:
            if index:
                segments[-1][1] = x + tech.SD_END_LENGTH
                regions.append((x + tech.SD_END_LENGTH / 2, placed[index - 1][2], False))
                x += tech.SD_END_LENGTH + tech.DIFFTAP_SPACE
            segments.append([x, None])
            regions.append((x + tech.SD_END_LENGTH / 2, left, False))
            x += tech.SD_END_LENGTH
        else:
            regions.append((x + tech.SD_LENGTH / 2, left, True))
            x += tech.SD_LENGTH
        gates.append(tech.snap(x))
        x += l
    segments[-1][1] = x + tech.SD_END_LENGTH
    regions.append((x + tech.SD_END_LENGTH / 2, placed[-1][2], False))
    width = tech.snap(x + tech.SD_END_LENGTH)
    regions = [(tech.snap(centre), net, shared) for centre, net, shared in regions]

    diffusion_nets = list(dict.fromkeys(net for _, net, _ in regions))
    gate_nets = list(dict.fromkeys(finger.gate for finger, *_ in placed))

    cell = layout.create_cell(name)

    # DIFFUSION AND IMPLANTS
    for x0, x1 in segments:
        draw.box(cell, tech.DIFF, x0, 0, x1, w)
    implant = tech.NSDM if channel == "n" else tech.PSDM
    draw.box(cell, implant, -tech.IMPLANT_ENCLOSURE, -tech.IMPLANT_ENCLOSURE,
             width + tech.IMPLANT_ENCLOSURE, w + tech.IMPLANT_ENCLOSURE)
    if tech.DEVICES[model]["lvt"]:
        draw.box(cell, tech.LVTN, -tech.LVTN_GATE_ENCLOSURE, -tech.LVTN_GATE_ENCLOSURE,
                 width + tech.LVTN_GATE_ENCLOSURE, w + tech.LVTN_GATE_ENCLOSURE)

    # SOURCE AND DRAIN STRIPES
    # Buses run across the active where they fit, else in a field below it.
    if bus_count_fits(w, len(diffusion_nets)):
        bus_y = {net: tech.snap(w / 2 + (index - (len(diffusion_nets) - 1) / 2) * tech.BUS_PITCH)
                 for index, net in enumerate(reversed(diffusion_nets))}
    else:
        bus_y = {net: tech.snap(-BUS_BELOW - index * tech.BUS_PITCH) for index, net in enumerate(diffusion_nets)}
    stripe_low = min(bus_y.values()) - tech.VIA1_SIZE / 2 - tech.MET1_VIA1_END
    stripes = {net: [] for net in diffusion_nets}
    for centre, net, _ in regions:
        licons = draw.cut_column(cell, tech.LICON, centre, tech.LICON_DIFF_END, w - tech.LICON_DIFF_END,
                                 tech.LICON_SIZE, tech.LICON_SPACE)
        li_low = licons[0] - tech.LICON_SIZE / 2 - tech.LI_LICON_END
        li_high = licons[-1] + tech.LICON_SIZE / 2 + tech.LI_LICON_END
        draw.box(cell, tech.LI1, centre - tech.LI_WIDTH / 2, li_low, centre + tech.LI_WIDTH / 2, li_high)
        mcons = draw.cut_column(cell, tech.MCON, centre, li_low, li_high, tech.MCON_SIZE, tech.MCON_SPACE)
        draw.box(cell, tech.MET1, centre - STRIPE_WIDTH / 2,
                 min(mcons[0] - tech.MCON_SIZE / 2 - tech.MET1_MCON_END, stripe_low),
                 centre + STRIPE_WIDTH / 2, mcons[-1] + tech.MCON_SIZE / 2 + tech.MET1_MCON_END)
        draw.centred(cell, tech.VIA1, centre, bus_y[net], tech.VIA1_SIZE, tech.VIA1_SIZE)
        stripes[net].append(centre)

    # BUSES
    terminals = []
    half = tech.BUS_WIDTH / 2
    for net in diffusion_nets:
        low = min(stripes[net]) - tech.VIA1_SIZE / 2 - tech.MET2_VIA1_END
        high = max(stripes[net]) + tech.VIA1_SIZE / 2 + tech.MET2_VIA1_END
        drawn = draw.box(cell, tech.MET2, low, bus_y[net] - half, high, bus_y[net] + half)
        reach = db.DBox(min(low, 0), bus_y[net] - half, max(high, width), bus_y[net] + half)
        terminals.append(Terminal(net, tech.MET2, drawn, reach))

    # GATES
    bar_y = {net: tech.snap(w + GATE_OFFSET + index * tech.GATE_BAR_PITCH) for index, net in enumerate(gate_nets)}
    centres = [tech.snap(left + l / 2) for left in gates]
    for (finger, *_), left, centre in zip(placed, gates, centres):
        top = bar_y[finger.gate]
        draw.box(cell, tech.POLY, left, -tech.POLY_ENDCAP, left + l, top)
        draw.centred(cell, tech.LICON, centre, top, tech.LICON_SIZE, tech.LICON_SIZE)
    for net in gate_nets:
        members = [centre for (finger, *_), centre in zip(placed, centres) if finger.gate == net]
        for run in _runs(members, centres):
            draw.box(cell, tech.POLY, run[0] - max(PAD_WIDTH, l) / 2, bar_y[net] - PAD_HEIGHT / 2,
                     run[-1] + max(PAD_WIDTH, l) / 2, bar_y[net] + PAD_HEIGHT / 2)
        low = min(members) - tech.LICON_SIZE / 2 - tech.LI_LICON_END
        high = max(members) + tech.LICON_SIZE / 2 + tech.LI_LICON_END
        drawn = draw.box(cell, tech.LI1, low, bar_y[net] - BAR_HEIGHT / 2, high, bar_y[net] + BAR_HEIGHT / 2)
        reach = db.DBox(min(low, 0), drawn.bottom, max(high, width), drawn.top)
        terminals.append(Terminal(net, tech.LI1, drawn, reach))
    npc_margin = tech.LICON_SIZE / 2 + tech.NPC_LICON_ENCLOSURE
    draw.box(cell, tech.NPC, min(centres) - npc_margin, min(bar_y.values()) - npc_margin,
             max(centres) + npc_margin, max(bar_y.values()) + npc_margin)

    # DEVICES
    ends = {index for index, (_, _, _, starts) in enumerate(placed) if starts}
    ends_right = {index - 1 for index in ends if index} | {len(placed) - 1}
    devices = []
    for index, ((finger, left, right, starts), centre) in enumerate(zip(placed, centres)):
        left_shared, right_shared = index not in ends, index not in ends_right
        sides = {}
        for net, shared, key in ((left, left_shared, "left"), (right, right_shared, "right")):
            length = tech.SD_LENGTH if shared else tech.SD_END_LENGTH
            share = 2 if shared else 1
            sides[key] = (length * w / share, 2 * (length + w) / share)
        if left == finger.drain:
            drain_side, source_side = "left", "right"
        else:
            drain_side, source_side = "right", "left"
        (ad, pd), (as_, ps) = sides[drain_side], sides[source_side]
        devices.append(Device(finger.name, model, finger.drain, finger.gate, finger.source, body,
                              w, l, round(ad, 6), round(as_, 6), round(pd, 6), round(ps, 6), centre, w / 2))

    cell.set_property("fingers", len(placed))
    return Drawn(cell, terminals, devices, nwell=channel == "p")


def _runs(members, centres):
    """Members grouped into runs of neighbouring fingers."""
    order = {centre: index for index, centre in enumerate(centres)}
    runs = []
    for centre in sorted(members):
        if runs and order[centre] == order[runs[-1][-1]] + 1:
            runs[-1].append(centre)
        else:
            runs.append([centre])
    return runs


def mosfet(layout, name, model, w, l, fingers, drain, gate, source, body, device=None):
    """A multi-finger transistor whose fingers share source and drain diffusions, named device_N."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise SizeError(f"{name}: fingers = {fingers!r} is not a positive whole number")
    return chain(layout, name, model, w, l,
                 [Finger(f"{device or name}_{index}", gate, source, drain) for index in range(fingers)], body)
