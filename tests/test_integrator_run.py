from pathlib import Path

import pytest

from test_benches import cut_bench, run_bench

ROOT = Path(__file__).resolve().parents[1]
TOY = (ROOT / "tests" / "cases" / "sc_integrator_run_toy.sp").read_text()
CS, CINT, CGATE, VCMO, VCMI = 288e-15, 576e-15, 50e-15, 1.1, 1.2
PERIODS = 16


def refresh(kick=0.0):
    """Share of the summing island's common-mode offset that one p2 leaves: in p2 Cs's summing plate,
    brought to its p1 reference, joins the island of Cint, the gate and the kick capacitor."""
    kept = CINT + CGATE + kick
    return kept / (kept + CS)


def drift_mv(pump):
    """The summing nodes' common mode after sixteen p2, by hand: each p2 pulls it toward vcmi + pump
    by 1 - refresh() of the distance that is left."""
    return 1000 * pump * (1 - refresh() ** PERIODS)


def run(folder, **values):
    found, log = run_bench(folder, TOY, bench="integrator_run", **values)
    return found, log


def test_clean_stand_in_does_not_drift(tmp_path):
    found, log = run(tmp_path)
    assert found["summing_drift_mv"] == pytest.approx(0, abs=0.01), log[-3000:]
    assert found["summing_start_v"] == pytest.approx(VCMI, abs=1e-4)
    assert found["output_cm_start_mv"] == pytest.approx(0, abs=0.01)
    assert found["output_cm_end_mv"] == pytest.approx(0, abs=0.01)
    assert found["output_end_v"] == pytest.approx(0, abs=1e-4)


def test_summing_plate_at_vcmo_by_hand(tmp_path):
    # Cs's summing plate held at vcmo in p1 pulls the island down toward vcmo: nearly the full 100 mV.
    found, log = run(tmp_path, tpump=VCMO - VCMI)
    hand = drift_mv(VCMO - VCMI)
    assert hand == pytest.approx(-99.77, abs=0.01)
    assert found["summing_change_mv"] == pytest.approx(hand, abs=0.1), log[-3000:]
    assert found["summing_drift_mv"] == pytest.approx(-hand, abs=0.1)


@pytest.mark.parametrize("drift", [-19.9, -20.1, 20.1])
def test_known_offset_either_side_of_20_mv(tmp_path, drift):
    pump = drift / 1000 / (1 - refresh() ** PERIODS)
    found, log = run(tmp_path, tpump=pump)
    assert found["summing_drift_mv"] == pytest.approx(abs(drift), abs=0.02), log[-3000:]
    assert found["summing_change_mv"] == pytest.approx(drift, abs=0.02)


def test_reset_kick_that_decays_is_not_drift(tmp_path):
    # The fall of rst pulls each summing node down by 1.8 V tkick/(Cint + gate + tkick), about 28 mV.
    kick = 9.76e-15
    step = 1000 * 1.8 * kick / (CINT + CGATE + kick)
    assert step > 25
    found, log = run(tmp_path, tkick=kick)
    assert found["summing_drift_mv"] < 0.01 * step, log[-3000:]
    assert found["summing_drift_mv"] == pytest.approx(step * refresh(kick) ** PERIODS, rel=0.5)


@pytest.mark.parametrize("stop", ["399.3n", "380n"])
def test_run_that_ends_before_the_sixteenth_p2_falls_gives_no_figure(tmp_path, monkeypatch, stop):
    folder = cut_bench(tmp_path, monkeypatch, "integrator_run", "tran 100p 399.5n 0 2n", f"tran 100p {stop} 0 2n")
    found, log = run(folder, tpump=-0.05)
    assert not {"summing_drift_mv", "summing_change_mv", "output_cm_end_mv"} & set(found)
    assert "error: a measure failed" in log


def test_missing_dut_gives_no_figure(tmp_path):
    found, _ = run_bench(tmp_path, "", bench="integrator_run")
    assert "summing_drift_mv" not in found


def test_missing_summing_node_gives_no_figure(tmp_path):
    found, _ = run_bench(tmp_path, TOY.replace("sump", "sumx"), bench="integrator_run")
    assert "summing_drift_mv" not in found
