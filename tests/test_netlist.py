import re
from pathlib import Path

import klayout.db as db
import pytest

from motcap import cli, netlist, tech
from motcap.primitives.mosfet import mosfet

DESIGNS = Path(__file__).resolve().parents[1] / "designs"


def test_junctions_of_a_three_finger_device_by_hand(layout):
    drawn = mosfet(layout, "m", "nfet_01v8", 2.0, 0.5, 3, "d", "g", "s", "vssa")
    first, middle, last = drawn.devices

    # An end diffusion is 0.055 + 0.17 + 0.06 = 0.285 um long (licon.11, licon.1, licon.5c) and all its
    # own; a shared one is 0.055 + 0.17 + 0.055 = 0.28 um and split between two fingers.
    assert (first.as_, first.ps) == pytest.approx((0.285 * 2.0, 2 * (0.285 + 2.0)))
    assert (first.ad, first.pd) == pytest.approx((0.28 * 2.0 / 2, 0.28 + 2.0))
    assert (middle.ad, middle.as_) == pytest.approx((0.28, 0.28))
    assert (last.ad, last.pd) == pytest.approx((0.57, 4.57))


@pytest.mark.parametrize("fingers", [1, 4, 7])
def test_junction_areas_add_up_to_the_drawn_diffusion(layout, fingers):
    drawn = mosfet(layout, "m", "pfet_01v8", 1.3, 0.35, fingers, "d", "g", "s", "vdda")
    cell = drawn.cell
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.POLY)))
    drawn_area = (diffusion - poly).area() * tech.DBU ** 2
    assert sum(device.ad + device.as_ for device in drawn.devices) == pytest.approx(drawn_area, abs=1e-6)


def test_netlist_lines_carry_every_junction_and_no_multiplier(layout):
    drawn = mosfet(layout, "m", "nfet_01v8_lvt", 1.0, 0.15, 2, "d", "g", "s", "vssa")
    text = netlist.subckt("cell", ["d", "g", "s", "vssa"], drawn.devices)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 2
    for line in lines:
        assert "sky130_fd_pr__nfet_01v8_lvt" in line
        assert all(re.search(rf"\b{key}=[0-9.]+", line) for key in ("w", "l", "ad", "as", "pd", "ps"))
        assert not re.search(r"\bm\s*=", line, re.I)
    assert text.startswith(".subckt cell d g s vssa\n") and text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("name", sorted(cli.CELLS))
def test_every_transistor_of_every_cell_has_its_junctions(name):
    _, _, text = cli.build_cell(name, DESIGNS)
    fets = [line for line in text.splitlines() if re.search(r"sky130_fd_pr__[np]fet", line)]
    assert fets
    for line in fets:
        values = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", line))
        assert set(values) == {"ad", "as", "pd", "ps"}, line
        assert all(float(value) > 0 for value in values.values()), line
