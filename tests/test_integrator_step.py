import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from test_benches import cut_bench, run_bench

ROOT = Path(__file__).resolve().parents[1]
TOY = (ROOT / "tests" / "cases" / "sc_integrator_toy.sp").read_text()
WAVE = (ROOT / "tests" / "cases" / "sc_integrator_wave.sp").read_text()
CINT, CLOAD, VCMO, VCMI = 576e-15, 600e-15, 1.1, 1.2
CGATE, COUT, CINJ = 50e-15, 100e-15, 57.6e-15     # the toy's summing-node, output and shift capacitance

# THE BENCH'S RUNS
# Differential samples and kinds per period: 1 first after rst, 2 paths off, 3 after an off step,
# 4 measured in full.
SAMPLES = {1: (0.5, 0.5, -0.5, -0.5, 0.5, 0.5, -0.25, 0.25, -0.5, -0.5), 2: (-0.5, -0.5, 0.25, -0.25, 0.5)}
KINDS = {1: (1, 2, 3, 2, 3, 4, 4, 4, 4, 4), 2: (1, 4, 4, 4, 4)}
PAIRS = ((2, 6), (4, 10))                          # run 1's off steps and the same steps with the paths on
FIGURES = ("settling_error_pct", "settling_error_large_pct", "settling_error_small_pct", "settling_error_off_pct",
           "assist_ratio", "gain_error_pct", "window_cm_error_mv", "input_capacitance_ff", "current_ua",
           "offset_per_step_mv", "first_shift_mv")


def begin(period):
    return 0.0 if period == 1 else (25 + 45.6 * (period - 2)) * 1e-9


def length(period):
    return 25e-9 if period == 1 else 45.6e-9


def measured(run, size=None):
    """Periods of kind 4 in a run, of one input size (0.5 or 0.25 V) if given."""
    return [period for period, kind in enumerate(KINDS[run], 1)
            if kind == 4 and (size is None or abs(SAMPLES[run][period - 1]) == size)]


def settling_figures(errors):
    """The bench's settling figures from {(run, period): error_pct}."""
    worst = lambda size: max(errors[run, period] for run in (1, 2) for period in measured(run, size))
    return {"settling_error_pct": worst(None), "settling_error_large_pct": worst(0.5),
            "settling_error_small_pct": worst(0.25),
            "settling_error_off_pct": max(errors[1, off] for off, _ in PAIRS),
            "assist_ratio": min(errors[1, off] / errors[1, on] for off, on in PAIRS)}


# FIRST-ORDER MODEL BY HAND
def half(side, run, gm, cs=288e-15, cm=0.0, shift=0.0, first=0.0):
    """One side of the toy through one run: (output at t0, at t0 + 10 ns, at the bench's last reading).

    At each rise of p2 (mid-edge) the charge on the summing island and on the output and load is kept
    while Cs's input plate goes to vcmo + cm and the load at vcmo joins the output. The island also
    carries the charge that the shift source put on it through cinj when p1 fell, while it floated.
    Both nodes then decay to their final values with one time constant. When p2 falls, the island
    keeps its charge and the OTA brings the summing node back to vcmi within p1, which sets the held
    output.
    """
    island = cs + CINJ + CGATE + CINT
    output = CINT + COUT + CLOAD
    tau = (island * output - CINT ** 2) / (gm * CINT)
    matrix = np.array([[island, -CINT], [-CINT, output]])
    held, steps = VCMO, []
    for period, sample in enumerate(SAMPLES[run], 1):
        level = VCMO + side * sample / 2
        reference = VCMO + cm
        kick = -side * 5 * (shift + (first if period == 1 else 0.0))
        charge = np.array([cs * (VCMI - level + reference) + CINJ * (VCMI + kick) + CINT * (VCMI - held) + CGATE * VCMI,
                           CINT * (held - VCMI) + COUT * held + CLOAD * VCMO])
        x_jump, out_jump = np.linalg.solve(matrix, charge)
        final = held + cs / CINT * (level - reference) - CINJ / CINT * kick
        rise = begin(period) + 15.05e-9
        fall = begin(period) + length(period) - 0.55e-9
        decay = lambda t: math.exp(-(t - rise) / tau)
        late = final + (out_jump - final) * decay(begin(period) + 22.5e-9)
        end = final + (out_jump - final) * decay(fall - 0.1e-9)
        out_end = final + (out_jump - final) * decay(fall)
        x_end = VCMI + (x_jump - VCMI) * decay(fall)
        steps.append((held, late, end))
        held = VCMI + out_end - x_end - CGATE / CINT * (x_end - VCMI)
    return steps


def by_hand(gm, cs=288e-15, cm=0.0, slow=1.0, slow_first=1, shift=0.0, first=0.0, ratio=0.5):
    """The bench's figures for the toy, worked out by hand, and {(run, period): error_pct}."""
    errors, gains, windows, ends = {}, {}, {}, {}
    for run in (1, 2):
        gm_p = gm * slow if SAMPLES[run][0] * slow_first > 0 else gm
        p = half(1, run, gm_p, cs, cm, shift, first)
        n = half(-1, run, gm, cs, cm, shift, first)
        before = 0.0
        for period, ((start_p, late_p, end_p), (start_n, late_n, end_n)) in enumerate(zip(p, n), 1):
            start, late, end = start_p - start_n, late_p - late_n, end_p - end_n
            errors[run, period] = 100 * abs(late - end) / abs(end - start)
            gains[run, period] = 100 * ((end - before) / (SAMPLES[run][period - 1] * ratio) - 1)
            windows[run, period] = 1000 * max(abs((late_p + late_n) / 2 - VCMO), abs((end_p + end_n) / 2 - VCMO))
            before = end
        ends[run] = before
    counted = [key for key in errors if KINDS[key[0]][key[1] - 1] != 2]
    figures = settling_figures(errors)
    figures.update(gain_error_pct=max(abs(gains[key]) for key in counted),
                   window_cm_error_mv=max(windows[key] for key in counted),
                   offset_per_step_mv=1000 * ends[1] / 10,
                   first_shift_mv=1000 * (gains[1, 1] - gains[2, 1]) / 200 * 0.5 * ratio)
    return figures, errors


# BENCH OUTPUT
def toy(folder, **values):
    return run_bench(folder, TOY, bench="integrator_step", **values)


def wave(folder, **values):
    return run_bench(folder, WAVE, bench="integrator_step", **values)


def steps(log):
    """{(run, period): {"kind", "size", "error_pct", "gain_pct", "cm_mv"}} from the bench's step lines."""
    found = {}
    for run, period, fields in re.findall(r"^step run=(\d+) period=(\d+) (.*)$", log, re.M):
        values = dict(field.split("=") for field in fields.split())
        found[int(run), int(period)] = {name: float(value) for name, value in values.items()}
    return found


def settling_limit():
    rows = tomllib.loads((ROOT / "signoff" / "sc_integrator.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "integrator_step.settling_error_pct")


# FIRST-ORDER STAND-IN
@pytest.mark.parametrize("gm", [0.4e-3, 0.6e-3])
def test_first_order_integrator_by_hand(tmp_path, gm):
    """The toy's figures and the error of every step after the first match the hand model."""
    found, log = toy(tmp_path, tgm=gm)
    hand, errors = by_hand(gm)
    assert "settling_error_pct" in found, log[-3000:]
    for name in ("settling_error_pct", "settling_error_large_pct", "settling_error_small_pct",
                 "settling_error_off_pct", "gain_error_pct"):
        assert found[name] == pytest.approx(hand[name], rel=0.01), name
    assert found["assist_ratio"] == pytest.approx(1, rel=1e-3)
    assert found["window_cm_error_mv"] == pytest.approx(0, abs=1e-3)
    lines = steps(log)
    assert sorted(lines) == sorted(errors)
    for (run, period), line in lines.items():
        if period > 1:
            assert line["error_pct"] == pytest.approx(errors[run, period], rel=0.01), (run, period)


def test_first_period_error_is_read_from_t0_plus_10ns(tmp_path):
    """The first step's error line matches the hand model as the later ones do."""
    _, log = toy(tmp_path, tgm=0.4e-3)
    _, errors = by_hand(0.4e-3)
    lines = steps(log)
    for run in (1, 2):
        assert lines[run, 1]["error_pct"] == pytest.approx(errors[run, 1], rel=0.01), run


@pytest.mark.parametrize("first", [1, -1])
def test_one_slow_half_makes_its_run_the_worst(tmp_path, first):
    """A p side at a third of its gm in the run whose first sample has the sign tslowfirst gives the worst steps."""
    found, log = toy(tmp_path, tgm=1.5e-3, tslow=1 / 3, tslowfirst=first)
    hand, _ = by_hand(1.5e-3, slow=1 / 3, slow_first=first)
    slow, fast = (1, 2) if first > 0 else (2, 1)
    lines = steps(log)
    worst = {run: max(lines[run, period]["error_pct"] for period in measured(run)) for run in (1, 2)}
    assert worst[slow] > 3 * worst[fast]
    assert found["settling_error_pct"] == pytest.approx(worst[slow], rel=1e-4)
    for name in ("settling_error_pct", "settling_error_large_pct", "settling_error_small_pct"):
        assert found[name] == pytest.approx(hand[name], rel=0.01), name


@pytest.mark.parametrize("error", [1.99, 2.01, -2.01])
def test_gain_error_either_side_of_two_percent(tmp_path, error):
    """Cs drawn off by the error reads as that gain error, of either sign."""
    cs = 288e-15 * (1 + error / 100)
    found, log = toy(tmp_path, tgm=5e-3, tcs=cs)
    hand, _ = by_hand(5e-3, cs=cs)
    assert hand["gain_error_pct"] == pytest.approx(abs(error), abs=0.001)
    assert found["gain_error_pct"] == pytest.approx(hand["gain_error_pct"], abs=0.003), log[-3000:]


def test_gain_follows_the_drawn_ratio(tmp_path):
    """A toy drawn at Cs/Cint = 0.55 is 10 % high when read as 0.5 and right when read as 0.55."""
    found, _ = toy(tmp_path, tgm=5e-3, tcs=316.8e-15)
    assert found["gain_error_pct"] == pytest.approx(10, abs=0.01)
    found, _ = toy(tmp_path, tgm=5e-3, tcs=316.8e-15, cs_cint=0.55)
    assert found["gain_error_pct"] == pytest.approx(0, abs=0.003)


@pytest.mark.parametrize("cm, window", [(3.98e-3, 19.9), (-4.02e-3, 20.1)])
def test_window_common_mode_by_hand(tmp_path, cm, window):
    """Each step moves both outputs by -Cs/Cint tcm, so run 1 ends ten such moves from vcmo."""
    hand, _ = by_hand(5e-3, cm=cm)
    assert hand["window_cm_error_mv"] == pytest.approx(window, abs=0.01)
    found, log = toy(tmp_path, tgm=5e-3, tcm=cm)
    assert found["window_cm_error_mv"] == pytest.approx(hand["window_cm_error_mv"], abs=0.02), log[-3000:]


@pytest.mark.parametrize("extra_p, extra_n", [(100e-15, 40e-15), (40e-15, 100e-15)])
def test_input_capacitance_is_the_larger_side(tmp_path, extra_p, extra_n):
    """Cs plus the larger of the two extra input loads."""
    found, log = toy(tmp_path, tgm=1e-3, tcinp=extra_p, tcinn=extra_n)
    assert found["input_capacitance_ff"] == pytest.approx(288 + 1e15 * max(extra_p, extra_n), rel=0.01), log[-3000:]


@pytest.mark.parametrize("shift, first, offset, first_shift", [(2e-3, 0, 2.0, 2.0), (0, -3e-3, -0.3, -3.0),
                                                               (1e-3, -4e-3, 0.6, -3.0)])
def test_offset_and_first_shift_by_hand(tmp_path, shift, first, offset, first_shift):
    """tshift moves every step's differential output and tfirst the first step's, by their value in volts."""
    hand, _ = by_hand(5e-3, shift=shift, first=first)
    assert hand["offset_per_step_mv"] == pytest.approx(offset, abs=0.01)
    assert hand["first_shift_mv"] == pytest.approx(first_shift, abs=0.01)
    found, log = toy(tmp_path, tgm=5e-3, tshift=shift, tfirst=first)
    assert found["offset_per_step_mv"] == pytest.approx(hand["offset_per_step_mv"], abs=0.01), log[-3000:]
    assert found["first_shift_mv"] == pytest.approx(hand["first_shift_mv"], abs=0.01)
    assert found["gain_error_pct"] == pytest.approx(hand["gain_error_pct"], abs=0.003)


# DRAWN WAVEFORMS
def drawn(tfrac=0.0, **deviations):
    """{(run, period): error_pct} of the drawn stand-in with its deviations tdevR_K, in percent."""
    return {(run, period): deviations.get(f"tdev{run}_{period}", 0.0) + tfrac
            for run in (1, 2) for period in range(1, len(KINDS[run]) + 1)}


MEASURED = {f"tdev{run}_{period}": 0.3 for run in (1, 2) for period in measured(run)}


def test_clean_drawing_has_no_gain_or_window_error(tmp_path):
    """One step line per period with the bench's kind and size, and no gain or common-mode error."""
    found, log = wave(tmp_path)
    lines = steps(log)
    assert sorted(lines) == [(run, period) for run in (1, 2) for period in range(1, len(KINDS[run]) + 1)], log[-3000:]
    for (run, period), line in lines.items():
        assert line["kind"] == KINDS[run][period - 1]
        assert line["size"] == (1 if abs(SAMPLES[run][period - 1]) == 0.5 else 2)
        assert line["gain_pct"] == pytest.approx(0, abs=1e-6)
    assert found["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["window_cm_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("worst", ["tdev1_9", "tdev2_5", "tdev1_7", "tdev2_4"])
def test_worst_measured_step_counts(tmp_path, worst):
    """The worst step sets the figure of its size and the overall one, from either run."""
    values = {**MEASURED, worst: 0.8}
    found, log = wave(tmp_path, **values)
    hand = settling_figures(drawn(**values))
    assert hand["settling_error_pct"] == 0.8
    for name in ("settling_error_pct", "settling_error_large_pct", "settling_error_small_pct"):
        assert found[name] == pytest.approx(hand[name], abs=0.002), (name, log[-3000:])


def test_first_off_and_after_off_steps_do_not_count_for_settling(tmp_path):
    """Large errors in steps of kinds 1, 2 and 3 leave the settling figures at the measured steps' 0.3 %."""
    values = {**MEASURED, "tdev1_1": 5.0, "tdev1_2": 4.0, "tdev1_3": 5.0, "tdev1_4": 3.0, "tdev1_5": 5.0, "tdev2_1": 5.0}
    found, _ = wave(tmp_path, **values)
    for name in ("settling_error_pct", "settling_error_large_pct", "settling_error_small_pct"):
        assert found[name] == pytest.approx(0.3, abs=0.002), name
    assert found["settling_error_off_pct"] == pytest.approx(4.0, abs=0.002)


@pytest.mark.parametrize("error", [0.99, 1.01])
def test_error_either_side_of_the_limit(tmp_path, error):
    """A step 0.99 % off passes the settling limit and one 1.01 % off fails it."""
    limit = settling_limit()
    found, _ = wave(tmp_path, **{**MEASURED, "tdev1_6": error})
    assert found["settling_error_pct"] == pytest.approx(error, abs=0.002)
    assert (found["settling_error_pct"] > limit) == (error > limit)


def test_overshoot_after_t0_plus_10ns_counts(tmp_path):
    """Steps exact at t0 + 10 ns that overshoot by 2 % at t0 + 15 ns read 2 %."""
    found, _ = wave(tmp_path, tpeak=2.0)
    for name in ("settling_error_pct", "settling_error_large_pct", "settling_error_small_pct",
                 "settling_error_off_pct"):
        assert found[name] == pytest.approx(2.0, abs=0.002), name


@pytest.mark.parametrize("tload", [9.5e-9, 10.5e-9])
def test_load_that_joins_after_t0_plus_10ns_counts(tmp_path, tload):
    """Until the load joins it sits at vcmo, as far from its final value as the output is from zero."""
    found, _ = wave(tmp_path, tfrac=0.5, tload=tload)
    errors = drawn(tfrac=0.5)
    if tload > 10e-9:
        for run in (1, 2):
            level = 0.0
            for period, sample in enumerate(SAMPLES[run], 1):
                step = 0.5 * sample                     # at the Cs/Cint of 0.5 that run_bench passes
                level += step
                errors[run, period] = max(errors[run, period], 100 * abs(level / step))
    hand = settling_figures(errors)
    for name in ("settling_error_pct", "settling_error_large_pct", "settling_error_small_pct",
                 "settling_error_off_pct", "assist_ratio"):
        assert found[name] == pytest.approx(hand[name], rel=0.002), name
    assert hand["settling_error_small_pct"] == (400 if tload > 10e-9 else 0.5)


@pytest.mark.parametrize("on, off, least", [((0.5, 0.2), (5.0, 4.0), 10.0), ((0.2, 0.5), (4.0, 5.0), 10.0),
                                            ((0.1, 0.1), (0.9, 2.0), 9.0), ((0.1, 0.1), (2.0, 0.9), 9.0)])
def test_assist_ratio_is_the_least_over_the_pairs(tmp_path, on, off, least):
    """Period 2 against 6 and 4 against 10, the lesser ratio, with either pair the lesser."""
    values = {**MEASURED, "tdev1_6": on[0], "tdev1_10": on[1], "tdev1_2": off[0], "tdev1_4": off[1]}
    found, _ = wave(tmp_path, **values)
    assert settling_figures(drawn(**values))["assist_ratio"] == pytest.approx(least)
    assert found["assist_ratio"] == pytest.approx(least, rel=0.01)
    assert found["settling_error_off_pct"] == pytest.approx(max(off), abs=0.002)


@pytest.mark.parametrize("values, large, small", [({"tvolt": 1.5e-3}, 0.6, 1.2), ({"tfrac": 0.7}, 0.7, 0.7)])
def test_fixed_voltage_weighs_twice_on_the_small_step(tmp_path, values, large, small):
    """1.5 mV is 0.6 % of the 0.25 V output step and 1.2 % of the 0.125 V one; a fixed fraction reads alike."""
    limit = settling_limit()
    found, _ = wave(tmp_path, **values)
    assert found["settling_error_large_pct"] == pytest.approx(large, abs=0.002)
    assert found["settling_error_small_pct"] == pytest.approx(small, abs=0.002)
    assert found["settling_error_pct"] == pytest.approx(max(large, small), abs=0.002)
    assert found["settling_error_large_pct"] < limit
    assert (found["settling_error_small_pct"] > limit) == (small > limit)


@pytest.mark.parametrize("currents, mean", [((100e-6, 200e-6, 300e-6), 220), ((300e-6, 100e-6, 200e-6), 120)])
def test_current_is_the_regular_first_period(tmp_path, currents, mean):
    """The mean supply current from 12.5 to 37.5 ns, the 20 uA reference included."""
    found, _ = wave(tmp_path, tfrac=0.5, **dict(zip(("tcur1", "tcur2", "tcur3"), currents)))
    assert found["current_ua"] == pytest.approx(mean, rel=1e-3)


# MISSING AND CUT RUNS
@pytest.mark.parametrize("cut, printed", [(0.6, True), (0.7, False)])
def test_run_that_ends_before_the_last_reading_gives_no_figure(tmp_path, monkeypatch, cut, printed):
    """Each run must reach the last period's reading, 0.65 ns before its end."""
    old = "let stop = (25 + 45.6*(periods - 1))*1e-9"
    run = cut_bench(tmp_path, monkeypatch, "integrator_step", old, old.replace("1))", f"1) - {cut})"))
    found, log = wave(run, tfrac=0.5)
    if printed:
        assert set(FIGURES) <= set(found), log[-3000:]
    else:
        assert not set(FIGURES) & set(found)
        assert "error: a measure failed" in log


@pytest.mark.parametrize("old, new", [("find v(ratio) at=11.85n", "find v(nothing) at=11.85n"),
                                      ("avg i(vdd) from=12.5n", "avg i(vnothing) from=12.5n")])
def test_garbled_measure_gives_no_figure(tmp_path, monkeypatch, old, new):
    """A measure of a vector that does not exist leaves its preset, and the run prints no figure."""
    run = cut_bench(tmp_path, monkeypatch, "integrator_step", old, new)
    found, log = wave(run, tfrac=0.5)
    assert not set(FIGURES) & set(found)
    assert "error: a measure failed" in log


def test_missing_dut_gives_no_figure(tmp_path):
    """Without a DUT the run stops with an error and prints nothing."""
    found, log = run_bench(tmp_path, "", bench="integrator_step")
    assert re.search(r"error|unknown subckt|could not find", log, re.I)
    assert not set(FIGURES) & set(found)


