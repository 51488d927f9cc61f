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


def spoil(designs, section, key, value):
    """Replace one key's value inside one [section] of the design file."""
    path = designs / "fc_ota.toml"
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
    assert ".subckt fc_ota inp inn outp outn cmsp cmsn vcmo ibias iaux1 iaux2 vdda vssa" in spice
    assert not re.search(r"\bm\s*=", spice, re.I)


@pytest.mark.parametrize("section, key, value, words", [
    ("input_pair", "model", '"nokit_nfet_01v8"', ["input_pair.model", "nokit_nfet_01v8"]),
    ("input_pair", "w", "-4.0", ["input_pair.w", "-4.0"]),
    ("input_pair", "w", "0", ["input_pair.w", "0"]),
    ("pmos_source", "l", "0.5003", ["pmos_source.l", "0.5003"]),
    ("input_pair", "fingers", "6", ["input_pair.fingers", "6"]),
    ("input_pair", "fingers", '"eight"', ["input_pair.fingers", "eight"]),
    ("input_pair", "style", '"spiral"', ["input_pair.style", "spiral"]),
    ("cmfb_pair", "w", "0.2", ["cmfb_pair.w", "0.2"]),
    ("cmfb_load", "sense_model", '"nfet_01v8_lvt"', ["cmfb_load.sense_model", "channel"]),
    ("cmfb_load", "sense_model", '"pfet_lvt"', ["cmfb_load.sense_model", "pfet_lvt"]),
])
def test_bad_design_stops_with_one_line_and_writes_nothing(designs, tmp_path, capsys, section, key, value, words):
    spoil(designs, section, key, value)
    code, output = build(designs, tmp_path / "build", capsys)
    assert code != 0
    lines = output.err.strip().splitlines()
    assert len(lines) == 1
    assert "fc_ota.toml" in lines[0] and all(word in lines[0] for word in words)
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
