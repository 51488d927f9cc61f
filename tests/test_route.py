import klayout.db as db

from motcap import route, tech
from motcap.primitives.mim_array import mim_array
from motcap.primitives.mosfet import mosfet
from conftest import upper_metal_nets


def via2_count(source):
    layout = db.Layout()
    layout.dbu = tech.DBU
    wide = mosfet(layout, "wide", "nfet_01v8", 2.0, 0.5, 16, "d", "g", source, "vssa")
    other = mosfet(layout, "other", "nfet_01v8", 2.0, 0.5, 2, "d", "g2", "vssa", "vssa")
    rows = [route.Row("low", "ptap", "vssa", route.side_by_side(wide)),
            route.Row("high", "ptap", "vssa", route.side_by_side(other))]
    top = route.assemble(layout, "top", rows, ["d", "g", "g2", "vssa"])
    cuts = db.Region(top.cell.begin_shapes_rec(layout.layer(*tech.VIA2)))
    return cuts.count()


def test_a_supply_bus_rises_at_several_slots():
    # A 16-finger bus is about 14 um long, room for a stub every SUPPLY_STUB_PITCH slots.
    assert via2_count("vssa") - via2_count("src") >= 3


def dropped_array(layout):
    """A device row below a ringless row holding a small array whose buses drop to met4 pads."""
    device = mosfet(layout, "dev", "nfet_01v8", 2.0, 0.5, 2, "bot", "g", "vssa", "vssa")
    array = mim_array(layout, "caps", 4.0, 4.0, [("c", "tp", "bot", 2)], ("vdda", "vssa"), buses="below")
    rows = [route.Row("devices", "ptap", "vssa", route.side_by_side(device)),
            route.Row("caps", None, "vssa", route.side_by_side(array), crossable=False)]
    return route.assemble(layout, "top", rows, ["bot", "g", "tp", "vdda", "vssa"]), array


def test_a_row_without_a_ring_draws_no_tap(layout):
    dropped_array(layout)
    caps = layout.cell("top_caps")
    assert caps is not None
    assert db.Region(caps.begin_shapes_rec(layout.layer(*tech.TAP))).is_empty()
    assert not db.Region(layout.cell("top_devices").begin_shapes_rec(layout.layer(*tech.TAP))).is_empty()


def test_a_met4_pad_that_drops_reaches_its_track(layout):
    top, array = dropped_array(layout)
    l2n, layer = upper_metal_nets(top.cell)
    # The label of each port sits on its met2 track, and the array labels each bus; both are one net.
    def labels(spec):
        found = {}
        shapes = top.cell.begin_shapes_rec(layout.layer(*tech.LABEL[spec]))
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text
                found[text.string] = shapes.dtrans() * db.DPoint(text.x * tech.DBU, text.y * tech.DBU)
            shapes.next()
        return found

    tracks = labels(tech.MET2)
    for terminal in array.terminals:
        bus_layer = tech.MET4 if terminal.net in ("tp", "vdda") else tech.MET3
        bus = l2n.probe_net(layer[bus_layer], labels(bus_layer)[terminal.net])
        track = l2n.probe_net(layer[tech.MET2], tracks[terminal.net])
        assert bus is not None and track is not None and bus.cluster_id == track.cluster_id, terminal.net


# MIRRORED HALVES
def mirrored_rows(layout, mirror=None, spaced=()):
    """Two rows whose right items are mirror images of the left ones on partner nets, and a
    middle item of the shared gate net; ap and an have terminals in both rows."""
    def pair(name, row, nets):
        left = mosfet(layout, f"{name}_{row}", "nfet_01v8", 2.0, 0.5, 2, *nets, "vssa")
        right = mosfet(layout, f"{name}_{row}n", "nfet_01v8", 2.0, 0.5, 2, *[net.replace("p", "n") if net.endswith("p") else net
                                                                               for net in nets], "vssa")
        return left, route.mirrored(layout, right, f"{name}_{row}_mirrored")
    low_left, low_right = pair("m", "low", ["ap", "clk", "bp"])
    high_left, high_right = pair("m", "high", ["ap", "clk", "cp"])
    middle = mosfet(layout, "mid", "nfet_01v8", 2.0, 0.5, 2, "clk", "clk", "vssa", "vssa")
    rows = [route.Row("low", "ptap", "vssa", route.side_by_side(low_left, middle, low_right)),
            route.Row("high", "ptap", "vssa", route.side_by_side(high_left, high_right))]
    return route.assemble(layout, "top", rows, ["ap", "an", "bp", "bn", "cp", "cn", "clk", "vssa"], mirror=mirror, spaced=spaced)


PAIRS = {"ap": "an", "an": "ap", "bp": "bn", "bn": "bp", "cp": "cn", "cn": "cp"}


def net_shapes(top, spec, net):
    l2n, layer = upper_metal_nets(top.cell)
    shapes = top.cell.begin_shapes_rec(top.cell.layout().layer(*tech.LABEL[tech.MET2]))
    while not shapes.at_end():
        text = shapes.shape().text if shapes.shape().is_text() else None
        if text is not None and text.string == net:
            point = shapes.dtrans() * db.DPoint(text.x * tech.DBU, text.y * tech.DBU)
            found = l2n.probe_net(layer[tech.MET2], point)
            return [polygon.bbox().to_dtype(tech.DBU) for polygon in l2n.shapes_of_net(found, layer[spec], True).each()]
        shapes.next()
    raise AssertionError(f"no label {net}")


def test_partner_nets_are_wired_in_mirror_image(layout):
    top = mirrored_rows(layout, mirror=PAIRS)
    for net in ("ap", "bp", "cp"):
        for spec in (tech.MET2, tech.MET3):
            left = sorted((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)) for box in net_shapes(top, spec, net))
            right = sorted((round(-box.right, 3), round(box.bottom, 3), round(-box.left, 3), round(box.top, 3))
                           for box in net_shapes(top, spec, PAIRS[net]))
            assert left == right, (net, spec)


def crowded(layout, spaced):
    """Three nets whose terminals sit in the same place in both rows, so their columns crowd together."""
    low = [mosfet(layout, f"low{index}", "nfet_01v8", 2.0, 0.5, 2, net, "g", "vssa", "vssa") for index, net in enumerate("dae")]
    high = [mosfet(layout, f"high{index}", "nfet_01v8", 2.0, 0.5, 2, net, "h", "vssa", "vssa") for index, net in enumerate("dae")]
    rows = [route.Row("low", "ptap", "vssa", route.side_by_side(*low)), route.Row("high", "ptap", "vssa", route.side_by_side(*high))]
    return route.assemble(layout, "top", rows, ["a", "d", "e", "g", "h", "vssa"], spaced=spaced)


def neighbours_of_column(layout, top, net, slots):
    """Met3 of other nets within slots of the net's column, which is its tallest met3."""
    own = net_shapes(top, tech.MET3, net)
    column = max(own, key=lambda box: box.height())
    others = db.Region(top.cell.begin_shapes_rec(layout.layer(*tech.MET3))).merged() - \
        db.Region([db.Box(box.to_itype(tech.DBU)) for box in own])
    beside = db.DBox(column.left - slots * tech.SLOT_PITCH, column.bottom + 1, column.right + slots * tech.SLOT_PITCH, column.top - 1)
    return others & db.Region(beside.to_itype(tech.DBU))


def test_a_spaced_column_keeps_its_neighbour_slots_free(layout):
    assert not neighbours_of_column(layout, crowded(layout, ()), "a", 2).is_empty()   # the case is crowded
    spaced = db.Layout()
    spaced.dbu = tech.DBU
    assert neighbours_of_column(spaced, crowded(spaced, ("a",)), "a", 2).is_empty()
