import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "comparator"
TOY = (CASES / "toy.sp").read_text()
MODELS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
STANDIN = f".lib {MODELS} tt\n" + (ROOT / "tests" / "cases" / "strongarm_standin.sp").read_text()
VDD, PERIOD, WIDTH, EDGE = 1.8, 25e-9, 12.4e-9, 100e-12
CSAMPLE = 600e-15
SHIFT = 3e-3                    # the deliberate offset in series with inp


def start(folder, dut, bench, old=None, new=None, **values):
    """A bench on a DUT as the sign-off command would run it, started in folder; see finish."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    if old:
        assert old in body
        body = body.replace(old, new)
    params = " ".join(f"{name}={value}" for name, value in values.items())
    deck = "\n".join([title, f".param vdd={VDD}", (ROOT / "benches" / "common.sp").read_text(), dut,
                      f".param {params}" if params else "", body])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(running):
    """{name: value} of the lines 'name = number' that a started run printed, and its log."""
    log = running.communicate(timeout=180)[0]
    found = {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)
             if re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value, re.I)}
    return found, log


def run(folder, bench, dut=TOY, **values):
    return finish(start(folder, dut, bench, **values))


def shifted(shift):
    """The deck change that puts shift in series with the DUT's inp."""
    return dict(old="xdut inp inn", new=f"vshift shifted inp {shift}\nxdut shifted inn")


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """Every run of the transistor stand-in, started together because each spends most of its time loading the kit."""
    folder = tmp_path_factory.mktemp("standin")
    ramp = folder / "ramp"
    ramp.mkdir()
    (ramp / "deck.sp").write_text("\n".join(["comparator trip points by slow ramps", f".param vdd={VDD}",
                                             (ROOT / "benches" / "common.sp").read_text(), STANDIN,
                                             (CASES / "ramp.sp").read_text()]))
    (ramp / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    running = {
        "decision": start(folder / "decision", STANDIN, "comparator_decision"),
        "kickback": start(folder / "kickback", STANDIN, "comparator_kickback"),
        "offset_plus": start(folder / "offset_plus", STANDIN, "comparator_offset", **shifted(SHIFT)),
        "offset_minus": start(folder / "offset_minus", STANDIN, "comparator_offset", **shifted(-SHIFT)),
        "ramp": subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=ramp, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True),
    }
    done = {name: finish(process) for name, process in running.items()}
    done["ramp"] = ramp_trip_points(ramp / "ramp.txt"), done["ramp"][1]
    return done


def ramp_trip_points(path):
    """Trip points of the two ramped stand-ins: the input midway between the last clock rise held low and the first held high."""
    data = np.genfromtxt(path, names=True)
    rises = 2.05e-9 + 10e-9 * np.arange(40)
    trips = {}
    for name, start in (("vq_a", -5e-3), ("vq_b", 1e-3)):
        held = np.interp(rises + 9.5e-9, data["time"], data[name]) > VDD / 2
        assert not held[0] and held[-1] and np.all(np.diff(held.astype(int)) >= 0), held
        first = np.argmax(held)
        level = start + 4e-3 * rises / 400e-9
        trips[name] = (level[first - 1] + level[first]) / 2 * 1000
    return {SHIFT: trips["vq_a"], -SHIFT: trips["vq_b"]}


# DECISION
@pytest.mark.parametrize("tauq, tauqb", [(1e-9, 500e-12), (400e-12, 900e-12)])
def test_decision_time_is_the_slower_falling_output_by_hand(tmp_path, tauq, tauqb):
    """q falls in the -1 mV period and qb in the +1 mV one, each in tau*ln(2) from the clock's half-supply rise."""
    found, log = run(tmp_path, "comparator_decision", tauq=tauq, tauqb=tauqb)
    assert found["decision_time_ps"] == pytest.approx(max(tauq, tauqb) * math.log(2) * 1e12, abs=10), log
    assert found["wrong_decisions"] == 0


def test_energy_is_what_the_known_loads_dissipate(tmp_path):
    """Resistors from the clock to each rail and a capacitor charged from the supply in each evaluation.
    Counted as current times vdd, the clock's share would make the figure about 400 fJ lower."""
    up, down, pumped = 100e3, 200e3, 50e-15
    found, log = run(tmp_path, "comparator_decision", trup=up, trdown=down, tce=pumped)
    high = WIDTH + 2 * EDGE / 3
    low = PERIOD - WIDTH - 4 * EDGE / 3
    hand = VDD**2 * (low / up + high / down) + pumped * VDD**2
    assert found["energy_fj"] == pytest.approx(hand * 1e15, rel=2e-3), log


def test_a_comparator_of_the_wrong_sign_is_wrong_every_period(tmp_path):
    found, log = run(tmp_path, "comparator_decision", tflip=-1)
    assert found["wrong_decisions"] == 4, log
    assert "decision_time_ps" not in found


def test_a_comparator_that_keeps_its_last_decision_misses_both_small_inputs(tmp_path):
    found, log = run(tmp_path, "comparator_decision", thyst=2e-3)
    assert found["wrong_decisions"] == 2, log
    assert "decision_time_ps" not in found
    assert "energy_fj" in found


def test_decision_on_the_standin(standin):
    found, log = standin["decision"]
    assert found["wrong_decisions"] == 0, log[-2000:]
    assert 100 < found["decision_time_ps"] < 1500
    assert 0 < found["energy_fj"] < 1000


# OFFSET
@pytest.mark.parametrize("offset", [3.3e-3, -7.77e-3])
def test_offset_is_the_trip_point_of_the_toy(tmp_path, offset):
    found, log = run(tmp_path, "comparator_offset", toffset=offset)
    assert found["offset_mv"] == pytest.approx(offset * 1000, abs=0.025), log
    assert found["offset_magnitude_mv"] == pytest.approx(abs(offset) * 1000, abs=0.025)


def test_an_offset_outside_the_search_gives_no_figure(tmp_path):
    found, log = run(tmp_path, "comparator_offset", toffset=45e-3)
    assert "offset_mv" not in found and "offset_magnitude_mv" not in found, log


@pytest.mark.parametrize("shift", [SHIFT, -SHIFT])
def test_offset_of_the_standin_is_its_trip_point_on_a_slow_ramp(standin, shift):
    """A source of shift in series with inp makes the stand-in trip near -shift, in the bench and on the ramp."""
    found, log = standin["offset_plus" if shift > 0 else "offset_minus"]
    trips, _ = standin["ramp"]
    assert found["offset_mv"] == pytest.approx(-shift * 1000, abs=0.5), log[-2000:]
    assert found["offset_mv"] == pytest.approx(trips[shift], abs=0.1)
    assert found["offset_magnitude_mv"] == pytest.approx(abs(found["offset_mv"]))


# KICKBACK
def test_kickback_of_a_known_charge_on_one_input(tmp_path):
    """The clock couples through 2 fF onto inp alone, so the differential moves by the whole step and the common mode by half."""
    couple = 2e-15
    found, log = run(tmp_path, "comparator_kickback", tckick=couple)
    step = VDD * couple / (CSAMPLE + couple)
    assert found["kickback_mv"] == pytest.approx(step * 1000, rel=0.01), log
    assert found["kickback_cm_mv"] == pytest.approx(step / 2 * 1000, rel=0.01)


def test_kickback_on_the_standin(standin):
    found, log = standin["kickback"]
    assert 0 < found["kickback_mv"] < 10, log[-2000:]
    assert 0 < found["kickback_cm_mv"] < 20


# NO DUT
@pytest.mark.parametrize("bench, figures", [
    ("comparator_decision", ["decision_time_ps", "wrong_decisions", "energy_fj"]),
    ("comparator_offset", ["offset_mv", "offset_magnitude_mv"]),
    ("comparator_kickback", ["kickback_mv", "kickback_cm_mv"]),
])
def test_missing_dut_gives_no_figure(tmp_path, bench, figures):
    found, log = run(tmp_path, bench, dut="")
    assert re.search(r"error|unknown subckt|could not find", log, re.I)
    assert not set(figures) & set(found)
