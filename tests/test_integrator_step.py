import math
import re
from pathlib import Path

import numpy as np
import pytest

from motcap.study.conductance import Integrator
from test_benches import cut_bench, run_bench

ROOT = Path(__file__).resolve().parents[1]
TOY = (ROOT / "tests" / "cases" / "sc_integrator_toy.sp").read_text()
WAVE = (ROOT / "tests" / "cases" / "sc_integrator_wave.sp").read_text()
CINT, CLOAD, VCMO, VCMI, STEP = 576e-15, 600e-15, 1.1, 1.2, 0.5
CGATE, COUT = 50e-15, 100e-15          # the stand-in's summing-node and output capacitance

# The bench's steps: start, length, and the per-side sign of each sample for first = 1.
BEGINS = (0.0, 25e-9, 140.6e-9, 256.2e-9)
LENGTHS = (25e-9, 115.6e-9, 115.6e-9, 115.6e-9)
SAMPLES = (1, 1, -1, -1)


def half(side, first, gm, cs=288e-15, cm=0.0):
    """One side of the first-order stand-in through the bench's four steps, worked out by hand.

    Returns, for each step, the output at t0, at t0 + 10 ns and just before p2 falls. At each rise of
    p2 (mid-edge) the charge on the summing island and on the output and load is kept while Cs's
    input plate goes to vcmo + cm and the load, at vcmo, joins the output. Both nodes then decay to
    their final values with one time constant. When p2 falls, the island keeps its charge and the
    OTA brings the summing node back to vcmi within p1, which sets the held output.
    """
    tau = Integrator(cs, CINT, CLOAD + COUT, CGATE).time_constant(gm)
    held, steps = VCMO, []
    for begin, length, sample in zip(BEGINS, LENGTHS, SAMPLES):
        level = VCMO + side * first * sample * STEP / 2
        reference = VCMO + cm
        matrix = np.array([[cs + CINT + CGATE, -CINT], [-CINT, CINT + COUT + CLOAD]])
        charge = np.array([cs * (VCMI - level + reference) + CINT * (VCMI - held) + CGATE * VCMI,
                           CINT * (held - VCMI) + COUT * held + CLOAD * VCMO])
        x_jump, out_jump = np.linalg.solve(matrix, charge)
        final = held + cs / CINT * (level - reference)
        rise, fall = begin + 15.05e-9, begin + length - 0.55e-9
        decay = lambda t: math.exp(-(t - rise) / tau)
        late = final + (out_jump - final) * decay(begin + 22.5e-9)
        end = final + (out_jump - final) * decay(fall - 0.1e-9)
        out_end = final + (out_jump - final) * decay(fall)
        x_end = VCMI + (x_jump - VCMI) * decay(fall)
        steps.append((held, late, end))
        held = VCMI + out_end - x_end - CGATE / CINT * (x_end - VCMI)
    return steps


def by_hand(gm_p, gm_n=None, cs=288e-15, cm=0.0, first=1):
    """Per step of one run: settling error (%), gain error (%) and output common mode (mV)."""
    p = half(1, first, gm_p, cs, cm)
    n = half(-1, first, gm_p if gm_n is None else gm_n, cs, cm)
    figures, before = [], 0.0
    for number, ((start_p, late_p, end_p), (start_n, late_n, end_n)) in enumerate(zip(p, n)):
        start, late, end = start_p - start_n, late_p - late_n, end_p - end_n
        sampled = first * SAMPLES[number] * STEP
        figures.append((100 * abs(late - end) / abs(end - start), 100 * ((end - before) / (sampled * 0.5) - 1),
                        1000 * abs((late_p + late_n) / 2 - VCMO)))
        before = end
    return figures


def wave(folder, **values):
    """The drawn stand-in, with each deviation and peak given in percent of its step."""
    values = {name: value / 100 if name.startswith(("tdev", "tpeak")) else value for name, value in values.items()}
    return run_bench(folder, WAVE, bench="integrator_step", **values)


def steps(log):
    """{(run, number): error_pct} from the bench's step lines."""
    return {(int(run), int(number)): float(error)
            for run, number, error in re.findall(r"^step run=(\d) number=(\d) .*error_pct=(\S+)", log, re.M)}


# FIRST-ORDER STAND-IN
@pytest.mark.parametrize("gm", [0.4e-3, 0.6e-3])
def test_errors_of_a_first_order_integrator_by_hand(tmp_path, gm):
    found, log = run_bench(tmp_path, TOY, bench="integrator_step", tgm=gm)
    assert "settling_error_pct" in found, log[-3000:]
    plus, minus = by_hand(gm), by_hand(gm, first=-1)
    assert found["settling_error_pct"] == pytest.approx(max(step[0] for step in plus[1:] + minus[1:]), rel=0.01)
    assert found["gain_error_pct"] == pytest.approx(max(abs(step[1]) for step in plus + minus), rel=0.01)
    assert found["assist_ratio"] == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("first", [1, -1])
def test_one_slow_half_makes_the_first_steps_sign_count(tmp_path, first):
    # The p side runs at a third of its transconductance only in the run whose first step has this sign.
    found, log = run_bench(tmp_path, TOY, bench="integrator_step", tgm=1.5e-3, tslow=1 / 3, tslowfirst=first)
    slow = by_hand(0.5e-3, 1.5e-3, first=first)
    fast = by_hand(1.5e-3, first=-first)
    worst = max(step[0] for step in slow[1:])
    assert worst > 3 * max(step[0] for step in fast[1:])
    assert found["settling_error_pct"] == pytest.approx(worst, rel=0.01), log[-3000:]
    run = 1 if first == 1 else 2
    assert max(error for (number, _), error in steps(log).items() if number == run) == pytest.approx(worst, rel=0.01)


@pytest.mark.parametrize("error", [1.99, 2.01, -2.01])
def test_gain_error_either_side_of_two_percent(tmp_path, error):
    cs = 288e-15 * (1 + error / 100)
    found, log = run_bench(tmp_path, TOY, bench="integrator_step", tgm=5e-3, tcs=cs)
    hand = max(abs(step[1]) for step in by_hand(5e-3, cs=cs) + by_hand(5e-3, cs=cs, first=-1))
    assert hand == pytest.approx(abs(error), abs=0.001)
    assert found["gain_error_pct"] == pytest.approx(hand, abs=0.003), log[-3000:]


def test_gain_follows_the_drawn_ratio(tmp_path):
    # A stand-in drawn with Cs/Cint = 0.55 and read as 0.5 is 10 % high; read as 0.55 it is right.
    found, _ = run_bench(tmp_path, TOY, bench="integrator_step", tgm=5e-3, tcs=316.8e-15)
    assert found["gain_error_pct"] == pytest.approx(10, abs=0.01)
    found, _ = run_bench(tmp_path, TOY, bench="integrator_step", tgm=5e-3, tcs=316.8e-15, cs_cint=0.55)
    assert found["gain_error_pct"] == pytest.approx(0, abs=0.003)


def test_window_common_mode_by_hand(tmp_path):
    # Each step moves both outputs by -Cs/Cint times tcm, so the fourth step ends 10 mV below vcmo.
    found, log = run_bench(tmp_path, TOY, bench="integrator_step", tgm=5e-3, tcm=5e-3)
    hand = max(step[2] for step in by_hand(5e-3, cm=5e-3) + by_hand(5e-3, cm=5e-3, first=-1))
    assert hand == pytest.approx(10, abs=0.01)
    assert found["window_cm_error_mv"] == pytest.approx(hand, abs=0.02), log[-3000:]


@pytest.mark.parametrize("extra_p, extra_n", [(100e-15, 40e-15), (40e-15, 100e-15)])
def test_input_capacitance_is_the_larger_side(tmp_path, extra_p, extra_n):
    found, log = run_bench(tmp_path, TOY, bench="integrator_step", tgm=1e-3, tcinp=extra_p, tcinn=extra_n)
    # The toy's ideal switches make a current edge that the bench's time steps catch to 0.3 %.
    assert found["input_capacitance_ff"] == pytest.approx(288 + 1e15 * max(extra_p, extra_n), rel=0.01), log[-3000:]


# DRAWN WAVEFORMS
@pytest.mark.parametrize("worst", ["tdev13", "tdev22"])
def test_worst_measured_step_counts(tmp_path, worst):
    values = {name: 0.3 for name in ("tdev12", "tdev13", "tdev14", "tdev22", "tdev23", "tdev24")}
    values.update({worst: 0.8, "tdev32": 5.0, "tdev34": 5.0})
    found, log = wave(tmp_path, **values)
    assert found["settling_error_pct"] == pytest.approx(0.8, rel=0.01), log[-3000:]


@pytest.mark.parametrize("on, off, least", [((0.5, 0.2), (5.0, 4.0), 10.0), ((0.2, 0.5), (4.0, 5.0), 10.0),
                                            ((0.1, 0.1), (0.9, 2.0), 9.0), ((0.1, 0.1), (2.0, 0.9), 9.0)])
def test_assist_ratio_is_the_least_over_the_steps(tmp_path, on, off, least):
    found, _ = wave(tmp_path, tdev12=on[0], tdev14=on[1], tdev32=off[0], tdev34=off[1])
    assert found["assist_ratio"] == pytest.approx(least, rel=0.01)
    assert found["settling_error_off_pct"] == pytest.approx(max(off), rel=0.01)


def test_off_run_keeps_step_three_on(tmp_path):
    # A deviation drawn in step 3 of the off run belongs to a step with the paths on.
    found, _ = wave(tmp_path, tdev12=0.1, tdev14=0.1, tdev32=1.0, tdev33=3.0, tdev34=1.0)
    assert found["settling_error_off_pct"] == pytest.approx(1.0, rel=0.01)
    assert found["settling_error_pct"] == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("error", [0.99, 1.01])
def test_error_either_side_of_one_percent(tmp_path, error):
    found, _ = wave(tmp_path, tdev23=error)
    assert found["settling_error_pct"] == pytest.approx(error, abs=0.002)


def test_overshoot_after_crossing_at_t0_plus_10ns(tmp_path):
    found, _ = wave(tmp_path, tpeak=2.0)
    assert found["settling_error_pct"] == pytest.approx(2.0, rel=0.01)


def test_load_that_joins_late(tmp_path):
    found, _ = wave(tmp_path, tload=12e-9)
    # Before it joins the load sits at vcmo, as far from its final value as the final output is from 0.
    assert found["settling_error_pct"] == pytest.approx(100 * 0.5 / 0.25, rel=0.01)


def test_current_is_the_period_before_the_first_measured_t0(tmp_path):
    found, _ = wave(tmp_path, tcur1=100e-6, tcur2=200e-6, tcur3=300e-6)
    assert found["current_ua"] == pytest.approx(200 + 20, rel=1e-3)   # the reference flows from the same source
    found, _ = wave(tmp_path, tcur1=300e-6, tcur2=100e-6, tcur3=200e-6)
    assert found["current_ua"] == pytest.approx(100 + 20, rel=1e-3)


def test_drawn_steps_have_no_gain_or_common_mode_error(tmp_path):
    found, _ = wave(tmp_path)
    assert found["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["window_cm_error_mv"] == pytest.approx(0, abs=1e-6)


# MISSING AND CUT RUNS
@pytest.mark.parametrize("stop", ["371.1n", "300n"])
def test_run_that_ends_before_p2_falls_gives_no_figure(tmp_path, monkeypatch, stop):
    run = cut_bench(tmp_path, monkeypatch, "integrator_step", "tran 100p 371.3n 0 5n", f"tran 100p {stop} 0 5n")
    found, log = wave(run)
    assert not {"settling_error_pct", "assist_ratio", "gain_error_pct", "window_cm_error_mv",
                "input_capacitance_ff", "current_ua"} & set(found)
    assert "error: a measure failed" in log


def test_missing_dut_gives_no_figure(tmp_path):
    found, _ = run_bench(tmp_path, "", bench="integrator_step")
    assert not {"settling_error_pct", "assist_ratio", "gain_error_pct", "current_ua"} & set(found)
