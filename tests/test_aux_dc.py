import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from motcap import cli
from test_benches import run_bench

ROOT = Path(__file__).resolve().parents[1]
TOY = (ROOT / "tests" / "cases" / "aux_ota_toy.sp").read_text()
LOW, HIGH, MIDDLE = 0.85, 1.35, 1.1


def toy(folder, gm=1e-3, g0=25e-6, k=0.0, i0=65e-6, m=0.0):
    return run_bench(folder, TOY, bench="aux_dc", tgm=gm, tg0=g0, tk=k, ti0=i0, tm=m)


# STAND-IN
@pytest.mark.parametrize("k", [1.0, -0.6])
def test_least_loop_gain_at_either_end(tmp_path, k):
    found, log = toy(tmp_path, k=k)
    worst = max(1 + k * (LOW - MIDDLE), 1 + k * (HIGH - MIDDLE))
    assert found["loop_gain_min"] == pytest.approx(40 / worst, rel=1e-3), log
    assert found["loop_gain_1v1"] == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("m", [0.4, -0.2])
def test_least_current_at_either_end(tmp_path, m):
    found, log = toy(tmp_path, m=m)
    low, high = 65 * (1 + m * (LOW - MIDDLE)), 65 * (1 + m * (HIGH - MIDDLE))
    assert found["current_min_ua"] == pytest.approx(min(low, high), rel=1e-3), log
    assert found["current_max_ua"] == pytest.approx(max(low, high), rel=1e-3)


@pytest.mark.parametrize("gain", [19.9, 20.1])
def test_loop_gain_either_side_of_twenty(tmp_path, gain):
    found, _ = toy(tmp_path, gm=gain * 25e-6)
    assert found["loop_gain_min"] == pytest.approx(gain, abs=0.02)


@pytest.mark.parametrize("current", [59.9, 60.1])
def test_current_either_side_of_sixty(tmp_path, current):
    found, _ = toy(tmp_path, i0=current * 1e-6)
    assert found["current_min_ua"] == pytest.approx(current, abs=0.02)


def test_missing_dut_gives_no_figure(tmp_path):
    found, _ = run_bench(tmp_path, "", bench="aux_dc")
    assert "loop_gain_min" not in found and "current_min_ua" not in found


# THE CELL AGAINST A HAND VALUE
def test_loop_gain_of_the_cell_is_gm_over_output_conductance(tmp_path):
    """At 1.1 V and tt the bench's loop gain is the pair's gm over the output node's gds, within 10 %."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    assert models.exists(), models
    _, text = cli.build_cell("aux_ota", ROOT / "designs")[1:]
    dut = f".lib {models} tt\n{text}"

    # Operating point of the same buffer at 1.1 V, run beside the bench
    fingers = {name.lower(): model for name, model in re.findall(r"^X(M[NP]2_\d+) .* sky130_fd_pr__(\S+)", text, re.M)}
    design = tomllib.loads((ROOT / "designs" / "aux_ota.toml").read_text())
    assert sum(name.startswith("mn2") for name in fingers) == design["input_pair"]["fingers"]
    assert sum(name.startswith("mp2") for name in fingers) == design["load"]["fingers"]
    sums = []
    for quantity, prefix in (("gm", "mn2"), ("gds", "mn2"), ("gds", "mp2")):
        terms = [f"@m.xdut.x{name}.msky130_fd_pr__{model}[{quantity}]" for name, model in fingers.items()
                 if name.startswith(prefix)]
        sums.append(f"let {quantity}_{prefix} = " + " + ".join(terms))
    body = (ROOT / "benches" / "aux_dc.sp").read_text().split(".control")[0].split("\n", 1)[1]
    deck = "\n".join(["aux buffer operating point", ".param vdd=1.8", (ROOT / "benches" / "common.sp").read_text(),
                      dut, body, ".control", "op", *sums, "let hand = gm_mn2/(gds_mn2 + gds_mp2)",
                      'echo "hand = $&hand"', ".endc", ".end"])
    folder = tmp_path / "hand"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    running = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    bench = tmp_path / "bench"
    bench.mkdir()
    found, log = run_bench(bench, dut, bench="aux_dc")
    stdout, stderr = running.communicate(timeout=120)
    assert "loop_gain_1v1" in found, log[-2000:]
    hand = re.search(r"^hand = (\S+)$", stdout, re.M)
    assert hand, stdout[-2000:] + stderr[-2000:]
    assert found["loop_gain_1v1"] == pytest.approx(float(hand.group(1)), rel=0.1)
