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
