import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOY = ROOT / "tests" / "cases" / "fc_ota_toy.sp"
CLOAD, CWIRE, CSAMPLE, CNODE = 600e-15, 150e-15, 576e-15, 100e-15



def run_bench(folder, dut, **values):
    """The ota_ac deck on a stand-in DUT, as the sign-off command would run it: {name: value}, log."""
    params = " ".join(f"{name}={value}" for name, value in values.items())
    title, body = (ROOT / "benches" / "ota_ac.sp").read_text().split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.8", f".param {params}" if params else "",
                      (ROOT / "benches" / "common.sp").read_text(), dut, body])
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    found = {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)
             if re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value, re.I)}
    return found, log


def crossing(loop, f):
    """Frequency and phase margin where |loop| first falls through 1, by linear interpolation."""
    mag = np.abs(loop)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][0]
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    x = -np.log10(mag[k]) / (np.log10(mag[k + 1]) - np.log10(mag[k]))
    return f[k] + x * (f[k + 1] - f[k]), 180 + phase[k] + x * (phase[k + 1] - phase[k])


def expected(gm1, r1, c1, gm2, r2, gc, rb, cb, rz, gm3):
    f = np.logspace(1, 10.5, 400001)
    s = 2j * np.pi * f
    stage1 = gm1 * r1 / (1 + s * r1 * c1)
    zb = 1 / (1 / rb + 1 / (rz + 1 / (s * cb)))
    cm_path = gc * zb * gm3
    network = CWIRE + CSAMPLE * CNODE / (CSAMPLE + CNODE)
    beta = CSAMPLE / (CSAMPLE + CNODE)
    out = lambda c: r2 / (1 + s * r2 * c)
    ugf, pm = crossing(stage1 * gm2 * out(CLOAD), f)
    return {"dc_gain_db": 20 * np.log10(gm1 * r1 * gm2 * r2), "ugf_mhz": ugf / 1e6, "phase_margin_deg": pm,
            "cmfb_pm_load_deg": crossing(cm_path * out(CLOAD), f)[1],
            "cmfb_pm_sample_deg": crossing(cm_path * out(network), f)[1],
            "p1_phase_margin_deg": crossing(beta * stage1 * gm2 * out(network), f)[1]}


# The first set puts the lower common-mode margin in the sampling-phase network, the second in
# the bench load (a zero in the common-mode path helps the faster loop more).
CASES = {
    "sampling_lower": dict(gm1=1e-3, r1=100e3, c1=1e-12, gm2=1e-3, r2=4e3, gc=1e-3, rb=10e3, cb=0.05e-12, rz=1, gm3=2e-3),
    "load_lower": dict(gm1=1e-3, r1=100e3, c1=1e-12, gm2=1e-3, r2=4e3, gc=1e-3, rb=10e3, cb=0.5e-12, rz=400, gm3=1e-3),
}


@pytest.mark.parametrize("case", CASES)
def test_margins_match_the_loop_gains_worked_out_here(tmp_path, case):
    values = CASES[case]
    want = expected(**values)
    got, log = run_bench(tmp_path, TOY.read_text(), **values)
    lower = min(want["cmfb_pm_load_deg"], want["cmfb_pm_sample_deg"])
    assert (want["cmfb_pm_sample_deg"] < want["cmfb_pm_load_deg"]) == (case == "sampling_lower")
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=0.3), name
    assert got["cmfb_phase_margin_deg"] == pytest.approx(lower, abs=0.3)


def test_current_is_the_dut_supply_without_the_reference(tmp_path):
    got, _ = run_bench(tmp_path, TOY.read_text(), **CASES["sampling_lower"])
    assert got["current_ua"] == pytest.approx(1.8 / 6e3 * 1e6, rel=1e-3)


def test_a_loop_that_never_crosses_unity_gives_no_margin(tmp_path):
    values = dict(CASES["sampling_lower"], gm3=1e-9)
    got, log = run_bench(tmp_path, TOY.read_text(), **values)
    assert "cmfb_phase_margin_deg" not in got and "cmfb_pm_sample_deg" not in got


def test_missing_dut_is_an_error(tmp_path):
    got, log = run_bench(tmp_path, "", **CASES["sampling_lower"])
    assert re.search(r"error|unknown subckt|could not find", log, re.I)
    assert "phase_margin_deg" not in got
