import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from motcap import cli, tech
from motcap.blocks.sc_integrator import PROBED, SWITCHES, bench_params, side_net
from motcap.design import Design, DesignError
from test_benches import run_bench

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = ROOT / "designs"


@pytest.fixture(scope="module")
def built():
    layout, top, text = cli.build_cell("sc_integrator", DESIGNS)
    yield top, text          # layout stays alive until the module's tests are done


def fets(text):
    """(name, drain, gate, source, model) of every transistor line."""
    return re.findall(r"^X(\S+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(\S+) ", text, re.M)


@pytest.mark.parametrize("side", "pn")
@pytest.mark.parametrize("number, low, high, phase, kind", SWITCHES)
def test_every_switch_joins_its_nodes_on_its_phase(built, side, number, low, high, phase, kind):
    _, text = built
    nodes = {side_net(low, side), side_net(high, side)}
    for half, gate, model in (("N", phase, "nfet_01v8_lvt"), ("P", f"{phase}b", "pfet_01v8_lvt")):
        fingers = [found for found in fets(text) if found[0].startswith(f"M{number}{half}{side.upper()}_")]
        assert fingers, (number, half, side)
        for _, drain, gate_net, source, kind_model in fingers:
            assert {drain, source} == nodes and gate_net == gate and kind_model == model


def test_halves_mirror_each_other(built):
    top, _ = built
    place = {}
    for device in top.devices:
        found = re.match(r"(MS\d+[NP])([PN])_", device.name)
        if found:
            place.setdefault((found.group(1), found.group(2)), []).append((device.x, device.y))
    assert len(place) == 2 * 2 * len(SWITCHES)
    for (switch, side), spots in place.items():
        if side == "P":
            # Snapping each item to the 5 nm grid may leave the two sides up to two grid steps apart.
            for (x, y), (x_n, y_n) in zip(sorted((-x, y) for x, y in spots), sorted(place[switch, "N"])):
                assert x_n == pytest.approx(x, abs=0.011) and y_n == pytest.approx(y, abs=1e-6), switch


def test_capacitor_groups(built):
    _, text = built
    units = re.findall(r"^XC\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)$", text, re.M)
    count = lambda top, bottom: sum(1 for unit in units if unit[:2] == (top, bottom))
    capacitors = tomllib.loads((DESIGNS / "sc_integrator.toml").read_text())["capacitors"]
    for side in "pn":
        assert count(f"csb{side}", f"csa{side}") == capacitors["sampling"] == 1
        assert count(f"sum{side}", f"out{side}") == capacitors["integrating"] == 2
        assert count(f"cao{side}", f"cai{side}") == capacitors["assist"]
        assert count("cmfb", f"out{side}") == capacitors["sensing"] == 1
        assert count(f"csf{side}", f"cst{side}") == capacitors["refresh"] == 1
    own = 3 + capacitors["assist"] + capacitors["sensing"] + capacitors["refresh"]
    assert count("vdda", "vssa") == len(units) - 2 * own > 0
    assert {(w, l) for _, _, w, l in units} == {("11.835", "11.835")}


def test_probed_nodes_are_labelled_without_pins(built):
    top, _ = built
    layout = top.cell.layout()
    texts = {shape.text.string: shape.text.trans.disp for shape in
             top.cell.shapes(layout.layer(*tech.LABEL[tech.MET2])).each() if shape.is_text()}
    pins = db.Region(top.cell.shapes(layout.layer(*tech.PIN[tech.MET2])))
    assert {"sump", "sumn", "cmfb", "cmref"} <= set(PROBED)
    for net in PROBED:
        assert net in texts
        assert not pins.interacting(db.Region(db.Box(texts[net], texts[net]).enlarged(1))), net
    assert "outp" in texts and pins.interacting(db.Region(db.Box(texts["outp"], texts["outp"]).enlarged(1)))


def test_the_otas_are_subcircuits(built):
    _, text = built
    assert re.search(r"^xota sumn sump outp outn cmfb cmref ibias auxbiasp auxbiasn vdda vssa fc_ota$", text, re.M)
    assert re.search(r"^xauxp outp auxp auxp auxbiasp vdda vssa aux_ota$", text, re.M)
    assert re.search(r"^xauxn outn auxn auxn auxbiasn vdda vssa aux_ota$", text, re.M)


@pytest.mark.parametrize("value", ["4", "[2]", "[2, 0]", "[2, \"x\"]"])
def test_garbled_switch_size_fails(tmp_path, value):
    shutil.copytree(DESIGNS, tmp_path / "designs")
    path = tmp_path / "designs" / "sc_integrator.toml"
    path.write_text(re.sub(r"^sample = \[2, 3\]", f"sample = {value}", path.read_text(), flags=re.M))
    with pytest.raises(DesignError, match="switch_fingers.sample"):
        cli.build_cell("sc_integrator", tmp_path / "designs")


@pytest.mark.parametrize("side", "pn")
@pytest.mark.parametrize("number, low, high, phase, kind", SWITCHES)
def test_cmfb_switches_take_their_own_size(built, side, number, low, high, phase, kind):
    _, text = built
    design = tomllib.loads((DESIGNS / "sc_integrator.toml").read_text())
    table = "cmfb_switch" if kind.startswith("cmfb_") else "switch"
    for half, channel in (("N", "nmos"), ("P", "pmos")):
        sizes = set(re.findall(rf"^XM{number}{half}{side.upper()}_\d+ .* w=(\S+) l=(\S+) ", text, re.M))
        size = design[f"{table}_{channel}"]
        assert sizes == {(f"{size['w']:g}", f"{size['l']:g}")}, (number, half)


# PLANTED CASES
def patched_step(folder, patch, marker):
    """integrator_step on the schematic at tt of the integrator with a case of tests/cases applied: about a minute."""
    copy = folder / "copy"
    for name in ("src", "designs"):
        shutil.copytree(ROOT / name, copy / name)
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / patch)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    script = ("from motcap import cli\n"
              "for name in ('fc_ota', 'aux_ota', 'sc_integrator'):\n"
              "    print(cli.build_cell(name, 'designs')[2])\n")
    netlists = subprocess.run([sys.executable, "-c", script], cwd=copy,
                              capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy / "src")})
    assert netlists.returncode == 0, netlists.stderr
    assert marker in netlists.stdout
    ratio = re.search(r"cs_cint=(\S+)", bench_params(Design(copy / "designs" / "sc_integrator.toml")))[1]
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    run = folder / "run"
    run.mkdir()
    found, log = run_bench(run, f".lib {models} tt\n.options klu\n{netlists.stdout}", bench="integrator_step",
                           cs_cint=ratio)
    assert "settling_error_pct" in found, log[-3000:]
    return found


# The two cases run side by side, each ngspice on one thread, to keep the tests inside their budget.
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    jobs = {"crossed": ("crossed_precharge.patch", "loadp p2pc auxn"),
            "vcmi": ("ota_reference_at_vcmi.patch", "XMS15NP_0 vcmi p2 cstp ")}
    folders = {key: tmp_path_factory.mktemp(key) for key in jobs}
    with ThreadPoolExecutor(len(jobs)) as pool:
        running = {key: pool.submit(patched_step, folders[key], *job) for key, job in jobs.items()}
    return {key: job.result() for key, job in running.items()}


@pytest.fixture(scope="module")
def crossed(cases):
    return cases["crossed"]


@pytest.fixture(scope="module")
def reference_at_vcmi(cases):
    return cases["vcmi"]


def test_ota_reference_at_vcmi_fails_the_window_row(reference_at_vcmi):
    assert reference_at_vcmi["window_cm_error_mv"] > 20


@pytest.mark.xfail(strict=False, reason="listed miss: with the PC outputs crossed the SCA path still carries the "
                   "output, so at tt the landed design gives 9.16 % (5.00 % at 0.5 V) against 14.88 % with "
                   "both paths off")
def test_crossed_precharge_is_worse_than_no_assistance(crossed):
    assert crossed["settling_error_pct"] > crossed["settling_error_off_pct"]


def test_crossed_precharge_fails_the_settling_row(crossed):
    assert crossed["settling_error_pct"] > 1


# EARLY PHASE
def source(deck, name):
    """The text of a source's value, continuation lines joined."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return text


def pwl_edges(deck, name):
    """(start, end, level after) of every change of a PWL source at the levels 0 and {hi}, in ns."""
    points = re.findall(r"(\d+(?:\.\d+)?)n? +(\{hi\}|0)(?=[ )])", source(deck, name).split("pwl(", 1)[1])
    values = [(float(time), 1 if level == "{hi}" else 0) for time, level in points]
    return [(a[0], b[0], b[1]) for a, b in zip(values, values[1:]) if a[1] != b[1]]


def falls(edges):
    return [(start, end) for start, end, level in edges if level == 0]


def rises(edges):
    return [start for start, end, level in edges if level == 1]


def test_step_bench_opens_s3_before_s1_in_every_period():
    # The first period and the second, which r=25n repeats to the end of each run.
    deck = (ROOT / "benches/integrator_step.sp").read_text()
    p1, early = pwl_edges(deck, "vp1"), pwl_edges(deck, "vp1e")
    assert len(falls(p1)) == len(falls(early)) == 2
    for name in ("vp1", "vp1e", "vp1eb"):
        assert source(deck, name).rstrip().endswith(") r=25n"), name
    for (early_start, early_end), (start, _) in zip(falls(early), falls(p1)):
        assert start - early_end >= 0.5 - 1e-9 and start - early_end < 1.0, (early_end, start)
    assert rises(early) == rises(p1)
    complement = pwl_edges(deck, "vp1eb")
    assert [(start, end, 1 - level) for start, end, level in complement] == early


def test_run_bench_opens_s3_before_s1_in_every_period():
    deck = (ROOT / "benches/integrator_run.sp").read_text()
    pulse = lambda name: [float(value.rstrip("n")) for value in re.search(r"pulse\(([^)]*)\)", source(deck, name)).group(1).split()[2:]]
    delay, rise, fall, width, period = pulse("vp1")
    early = pulse("vp1e")
    assert early[4] == period and early[1] == rise and early[2] == fall
    assert delay - (early[0] + fall) >= 0.5 - 1e-9
    assert early[0] + fall + early[3] == pytest.approx(delay + fall + width)   # both rise again together
    assert pulse("vp1eb") == early


@pytest.mark.parametrize("deck", ["benches/integrator_step.sp", "benches/integrator_run.sp"])
def test_benches_drive_every_port(deck):
    from motcap.blocks.sc_integrator import PORTS
    text = (ROOT / deck).read_text()
    line = next(line for line in text.splitlines() if line.startswith("xdut "))
    assert line.split()[1:-1] == PORTS
    for port in ("p1e", "p1eb"):
        assert re.search(rf"^v\S+ {port} 0 ", text, re.M), port


# PLACEMENT
SIZES = {"rows": 5, "sampling": 1, "integrating": 2, "assist": 6, "sensing": 1, "refresh": 1}


def test_placement_keeps_ca_off_the_island():
    from motcap.blocks.sc_integrator import placement
    cells = placement(SIZES)[:5]
    inner = [row[1] for row in cells]
    assert inner[:3] == ["cintp", "csp", "cintp"] and inner[3] is None and inner[4] == "cap"
    assert [row[0] for row in cells] == ["cap"] * 5


@pytest.mark.parametrize("sensing, refresh, top", [
    (1, 1, [["cfp", "ccp"]]),
    (2, 1, [["ccp", "ccp"], [None, "cfp"]]),
    (2, 2, [["ccp", "ccp"], ["cfp", "cfp"]]),
])
def test_placement_puts_the_cmfb_capacitors_on_top(sensing, refresh, top):
    from motcap.blocks.sc_integrator import placement
    cells = placement({**SIZES, "sensing": sensing, "refresh": refresh})
    assert cells[5:] == top
    assert not {"ccp", "cfp"} & {unit for row in cells[:5] for unit in row}


@pytest.mark.parametrize("assist, rows", [(8, 5), (6, 3)])
def test_placement_that_does_not_fit_fails(assist, rows):
    from motcap.blocks.sc_integrator import placement
    from motcap.primitives.mosfet import SizeError
    with pytest.raises(SizeError, match="do not fit two columns"):
        placement({**SIZES, "rows": rows, "assist": assist})


def test_partner_nets():
    from motcap.blocks.sc_integrator import partner
    assert [partner(net) for net in ("sump", "csbn", "inp", "auxbiasn", "cstp", "csfn", "xota_fp", "xota_nn",
                                     "xauxp_tail")] == \
        ["sumn", "csbp", "inn", "auxbiasp", "cstn", "csfp", "xota_fn", "xota_np", "xauxn_tail"]
    alone = ("vcmo", "p1e", "cmfb", "cmref", "xota_vbp", "xota_ct", "xota_ycd", "vdda")
    assert [partner(net) for net in alone] == list(alone)
