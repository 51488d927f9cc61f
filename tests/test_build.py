import re
import shutil
from pathlib import Path

import pytest

from motcap import cli

DESIGNS = Path(__file__).resolve().parents[1] / "designs"


@pytest.fixture
def designs(tmp_path):
    folder = tmp_path / "designs"
    shutil.copytree(DESIGNS, folder)
    return folder


def build(designs, out, capsys):
    code = cli.main(["build", "--designs", str(designs), "--out", str(out)])
    return code, capsys.readouterr()


def spoil(designs, section, key, value, cell="fc_ota"):
    """Replace one key's value inside one [section] of a cell's design file."""
    path = designs / f"{cell}.toml"
    lines, inside, done = path.read_text().splitlines(), False, False
    for index, line in enumerate(lines):
        if line.startswith("["):
            inside = line.split("#")[0].strip() == f"[{section}]"
        elif inside and re.match(rf"{key}\s*=", line):
            lines[index], done = f"{key} = {value}", True
    assert done, (section, key)
    path.write_text("\n".join(lines) + "\n")


def test_clean_design_builds(designs, tmp_path, capsys):
    code, output = build(designs, tmp_path / "build", capsys)
    assert code == 0, output.err
    assert (tmp_path / "build/gds/fc_ota.gds").stat().st_size > 0
    spice = (tmp_path / "build/spice/fc_ota.spice").read_text()
    assert ".subckt fc_ota inp inn outp outn cmfb cmref ibias iaux1 iaux2 vdda vssa" in spice
    assert not re.search(r"\bm\s*=", spice, re.I)


@pytest.mark.parametrize("cell, section, key, value, words", [
    ("fc_ota", "input_pair", "model", '"nokit_nfet_01v8"', ["input_pair.model", "nokit_nfet_01v8"]),
    ("fc_ota", "input_pair", "w", "-4.0", ["input_pair.w", "-4.0"]),
    ("fc_ota", "input_pair", "w", "0", ["input_pair.w", "0"]),
    ("fc_ota", "pmos_source", "l", "0.5003", ["pmos_source.l", "0.5003"]),
    ("fc_ota", "input_pair", "fingers", "6", ["input_pair.fingers", "6"]),
    ("fc_ota", "input_pair", "fingers", '"eight"', ["input_pair.fingers", "eight"]),
    ("fc_ota", "input_pair", "style", '"spiral"', ["input_pair.style", "spiral"]),
    ("fc_ota", "nmos_cascode", "fingers", "{output = 1, reference = 1, pmos_bias = 1, replica = 0}",
     ["nmos_cascode.fingers.replica", "0"]),
    ("fc_ota", "nmos_mirror", "fingers", "{sink = 2, tail = 8, reference = 1, pmos_bias = 1, cascode_bias = 1}",
     ["nmos_mirror.fingers.replica", "missing"]),
    ("fc_ota", "cmfb_load", "fingers", "0", ["cmfb_load.fingers", "0"]),
    ("sc_integrator", "cmfb_switch_nmos", "w", '"wide"', ["cmfb_switch_nmos.w", "wide"]),
    ("sc_integrator", "cmfb_switch_nmos", "w", "0.2", ["cmfb_switch_nmos.w", "0.2"]),
    ("sc_integrator", "cmfb_switch_pmos", "model", '"pfet_lvt"', ["cmfb_switch_pmos.model", "pfet_lvt"]),
    pytest.param("sc_integrator", "cmfb_switch_pmos", "model", '"nfet_01v8_lvt"', ["cmfb_switch_pmos.model", "channel"],
                 marks=pytest.mark.xfail(strict=True, reason="listed miss: transmission_gate stops an NMOS model on "
                                         "a PMOS switch, but names the cell sc_integrator_s13p, not the file or key")),
    ("sc_integrator", "capacitors", "sensing", "0", ["capacitors.sensing", "0"]),
    ("sc_integrator", "switch_fingers", "cmfb_reset", "[1]", ["switch_fingers.cmfb_reset", "[1]"]),
])
def test_bad_design_stops_with_one_line_and_writes_nothing(designs, tmp_path, capsys, cell, section, key, value, words):
    spoil(designs, section, key, value, cell)
    code, output = build(designs, tmp_path / "build", capsys)
    assert code != 0
    lines = output.err.strip().splitlines()
    assert len(lines) == 1
    assert f"{cell}.toml" in lines[0] and all(word in lines[0] for word in words)
    assert not (tmp_path / "build").exists()


def test_missing_group(designs, tmp_path, capsys):
    path = designs / "fc_ota.toml"
    path.write_text(path.read_text().replace("[nmos_cascode_bias]", "[nmos_cascode_bias_typo]"))
    code, output = build(designs, tmp_path / "build", capsys)
    assert code != 0 and "fc_ota.toml" in output.err and "nmos_cascode_bias.model is missing" in output.err
    assert not (tmp_path / "build").exists()


def test_garbled_design_file(designs, tmp_path, capsys):
    (designs / "fc_ota.toml").write_text("[input_pair\nw = = 3\n")
    code, output = build(designs, tmp_path / "build", capsys)
    assert code != 0 and "fc_ota.toml" in output.err and "not valid TOML" in output.err
    assert not (tmp_path / "build").exists()


def test_missing_design_file(designs, tmp_path, capsys):
    (designs / "fc_ota.toml").unlink()
    code, output = build(designs, tmp_path / "build", capsys)
    assert code != 0 and "fc_ota.toml" in output.err and "cannot be read" in output.err
    assert not (tmp_path / "build").exists()


def test_failed_build_leaves_earlier_output_alone(designs, tmp_path, capsys):
    out = tmp_path / "build"
    assert build(designs, out, capsys)[0] == 0
    before = (out / "spice/fc_ota.spice").read_text()
    files = sorted(path.name for path in out.rglob("*"))
    spoil(designs, "input_pair", "w", "0")
    assert build(designs, out, capsys)[0] != 0
    assert (out / "spice/fc_ota.spice").read_text() == before
    assert sorted(path.name for path in out.rglob("*")) == files
    assert {f"{name}.{kind}" for name in cli.CELLS for kind in ("gds", "spice")} <= set(files)


@pytest.mark.parametrize("integrating, ratio", [(2, "0.5"), (4, "0.25")])
def test_benches_read_the_drawn_capacitor_ratio(designs, tmp_path, capsys, integrating, ratio):
    path = designs / "sc_integrator.toml"
    text = re.sub(r"^integrating = 2\b", f"integrating = {integrating}", path.read_text(), flags=re.M)
    # Four Cint units and Cs fill the column beside the axis, so the array takes a row more.
    path.write_text(re.sub(r"^rows = 5\b", f"rows = {4 + integrating // 2}", text, flags=re.M))
    code, output = build(designs, tmp_path / "build", capsys)
    assert code == 0, output.err
    params = (tmp_path / "build/spice/sc_integrator.params.sp").read_text()
    assert re.search(rf"^\.param cs_cint={ratio}$", params, re.M)
    spice = (tmp_path / "build/spice/sc_integrator.spice").read_text()
    assert len(re.findall(r"^XC\S+ sump outp ", spice, re.M)) == integrating


@pytest.mark.parametrize("sensing, refresh", [(1, 1), (2, 1)])
def test_benches_read_the_drawn_cmfb_capacitors(designs, tmp_path, capsys, sensing, refresh):
    path = designs / "sc_integrator.toml"
    text = re.sub(r"^sensing = 1\b", f"sensing = {sensing}", path.read_text(), flags=re.M)
    path.write_text(re.sub(r"^refresh = 1\b", f"refresh = {refresh}", text, flags=re.M))
    code, output = build(designs, tmp_path / "build", capsys)
    assert code == 0, output.err
    params = (tmp_path / "build/spice/sc_integrator.params.sp").read_text()
    assert re.search(rf"^\.param unit_w=11\.835 unit_l=11\.835 cc_units={sensing} cf_units={refresh}$", params, re.M)
    spice = (tmp_path / "build/spice/sc_integrator.spice").read_text()
    for side in "pn":
        assert len(re.findall(rf"^XC\S+ cmfb out{side} ", spice, re.M)) == sensing
        assert len(re.findall(rf"^XC\S+ csf{side} cst{side} ", spice, re.M)) == refresh
