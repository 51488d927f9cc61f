import math
import re
from pathlib import Path

import numpy as np
import pytest

from motcap.study.conductance import Integrator
from test_benches import run_bench

ROOT = Path(__file__).resolve().parents[1]
TOY = (ROOT / "tests" / "cases" / "sc_integrator_toy.sp").read_text()
WAVE = (ROOT / "tests" / "cases" / "sc_integrator_wave.sp").read_text()
BENCH = ROOT / "benches" / "integrator_step.sp"
T0 = 59.6e-9
CS, CINT, CLOAD, VCMO, VCMI, STEP = 288e-15, 576e-15, 600e-15, 1.1, 1.2, 0.5


def wave(folder, on=(0.5, 0.5), off=(5.0, 5.0), peak=0.0, load=T0 + 3e-9, currents=(100e-6, 200e-6, 300e-6)):
    values = {"tonplus": on[0] / 100, "tonminus": on[1] / 100, "toffplus": off[0] / 100, "toffminus": off[1] / 100,
              "tpeak": peak / 100, "tload": load, "tcur1": currents[0], "tcur2": currents[1], "tcur3": currents[2]}
    return run_bench(folder, WAVE, bench="integrator_step", **values)


def first_order_error(sign, gm):
    """Error of one side of the stand-in at t0 + 10 ns, worked out from its charge and one time constant."""
    before = VCMO + STEP / 4                                  # after the first step
    sampled = sign * STEP / 2                                 # a-plate step from the input to vcmo
    # Instant of p2 (mid-edge): x and out jump, the load at vcmo joins out, charge kept on both nodes
    matrix = np.array([[CS + CINT, -CINT], [-CINT, CINT + CLOAD]])
    charge = np.array([CS * (VCMI - VCMO - sampled) + CINT * (VCMI - before) + CS * VCMO,
                       CINT * (before - VCMI) + CLOAD * VCMO])
    _, jump = np.linalg.solve(matrix, charge)
    final = before + CS / CINT * sampled
    tau = Integrator(CS, CINT, CLOAD).time_constant(gm)
    return abs(jump - final) / abs(final - before) * math.exp(-(T0 + 10e-9 - (T0 + 2.55e-9)) / tau)


# FIRST-ORDER STAND-IN
@pytest.mark.parametrize("gm", [0.4e-3, 0.6e-3])
def test_error_of_a_first_order_step_by_hand(tmp_path, gm):
    found, log = run_bench(tmp_path, TOY, bench="integrator_step", tgm=gm)
    assert "settling_error_pct" in found, log[-3000:]
    worst = 100 * max(first_order_error(1, gm), first_order_error(-1, gm))
    assert found["settling_error_pct"] == pytest.approx(worst, rel=0.03)
    assert found["assist_ratio"] == pytest.approx(1, rel=1e-3)


# DRAWN WAVEFORMS
@pytest.mark.parametrize("on", [(0.8, 0.3), (0.3, 0.8)])
def test_worse_sign_counts(tmp_path, on):
    found, log = wave(tmp_path, on=on)
    assert found["settling_error_pct"] == pytest.approx(max(on), rel=0.01), log[-3000:]


@pytest.mark.parametrize("on, off", [((0.5, 0.2), (5.0, 4.0)), ((0.2, 0.5), (4.0, 5.0))])
def test_assist_ratio_is_the_lower_signs(tmp_path, on, off):
    found, _ = wave(tmp_path, on=on, off=off)
    assert found["assist_ratio"] == pytest.approx(min(off[0] / on[0], off[1] / on[1]), rel=0.01)
    assert found["settling_error_off_pct"] == pytest.approx(max(off), rel=0.01)


@pytest.mark.parametrize("error", [0.99, 1.01])
def test_error_either_side_of_one_percent(tmp_path, error):
    found, _ = wave(tmp_path, on=(error, error))
    assert found["settling_error_pct"] == pytest.approx(error, abs=0.002)


def test_overshoot_after_crossing_at_t0_plus_10ns(tmp_path):
    found, _ = wave(tmp_path, on=(0.0, 0.0), peak=2.0)
    assert found["settling_error_pct"] == pytest.approx(2.0, rel=0.01)


def test_load_that_joins_late(tmp_path):
    found, _ = wave(tmp_path, load=T0 + 12e-9)
    # Before it joins the load sits at vcmo, as far from its final value as the final output is from 0.
    assert found["settling_error_pct"] == pytest.approx(100 * 0.5 / 0.25, rel=0.01)


def test_current_is_the_period_before_t0(tmp_path):
    found, _ = wave(tmp_path, currents=(100e-6, 200e-6, 300e-6))
    assert found["current_ua"] == pytest.approx(200 + 20, rel=1e-3)   # the reference flows from the same source
    found, _ = wave(tmp_path, currents=(300e-6, 100e-6, 200e-6))
    assert found["current_ua"] == pytest.approx(100 + 20, rel=1e-3)


def test_run_that_ends_before_p2_falls_gives_no_figure(tmp_path, monkeypatch):
    short = tmp_path / "benches"
    short.mkdir()
    text = BENCH.read_text()
    assert "tran 100p 163.1n 0 500p" in text
    (short / "integrator_step.sp").write_text(text.replace("tran 100p 163.1n 0 500p", "tran 100p 150n 0 500p"))
    monkeypatch.setattr("test_benches.ROOT", tmp_path)
    (tmp_path / "benches" / "common.sp").write_text((ROOT / "benches" / "common.sp").read_text())
    run = tmp_path / "run"
    run.mkdir()
    found, _ = wave(run)
    assert not {"settling_error_pct", "settling_error_off_pct", "assist_ratio"} & set(found)


def test_missing_dut_gives_no_figure(tmp_path):
    found, _ = run_bench(tmp_path, "", bench="integrator_step")
    assert not {"settling_error_pct", "assist_ratio", "current_ua"} & set(found)
