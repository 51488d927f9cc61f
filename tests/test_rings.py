import re
from pathlib import Path

import klayout.db as db
import pytest

from motcap import cli, draw, tech
from motcap.primitives.guard_ring import CORNER_KEEP, guard_ring
from motcap.primitives.mosfet import mosfet

DESIGNS = Path(__file__).resolve().parents[1] / "designs"
MODEL = {"n": "nfet_01v8", "p": "pfet_01v8"}
KIND = {"n": "NMOS", "p": "PMOS"}
FAR = 100.0


def check(capsys, *paths):
    code = cli.main(["check", "rings", *map(str, paths)])
    output = capsys.readouterr()
    return code, output.out.splitlines(), output.err


def failing(lines):
    return [line for line in lines if "group:" in line]


class Cell:
    """A top cell that devices and rings are placed in, written to one GDS file."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell("top")
        self.count = 0

    def name(self, what):
        self.count += 1
        return f"{what}_{self.count}"

    def place(self, drawn_cell, dx=0.0):
        self.top.insert(db.DCellInstArray(drawn_cell.cell_index(), db.DTrans(db.DVector(dx, 0))))

    def device(self, channel, dx=0.0, well=False):
        """A two-finger device at dx; well draws an n-well over it, as a PMOS row without its ring needs."""
        drawn = mosfet(self.layout, self.name("m"), MODEL[channel], 1.0, 0.5, 2, "d", "g", "s", "b")
        self.place(drawn.cell, dx)
        box = drawn.bbox().moved(db.DVector(dx, 0))
        if well:
            grown = box.enlarged(0.2, 0.2)
            draw.box(self.top, tech.NWELL, grown.left, grown.bottom, grown.right, grown.top)
        return box

    def ring(self, kind, around, clearance=tech.RING_CLEARANCE):
        inner = around.enlarged(clearance, clearance)
        inner = db.DBox(tech.snap(inner.left), tech.snap(inner.bottom), tech.snap(inner.right), tech.snap(inner.top))
        drawn = guard_ring(self.layout, self.name("ring"), inner, kind, "b")
        self.place(drawn.cell)
        return drawn.cell, inner

    def write(self, path):
        self.layout.write(str(path))
        return path


def shapes(cell, spec):
    return cell.shapes(cell.layout().layer(*spec))


def replace(cell, spec, region):
    shapes(cell, spec).clear()
    shapes(cell, spec).insert(region)


def to_box(cell, box):
    return box.to_itype(cell.layout().dbu)


def well_only_under_tap(cell):
    """An n-tap ring whose n-well covers the tap band only, leaving the inside as substrate."""
    tap = db.Region(shapes(cell, tech.TAP)).merged()
    replace(cell, tech.NWELL, tap.sized(round(tech.NWELL_NTAP_ENCLOSURE / tech.DBU)))


def split(ring, inner, gap):
    """Draw the ring's bottom side as two tap pieces, gap apart, near its left corner."""
    tap = db.Region(shapes(ring, tech.TAP)).merged()
    cut = inner.left + CORNER_KEEP / 2
    low = inner.bottom - 2 * tech.RING_TAP_WIDTH
    left = tap & db.Region(to_box(ring, db.DBox(inner.left - FAR, low, cut, inner.bottom)))
    right = tap - db.Region(to_box(ring, db.DBox(inner.left - FAR, low, cut + gap, inner.bottom)))
    shapes(ring, tech.TAP).clear()
    shapes(ring, tech.TAP).insert(left)
    shapes(ring, tech.TAP).insert(right)
    assert len(list(shapes(ring, tech.TAP).each())) == 2


# CLOSURE
@pytest.mark.parametrize("gap, reason", [(0.0, None), (tech.GRID, "p-tap ring open")])
def test_ring_split_on_its_bottom_side(tmp_path, capsys, gap, reason):
    cell = Cell()
    ring, inner = cell.ring("ptap", cell.device("n"))
    split(ring, inner, gap)
    code, lines, _ = check(capsys, cell.write(tmp_path / "split.gds"))
    if reason is None:
        assert code == 0 and failing(lines) == []
        assert lines[-1].endswith("top: pass, 2 gates in 1 groups, 0 failing")
    else:
        assert code == 1 and len(failing(lines)) == 1
        assert f"top: NMOS group: {reason}, 2 gates" in lines[0]


@pytest.mark.parametrize("inner_kind", ["ptap", "ntap"])
@pytest.mark.parametrize("inner_first", [True, False])
def test_open_ring_of_the_own_type_is_named_first(tmp_path, capsys, inner_kind, inner_first):
    cell = Cell()
    device = cell.device("n")
    rings = [(inner_kind, tech.RING_CLEARANCE), ("ntap" if inner_kind == "ptap" else "ptap", 3.0)]
    for kind, clearance in rings if inner_first else reversed(rings):
        ring, inner = cell.ring(kind, device, clearance)
        split(ring, inner, tech.GRID)
        if kind == "ntap":
            well_only_under_tap(ring)
    code, lines, _ = check(capsys, cell.write(tmp_path / "open.gds"))
    assert code == 1 and len(failing(lines)) == 1
    assert "NMOS group: p-tap ring open," in lines[0]


# TYPE
def test_ptap_ring_around_pmos_is_the_wrong_type(tmp_path, capsys):
    cell = Cell()
    device = cell.device("p", well=True)
    cell.ring("ptap", device)
    code, lines, _ = check(capsys, cell.write(tmp_path / "wrong.gds"))
    assert code == 1 and len(failing(lines)) == 1
    assert "PMOS group: wrong type, p-tap ring," in lines[0]


def test_ntap_ring_around_nmos_is_the_wrong_type(tmp_path, capsys):
    cell = Cell()
    device = cell.device("n")
    ring, _ = cell.ring("ntap", device)
    well_only_under_tap(ring)
    code, lines, _ = check(capsys, cell.write(tmp_path / "wrong.gds"))
    assert code == 1 and len(failing(lines)) == 1
    assert "NMOS group: wrong type, n-tap ring," in lines[0]


@pytest.mark.parametrize("inner_kind, named", [("ptap", "p-tap"), (None, "unclassified tap")])
@pytest.mark.parametrize("inner_first", [True, False])
def test_wrong_type_names_the_innermost_ring(tmp_path, capsys, inner_kind, named, inner_first):
    # A tap ring with its implant taken away is neither p-tap nor n-tap.
    cell = Cell()
    device = cell.device("p", well=True)
    rings = [(inner_kind, tech.RING_CLEARANCE), ("ptap" if inner_kind is None else None, 3.0)]
    for kind, clearance in rings if inner_first else reversed(rings):
        ring, _ = cell.ring("ptap", device, clearance)
        if kind is None:
            shapes(ring, tech.PSDM).clear()
    code, lines, _ = check(capsys, cell.write(tmp_path / "wrong.gds"))
    assert code == 1 and len(failing(lines)) == 1
    assert f"PMOS group: wrong type, {named} ring," in lines[0]


@pytest.mark.parametrize("channel", ["n", "p"])
def test_ring_of_the_right_type_passes(tmp_path, capsys, channel):
    cell = Cell()
    device = cell.device(channel)
    cell.ring("ptap" if channel == "n" else "ntap", device)
    code, lines, _ = check(capsys, cell.write(tmp_path / "right.gds"))
    assert code == 0 and lines == [f"{tmp_path / 'right.gds'}: top: pass, 2 gates in 1 groups, 0 failing"]


# CONTACTS
def test_ring_without_contacts(tmp_path, capsys):
    cell = Cell()
    ring, _ = cell.ring("ptap", cell.device("n"))
    shapes(ring, tech.LICON).clear()
    code, lines, _ = check(capsys, cell.write(tmp_path / "bare.gds"))
    assert code == 1
    assert "NMOS group: p-tap ring not contacted on the bottom, top, left, right sides" in failing(lines)[0]


def test_ring_without_contacts_on_one_side(tmp_path, capsys):
    cell = Cell()
    ring, inner = cell.ring("ntap", cell.device("p"))
    without_left_contacts(ring, inner)
    code, lines, _ = check(capsys, cell.write(tmp_path / "left.gds"))
    assert code == 1
    assert "PMOS group: n-tap ring not contacted on the left side," in failing(lines)[0]


def without_left_contacts(ring, inner):
    kept = [shape.dbox for shape in shapes(ring, tech.LICON).each() if shape.dbox.center().x > inner.left]
    assert len(kept) < len(list(shapes(ring, tech.LICON).each()))
    shapes(ring, tech.LICON).clear()
    for box in kept:
        shapes(ring, tech.LICON).insert(box)


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("inner_bare", [True, False])
def test_contacts_named_for_the_ring_that_misses_fewest_sides(tmp_path, capsys, inner_first, inner_bare):
    cell = Cell()
    device = cell.device("n")
    rings = [(inner_bare, tech.RING_CLEARANCE), (not inner_bare, 3.0)]
    for bare, clearance in rings if inner_first else reversed(rings):
        ring, inner = cell.ring("ptap", device, clearance)
        if bare:
            shapes(ring, tech.LICON).clear()
        else:
            without_left_contacts(ring, inner)
    code, lines, _ = check(capsys, cell.write(tmp_path / "pick.gds"))
    assert code == 1 and len(failing(lines)) == 1
    assert "NMOS group: p-tap ring not contacted on the left side," in lines[0]


def test_ring_without_li1_on_one_side(tmp_path, capsys):
    cell = Cell()
    ring, inner = cell.ring("ptap", cell.device("n"))
    local = db.Region(shapes(ring, tech.LI1)).merged()
    replace(ring, tech.LI1, local - db.Region(to_box(ring, db.DBox(inner.right, -FAR, FAR, FAR))))
    code, lines, _ = check(capsys, cell.write(tmp_path / "right_side.gds"))
    assert code == 1
    assert "NMOS group: p-tap ring not contacted on the right side," in failing(lines)[0]


# GROUPS
@pytest.mark.parametrize("ringed", ["n", "p"])
def test_only_one_of_two_groups_ringed(tmp_path, capsys, ringed):
    cell = Cell()
    bare = "p" if ringed == "n" else "n"
    cell.ring("ptap" if ringed == "n" else "ntap", cell.device(ringed))
    box = cell.device(bare, dx=20.0, well=bare == "p")
    code, lines, _ = check(capsys, cell.write(tmp_path / "one.gds"))
    assert code == 1
    assert len(failing(lines)) == 1
    assert f"top: {KIND[bare]} group: no ring, 2 gates at x " in lines[0]
    left, right = map(float, re.search(r"at x (\S+) to (\S+),", lines[0]).groups())
    assert box.left < left < right < box.right
    assert lines[-1].endswith("top: FAIL, 4 gates in 2 groups, 1 failing")


@pytest.mark.parametrize("inner_first", [True, False])
def test_nested_rings_make_one_group_each(tmp_path, capsys, inner_first):
    # The inner n-tap ring is the wrong type for its NMOS, but the outer p-tap ring holds both devices.
    cell = Cell()
    near = cell.device("n")
    far = cell.device("n", dx=12.0)
    both = near + far
    if inner_first:
        ring, _ = cell.ring("ntap", near)
        cell.ring("ptap", both, clearance=3.0)
    else:
        cell.ring("ptap", both, clearance=3.0)
        ring, _ = cell.ring("ntap", near)
    well_only_under_tap(ring)
    code, lines, _ = check(capsys, cell.write(tmp_path / "nested.gds"))
    assert code == 0 and lines[-1].endswith("top: pass, 4 gates in 2 groups, 0 failing")


def test_gate_that_is_neither_nmos_nor_pmos(tmp_path, capsys):
    cell = Cell()
    cell.device("n", well=True)
    code, lines, _ = check(capsys, cell.write(tmp_path / "odd.gds"))
    assert code == 1
    assert "unclassified group: neither NMOS nor PMOS (nsdm, inside nwell)" in failing(lines)[0]


# INPUTS
def test_missing_file(tmp_path, capsys):
    code, lines, err = check(capsys, tmp_path / "none.gds")
    assert code == 1 and lines == []
    assert f"{tmp_path / 'none.gds'}: no such file" in err


@pytest.mark.parametrize("content", [b"garbage \x00\x01\x02 bytes", b"\x00\x06\x00\x02\x02\x58 cut short \xff", b""])
def test_unreadable_file(tmp_path, capsys, content):
    path = tmp_path / "garbage.gds"
    path.write_bytes(content)
    code, lines, err = check(capsys, path)
    assert code == 1 and lines == []
    assert f"{path}: cannot be read" in err


def test_truncated_gds(tmp_path, capsys):
    cell = Cell()
    cell.ring("ptap", cell.device("n"))
    whole = cell.write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    code, lines, err = check(capsys, path)
    assert code == 1 and lines == []
    assert f"{path}: cannot be read" in err


def test_file_with_no_transistor(tmp_path, capsys):
    cell = Cell()
    cell.ring("ptap", db.DBox(0, 0, 4, 4))
    code, lines, err = check(capsys, cell.write(tmp_path / "ring_only.gds"))
    assert code == 1 and lines == []
    assert "ring_only.gds: no transistor" in err


def test_one_bad_file_fails_the_run(tmp_path, capsys):
    cell = Cell()
    cell.ring("ptap", cell.device("n"))
    good = cell.write(tmp_path / "good.gds")
    code, lines, err = check(capsys, good, tmp_path / "none.gds")
    assert code == 1 and lines[-1].endswith("top: pass, 2 gates in 1 groups, 0 failing")
    assert "none.gds: no such file" in err


# BUILT CELL
def test_fc_ota_passes(tmp_path, capsys):
    layout, top, _ = cli.build_cell("fc_ota", DESIGNS)
    path = tmp_path / "fc_ota.gds"
    layout.write(str(path))
    code, lines, err = check(capsys, path)
    assert code == 0, lines + [err]
    assert lines == [f"{path}: fc_ota: pass, {len(top.devices)} gates in 6 groups, 0 failing"]
