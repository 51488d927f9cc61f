import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from motcap import cli, tech
from motcap.blocks import strongarm
from motcap.checks import rings
from motcap.design import Design, DesignError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "strongarm.toml"
STANDIN = ROOT / "tests" / "cases" / "strongarm_standin.sp"
# Stand-in device to drawn device; the stand-in draws each gate capacitor as two devices.
NAMES = {"xi1n": "MI1N", "xi1p": "MI1P", "xi2n": "MI2N", "xi2p": "MI2P", "xd1n": "MD1N", "xd1p": "MD1P",
         "xd2n": "MD2N", "xd2p": "MD2P", "xo1": "MO1", "xo2": "MO2", "xo3": "MO3", "xo4": "MO4", "xo5n": "MO5N",
         "xo5p": "MO5P", "xsnp": "MSNP", "xspp": "MSPP", "xsnn": "MSNN", "xspn": "MSPN", "xm0": "MT", "xm1": "MIN1",
         "xm2": "MIN2", "xm3": "MLN1", "xm4": "MLN2", "xm5": "MLP1", "xm6": "MLP2", "xr1": "MR1", "xr2": "MR2",
         "xr3": "MR3", "xr4": "MR4", "xvpn": "MVPN", "xvpp": "MVPP", "xvnn": "MVNN", "xvnp": "MVNP", "xa1": "MA1",
         "xa2": "MA2", "xa3": "MA3", "xa4": "MA4", "xb1": "MB1", "xb2": "MB2", "xb3": "MB3", "xb4": "MB4",
         "xcxp": "MCXP", "xcxp2": "MCXP", "xcxn": "MCXN", "xcxn2": "MCXN"}


def build(design=DESIGN):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, text = strongarm.build(layout, Design(design))
    return layout, top, text


@pytest.fixture(scope="module")
def built():
    return build()


def device(name):
    return name.rsplit("_", 1)[0]


def connection(drain, gate, source, body):
    return frozenset((drain, source)), gate, body


def standin():
    """{drawn device: (model, total w, l, connection)} of the stand-in."""
    found = {}
    for line in STANDIN.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] not in NAMES:
            continue
        drain, gate, source, body, model = fields[1:6]
        sizes = dict(field.split("=") for field in fields[6:])
        name = NAMES[fields[0]]
        total = found.get(name, (None, 0.0))[1] + float(sizes["w"])
        found[name] = (model, round(total, 6), float(sizes["l"]), connection(drain, gate, source, body))
    return found


def drawn(devices):
    found = {}
    for item in devices:
        if "dummy" in item.name:
            continue
        name = device(item.name)
        total = found.get(name, (None, 0.0))[1] + item.w
        found[name] = (f"sky130_fd_pr__{item.model}", round(total, 6), item.l,
                       connection(item.drain, item.gate, item.source, item.body))
    return found


def test_ports_in_order(built):
    _, _, text = built
    assert text.splitlines()[0] == ".subckt strongarm inp inn clk outp outn q qb vdda vssa"
    assert not re.search(r"\bm\s*=", text, re.I)


def test_devices_match_the_standin(built):
    _, top, _ = built
    assert drawn(top.devices) == standin()


def test_finger_totals_follow_the_design(built):
    _, top, _ = built
    design = Design(DESIGN)
    count = lambda name: sum(1 for item in top.devices if device(item.name) == name)
    width = lambda name: sum(item.w for item in top.devices if device(item.name) == name)
    assert count("MIN1") == count("MIN2") == design.table("input_pair.fingers")
    assert width("MIN1") == pytest.approx(design.table("input_pair.fingers") * design.table("input_pair.w"))
    assert count("MT") == design.table("tail.fingers")
    assert count("MCXP") == count("MCXN") == design.table("gate_cap.fingers")
    assert count("MA3") == count("MB4") == design.table("latch_nor_pmos.fingers")
    assert count("MVNP") == count("MVPP") == design.table("logic_pmos.fingers.output")
    assert {item.w for item in top.devices if device(item.name) == "MD2P"} == {design.table("delay_pmos.w")}


def test_input_pair_is_common_centroid(built):
    _, top, _ = built
    centres = []
    for name in ("MIN1", "MIN2"):
        members = [item for item in top.devices if device(item.name) == name]
        centres.append((sum(item.x for item in members) / len(members), sum(item.y for item in members) / len(members)))
    assert centres[0] == pytest.approx(centres[1], abs=tech.GRID)
    assert any("dummy" in item.name and item.l == Design(DESIGN).table("input_pair.l") for item in top.devices)


@pytest.mark.parametrize("left, right", [(left, right) for left, right in strongarm.HALF.items() if left.startswith("M")])
def test_halves_mirror_about_the_cell_axis(built, left, right):
    _, top, _ = built
    places = lambda name, sign: sorted((round(sign * item.x, 3), round(item.y, 3)) for item in top.devices
                                       if device(item.name) == name)
    assert places(left, -1) and places(left, -1) == places(right, 1)


def test_every_group_is_ringed(built, tmp_path):
    layout, top, _ = built
    path = tmp_path / "strongarm.gds"
    layout.write(str(path))
    (result,), _ = rings.check_file(path)
    assert result.name == "strongarm" and not result.failing()
    assert sum(len(group.gates) for group in result.groups) == len(top.devices)
    assert {group.kind for group in result.groups} == {"NMOS", "PMOS"}


@pytest.fixture
def designs(tmp_path):
    folder = tmp_path / "designs"
    folder.mkdir()
    shutil.copy(DESIGN, folder)
    return folder


def failure(designs, tmp_path, capsys):
    code = cli.main(["build", "strongarm", "--designs", str(designs), "--out", str(tmp_path / "build")])
    lines = capsys.readouterr().err.strip().splitlines()
    assert code != 0 and len(lines) == 1 and "strongarm.toml" in lines[0]
    assert not (tmp_path / "build").exists()
    return lines[0]


def test_garbled_design_fails_with_one_line(designs, tmp_path, capsys):
    (designs / "strongarm.toml").write_text("[tail\nw = = 2\n")
    assert "not valid TOML" in failure(designs, tmp_path, capsys)


def test_missing_key_fails_with_one_line(designs, tmp_path, capsys):
    path = designs / "strongarm.toml"
    path.write_text(path.read_text().replace("inverter = 1, ", ""))
    assert "logic_nmos.fingers.inverter is missing" in failure(designs, tmp_path, capsys)


@pytest.mark.parametrize("old, new, words", [
    ('[delay_pmos]                     # MD2P\nmodel = "pfet_01v8"\nw = 0.42', '[delay_pmos]\nmodel = "pfet_01v8"\nw = 0.415',
     ["delay_pmos.w", "0.415", "under the 0.42 um"]),
    ("fingers = 4                      # per half", "fingers = 6", ["input_pair.fingers", "6", "multiple of 4"]),
    ('[reset]                          # MR1 to MR4, gate clkc, outn outp x y to vdda\nmodel = "pfet_01v8"\nw = 1.0\nl = 0.15',
     '[reset]\nmodel = "pfet_01v8"\nw = 1.0\nl = 0.145', ["reset.l", "0.145", "under the 0.15 um"]),
])
def test_size_past_a_limit_fails(designs, tmp_path, capsys, old, new, words):
    path = designs / "strongarm.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    line = failure(designs, tmp_path, capsys)
    assert all(word in line for word in words)


def test_bad_design_raises_design_error():
    with pytest.raises(DesignError, match="cannot be read"):
        build(ROOT / "designs" / "no_such_strongarm.toml")
