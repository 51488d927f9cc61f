import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import optuna
import pytest

from motcap import cli
from motcap.study import sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "sc_integrator.sizing.toml"
# Every figure that a row of ota_ac reads, at values that meet every bound of the sizing file.
OTA_FIGURES = {"dc_gain_db": 60, "ugf_mhz": 150, "phase_margin_deg": 70, "cmfb_phase_margin_deg": 55,
               "output_cm_error_mv": 3, "swing_gain_db": 58, "current_ua": 360, "p1_phase_margin_deg": 60}


def fake_ngspice(folder, body):
    """A folder holding an ngspice stand-in that runs body as a shell script."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return folder


def printing(figures):
    return "cat <<'END'\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()) + "END\n"


def motcap(*arguments, path=None, cwd=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "motcap", *arguments], cwd=cwd, env=env, capture_output=True, text=True)


def space_copy(tmp_path, text=None):
    """A copy of the design files, the sizing file among them, and of the signoff configuration and benches."""
    designs = tmp_path / "designs"
    for folder in ("designs", "signoff", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if text is not None:
        (designs / SIZING.name).write_text(text)
    return designs / SIZING.name


def row(low=None, high=None):
    return sizing.Row("settling_error", "integrator_step", "settling_error_pct", "sc_integrator", low, high, (27,))


# BOUNDS
def test_a_value_just_inside_a_bound_meets_it_and_just_outside_misses():
    most, least = row(high=0.7), row(low=4.0)
    assert most.miss(0.699) < 0 < most.miss(0.701)
    assert least.miss(4.001) < 0 < least.miss(3.999)


def test_miss_is_the_share_of_the_bound():
    assert row(high=0.7).miss(1.05) == pytest.approx(0.5)      # (1.05 - 0.7) / 0.7, by hand
    assert row(low=20).miss(15) == pytest.approx(0.25)        # (20 - 15) / 20


def test_a_missing_or_unread_figure_misses():
    assert row(high=0.7).miss(None) == sizing.MISSING
    assert row(low=4).miss(float("nan")) == sizing.MISSING


def test_worst_point_is_picked_in_both_orders():
    rows = [row(high=0.7)]
    where = [("tt", 27), ("ss", 125)]
    for order in ([0.5, 0.9], [0.9, 0.5]):
        values = {("integrator_step", corner, temp): {"settling_error_pct": value}
                  for (corner, temp), value in zip(where, order)}
        misses, worst = sizing.Trial.worst(rows, values, where)
        assert worst["settling_error"][0] == 0.9
        assert misses["settling_error"] == pytest.approx(0.2 / 0.7)


def test_a_point_that_did_not_run_misses():
    misses, _ = sizing.Trial.worst([row(high=0.7)], {("integrator_step", "tt", 27): {"settling_error_pct": 0.1}},
                                   [("tt", 27), ("ss", 125)])
    assert misses["settling_error"] == sizing.MISSING


def test_least_feasible_area_in_both_orders():
    small, large = {"area": 24000.0, "feasible": True, "number": 3}, {"area": 26000.0, "feasible": True, "number": 5}
    smaller_but_infeasible = {"area": 20000.0, "feasible": False, "number": 7}
    assert sizing.best([small, large, smaller_but_infeasible]) is small
    assert sizing.best([smaller_but_infeasible, large, small]) is small
    assert sizing.best([smaller_but_infeasible]) is None


def test_every_bound_is_inside_its_limit():
    _, _, specs = sizing.read_config(ROOT / "signoff" / "sc_integrator.toml")
    space = sizing.read_space(SIZING)
    rows = sizing.binding_rows(space, sizing.BENCHES)
    limits = {spec["name"]: spec for spec in specs}
    assert {each.name for each in rows} == set(space.bounds)
    for each in rows:
        spec = limits[each.name]
        assert (each.high <= spec["max"]) if "max" in spec else (each.low >= spec["min"])


def test_a_bound_outside_its_limit_fails(tmp_path):
    text = SIZING.read_text().replace("settling_error = 1.0\n", "settling_error = 1.01\n")
    space = sizing.read_space(space_copy(tmp_path, text))
    with pytest.raises(sizing.SizingError, match="bound.settling_error = 1.01 is outside the row's limit"):
        sizing.binding_rows(space, ["integrator_step"])


def test_a_row_without_a_bound_fails(tmp_path):
    text = SIZING.read_text().replace("settling_error = 1.0\n", "")
    space = sizing.read_space(space_copy(tmp_path, text))
    with pytest.raises(sizing.SizingError, match="bound.settling_error is missing"):
        sizing.binding_rows(space, ["integrator_step"])


# SEARCH SPACE
KEYS = [parameter.key for parameter in sizing.read_space(SIZING).parameters]


@pytest.mark.parametrize("key", KEYS)
def test_the_landed_design_is_a_point_of_the_space(key):
    space = sizing.read_space(SIZING)
    values = sizing.current(space)
    (parameter,) = [parameter for parameter in space.parameters if parameter.key == key]
    value = values[key]
    steps = (value - parameter.low) / parameter.step
    assert parameter.low <= value <= parameter.high
    assert steps == pytest.approx(round(steps))
    assert all(values[name] == value for name in parameter.also)


def test_every_parameter_names_a_value_of_a_design_file():
    space = sizing.read_space(SIZING)
    assert len(sizing.current(space)) == sum(1 + len(parameter.also) for parameter in space.parameters)


def test_set_value_keeps_comments_and_reads_back(tmp_path):
    values = {"fc_ota.input_pair.w": 2.5, "aux_ota.tail_mirror.fingers.tail": 9,
              "sc_integrator.switch_fingers.copy[1]": 4, "sc_integrator.capacitors.rows": 4}
    sizing.write_designs(ROOT / "designs", tmp_path, values)
    text = (tmp_path / "sc_integrator.toml").read_text()
    assert "copy = [5, 4]                    # S7, S8" in text
    assert "rows = 4                         # units in a column" in text
    assert "fingers = {tail = 9, reference = 1}" in (tmp_path / "aux_ota.toml").read_text()
    assert tomllib.loads((tmp_path / "fc_ota.toml").read_text())["input_pair"]["w"] == 2.5
    before = (ROOT / "designs" / "fc_ota.toml").read_text().splitlines()
    after = (tmp_path / "fc_ota.toml").read_text().splitlines()
    assert [line for line in after if line not in before] == ["w = 2.5"]


def test_an_unknown_key_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="input_pair.width is not in the design file"):
        sizing.write_designs(ROOT / "designs", tmp_path, {"fc_ota.input_pair.width": 2.5})


def test_a_size_off_the_grid_fails(tmp_path):
    text, found = re.subn(r'(key = "fc_ota.input_pair.w"\nlow = \S+\nhigh = \S+\n)step = \S+', r"\1step = 0.0025",
                          SIZING.read_text())
    assert found == 1
    with pytest.raises(sizing.SizingError, match="drawing grid"):
        sizing.read_space(space_copy(tmp_path, text))


@pytest.mark.parametrize("text, says", [
    (None, "cannot be read"),
    ("[study\nname = 1", "not valid TOML"),
    ("[study]\nname = 'x'\n", "study.config is missing"),
])
def test_a_missing_or_garbled_sizing_file_fails_with_one_line(tmp_path, text, says):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    done = motcap("size", str(path), "--trials", "1")
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and says in done.stderr


def test_missing_ngspice_fails_with_one_line(tmp_path):
    done = motcap("size", str(SIZING), "--trials", "1", "--runs", str(tmp_path), path=str(Path(sys.executable).parent))
    assert done.returncode == 2
    assert done.stderr.strip() == "motcap size: ngspice is not on PATH"


def test_more_than_the_release_count_of_trials_fails(tmp_path):
    done = motcap("size", str(SIZING), "--trials", "301", "--runs", str(tmp_path))
    assert done.returncode == 2 and "--trials 301 is over 300" in done.stderr


# TRIALS
def test_a_trial_whose_run_crashes_is_infeasible(tmp_path):
    crash = fake_ngspice(tmp_path / "bin", printing(OTA_FIGURES) + "kill -SEGV $$\n")
    done = motcap("size", str(SIZING), "--trials", "1", "--benches", "ota_ac", "--points", "tt:27",
                  "--runs", str(tmp_path / "runs"), "--jobs", "1", path=f"{crash}:{os.environ['PATH']}")
    assert done.returncode == 0, done.stderr
    assert re.search(r"^trial 0: [\d.]+ um2, infeasible \(8 rows not read\)", done.stdout, re.M)
    record = optuna.load_study(study_name="sc_integrator-tpe", storage=f"sqlite:///{tmp_path / 'runs' / 'sc_integrator.db'}")
    assert record.trials[0].user_attrs["failed"] == ["ota_ac tt 27"]
    assert not record.trials[0].user_attrs["feasible"]


def test_a_trial_that_meets_every_bound_is_feasible(tmp_path):
    good = fake_ngspice(tmp_path / "bin", printing(OTA_FIGURES))
    done = motcap("size", str(SIZING), "--trials", "1", "--benches", "ota_ac", "--points", "tt:27",
                  "--runs", str(tmp_path / "runs"), "--jobs", "1", path=f"{good}:{os.environ['PATH']}")
    assert re.search(r"^trial 0: ([\d.]+) um2, feasible, \d+ s; best feasible \1 um2 \(trial 0\)$", done.stdout, re.M), done.stdout


def test_an_ngspice_error_voids_the_run(tmp_path):
    erring = fake_ngspice(tmp_path / "bin", printing(OTA_FIGURES) + "echo 'Error: unknown subckt: xdut'\n")
    done = motcap("size", str(SIZING), "--trials", "1", "--benches", "ota_ac", "--points", "tt:27",
                  "--runs", str(tmp_path / "runs"), "--jobs", "1", path=f"{erring}:{os.environ['PATH']}")
    assert "infeasible (8 rows not read)" in done.stdout


def test_every_bench_runs_when_an_ota_row_misses(tmp_path, monkeypatch):
    failing = fake_ngspice(tmp_path / "bin", printing({**OTA_FIGURES, "dc_gain_db": 40}))
    monkeypatch.setenv("PATH", f"{failing}:{os.environ['PATH']}")
    space = sizing.read_space(SIZING)
    rows = sizing.binding_rows(space, sizing.BENCHES)
    result = sizing.Trial(space, tmp_path / "trial", sizing.current(space), ROOT).evaluate(rows, [("tt", 27)], 2)
    assert result.misses["dc_gain"] == pytest.approx((57 - 40) / 57)
    assert sorted(bench for bench, _, _ in result.figures) == sorted(sizing.BENCHES)
    assert result.misses["settling_error"] == sizing.MISSING     # the stand-in prints no integrator figure


def test_two_processes_share_one_study(tmp_path):
    good = fake_ngspice(tmp_path / "bin", printing(OTA_FIGURES))
    arguments = ["size", str(SIZING), "--trials", "2", "--benches", "ota_ac", "--points", "tt:27",
                 "--runs", str(tmp_path / "runs"), "--jobs", "1"]
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PATH=f"{good}:{os.environ['PATH']}")
    (tmp_path / "runs").mkdir()
    optuna.create_study(study_name="sc_integrator-tpe", storage=f"sqlite:///{tmp_path / 'runs' / 'sc_integrator.db'}")
    both = [subprocess.Popen([sys.executable, "-m", "motcap", *arguments, "--seed", str(seed)], cwd=ROOT, env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for seed in (16, 17)]
    outputs = [process.communicate() for process in both]
    assert [process.returncode for process in both] == [0, 0], outputs
    record = optuna.load_study(study_name="sc_integrator-tpe", storage=f"sqlite:///{tmp_path / 'runs' / 'sc_integrator.db'}")
    assert sorted(trial.number for trial in record.trials) == [0, 1, 2, 3]
    numbers = [int(number) for out, _ in outputs for number in re.findall(r"^trial (\d+):", out, re.M)]
    assert sorted(numbers) == [0, 1, 2, 3]
    # The last line of each process counts every trial of the study, its own and the other's.
    assert any(out.strip().splitlines()[-1].startswith("sc_integrator-tpe: 4 trials") for out, _ in outputs)


def sampled(seed, count):
    space = sizing.read_space(SIZING)
    record = optuna.create_study(sampler=sizing.sampler("tpe", seed))

    def objective(trial):
        values = sizing.suggest(trial, space)
        trial.set_constraint("settling_error", values["fc_ota.input_pair.w"] - 3.0)
        return sum(float(value) for value in values.values())

    record.optimize(objective, n_trials=count)
    return [trial.params for trial in record.trials]


def test_the_same_seed_gives_the_same_first_trials():
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    first = sampled(16, 12)          # ten random start-up trials, then two of TPE's own
    assert sampled(16, 12) == first
    assert sampled(17, 12) != first


def test_apply_writes_the_best_feasible_trial(tmp_path):
    path = space_copy(tmp_path)
    space = sizing.read_space(path)
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    record = optuna.create_study(study_name="s", storage=storage)
    for area, feasible, width in ((26000.0, True, 2.5), (25000.0, False, 4.0), (25500.0, True, 3.5)):
        params = {parameter.key: parameter.low for parameter in space.parameters}
        params["fc_ota.input_pair.w"] = width
        params["fc_ota.pmos_source.w"] = 6.5
        distributions = {parameter.key: (optuna.distributions.IntDistribution(parameter.low, parameter.high, step=parameter.step)
                                         if parameter.whole else optuna.distributions.FloatDistribution(
                                             parameter.low, parameter.high, step=parameter.step))
                         for parameter in space.parameters}
        record.add_trial(optuna.trial.create_trial(params=params, distributions=distributions, value=area,
                                                   user_attrs={"feasible": feasible}))
    chosen, changes = sizing.apply(space, storage, "s", path.parent)
    assert chosen["area"] == 25500.0
    assert changes["fc_ota.input_pair.w"] == (4.5, 3.5)
    data = tomllib.loads((path.parent / "fc_ota.toml").read_text())
    assert data["input_pair"]["w"] == 3.5 and data["pmos_source"]["w"] == 6.5 and data["cmfb_load"]["w"] == 6.5


def test_apply_without_a_feasible_trial_fails(tmp_path):
    path = space_copy(tmp_path)
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    optuna.create_study(study_name="s", storage=storage)
    with pytest.raises(sizing.SizingError, match="has no feasible trial"):
        sizing.apply(sizing.read_space(path), storage, "s", path.parent)


def test_default_storage_is_sqlite_in_the_runs_folder(tmp_path, monkeypatch):
    space = sizing.read_space(SIZING)
    database = (tmp_path / "runs").resolve() / "sc_integrator.db"
    assert sizing.default_storage(space, tmp_path / "runs") == f"sqlite:///{database}"

    # A relative runs folder is taken from where motcap was started.
    monkeypatch.chdir(tmp_path)
    assert sizing.default_storage(space, "runs") == f"sqlite:///{database}"


# AREA AND RUNS
def test_trial_area_is_the_built_cell_box(tmp_path):
    space = sizing.read_space(SIZING)
    sizing.write_designs(ROOT / "designs", tmp_path / "designs", sizing.current(space))
    area = sizing.Trial(space, tmp_path, sizing.current(space), ROOT).build()
    layout, top, _ = cli.build_cell("sc_integrator", ROOT / "designs")   # the layout must outlive its cell
    box = top.cell.dbbox()
    assert area == pytest.approx(box.width() * box.height(), abs=0.01)
    assert area == pytest.approx(127.80 * 232.50, abs=1)     # the landed design's box, printed by motcap build


def test_a_design_that_does_not_draw_is_infeasible_without_runs(tmp_path):
    space = sizing.read_space(SIZING)
    values = {**sizing.current(space), "sc_integrator.capacitors.rows": 4, "sc_integrator.capacitors.assist": 7}
    rows = sizing.binding_rows(space, ["ota_ac"])
    result = sizing.Trial(space, tmp_path, values, ROOT).evaluate(rows, [("tt", 27)], 1)
    assert result.area is None and not sizing.feasible(result.misses)
    assert result.failed[0].startswith("build: sc_integrator: 1 units of Cs, 2 of Cint and 7 of CA")
    assert not (tmp_path / "ota_ac").exists()


def test_the_deck_takes_the_corner_models_from_the_kit():
    _, corners, _ = sizing.read_config(ROOT / "signoff" / "sc_integrator.toml")
    lines = sizing.header(corners["ss"], 125, {"spice": {"options": "klu"}})
    assert any(line.endswith("combined/continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("combined/rescap/res_high__cap_high.spice") for line in lines)
    assert ".temp 125" in lines and ".option seed=1 klu" in lines
    assert any(line.endswith("res_typical__cap_typical__lin.spice") for line in sizing.header(corners["tt"], 27, {}))
    for corner in corners.values():
        assert all(Path(line.split()[1]).is_file() for line in sizing.header(corner, 27, {}) if line.startswith(".include"))


def start_signoff(tmp_path, bench):
    """signoff sim --schematic at tt, 27 C, started on a copy of the project built from its design files."""
    project = tmp_path / "project"
    for folder in ("signoff", "benches", "designs"):
        shutil.copytree(ROOT / folder, project / folder)
    assert motcap("build", "--designs", "designs", "--out", "build", cwd=project).returncode == 0
    return subprocess.Popen(["signoff", "sim", "signoff/sc_integrator.toml", bench, "--schematic", "--corner", "tt",
                             "--at", "temp=27", "-j", "1", "--out", str(tmp_path / "signoff")],
                            cwd=project, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def signoff_figures(running, bench):
    """The figures that a started signoff sim printed."""
    stdout, stderr = running.communicate()
    line = re.search(rf"^{bench} tt temp=27.0: (.*)$", stdout, re.M)
    assert line, stdout + stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)(?:,|$)", line.group(1))}


# The loop's run and the sign-off's run go side by side, one core each.
@pytest.mark.parametrize("bench", ["ota_ac", "integrator_step"])
def test_loop_figures_match_signoff_on_the_schematic(tmp_path, bench):
    space = sizing.read_space(SIZING)
    rows = sizing.binding_rows(space, [bench])
    running = start_signoff(tmp_path, bench)
    result = sizing.Trial(space, tmp_path / "trial", sizing.current(space), ROOT).evaluate(
        rows, [("tt", 27)], 1, with_wiring=False)
    loop = result.figures[bench, "tt", 27]
    reference = signoff_figures(running, bench)
    for each in rows:
        assert loop[each.figure] == pytest.approx(reference[each.figure], rel=0.01), each.figure


# THE LOOP ON THE SIMULATOR
def test_three_trial_study_of_the_main_ota(tmp_path):
    done = motcap("size", str(SIZING), "--trials", "3", "--benches", "ota_ac", "--points", "tt:27",
                  "--runs", str(tmp_path), "--jobs", "2")
    assert done.returncode == 0, done.stderr
    lines = re.findall(r"^trial (\d+): (?:[\d.]+ um2|no area), (?:feasible|infeasible)", done.stdout, re.M)
    assert [int(number) for number in lines] == [0, 1, 2], done.stdout
    record = optuna.load_study(study_name="sc_integrator-tpe", storage=f"sqlite:///{tmp_path / 'sc_integrator.db'}")
    for trial in record.trials:
        assert set(trial.constraints) == {"dc_gain", "unity_gain_frequency", "phase_margin", "cmfb_phase_margin",
                                          "output_common_mode_error", "swing_gain", "main_ota_current", "p1_phase_margin"}
        if trial.value == float("inf"):
            # A draw of six or seven units of CA in four rows does not fit the array.
            assert trial.user_attrs["failed"][0].startswith("build: ") and not trial.user_attrs["feasible"]
            continue
        assert not trial.user_attrs["failed"]
        folder = tmp_path / "sc_integrator-tpe" / f"trial_{trial.number:04d}" / "ota_ac" / "tt_27"
        assert (folder / "run.log").is_file()
        assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
