import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import fsolve

ROOT = Path(__file__).resolve().parents[1]
TOY = ROOT / "tests" / "cases" / "fc_ota_toy.sp"
STARTUP_TOY = ROOT / "tests" / "cases" / "fc_ota_startup_toy.sp"
MIM = ROOT / "tests" / "cases" / "mim_standin.sp"
CLOAD, CWIRE, CSAMPLE, CNODE, GNODE = 600e-15, 150e-15, 576e-15, 100e-15, 1e-9
UNIT = 11.835                   # unit_w and unit_l in um
CMIM = 2e-15 * UNIT * UNIT      # the stand-in's 2 fF/um2, in place of the kit's 288 fF
RCMFB = 86.8e3                  # averaged Cf of the OTA benches' ota_hold and ota_sample
SWING = 0.25     # each output's distance from vcmo with the outputs held at 0.85 and 1.35 V


def run_bench(folder, dut, bench="ota_ac", **values):
    """A deck on a stand-in DUT, as the sign-off command would run it: {name: value}, log."""
    if bench == "ota_ac":
        values = {"kp": 0, "ioff": 0, **values}
    if bench == "ota_startup":
        values = {"take": 1.5, **values}
    if bench.startswith("integrator_"):
        values = {"cs_cint": 0.5, **values}
    params = " ".join(f"{name}={value}" for name, value in values.items())
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    # The values come after the stand-in, so that they replace its own defaults. The MIM stand-in
    # and the unit size take the place of the kit's model and the integrator's params file.
    deck = "\n".join([title, ".param vdd=1.8", (ROOT / "benches" / "common.sp").read_text(), MIM.read_text(),
                      f".param unit_w={UNIT} unit_l={UNIT}", dut, f".param {params}" if params else "", body])
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    found = {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)
             if re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value, re.I)}
    return found, log


def cut_bench(folder, monkeypatch, bench, old, new):
    """A copy of a bench with one line changed, which run_bench then takes; returns a folder to run in."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert old in text
    (folder / "benches").mkdir()
    (folder / "benches" / f"{bench}.sp").write_text(text.replace(old, new))
    (folder / "benches" / "common.sp").write_text((ROOT / "benches" / "common.sp").read_text())
    monkeypatch.setattr("test_benches.ROOT", folder)
    run = folder / "run"
    run.mkdir()
    return run


def crossing(loop, f):
    """Frequency and phase margin where |loop| first falls through 1, by linear interpolation."""
    mag = np.abs(loop)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][0]
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    x = -np.log10(mag[k]) / (np.log10(mag[k + 1]) - np.log10(mag[k]))
    return f[k] + x * (f[k + 1] - f[k]), 180 + phase[k] + x * (phase[k + 1] - phase[k])


def series(a, b):
    return a * b / (a + b)


def loops(gm1, r1, c1, gm2, r2, rb, cb, rz, gm3, cin, rs, ioff=0, kp=0):
    """Loop gains of the stand-in in each bench loop, by hand, as functions of frequency.

    Each is the gain around the closed loop with every gate on it in place, which for these
    one-way stages is the open-circuit gain times Zx/(Zx + Zy) at any break. In the common-mode
    loops x is the sense input. cmfb follows both of them through their sense capacitors and
    through RCMFB from the level source, so each sense capacitor carries only the part of x
    that cmfb does not follow. In the differential loops cmfb stays still and every sense
    capacitor loads its output to ground.
    """
    f = np.logspace(1, 10.5, 400001)
    s = 2j * np.pi * f
    stage1 = gm1 * r1 / (1 + s * r1 * c1)
    gate = 1 / rb + 1 / (rz + 1 / (s * cb))
    port = lambda admittance: 1 / ((1 + rs * admittance) / r2 + admittance)   # inner current to port voltage

    def common_mode(sense, rest):
        feed = 2 * s * sense + 1 / RCMFB
        follow = feed / (feed + gate)
        return gm3 * follow * port(rest + s * sense * (1 - follow))

    node = s * (CNODE + cin) + GNODE
    network = s * CWIRE + series(s * CSAMPLE, node)
    divider = s * CSAMPLE / (s * CSAMPLE + node)
    load = s * (CLOAD + CMIM)
    sampling = network + 2 * s * CMIM
    return f, {
        "open": stage1 * gm2 * port(load),
        "dm": stage1 * gm2 * port(load + s * cin),
        "dm_voltage_only": stage1 * gm2 * port(load) + s * cin / (load + 1 / (rs + r2)),
        "cm_load": common_mode(CMIM, s * CLOAD),
        "cm_sample": common_mode(2 * CMIM, network),
        "p1": stage1 * gm2 * port(sampling) * divider,
    }


def expected(**values):
    f, loop = loops(**values)
    ugf, pm = crossing(loop["dm"], f)
    return {"dc_gain_db": 20 * np.log10(abs(loop["open"][0])), "ugf_open_mhz": crossing(loop["open"], f)[0] / 1e6,
            "ugf_mhz": ugf / 1e6, "phase_margin_deg": pm,
            "cmfb_pm_load_deg": crossing(loop["cm_load"], f)[1],
            "cmfb_pm_sample_deg": crossing(loop["cm_sample"], f)[1],
            "p1_phase_margin_deg": crossing(loop["p1"], f)[1]}


def swing_gain_db(gm1, r1, gm2, r2, rb, gm3, rs, kp, **_):
    """DC gain with the ports held SWING above and below vcmo, then the other way round, by hand.

    The hold carries the differential current through each rs, so the inner nodes are found first
    from the DC equations. Each side's conductance is then taken at its level, and the CMFB's pull
    on both sides is solved with them, because unequal sides turn part of the differential
    current into common mode. At DC cmfb moves by rb/(rb + RCMFB) of the output common mode.
    """
    k = gm3 * rb / (rb + RCMFB)
    current = lambda d, kp: (d + kp / 2 * d * d) / r2
    gains = []
    for sign in (1, -1):
        def dc(unknowns):
            inner_p, inner_n, hold = unknowns
            pull = k * (inner_p + inner_n) / 2
            return [current(inner_p, kp) + pull + hold, current(inner_n, 0) + pull - hold,
                    inner_p - inner_n - 2 * hold * rs - 2 * sign * SWING]
        inner_p, _, _ = fsolve(dc, [sign * SWING, -sign * SWING, 0], xtol=1e-12)
        g_p, g_n = (1 + kp * inner_p) / r2, 1 / r2
        drive = gm1 * r1 * gm2 / 2
        vp, vn = np.linalg.solve([[g_p + k / 2, k / 2], [k / 2, g_n + k / 2]], [drive, -drive])
        gains.append(20 * np.log10(vp - vn))
    return gains


# Every case loads the inputs and puts a resistance in series with each output, so that the
# closed loop crosses unity well away from the open-loop gain. The first two put the lower
# common-mode margin in the sampling-phase network and in the bench load in turn (a zero in the
# common-mode path helps the faster loop more). The third has gates so large that a loop taken
# by voltage injection alone is wrong by several degrees.
LOADED = dict(cin=120e-15, rs=150)
CASES = {
    "sampling_lower": dict(gm1=1e-3, r1=100e3, c1=1e-12, gm2=1e-3, r2=4e3, rb=1e6, cb=2e-12, rz=1,
                           gm3=5e-3, **LOADED),
    "load_lower": dict(gm1=1e-3, r1=100e3, c1=1e-12, gm2=1e-3, r2=4e3, rb=1e6, cb=2e-12, rz=100,
                       gm3=5e-3, **LOADED),
    "large_gates": dict(gm1=1e-3, r1=100e3, c1=1e-12, gm2=1e-3, r2=4e3, rb=1e6, cb=2e-12, rz=1,
                        gm3=5e-3, cin=400e-15, rs=150),
}


@pytest.mark.parametrize("case", CASES)
def test_margins_match_the_loop_gains_worked_out_here(tmp_path, case):
    values = CASES[case]
    want = expected(**values)
    got, log = run_bench(tmp_path, TOY.read_text(), **values)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=0.3), name
    lower = min(want["cmfb_pm_load_deg"], want["cmfb_pm_sample_deg"])
    assert got["cmfb_phase_margin_deg"] == pytest.approx(lower, abs=0.3)


def test_each_common_mode_loop_is_the_lower_in_one_case():
    assert (expected(**CASES["sampling_lower"])["cmfb_pm_sample_deg"]
            < expected(**CASES["sampling_lower"])["cmfb_pm_load_deg"])
    assert expected(**CASES["load_lower"])["cmfb_pm_load_deg"] < expected(**CASES["load_lower"])["cmfb_pm_sample_deg"]


@pytest.mark.parametrize("case", CASES)
def test_closed_loop_crossing_is_not_the_open_loop_one(case):
    want = expected(**CASES[case])
    assert abs(want["ugf_mhz"] / want["ugf_open_mhz"] - 1) > 0.05


def test_voltage_injection_alone_would_be_wrong_where_the_bench_is_right(tmp_path):
    values = CASES["large_gates"]
    f, loop = loops(**values)
    true_margin, voltage_margin = crossing(loop["dm"], f)[1], crossing(loop["dm_voltage_only"], f)[1]
    assert abs(voltage_margin - true_margin) > 5
    got, _ = run_bench(tmp_path, TOY.read_text(), **values)
    assert got["phase_margin_deg"] == pytest.approx(true_margin, abs=0.3)


@pytest.mark.parametrize("kp, worse", [(2.0, "up"), (-2.0, "down")])
def test_swing_gain_is_the_lower_side_by_hand(tmp_path, kp, worse):
    values = dict(CASES["sampling_lower"], kp=kp)
    up, down = swing_gain_db(**values)
    assert (up < down) == (worse == "up") and abs(up - down) > 3
    got, _ = run_bench(tmp_path, TOY.read_text(), **values)
    assert got["swing_up_gain_db"] == pytest.approx(up, abs=0.05)
    assert got["swing_down_gain_db"] == pytest.approx(down, abs=0.05)
    assert got["swing_gain_db"] == pytest.approx(min(up, down), abs=0.05)


@pytest.mark.parametrize("ioff, kp", [(0.4e-3, 2.0), (-0.7e-3, -2.0)])
def test_output_common_mode_error_by_hand(tmp_path, ioff, kp):
    """Both outputs sit d from vcmo, where the two sides and the CMFB take back 2 ioff between them:
    (kp/2 d^2 + 2 d)/r2 + 2 k d = 2 ioff."""
    values = dict(CASES["sampling_lower"], ioff=ioff, kp=kp)
    k = values["gm3"] * values["rb"] / (values["rb"] + RCMFB)
    a, b, c = kp / 2 / values["r2"], 2 / values["r2"] + 2 * k, -2 * ioff
    d = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    got, _ = run_bench(tmp_path, TOY.read_text(), **values)
    assert got["output_cm_error_mv"] == pytest.approx(abs(d) * 1000, rel=1e-3)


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


# START-UP
@pytest.mark.parametrize("tbias, tcm, later", [(2e-6, 4e-6, 4.0), (4e-6, 2e-6, 4.0)])
def test_startup_is_the_later_of_bias_and_common_mode(tmp_path, tbias, tcm, later):
    got, _ = run_bench(tmp_path, STARTUP_TOY.read_text(), "ota_startup", tbias=tbias, tcm=tcm, cmoff=0)
    assert got["startup_us"] == pytest.approx(later, abs=0.01)
    assert got["ibias_end_v"] == pytest.approx(20e-6 * 37.5e3, rel=0.01)


@pytest.mark.parametrize("cmoff, settled", [(0.019, True), (0.021, False), (-0.021, False)])
def test_startup_band_is_20_mv_about_vcmo(tmp_path, cmoff, settled):
    got, _ = run_bench(tmp_path, STARTUP_TOY.read_text(), "ota_startup", tbias=1e-6, tcm=3e-6, cmoff=cmoff)
    assert got["startup_us"] == pytest.approx(3.0 if settled else 10.0, abs=0.01)


@pytest.mark.parametrize("take, settled", [(0.99, True), (0.97, False)])
def test_startup_needs_98_percent_of_the_reference(tmp_path, take, settled):
    got, _ = run_bench(tmp_path, STARTUP_TOY.read_text(), "ota_startup", tbias=3e-6, tcm=1e-6, cmoff=0, take=take)
    assert got["startup_us"] == pytest.approx(3.0 if settled else 10.0, abs=0.01)


def test_a_bias_that_never_starts_reads_the_whole_run(tmp_path):
    got, _ = run_bench(tmp_path, STARTUP_TOY.read_text(), "ota_startup", tbias=20e-6, tcm=2e-6, cmoff=0)
    assert got["ibias_end_v"] > 1.7
    assert got["startup_us"] == pytest.approx(10.0, abs=0.01)


def test_startup_without_a_dut_is_an_error(tmp_path):
    got, log = run_bench(tmp_path, "", "ota_startup", tbias=1e-6, tcm=1e-6, cmoff=0)
    assert re.search(r"error|unknown subckt|could not find", log, re.I)
    assert "startup_us" not in got
