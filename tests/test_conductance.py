import math
import re
import subprocess
from pathlib import Path

import pytest

from motcap.cli import main
from motcap.study.conductance import Assumptions, Integrator, StudyError, design_figures, misses, paper_figures

ROOT = Path(__file__).resolve().parents[1]
FIG2A = ROOT / "tests" / "cases" / "fig2a_integrator.sp"
FF, NS = 1e-15, 1e-9


# PAPER FIGURES
def test_paper_figures_are_pinned():
    figures = paper_figures()
    assert figures["without_sca"] == pytest.approx(math.log(300) / 0.4, abs=1e-12)
    assert figures["with_sca"] == pytest.approx(1.2 * math.log(15) / 0.4, abs=1e-12)
    assert round(figures["without_sca"], 2) == 14.26
    assert round(figures["with_sca"], 2) == 8.12
    assert round(figures["improvement"], 2) == 1.76
    assert misses(figures) == []


@pytest.mark.parametrize("name, value, missed", [
    ("without_sca", 14.2649, False), ("without_sca", 14.2651, True),
    ("without_sca", 14.2551, False), ("without_sca", 14.2549, True),
    ("with_sca", 8.1249, False), ("with_sca", 8.1251, True),
    ("with_sca", 8.1151, False), ("with_sca", 8.1149, True),
])
def test_paper_tolerance_edges(name, value, missed):
    figures = {"without_sca": 14.26, "with_sca": 8.12, name: value}
    assert misses(figures) == ([name] if missed else [])


def test_equations_as_printed():
    cell, conductance, step = Integrator(288 * FF, 576 * FF), 100e-6, -0.3
    r, tau = 0.5, 288 * FF / conductance
    for t in (0, 1 * NS, 5 * NS, 20 * NS):
        first = -r * step * (1 - (1 + r) / r * math.exp(-t / tau))
        assert cell.output(t, conductance, step) == pytest.approx(first, rel=1e-12)
        sca = 0.14
        second = sca + (-r * step - sca) * (1 - (1 + r) / r * math.exp(-t / tau))
        assert cell.output(t, conductance, step, assisted=sca) == pytest.approx(second, rel=1e-12)


# SOLVER
@pytest.mark.parametrize("target", [0.0099, 0.0101])
def test_error_either_side_of_one_percent(target):
    cell, window = Integrator(288 * FF, 576 * FF, 750 * FF, 27 * FF), 10 * NS
    exact = cell.conductance(window, 0.01)
    solved = cell.conductance(window, target)
    assert cell.error(window, solved) == pytest.approx(target, rel=1e-9)
    assert (cell.error(window, solved) <= 0.01) == (target < 0.01)
    assert (solved > exact) == (target < 0.01)


@pytest.mark.parametrize("sampling, integrating", [(288, 576), (576, 288)])
def test_unequal_capacitors_in_both_orders(sampling, integrating):
    window = 10 * NS
    kick = 1 + integrating / sampling
    hand = sampling * FF * math.log(kick / 0.01) / window
    assert Integrator(sampling * FF, integrating * FF).conductance(window, 0.01) == pytest.approx(hand, rel=1e-12)

    # Load and input capacitance, from the two-node circuit's determinant
    load, grounded = 750 * FF, (sampling + 27) * FF
    cs, cint = sampling * FF, integrating * FF
    squared = grounded * (load + cint) + load * cint
    hand = squared / cint * math.log((1 + cint ** 2 / squared) / 0.01) / window
    solved = Integrator(cs, cint, load, 27 * FF).conductance(window, 0.01)
    assert solved == pytest.approx(hand, rel=1e-12)


def test_unequal_capacitors_give_unequal_figures():
    forward = Integrator(288 * FF, 576 * FF).conductance(10 * NS, 0.01)
    backward = Integrator(576 * FF, 288 * FF).conductance(10 * NS, 0.01)
    assert backward / forward == pytest.approx(2 * math.log(150) / math.log(300), rel=1e-12)


def test_sca_residual_and_auxiliary_share():
    cell = Integrator(288 * FF, 576 * FF, 750 * FF, 27 * FF)
    figures = design_figures(cell, 10 * NS)
    assert cell.error(10 * NS, figures["main_with_sca"], residual=0.05) == pytest.approx(0.01, rel=1e-9)
    assert figures["total_with_sca"] == pytest.approx(1.2 * figures["main_with_sca"], rel=1e-12)
    assert figures["main_with_sca"] < figures["without_sca"]


def test_residual_already_under_the_target_needs_no_conductance():
    assert Integrator(1.0, 2.0).conductance(1.0, 0.01, residual=0.003) == 0.0


@pytest.mark.parametrize("make, message", [
    (lambda: Integrator(288 * FF, 576 * FF).conductance(0, 0.01), "window"),
    (lambda: Integrator(288 * FF, 576 * FF).conductance(-10 * NS, 0.01), "window"),
    (lambda: Integrator(288 * FF, 576 * FF).time_constant(0), "conductance"),
    (lambda: Integrator(288 * FF, 576 * FF).error(1 * NS, -1e-4), "conductance"),
    (lambda: Integrator(0, 576 * FF), "Cs"),
    (lambda: Integrator(288 * FF, -576 * FF), "Cint"),
    (lambda: Integrator(288 * FF, 576 * FF, load=-1 * FF), "load"),
    (lambda: Integrator(288 * FF, float("nan")), "Cint"),
    (lambda: Integrator("288f", 576 * FF), "Cs"),
    (lambda: Integrator(288 * FF, 576 * FF).conductance(10 * NS, 0), "target"),
    (lambda: Integrator(288 * FF, 576 * FF).conductance(10 * NS, 1.5), "target"),
    (lambda: Integrator(288 * FF, 576 * FF).conductance(10 * NS, 0.01, residual=0), "residual"),
    (lambda: Assumptions(window_share=0), "window share"),
    (lambda: Assumptions(aux_share=-0.1), "auxiliary share"),
])
def test_bad_inputs_fail_with_a_message(make, message):
    with pytest.raises(StudyError, match=message):
        make()


# COMMAND
def test_command_prints_the_paper_figures(capsys):
    assert main(["study", "conductance"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^without_sca = 14\.26 Cs/t_clk", printed, re.M)
    assert re.search(r"^with_sca = 8\.12 Cs/t_clk", printed, re.M)
    assert re.search(r"^improvement = 1\.76", printed, re.M)
    for name in ("window_share = 0.4", "ratio = 0.5", "target = 0.01", "residual = 0.05", "aux_share = 0.2"):
        assert re.search(rf"^{name}\s+#", printed, re.M)


def test_command_fails_off_the_paper(capsys):
    assert main(["study", "conductance", "--window-share", "0.41"]) == 1
    assert "the paper's is 14.26" in capsys.readouterr().err


def test_command_gives_our_integrator(capsys):
    arguments = ["--cs-ff", "288", "--cint-ff", "576", "--load-ff", "750", "--window-ns", "10"]
    assert main(["study", "conductance", *arguments]) == 0
    printed = dict(re.findall(r"^(\w+) = ([-\d.]+)$", capsys.readouterr().out, re.M))
    expected = design_figures(Integrator(288 * FF, 576 * FF, 750 * FF), 10 * NS)
    assert float(printed["without_sca_us"]) == pytest.approx(expected["without_sca"] * 1e6, abs=0.05)
    assert float(printed["total_with_sca_us"]) == pytest.approx(expected["total_with_sca"] * 1e6, abs=0.05)


@pytest.mark.parametrize("arguments", [["--target", "abc"], ["--cs-ff", "288"], ["--cs-ff", "288", "--cint-ff", "576",
                                                                               "--window-ns", "-10"]])
def test_command_rejects_garbled_or_missing_input(arguments, capsys):
    try:
        code = main(["study", "conductance", *arguments])
    except SystemExit as stop:
        code = stop.code
    assert code == 2
    assert capsys.readouterr().err


# SECOND SIMULATION
def run_fig2a(folder, deck=None, **values):
    """Time to the 1 % band and final output of the Fig. 2(a) deck, with some parameters changed."""
    text = deck or FIG2A.read_text()
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", text, re.M).group(1)))
    params.update({name: str(value) for name, value in values.items()})
    line = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    (folder / "deck.sp").write_text(re.sub(r"^\.param .*$", line, text, count=1, flags=re.M))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(settle_ns|final_v) = (\S+)$", done.stdout, re.M))
    if set(found) != {"settle_ns", "final_v"}:
        return None
    return float(found["settle_ns"]) * NS, float(found["final_v"]), params


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def agrees(result, tolerance=0.01):
    """Whether the simulated time to 1 % and final value are those of the study's equations."""
    if result is None:
        return False
    settle, final, params = result
    value = {name: spice_value(text) for name, text in params.items()}
    cell = Integrator(value["cs"], value["cint"], value["cload"], value["cin"])
    expected = cell.time_constant(value["gota"]) * math.log(cell.kick / value["target"])
    return abs(settle / expected - 1) < tolerance and abs(final + cell.ratio * value["vstep"]) < 1e-3


def test_fig2a_settles_as_equation_1_says(tmp_path):
    result = run_fig2a(tmp_path)
    assert result is not None
    settle, _, _ = result
    assert settle == pytest.approx(2.88 * NS * math.log(300), rel=0.01)
    assert agrees(result)


def test_fig2a_settles_in_the_window_at_our_integrators_figure(tmp_path):
    cell = Integrator(288 * FF, 576 * FF, 750 * FF, 27.35 * FF)
    needed = design_figures(cell, 10 * NS)["without_sca"]
    result = run_fig2a(tmp_path, cload="750f", cin="27.35f", gota=f"{needed * 1e6:.4f}u")
    assert agrees(result)
    assert result[0] == pytest.approx(10 * NS, rel=0.01)


@pytest.mark.parametrize("planted", [
    ("gota out 0 x 0 {gota}", "gota out 0 x 0 {2*gota}"),
    ("gota out 0 x 0 {gota}", "gota out 0 x 0 {gota/2}"),
    ("csample in x {cs}\ncint x out {cint}", "csample in x {cint}\ncint x out {cs}"),
])
def test_fig2a_comparison_catches_a_wrong_circuit(tmp_path, planted):
    text = FIG2A.read_text()
    assert planted[0] in text
    assert not agrees(run_fig2a(tmp_path, deck=text.replace(*planted)))


def test_fig2a_without_a_figure_does_not_agree(tmp_path):
    text = FIG2A.read_text().replace("echo \"settle_ns", "echo \"other")
    assert run_fig2a(tmp_path, deck=text) is None
    assert not agrees(None)
