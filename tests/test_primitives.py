import klayout.db as db
import pytest

from motcap import tech
from motcap.primitives.cascode_mirror import cascode_mirror
from motcap.primitives.diff_pair import diff_pair
from motcap.primitives.guard_ring import NTAP_CONTACT_PITCH, guard_ring
from motcap.primitives.mosfet import SizeError, mosfet

PAIR = dict(model="nfet_01v8", w=2.0, l=0.5, gate_a="inp", gate_b="inn", drain_a="dp", drain_b="dn",
            source="tail", body="vssa")


def region(cell, spec):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec)))


def centroid(devices, prefix):
    members = [device for device in devices if device.name.startswith(prefix)]
    return (sum(device.x for device in members) / len(members), sum(device.y for device in members) / len(members))


# FINGERS
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_mosfet_draws_one_gate_per_finger(layout, fingers):
    drawn = mosfet(layout, "m", "pfet_01v8", 1.5, 0.35, fingers, "d", "g", "s", "vdda")
    gates = region(drawn.cell, tech.POLY) & region(drawn.cell, tech.DIFF)
    assert len(drawn.devices) == fingers
    assert gates.count() == fingers
    assert {device.model for device in drawn.devices} == {"pfet_01v8"}


@pytest.mark.parametrize("style, rows", [("interdigitated", 1), ("common_centroid", 2)])
def test_diff_pair_halves_get_the_fingers_asked_for(layout, style, rows):
    drawn = diff_pair(layout, "pair", fingers=8, style=style, devices=("MA", "MB"), **PAIR)
    names = [device.name for device in drawn.devices]
    assert sum(name.startswith("MA_") for name in names) == 8
    assert sum(name.startswith("MB_") for name in names) == 8
    assert sum("dummy" in name for name in names) == 2 * rows


def test_diff_pair_refuses_a_finger_count_that_cannot_be_split(layout):
    with pytest.raises(SizeError, match="multiple of 4"):
        diff_pair(layout, "pair", fingers=6, style="common_centroid", **PAIR)


def test_degenerated_pair_keeps_each_half_on_its_own_source(layout):
    drawn = diff_pair(layout, "pair", model="nfet_01v8_lvt", w=2.0, l=0.5, gate_a="inp", gate_b="inn", drain_a="dp",
                      drain_b="dn", source=("sa", "sb"), body="vssa", fingers=4, style="interdigitated",
                      devices=("MA", "MB"))
    row = sorted(drawn.devices, key=lambda device: device.x)
    assert {device.source for device in row if device.name.startswith("MA_")} == {"sa"}
    assert {device.source for device in row if device.name.startswith("MB_")} == {"sb"}
    assert (row[0].source, row[-1].source) == ("sa", "sb")
    diffusion = region(drawn.cell, tech.DIFF).merged()
    assert diffusion.count() == 4    # one island a two-finger unit, the dummies joined to their neighbours


# DUMMIES
@pytest.mark.parametrize("style", ["interdigitated", "common_centroid"])
def test_every_row_of_a_diff_pair_ends_in_dummies(layout, style):
    drawn = diff_pair(layout, "pair", fingers=8, style=style, devices=("MA", "MB"), **PAIR)
    for y in sorted({device.y for device in drawn.devices}):
        row = sorted((device for device in drawn.devices if device.y == y), key=lambda device: device.x)
        assert "dummy" in row[0].name and "dummy" in row[-1].name
        assert not any("dummy" in device.name for device in row[1:-1])
        assert row[0].gate == row[-1].gate == "vssa"


# CENTROIDS AND SYMMETRY
def test_common_centroid_halves_share_one_centroid(layout):
    drawn = diff_pair(layout, "pair", fingers=8, style="common_centroid", devices=("MA", "MB"), **PAIR)
    (ax, ay), (bx, by) = centroid(drawn.devices, "MA_"), centroid(drawn.devices, "MB_")
    assert abs(ax - bx) <= tech.GRID and abs(ay - by) <= tech.GRID


def test_interdigitated_halves_are_one_unit_apart(layout):
    drawn = diff_pair(layout, "pair", fingers=4, style="interdigitated", devices=("MA", "MB"), **PAIR)
    (ax, _), (bx, _) = centroid(drawn.devices, "MA_"), centroid(drawn.devices, "MB_")
    assert bx - ax == pytest.approx(2 * (0.5 + tech.SD_LENGTH), abs=tech.GRID)


@pytest.mark.parametrize("style", ["interdigitated", "common_centroid"])
def test_diff_pair_halves_mirror_into_each_other(layout, style):
    drawn = diff_pair(layout, "pair", fingers=8, style=style, devices=("MA", "MB"), **PAIR)
    middle = sum(device.x for device in drawn.devices) / len(drawn.devices)
    place = lambda prefix, sign: sorted((round(sign * (device.x - middle), 3), round(device.y, 3))
                                        for device in drawn.devices if device.name.startswith(prefix))
    assert place("MA_", 1) == place("MB_", -1)


def test_mirrored_mirror_row_is_symmetric(layout):
    drawn = cascode_mirror(layout, "mir", "nfet_01v8", 2.0, 1.0, "bias", "vssa", "vssa",
                           [("MA", "da", 3), ("MT", "tail", 1)], mirror={"MA": "MB", "da": "db"})
    names = [device.name for device in sorted(drawn.devices, key=lambda device: device.x)]
    assert len(names) == len(set(names))
    a = sorted(-device.x for device in drawn.devices if device.name.startswith("MA_"))
    b = sorted(device.x for device in drawn.devices if device.name.startswith("MB_"))
    middle = sum(device.x for device in drawn.devices) / len(drawn.devices)
    assert [x + 2 * middle for x in a] == pytest.approx(b, abs=tech.GRID)
    assert sum(name.startswith("MT_") for name in names) == 2


# GUARD RING
@pytest.mark.parametrize("kind, implant", [("ptap", tech.PSDM), ("ntap", tech.NSDM)])
def test_guard_ring_is_closed_and_contacted(layout, kind, implant):
    inner = db.DBox(0, 0, 6, 4)
    drawn = guard_ring(layout, "ring", inner, kind, "body")
    tap = region(drawn.cell, tech.TAP).merged()
    assert tap.count() == 1 and tap[0].holes() == 1
    assert not (region(drawn.cell, tech.TAP) - region(drawn.cell, implant))
    licons = region(drawn.cell, tech.LICON)
    for side in (db.DBox(0, -1, 6, 0), db.DBox(0, 4, 6, 5), db.DBox(-1, 0, 0, 4), db.DBox(6, 0, 7, 4)):
        assert (licons & db.Region(side.to_itype(tech.DBU))).count() >= (4 if kind == "ptap" else 1)
    assert bool(region(drawn.cell, tech.NWELL)) == (kind == "ntap")


@pytest.mark.parametrize("kind, pitch", [("ptap", tech.LICON_SIZE + tech.LICON_SPACE), ("ntap", NTAP_CONTACT_PITCH)])
def test_guard_ring_contact_pitch(layout, kind, pitch):
    drawn = guard_ring(layout, "ring", db.DBox(0, 0, 20, 4), kind, "body")
    bottom = db.Region(db.DBox(0, -1, 20, 0).to_itype(tech.DBU))
    xs = sorted(polygon.bbox().center().x * tech.DBU for polygon in (region(drawn.cell, tech.LICON) & bottom).each())
    assert {round(b - a, 3) for a, b in zip(xs, xs[1:])} == {round(pitch, 3)}
