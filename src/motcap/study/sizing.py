"""Least-area sizing of the integrator: an Optuna study over batch ngspice runs of the schematic."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from motcap import tech
from motcap.build import CELLS, build_cell, write_netlists
from motcap.design import DesignError
from motcap.primitives.mosfet import SizeError
from motcap.route import RouteError
from motcap.study import wiring

# A row whose figure is missing at some point, or whose bench did not run, misses by this many times its bound.
MISSING = 10.0
MAX_TRIALS = 300
SUBCELLS = {"sc_integrator": ["fc_ota", "aux_ota", "sc_integrator"]}
# Longest runs first, so that the workers finish together. Every bench runs in every trial: with the
# integrator benches left out where an OTA row missed, their rows' MISSING outweighed a real miss, and
# TPE followed designs that passed the OTA rows whatever their settling.
BENCHES = ("integrator_step", "integrator_run", "ota_ac", "aux_dc")
# signoff's own settings of every run, ahead of the configuration's
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SizingError(ValueError):
    """A sizing file, configuration or tool that the loop cannot use; the message is one line."""


# SEARCH SPACE
@dataclasses.dataclass(frozen=True)
class Parameter:
    key: str            # FILE.table.name, FILE.table.name.inner or FILE.table.name[index]
    low: float
    high: float
    step: float
    whole: bool         # a finger or unit count, else a size in um
    also: tuple = ()    # more keys that take the same value

    @property
    def file(self):
        return self.key.split(".", 1)[0]

    @property
    def path(self):
        return self.key.split(".", 1)[1]

    def value(self, raw):
        """A sampled value on the parameter's grid, as the design file writes it."""
        if self.whole:
            return int(round(raw))
        return round(round(raw / tech.GRID) * tech.GRID, 3)


@dataclasses.dataclass(frozen=True)
class Space:
    path: Path
    name: str
    config: Path
    wiring: Path
    seed: int
    parameters: list
    bounds: dict        # row name: the loop's bound, inside the row's limit


def number(path, where, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (whole and not isinstance(value, int)):
        raise SizingError(f"{path}: {where} = {value!r} is not a {'whole number' if whole else 'number'}")
    return value


def read_space(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    study = data.get("study")
    if not isinstance(study, dict):
        raise SizingError(f"{path}: no [study] table")
    for key in ("name", "config", "wiring", "seed"):
        if key not in study:
            raise SizingError(f"{path}: study.{key} is missing")
    parameters = []
    for index, entry in enumerate(data.get("parameter", [])):
        where = f"parameter {index + 1}"
        if not isinstance(entry, dict) or not {"key", "low", "high", "step"} <= set(entry) <= {"key", "also", "low", "high", "step"}:
            raise SizingError(f"{path}: {where} is not key, low, high and step (and also)")
        key, also = entry["key"], entry.get("also", [])
        if not isinstance(also, list):
            raise SizingError(f"{path}: {where} also = {also!r} is not a list of keys")
        for name in [key, *also]:
            if not isinstance(name, str) or not re.fullmatch(r"\w+(\.\w+)+(\[\d+\])?", name):
                raise SizingError(f"{path}: {where} key = {name!r} is not FILE.table.name")
        whole = all(isinstance(entry[name], int) and not isinstance(entry[name], bool) for name in ("low", "high", "step"))
        low, high, step = (number(path, f"{key} {name}", entry[name]) for name in ("low", "high", "step"))
        if step <= 0 or low <= 0 or high < low:
            raise SizingError(f"{path}: {key}: low {low}, high {high} and step {step} are not a positive range")
        if not whole and not all(tech.on_grid(value) for value in (low, high, step)):
            raise SizingError(f"{path}: {key}: low, high and step must be on the {tech.GRID} um drawing grid")
        if abs((high - low) / step - round((high - low) / step)) > 1e-6:
            raise SizingError(f"{path}: {key}: high - low is not a whole number of steps")
        parameters.append(Parameter(key, low, high, step, whole, tuple(also)))
    if not parameters:
        raise SizingError(f"{path}: no [[parameter]] entries")
    keys = [name for parameter in parameters for name in (parameter.key, *parameter.also)]
    if len(set(keys)) != len(keys):
        raise SizingError(f"{path}: a parameter key appears twice")
    bounds = data.get("bound")
    if not isinstance(bounds, dict) or not bounds:
        raise SizingError(f"{path}: no [bound] table")
    for name, value in bounds.items():
        number(path, f"bound.{name}", value)
    root = path.resolve().parent.parent
    return Space(path, str(study["name"]), root / study["config"], root / study["wiring"],
                 number(path, "study.seed", study["seed"], whole=True), parameters, dict(bounds))


# ROWS
@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    cell: str
    low: float | None       # the loop's bounds
    high: float | None
    temps: tuple

    def miss(self, value):
        """How far a value misses the bound, as a share of it; zero or less is met."""
        if value is None or not math.isfinite(value):
            return MISSING
        if self.high is not None:
            return (value - self.high) / abs(self.high)
        return (self.low - value) / abs(self.low)


def read_config(path):
    """(configuration, {name: corner}, rows) of a signoff configuration and the limits file that it includes."""
    path = Path(path)
    root = path.parent.parent
    try:
        config = tomllib.loads(path.read_text())
        limits = tomllib.loads((root / config["include"]).read_text()) if "include" in config else {}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: cannot read the signoff configuration ({error})") from None
    corners = {corner["name"]: corner for corner in limits.get("corner", []) + config.get("corner", [])}
    specs = limits.get("spec", []) + config.get("spec", [])
    return config, corners, specs


def binding_rows(space, benches):
    """Every binding row of the configuration that one of the benches measures, with its bound from the space."""
    _, _, specs = read_config(space.config)
    rows = []
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        if bench not in benches or spec.get("stretch") or "samples" in spec:
            continue
        name = spec["name"]
        if name not in space.bounds:
            raise SizingError(f"{space.path}: bound.{name} is missing (row {name} of {bench})")
        bound = space.bounds[name]
        if "max" in spec and bound > spec["max"] or "min" in spec and bound < spec["min"]:
            raise SizingError(f"{space.path}: bound.{name} = {bound} is outside the row's limit")
        temps = tuple(spec.get("at", {}).get("temp", [None]))
        rows.append(Row(name, bench, figure, spec.get("cell", ""), bound if "min" in spec else None,
                        bound if "max" in spec else None, temps))
    known = {row.name for row in rows}
    extra = sorted(name for name in space.bounds if name not in known and not any(
        spec["name"] == name for spec in specs))
    if extra:
        raise SizingError(f"{space.path}: bound names no row: {', '.join(extra)}")
    return rows


def points(space, rows, only=None):
    """(corner, temp) of every run: each corner of the specification at each temperature of its rows."""
    _, corners, _ = read_config(space.config)
    temps = sorted({temp for row in rows for temp in row.temps if temp is not None})
    every = [(corner, temp) for corner in corners for temp in temps]
    if only:
        unknown = [point for point in only if point not in every]
        if unknown:
            raise SizingError(f"no point {unknown[0][0]}:{unknown[0][1]:g} in {space.config} (corners "
                              f"{', '.join(corners)}, temperatures {', '.join(f'{temp:g}' for temp in temps)})")
        return list(only)
    return every


# DESIGN FILES
def set_value(text, path, value):
    """Design file text with table.name (or table.name.inner, or table.name[index]) set to value; comments stay."""
    index = None
    match = re.fullmatch(r"(.*)\[(\d+)\]", path)
    if match:
        path, index = match.group(1), int(match.group(2))
    parts = path.split(".")
    written = str(value) if isinstance(value, int) else repr(round(float(value), 3))
    for split in (len(parts) - 1, len(parts) - 2):
        if split < 1:
            continue
        table, name, inner = ".".join(parts[:split]), parts[split], parts[split + 1:]
        header = re.search(rf"^\[{re.escape(table)}\][ \t]*(#.*)?$", text, re.M)
        if not header:
            continue
        following = re.search(r"^\[", text[header.end():], re.M)
        end = header.end() + following.start() if following else len(text)
        body = text[header.end():end]
        line = re.search(rf"^({re.escape(name)}[ \t]*=[ \t]*)([^#\n]*?)([ \t]*(#.*)?)$", body, re.M)
        if not line:
            continue
        old = line.group(2)
        if inner:
            new, count = re.subn(rf"(\b{re.escape(inner[0])}[ \t]*=[ \t]*)[\d.]+", lambda found: found.group(1) + written, old, count=1)
        elif index is not None:
            items = [item.strip() for item in old.strip()[1:-1].split(",")]
            if not old.strip().startswith("[") or index >= len(items):
                raise SizingError(f"{path}[{index}]: not an element of a list")
            items[index] = written
            new, count = "[" + ", ".join(items) + "]", 1
        else:
            new, count = written, 1
        if not count:
            continue
        # The comment keeps its column where the spaces before it allow.
        tail = line.group(3)
        if tail.strip():
            spaces = len(tail) - len(tail.lstrip())
            tail = " " * max(1, spaces + len(old) - len(new)) + tail.lstrip()
        return text[:header.end() + line.start(2)] + new + tail + text[header.end() + line.end(3):]
    raise SizingError(f"{path} is not in the design file")


def lookup(data, path):
    index = None
    match = re.fullmatch(r"(.*)\[(\d+)\]", path)
    if match:
        path, index = match.group(1), int(match.group(2))
    value = data
    for part in path.split("."):
        value = value[part]
    return value[index] if index is not None else value


def write_designs(source, target, values):
    """Copies of every design file in source, in target, with the values set; each set value is read back."""
    target.mkdir(parents=True, exist_ok=True)
    texts = {path.stem: path.read_text() for path in sorted(Path(source).glob("*.toml")) if not path.name.endswith(".sizing.toml")}
    for key, value in values.items():
        name, path = key.split(".", 1)
        if name not in texts:
            raise SizingError(f"{key}: no design file {source}/{name}.toml")
        texts[name] = set_value(texts[name], path, value)
    for name, text in texts.items():
        (target / f"{name}.toml").write_text(text)
    for key, value in values.items():
        name, path = key.split(".", 1)
        try:
            read_back = lookup(tomllib.loads(texts[name]), path)
        except (KeyError, IndexError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"{key}: written but not read back ({error})") from None
        if read_back != value:
            raise SizingError(f"{key}: wrote {value!r} but read back {read_back!r}")


def current(space, designs=None):
    """The parameters' values in the design files beside the sizing file, or in the folder designs."""
    values = {}
    for key in (name for parameter in space.parameters for name in (parameter.key, *parameter.also)):
        file, inner = key.split(".", 1)
        path = Path(designs or space.path.parent) / f"{file}.toml"
        try:
            values[key] = lookup(tomllib.loads(path.read_text()), inner)
        except (OSError, KeyError, IndexError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"{key}: not found in {path} ({error})") from None
    return values


# RUNS
def header(corner, temp, config):
    """Model includes and settings of one run, from the kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise SizingError(f"{kit} is missing")
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap)
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap[0]}__cap_{rescap[1]}.spice", f"rescap/res_{rescap[0]}__cap_{rescap[1]}__lin.spice"]
    lines = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                            "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {kit / name}" for name in files]
    options = config.get("spice", {}).get("options", "")
    lines += [f".option seed=1 {options}".rstrip(), f".temp {temp:g}", f".param vdd={corner['vdd']:g}"]
    return lines


def deck(bench_text, corner, temp, config, includes):
    """A whole ngspice deck: the bench's title, the run's header, the includes, then the bench."""
    title, _, body = bench_text.partition("\n")
    lines = [title] + header(corner, temp, config) + [f'.include "{path}"' for path in includes] + [".include cells.spice"]
    return "\n".join(lines) + "\n" + body


def figures(text):
    """{name: value} of the lines 'name = number' in ngspice's output; a value that is not a number is None."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                found[match.group(1)] = None
    return found


def run(folder):
    """Figures of the deck in folder, or None when ngspice fails or stops with an error."""
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        (folder / "run.log").write_text(f"ngspice did not start: {error}\n")
        return None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^\s*Error\b|^\s*error\b", result.stdout + result.stderr, re.M):
        return None
    return figures(result.stdout)


# TRIALS
@dataclasses.dataclass
class Result:
    area: float | None
    misses: dict            # row name: worst miss over the points
    worst: dict             # row name: (value, corner, temp) of the worst point
    failed: list            # runs that failed: bench corner temp
    figures: dict = dataclasses.field(default_factory=dict)   # (bench, corner, temp): {name: value}


class Trial:
    """One design point: its design files, cells and runs in its own folder."""

    def __init__(self, space, folder, values, root):
        self.space, self.folder, self.values, self.root = space, Path(folder).resolve(), values, Path(root)

    def build(self):
        """The integrator's bounding-box area in um2; every cell's netlist goes to build/spice."""
        designs, spice = self.folder / "designs", self.folder / "build" / "spice"
        spice.mkdir(parents=True, exist_ok=True)
        for name in CELLS:
            layout, top, text = build_cell(name, designs)
            write_netlists(name, text, designs, spice, "size")
            if name == "sc_integrator":
                box = top.cell.dbbox()
                area = box.width() * box.height()
        return area

    def cells(self, cell, with_wiring):
        spice = self.folder / "build" / "spice"
        texts = [(spice / f"{name}.spice").read_text() for name in SUBCELLS.get(cell, [cell])]
        if cell == "sc_integrator" and with_wiring:
            texts[-1] = wiring.added(texts[-1], wiring.read(self.space.wiring))
        return "\n".join(texts)

    def evaluate(self, rows, where, jobs, with_wiring=True):
        config, corners, _ = read_config(self.space.config)
        write_designs(self.space.path.parent, self.folder / "designs", self.values)
        try:
            area = self.build()
        except (DesignError, SizeError, RouteError) as error:
            return Result(None, {row.name: MISSING for row in rows}, {}, [f"build: {error}"])
        includes = [self.root / path for path in config.get("spice", {}).get("include", [])]
        includes = [self.folder / "build" / "spice" / path.name if path.parent.name == "spice" else path for path in includes]
        init = "\n".join(SPICEINIT + config.get("spice", {}).get("init", [])) + "\n"
        names = sorted({row.bench for row in rows}, key=lambda name: BENCHES.index(name) if name in BENCHES else len(BENCHES))
        runs = []
        for name in names:
            cell = next(row.cell for row in rows if row.bench == name)
            cells = self.cells(cell, with_wiring)
            bench = (self.root / "benches" / f"{name}.sp").read_text()
            for corner, temp in where:
                folder = self.folder / name / f"{corner}_{temp:g}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "cells.spice").write_text(cells)
                (folder / ".spiceinit").write_text(init)
                (folder / "run.sp").write_text(deck(bench, corners[corner], temp, config, includes))
                runs.append((name, corner, temp, folder))
        values, failed = {}, []
        with ThreadPoolExecutor(jobs) as pool:
            for (name, corner, temp, _), found in zip(runs, pool.map(lambda item: run(item[3]), runs)):
                if found is None:
                    failed.append(f"{name} {corner} {temp:g}")
                    found = {}
                values[name, corner, temp] = found
        return Result(area, *self.worst(rows, values, where), failed, values)

    @staticmethod
    def worst(rows, values, where):
        misses, worst = {}, {}
        for row in rows:
            ran = [(key, found) for key, found in values.items() if key[0] == row.bench]
            if len(ran) < len(where):
                misses[row.name] = MISSING
                continue
            (_, corner, temp), found = max(ran, key=lambda item: row.miss(item[1].get(row.figure)))
            misses[row.name] = row.miss(found.get(row.figure))
            worst[row.name] = (found.get(row.figure), corner, temp)
        return misses, worst


def feasible(misses):
    return bool(misses) and all(miss <= 0 for miss in misses.values())


def best(trials):
    """The finished trial of least area among the feasible ones, or None."""
    chosen = None
    for trial in trials:
        if trial.get("area") is None or not trial.get("feasible"):
            continue
        if chosen is None or trial["area"] < chosen["area"]:
            chosen = trial
    return chosen


# STUDY
def sampler(kind, seed):
    import optuna
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise SizingError(f"sampler {kind!r} is not tpe or random")


def suggest(trial, space):
    values = {}
    for parameter in space.parameters:
        if parameter.whole:
            values[parameter.key] = trial.suggest_int(parameter.key, parameter.low, parameter.high, step=parameter.step)
        else:
            values[parameter.key] = parameter.value(trial.suggest_float(parameter.key, parameter.low, parameter.high,
                                                                        step=parameter.step))
    return expanded(space, values)


def expanded(space, values):
    """Values of every key, with each parameter's value also on its tied keys."""
    return {name: values[parameter.key] for parameter in space.parameters for name in (parameter.key, *parameter.also)}


def summary(record):
    return {"area": record.value if record.state.name == "COMPLETE" else None,
            "feasible": record.user_attrs.get("feasible", False), "number": record.number, "params": record.params}


def default_storage(space, runs):
    """The SQLite URL of the space's study database in the runs folder."""
    return f"sqlite:///{(Path(runs) / (space.name + '.db')).resolve()}"


def study(space, trials, kind, storage, name, runs, jobs, benches, where, seed=None, enqueue=None, out=sys.stdout):
    import optuna
    if trials > MAX_TRIALS:
        raise SizingError(f"--trials {trials} is over {MAX_TRIALS}")
    if not shutil.which("ngspice"):
        raise SizingError("ngspice is not on PATH")
    rows = binding_rows(space, benches)
    if not rows:
        raise SizingError(f"no binding row is measured by {', '.join(benches)}")
    where = points(space, rows, where)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    storage = storage or default_storage(space, runs)
    record = optuna.create_study(study_name=name, storage=storage, sampler=sampler(kind, space.seed if seed is None else seed),
                                 direction="minimize", load_if_exists=True)
    root = space.config.parent.parent
    if enqueue:
        values = current(space, enqueue)
        for parameter in space.parameters:
            tied = {values[name] for name in (parameter.key, *parameter.also)}
            value = values[parameter.key]
            if len(tied) > 1 or not parameter.low <= value <= parameter.high or parameter.value(value) != value:
                raise SizingError(f"{enqueue}: {parameter.key} = {value!r} is not a point of the space")
        record.enqueue_trial({parameter.key: values[parameter.key] for parameter in space.parameters})

    def objective(trial):
        values = suggest(trial, space)
        started = time.monotonic()
        result = Trial(space, runs / name / f"trial_{trial.number:04d}", values, root).evaluate(rows, where, jobs)
        for row in rows:
            trial.set_constraint(row.name, result.misses[row.name])
        trial.set_user_attr("feasible", result.area is not None and feasible(result.misses))
        trial.set_user_attr("misses", result.misses)
        trial.set_user_attr("worst", {key: list(value) for key, value in result.worst.items()})
        trial.set_user_attr("failed", result.failed)
        trial.set_user_attr("seconds", round(time.monotonic() - started, 1))
        return result.area if result.area is not None else math.inf

    def progress(record, trial):
        chosen = best(summary(each) for each in record.get_trials(deepcopy=False))
        misses = trial.user_attrs.get("misses", {})
        missed = sorted(((miss, row) for row, miss in misses.items() if miss > 0 and miss != MISSING), reverse=True)[:3]
        unread = sum(1 for miss in misses.values() if miss == MISSING)
        failed = trial.user_attrs.get("failed", [])
        if trial.user_attrs.get("feasible"):
            state = "feasible"
        elif failed and failed[0].startswith("build: "):
            state = f"infeasible, does not draw ({failed[0][7:]})"
        else:
            words = [f"{row} {miss * 100:+.1f} %" for miss, row in missed] + ([f"{unread} rows not read"] if unread else [])
            state = "infeasible (" + ", ".join(words) + ")"
        area = f"{trial.value:.1f} um2" if trial.value is not None and math.isfinite(trial.value) else "no area"
        so_far = f"{chosen['area']:.1f} um2 (trial {chosen['number']})" if chosen else "none"
        print(f"trial {trial.number}: {area}, {state}, {trial.user_attrs.get('seconds', 0):.0f} s; best feasible {so_far}",
              file=out, flush=True)

    record.optimize(objective, n_trials=trials, callbacks=[progress], catch=())
    return record


def apply(space, storage, name, designs):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    try:
        record = optuna.load_study(study_name=name, storage=storage)
    except KeyError:
        raise SizingError(f"no study {name!r} in {storage}") from None
    chosen = best(summary(each) for each in record.get_trials(deepcopy=False))
    if chosen is None:
        raise SizingError(f"study {name!r} has no feasible trial")
    values = expanded(space, {parameter.key: parameter.value(chosen["params"][parameter.key]) for parameter in space.parameters})
    was = current(space)
    write_designs(designs, designs, values)
    return chosen, {key: (was[key], value) for key, value in values.items() if was[key] != value}


def landed(space, folder, jobs, benches, where, with_wiring=True, out=sys.stdout):
    """Runs the design files as they are and prints each row's worst figure; 1 when a bound is missed."""
    if not shutil.which("ngspice"):
        raise SizingError("ngspice is not on PATH")
    rows = binding_rows(space, benches)
    where = points(space, rows, where)
    values = current(space)
    result = Trial(space, folder, values, space.config.parent.parent).evaluate(rows, where, jobs, with_wiring=with_wiring)
    print(f"area {result.area:.1f} um2" if result.area is not None else "no area", file=out)
    for row in rows:
        value, corner, temp = result.worst.get(row.name, (None, "-", math.nan))
        bound = f"at most {row.high:g}" if row.high is not None else f"at least {row.low:g}"
        shown = f"{value:.4g}" if value is not None else "missing"
        print(f"{row.name}: {shown} at {corner} {temp:g} ({bound}), miss {result.misses[row.name] * 100:+.1f} %", file=out)
    for failed in result.failed:
        print(f"failed: {failed}", file=out)
    return 0 if result.area is not None and feasible(result.misses) else 1
