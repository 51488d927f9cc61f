import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from motcap import tech
from motcap.primitives.mim_array import CapacitorGroup, mim_array
from motcap.primitives.mosfet import SizeError
from conftest import upper_metal_nets

UNIT = 11.835
DUMMY = ("dtop", "dbot")
INTEGRATOR = [("cs_p", "sp", "xp", 1), ("cs_n", "sn", "xn", 1), ("cint_p", "vgp", "outp", 2),
              ("cint_n", "vgn", "outn", 2), ("ca_p", "ap", "bp", 2), ("ca_n", "an", "bn", 2)]
UNEQUAL = {
    "even": [("a", "ta", "ba", 2), ("b", "tb", "bb", 4)],
    "one_odd": [("a", "ta", "ba", 1), ("b", "tb", "bb", 2)],
    "three_groups": [("a", "ta", "ba", 3), ("b", "tb", "bb", 4), ("c", "tc", "bc", 2)],
}
CASES = [pytest.param(groups, id=f"{name}-forward") for name, groups in UNEQUAL.items()]
CASES += [pytest.param(groups[::-1], id=f"{name}-reversed") for name, groups in UNEQUAL.items()]


def build(layout, groups, w=UNIT, l=UNIT, **options):
    return mim_array(layout, "mim", w, l, groups, DUMMY, **options)


def members(drawn, group):
    return [device for device in drawn.devices if re.fullmatch(rf"{group}_\d+", device.name) and not device.dummy]


def centroid(devices):
    return sum(device.x for device in devices) / len(devices), sum(device.y for device in devices) / len(devices)


def capm_boxes(drawn):
    region = db.Region(drawn.cell.begin_shapes_rec(drawn.cell.layout().layer(*tech.CAPM)))
    return [polygon.bbox().to_dtype(tech.DBU) for polygon in region.each()]


# CENTROIDS
@pytest.mark.parametrize("groups", CASES)
def test_each_group_centroid_is_the_array_centre(layout, groups):
    drawn = build(layout, groups)
    cx, cy = centroid(drawn.devices)
    for name, _, _, count in groups:
        x, y = centroid(members(drawn, name))
        assert len(members(drawn, name)) == count
        assert abs(x - cx) <= tech.GRID and abs(y - cy) <= tech.GRID, name


@pytest.mark.xfail(strict=False, reason="two one-unit groups (Cs of each side) cannot both sit on the centre; "
                                        "they are placed mirrored about it, half a row pitch away")
def test_integrator_array_centroids_are_the_centre(layout):
    drawn = build(layout, INTEGRATOR)
    cx, cy = centroid(drawn.devices)
    for name, *_ in INTEGRATOR:
        x, y = centroid(members(drawn, name))
        assert abs(x - cx) <= tech.GRID and abs(y - cy) <= tech.GRID, name


def test_integrator_array_one_unit_groups_mirror_about_the_centre(layout):
    drawn = build(layout, INTEGRATOR)
    cx, cy = centroid(drawn.devices)
    (p,), (n,) = members(drawn, "cs_p"), members(drawn, "cs_n")
    assert p.x + n.x == pytest.approx(2 * cx, abs=tech.GRID)
    assert p.y + n.y == pytest.approx(2 * cy, abs=tech.GRID)
    for name in ("cint_p", "cint_n", "ca_p", "ca_n"):
        x, y = centroid(members(drawn, name))
        assert abs(x - cx) <= tech.GRID and abs(y - cy) <= tech.GRID, name


# UNITS AND DUMMIES
@pytest.mark.parametrize("w, l", [(UNIT, UNIT), (5.0, 8.0), (8.0, 5.0), (1.0, 1.0)])
def test_every_unit_is_drawn_equal(layout, w, l):
    drawn = build(layout, UNEQUAL["three_groups"], w, l)
    boxes = capm_boxes(drawn)
    assert len(boxes) == len(drawn.devices)
    assert {(round(box.width(), 3), round(box.height(), 3)) for box in boxes} == {(w, l)}
    assert {(device.w, device.l) for device in drawn.devices} == {(w, l)}


@pytest.mark.parametrize("groups", [INTEGRATOR, UNEQUAL["three_groups"], UNEQUAL["one_odd"][::-1]])
def test_dummies_ring_the_array(layout, groups):
    drawn = build(layout, groups)
    xs = sorted({device.x for device in drawn.devices})
    ys = sorted({device.y for device in drawn.devices})
    assert len(xs) * len(ys) == len(drawn.devices)
    ring = {(device.x, device.y) for device in drawn.devices if device.x in (xs[0], xs[-1]) or device.y in (ys[0], ys[-1])}
    assert len(ring) == 2 * (len(xs) + len(ys)) - 4
    for device in drawn.devices:
        if (device.x, device.y) in ring:
            assert device.dummy and (device.top, device.bottom) == DUMMY, device.name
    assert sum(not device.dummy for device in drawn.devices) == sum(group[3] for group in groups)


def test_rows_fix_the_core(layout):
    drawn = build(layout, INTEGRATOR, rows=3)
    assert drawn.cell.property("rows") == 5
    assert drawn.cell.property("columns") == 6


# NETLIST
@pytest.mark.parametrize("w, l", [(5.0, 8.0), (UNIT, 2.5)])
def test_netlist_gives_each_unit_its_drawn_size(layout, w, l):
    drawn = build(layout, INTEGRATOR, w, l)
    boxes = capm_boxes(drawn)
    by_name = {device.name: device for device in drawn.devices}
    lines = drawn.netlist().splitlines()
    assert len(lines) == len(drawn.devices)
    for line in lines:
        found = re.fullmatch(r"XC(\S+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", line)
        assert found, line
        device = by_name[found[1]]
        assert (found[2], found[3]) == (device.top, device.bottom)
        (box,) = [box for box in boxes if box.contains(db.DPoint(device.x, device.y))]
        assert (float(found[4]), float(found[5])) == (round(box.width(), 3), round(box.height(), 3))
    group = {name: (top, bottom) for name, top, bottom, _ in INTEGRATOR}
    for device in drawn.devices:
        if not device.dummy:
            assert (device.top, device.bottom) == group[device.name.rsplit("_", 1)[0]]


def test_terminals_are_labelled_buses_on_metal(layout):
    drawn = build(layout, INTEGRATOR)
    tops = {name: top for name, top, _, _ in INTEGRATOR}
    assert {terminal.net for terminal in drawn.terminals if terminal.layer == tech.MET4} == {*tops.values(), DUMMY[0]}
    assert {terminal.net for terminal in drawn.terminals if terminal.layer == tech.MET3} == (
        {bottom for _, _, bottom, _ in INTEGRATOR} | {DUMMY[1]})
    layout = drawn.cell.layout()
    for spec in (tech.MET3, tech.MET4):
        texts = {shape.text.string for shape in drawn.cell.shapes(layout.layer(*tech.LABEL[spec])).each()}
        assert texts == {terminal.net for terminal in drawn.terminals if terminal.layer == spec}


# WIRING
def wiring(drawn):
    """Per net: via and metal figures of the connected shapes, from the drawn geometry."""
    layout = drawn.cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, drawn.cell, []))
    layer = {spec: l2n.make_polygon_layer(layout.layer(*spec), str(spec))
             for spec in (tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.CAPM)}
    on_capm = layer[tech.VIA3] & layer[tech.CAPM]
    off_capm = layer[tech.VIA3] - layer[tech.CAPM]
    l2n.register(on_capm, "via3_capm")
    l2n.register(off_capm, "via3")
    for region in (layer[tech.MET2], layer[tech.VIA2], layer[tech.MET3], off_capm, layer[tech.MET4], on_capm):
        l2n.connect(region)
    for low, via, high in ((tech.MET2, layer[tech.VIA2], tech.MET3), (tech.MET3, off_capm, tech.MET4)):
        l2n.connect(layer[low], via)
        l2n.connect(via, layer[high])
    l2n.connect(layer[tech.MET4], on_capm)
    l2n.extract_netlist()

    figures = {}
    for terminal in drawn.terminals:
        point = terminal.drawn.center()
        net = l2n.probe_net(layer[terminal.layer], point)
        assert net is not None, terminal.net
        shapes = lambda region: l2n.shapes_of_net(net, region, True)
        bus = terminal.drawn.area()
        if terminal.layer == tech.MET4:
            figures[terminal.net] = {"via3": shapes(off_capm).count(), "via3_capm": shapes(on_capm).count(),
                                     "met3": shapes(layer[tech.MET3]).area() * tech.DBU ** 2,
                                     "met4": shapes(layer[tech.MET4]).area() * tech.DBU ** 2 - bus}
        else:
            figures[terminal.net] = {"via2": shapes(layer[tech.VIA2]).count(),
                                     "met2": shapes(layer[tech.MET2]).area() * tech.DBU ** 2,
                                     "met3": shapes(layer[tech.MET3]).area() * tech.DBU ** 2 - bus}
    return figures


@pytest.mark.parametrize("groups", [UNEQUAL["three_groups"], UNEQUAL["three_groups"][::-1], INTEGRATOR])
def test_wiring_is_alike_for_every_unit(layout, groups):
    figures = wiring(build(layout, groups, 4.0, 4.0))
    per_unit = []
    for _, top, bottom, count in groups:
        unit = {f"top_{key}": value / count for key, value in figures[top].items()}
        unit.update({f"bottom_{key}": value / count for key, value in figures[bottom].items()})
        per_unit.append(unit)
    for unit in per_unit[1:]:
        assert unit == pytest.approx(per_unit[0], abs=1e-6)
    assert per_unit[0]["top_via3"] == 4 and per_unit[0]["bottom_via2"] == 4


# BAD INPUT
@pytest.mark.parametrize("change, message", [
    ({"count": 0}, "count = 0 is not a positive whole number"),
    ({"count": -2}, "count = -2 is not a positive whole number"),
    ({"count": 1.5}, "count = 1.5 is not a positive whole number"),
    ({"count": "2"}, "count = '2' is not a positive whole number"),
    ({"w": 11.837}, "w = 11.837 is off the 0.005 um grid"),
    ({"l": 0.995}, "l = 0.995 is under the 1.0 um that capm.1 allows"),
    ({"w": -4.0}, "w = -4.0 is not a positive size"),
    ({"w": "12"}, "w = '12' is not a positive size"),
    ({"duplicate": True}, "group name 'a' appears twice"),
    ({"short": True}, r"group 1 = \('b', 'tb', 'bb'\) is not \(name, top, bottom, count\)"),
    ({"groups": []}, "no capacitor groups"),
    ({"dummy": ("d", "d")}, "dummy plates are both on 'd'"),
    ({"dummy": ("ta", "dbot")}, "dummy net 'ta' is also a plate"),
    ({"dummy": "dtop"}, "is not a pair of nets"),
    ({"cross": True}, "net 'ta' is a top plate and a bottom plate"),
    ({"space": 0.25}, "space = 0.25 is not a size"),
    ({"rows": 0}, "rows = 0 is not a positive whole number"),
])
def test_bad_input_fails_with_a_clear_message(layout, change, message):
    groups = [("a", "ta", "ba", change.get("count", 2)), ("b", "tb", "bb", 3)]
    if change.get("duplicate"):
        groups[1] = ("a", "tb", "bb", 3)
    if change.get("short"):
        groups[1] = ("b", "tb", "bb")
    if change.get("cross"):
        groups[1] = ("b", "tb", "ta", 3)
    groups = change.get("groups", groups)
    options = {key: change[key] for key in ("space", "rows") if key in change}
    with pytest.raises(SizeError, match=message):
        mim_array(layout, "mim", change.get("w", UNIT), change.get("l", UNIT), groups, change.get("dummy", DUMMY),
                  **options)


@pytest.mark.parametrize("w, space", [(1.0, 0.3), (UNIT, 0.3)])
def test_sizes_at_the_limits_are_drawn(layout, w, space):
    drawn = build(layout, [CapacitorGroup("a", "ta", "ba", 1)], w, w, space=space)
    assert {(device.w, device.l) for device in drawn.devices} == {(w, w)}


# UNIT CAPACITANCE
MODELS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice"
UNIT_DECK = Path(__file__).resolve().parent / "cases" / "mim_unit.sp"


def simulate_unit(folder, w, l, rc="res_typical__cap_typical", deck=None):
    """The unit's capacitance in fF from ngspice with the kit's model, or None without a figure."""
    text = (deck or UNIT_DECK.read_text()).format(models=MODELS, rc=rc, w=w, l=l)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^c_ff = (\S+)$", done.stdout, re.M)
    return float(found[0]) if len(found) == 1 else None


def kit_parameter(path, name):
    value = re.search(rf"\b{name}\s*=\s*([-\d.e]+)(u?)", path.read_text())
    return float(value[1]) * (1e-6 if value[2] else 1)


def hand_capacitance(w, l, rc):
    """Area and perimeter terms of the kit's cap_mim_m3_1, in fF, with the corner's width offsets."""
    grow = (kit_parameter(MODELS / "sky130_fd_pr__model__r+c.model.spice", "m3_dw")
            + kit_parameter(MODELS / "r+c" / f"{rc}.spice", "tol_m3")) * 1e6
    area = kit_parameter(MODELS / "r+c" / f"{rc}__lin.spice", "camimc")
    perimeter = kit_parameter(MODELS / "r+c" / f"{rc}__lin.spice", "cpmimc")
    return (area * (w + grow) * (l + grow) + perimeter * 2 * (w + l + 2 * grow)) * 1e15


def test_unit_is_288_ff_at_tt(tmp_path):
    capacitance = simulate_unit(tmp_path, UNIT, UNIT)
    assert capacitance == pytest.approx(288, rel=0.01)
    assert capacitance == pytest.approx(hand_capacitance(UNIT, UNIT, "res_typical__cap_typical"), rel=1e-3)


@pytest.mark.parametrize("w, l, rc", [(UNIT, 5.0, "res_high__cap_high"), (5.0, UNIT, "res_high__cap_high"),
                                      (UNIT, 5.0, "res_low__cap_low")])
def test_unit_simulation_agrees_with_the_model_by_hand(tmp_path, w, l, rc):
    assert simulate_unit(tmp_path, w, l, rc) == pytest.approx(hand_capacitance(w, l, rc), rel=1e-3)


def test_unit_deck_without_a_figure_gives_none(tmp_path):
    assert simulate_unit(tmp_path, UNIT, UNIT, deck=UNIT_DECK.read_text().replace('echo "c_ff', 'echo "other')) is None


# BUSES BELOW
BELOW_ORDER = ["sp", "vgp", "ap", "xp", "outp", "bp", "dtop", "dbot", "bn", "outn", "xn", "an", "vgn", "sn"]


def test_below_every_bus_drops_to_one_pad_in_the_order_given(layout):
    drawn = build(layout, INTEGRATOR, buses="below", drops=BELOW_ORDER)
    pads = sorted(drawn.terminals, key=lambda terminal: terminal.drawn.center().x)
    assert [terminal.net for terminal in pads] == BELOW_ORDER
    assert all(terminal.layer == tech.MET4 and terminal.down for terminal in pads)
    assert len({round(terminal.drawn.center().y, 3) for terminal in pads}) == 1
    box = drawn.bbox()
    assert all(terminal.drawn.bottom == pytest.approx(box.bottom) for terminal in pads)
    for left, right in zip(pads, pads[1:]):
        # A pad may grow across its reach, so neighbouring reaches keep a met4 space apart.
        assert right.reach.left - left.reach.right >= tech.MET4_SPACE - 1e-6
    for terminal in pads:
        assert terminal.reach.left <= terminal.drawn.left and terminal.drawn.right <= terminal.reach.right


def plate_nets(cell):
    """(LayoutToNetlist, {spec: layer}) of met2 to met4, with a via3 on a capm joining met4 to the capm alone."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {spec: l2n.make_polygon_layer(layout.layer(*spec), str(spec))
             for spec in (tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.CAPM)}
    plain, on_plate = layer[tech.VIA3] - layer[tech.CAPM], layer[tech.VIA3] & layer[tech.CAPM]
    l2n.register(plain, "via3_plain")
    l2n.register(on_plate, "via3_plate")
    for spec in (tech.MET2, tech.MET3, tech.MET4, tech.CAPM):
        l2n.connect(layer[spec])
    for low, via, high in ((layer[tech.MET2], layer[tech.VIA2], layer[tech.MET3]), (layer[tech.MET3], plain, layer[tech.MET4]),
                           (layer[tech.CAPM], on_plate, layer[tech.MET4])):
        l2n.connect(low, via)
        l2n.connect(via, high)
    l2n.extract_netlist()
    return l2n, layer


def assert_units_reach_their_pads(drawn):
    l2n, layer = plate_nets(drawn.cell)
    net_of = {terminal.net: l2n.probe_net(layer[tech.MET4], terminal.drawn.center()) for terminal in drawn.terminals}
    assert len({net.cluster_id for net in net_of.values()}) == len(net_of)
    for device in drawn.devices:
        point = db.DPoint(device.x, device.y)
        # The top plate is the capm under the unit's met4 cover; the bottom plate is the met3 under it.
        assert l2n.probe_net(layer[tech.CAPM], point).cluster_id == net_of[device.top].cluster_id, device.name
        assert l2n.probe_net(layer[tech.MET3], point).cluster_id == net_of[device.bottom].cluster_id, device.name


def test_below_units_reach_their_pads(layout):
    assert_units_reach_their_pads(build(layout, INTEGRATOR, buses="below", drops=BELOW_ORDER))


@pytest.mark.parametrize("groups", CASES[:2] + [pytest.param(INTEGRATOR, id="integrator")])
def test_below_keeps_the_core_centroid(layout, groups):
    core = [device for device in build(layout, groups, buses="below").devices if not device.dummy]
    cx, cy = centroid(core)
    for name, _, _, count in groups:
        if count % 2 == 0:
            x, y = centroid(members(build(layout, groups, buses="below"), name))
            assert abs(x - cx) <= tech.GRID and abs(y - cy) <= tech.GRID, name


def test_below_narrows_only_the_dummy_columns(layout):
    split, below = build(layout, INTEGRATOR), build(layout, INTEGRATOR, buses="below")
    xs = lambda drawn: sorted({round(device.x, 3) for device in drawn.devices})
    pitches = lambda drawn: [round(b - a, 3) for a, b in zip(xs(drawn), xs(drawn)[1:])]
    assert pitches(below)[1:-1] == pitches(split)[1:-1]
    assert pitches(below)[0] < pitches(split)[0]
    assert below.bbox().width() < split.bbox().width()


@pytest.mark.parametrize("options, message", [
    ({"buses": "above"}, "buses = 'above' is not 'split' or 'below'"),
    ({"drops": BELOW_ORDER}, "drops are drawn only with buses = 'below'"),
    ({"buses": "below", "drops": BELOW_ORDER[:-1]}, "is not every bus net once"),
    ({"buses": "below", "drops": BELOW_ORDER[:-1] + ["sp"]}, "is not every bus net once"),
    ({"buses": "below", "drops": BELOW_ORDER + ["nokit_net"]}, "is not every bus net once"),
])
def test_below_bad_options_fail(layout, options, message):
    with pytest.raises(SizeError, match=re.escape(message)):
        build(layout, INTEGRATOR, **options)


def test_below_with_no_room_for_the_drops_fails(layout):
    # Units 1 um wide are narrower than a pad, so no drop fits under them.
    with pytest.raises(SizeError, match="drops need more room under the units"):
        build(layout, INTEGRATOR, 1.0, 1.0, buses="below")


# MIRRORED HALVES
HALF = [("ca_p", "ap", "bp", 3), ("cs_p", "sp", "xp", 1), ("cint_p", "vgp", "outp", 2)]
PARTNER = {"ca_p": "ca_n", "ap": "an", "bp": "bn", "cs_p": "cs_n", "sp": "sn", "xp": "xn",
           "cint_p": "cint_n", "vgp": "vgn", "outp": "outn"}
CELLS = [["ca_p", "cint_p"], ["ca_p", "cs_p"], ["ca_p", "cint_p"], [None, None]]
HALF_ORDER = ["sp", "vgp", "ap", "xp", "outp", "bp", "dtop", "dbot", "bn", "outn", "xn", "an", "vgn", "sn"]


def mirrored(layout, **options):
    from motcap.primitives.mim_array import mirrored_array
    arguments = {"cells": CELLS, "drops": HALF_ORDER, **options}
    return mirrored_array(layout, "mim", UNIT, UNIT, HALF, DUMMY, PARTNER, arguments.pop("cells"), **arguments)


def test_mirrored_halves_face_each_other(layout):
    drawn = mirrored(layout)
    units = [device for device in drawn.devices if not device.dummy]
    axis = sum(device.x for device in drawn.devices) / len(drawn.devices)
    for device in units:
        group = re.match(r"(.*)_\d+$", device.name).group(1)
        if group.endswith("_p"):
            partner = [other for other in units if other.name.startswith(PARTNER[group] + "_")
                       and other.x == pytest.approx(2 * axis - device.x, abs=tech.GRID) and other.y == pytest.approx(device.y)]
            assert len(partner) == 1 and (partner[0].top, partner[0].bottom) == (PARTNER[device.top], PARTNER[device.bottom])
            assert device.x < axis
    assert len(units) == 2 * sum(count for *_, count in HALF)


def test_mirrored_metal_is_symmetric_but_for_the_dummy_drops(layout):
    drawn = mirrored(layout)
    axis = drawn.bbox().center().x
    flip = db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0)).to_itype(tech.DBU)
    pads = db.Region([db.Box(terminal.drawn.to_itype(tech.DBU)) for terminal in drawn.terminals if terminal.net in DUMMY])
    for spec in (tech.CAPM, tech.MET3, tech.MET4, tech.VIA2, tech.VIA3):
        region = db.Region(drawn.cell.begin_shapes_rec(drawn.cell.layout().layer(*spec))).merged()
        odd = (region ^ region.transformed(flip)) - pads.sized(int(4 / tech.DBU))
        assert odd.area() == 0, spec


def test_mirrored_drops_keep_their_order_and_reach_their_units(layout):
    drawn = mirrored(layout)
    pads = sorted(drawn.terminals, key=lambda terminal: terminal.drawn.center().x)
    assert [terminal.net for terminal in pads] == HALF_ORDER
    assert_units_reach_their_pads(drawn)


def test_mirrored_stack_sets_the_bus_order(layout):
    stack = (["sp", "vgp", "dtop", "ap"], ["dbot", "bp", "xp", "outp"])
    drawn = mirrored(layout, stack=stack)
    l2n, layer = plate_nets(drawn.cell)
    heights = {}
    for terminal in drawn.terminals:
        net = l2n.probe_net(layer[tech.MET4], terminal.drawn.center())
        for spec in (tech.MET4, tech.MET3):
            for polygon in l2n.shapes_of_net(net, layer[spec], True).each():
                box = polygon.bbox().to_dtype(tech.DBU)
                if box.width() > 3 * UNIT and box.top < drawn.bbox().top - UNIT:   # a bus along the array
                    heights.setdefault((spec, terminal.net), box.center().y)
    for spec, nets in ((tech.MET4, stack[0]), (tech.MET3, stack[1])):
        found = [heights[spec, net] for net in nets]
        assert found == sorted(found, reverse=True), spec


@pytest.mark.parametrize("options, message", [
    ({"cells": [["ca_p", "cint_p"], ["ca_p", "cs_p"], ["ca_p", None], [None, None]]}, "cells place 1 units of 'cint_p'"),
    ({"cells": [["ca_p", "cint_p"], ["nokit_group", "cs_p"], ["ca_p", "cint_p"], [None, None]]}, "which is not a group"),
    ({"cells": [["ca_p", "cint_p"], ["ca_p"]]}, "is not a list of rows of equal length"),
    ({"drops": HALF_ORDER[::-1]}, "is not the left half's plates with 'dtop'"),
    ({"stack": (["sp", "vgp", "ap"], ["dbot", "bp", "xp", "outp"])}, "is not the left half's top nets"),
])
def test_mirrored_bad_options_fail(layout, options, message):
    with pytest.raises(SizeError, match=re.escape(message)):
        mirrored(layout, **options)


def test_mirrored_without_a_partner_fails(layout):
    from motcap.primitives.mim_array import mirrored_array
    partner = {key: value for key, value in PARTNER.items() if key != "outp"}
    with pytest.raises(SizeError, match="mirror gives no partner for outp"):
        mirrored_array(layout, "mim", UNIT, UNIT, HALF, DUMMY, partner, CELLS, drops=HALF_ORDER)


# OPEN TOP
TOPPED = [["ca_p", "cint_p"], ["ca_p", "cs_p"], ["ca_p", "cint_p"]]


def rows_of(drawn):
    """Units by row, lowest first."""
    heights = sorted({device.y for device in drawn.devices})
    return [[device for device in drawn.devices if device.y == y] for y in heights]


@pytest.mark.parametrize("options", [{}, {"ring_top": False}], ids=["default", "open"])
def test_ring_top_sets_the_dummy_row_above_the_core(layout, options):
    ringed = options.get("ring_top", True)
    drawn = mirrored(layout, cells=TOPPED, **options)
    rows = rows_of(drawn)
    assert len(rows) == len(TOPPED) + (2 if ringed else 1) == drawn.cell.property("rows")
    assert all(device.dummy for device in rows[0])
    if ringed:
        assert all(device.dummy and (device.top, device.bottom) == DUMMY for device in rows[-1])
    else:
        assert sorted(device.name.rsplit("_", 1)[0] for device in rows[-1] if not device.dummy) == \
            ["ca_n", "ca_p", "cint_n", "cint_p"]
    highest = max(box.top for box in capm_boxes(drawn))
    assert highest == pytest.approx(max(device.y for device in drawn.devices) + UNIT / 2, abs=tech.GRID)
    assert sum(not device.dummy for device in drawn.devices) == 2 * sum(count for *_, count in HALF)
    assert_units_reach_their_pads(drawn)


@pytest.mark.parametrize("ring_top", ["false", None, 2])
def test_garbled_ring_top_fails(layout, ring_top):
    with pytest.raises(SizeError, match=re.escape(f"ring_top = {ring_top!r}")):
        mirrored(layout, cells=TOPPED, ring_top=ring_top)
