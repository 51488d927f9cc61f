"""Datasheets of the integrator and its two OTAs, from a sign-off run and the waveforms in its run folders."""

import csv
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BLOCKS = ("sc_integrator", "fc_ota", "aux_ota")
PLOTTED = (("tt", 27.0), ("ss", 125.0), ("ff", -40.0))
TYPICAL = ("tt", 27.0)
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
PNG_LIMIT = 200_000                  # bytes
LAYOUT_PIXELS = 900                  # the longer side of a layout picture
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"   # under $PDK_ROOT

# integrator_step reads each step's final value 50 ps before p2 falls, and its error from t0 + 10 ns.
READ_AHEAD_NS = 0.05
SETTLED_AFTER_NS = 10.0
BAND = 0.01

SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
POINT = re.compile(r"(\w+) temp=(-?[\d.]+)")
FOLDER = re.compile(r"(\w+?)_temp_(-?[\d.]+)")
STEP = re.compile(r"^step run=(\d+) period=(\d+) kind=(\d+) size=\d+ error_pct=(\S+)", re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)

# BLOCK TEXTS
# Values in braces come from the benches and the build (conditions below).
ABOUT = {
    "sc_integrator": (
        "The fully differential switched-capacitor integrator samples its input onto Cs in p1 and moves that "
        "charge onto Cint in p2, so that each period adds the sampled input times Cs/Cint ({ratio}) to the "
        "output. It takes its input from a stage whose common mode is vcmo and drives the next stage's sampling "
        "capacitor through loadp and loadn, which join the outputs in p2.",
        "Two assist paths help the main OTA (fc_ota) settle. An auxiliary buffer (aux_ota) on each side copies "
        "the output onto CA in p1, and CA pushes the output toward its new value at the start of p2 (p2sca). In "
        "p2pc, ahead of p2, the buffers pre-charge the next stage's load to the held output. The main OTA's "
        "common mode is held by a switched-capacitor CMFB inside the cell, Cc and Cf on each side, which the same "
        "phases drive. rst clears Cint and starts the CMFB.",
    ),
    "fc_ota": (
        "The main OTA of the integrator is a folded cascode with an NMOS input pair and cascoded PMOS sources at "
        "the outputs. It has no common-mode feedback of its own. The gate of its controlled PMOS sources is "
        "brought out as cmfb, which the integrator's switched-capacitor CMFB drives, and cmref is the gate voltage "
        "at which the fold nodes take exactly the tail and sink currents.",
        "It runs from a {ibias_ua} uA reference and sources the bias currents of the two auxiliary OTAs (iaux1, "
        "iaux2). In the integrator it holds the summing nodes at vcmi with Cint as feedback and drives the outputs, "
        "Cc and, in p2, the next stage's load.",
    ),
    "aux_ota": (
        "The auxiliary OTA is a five-transistor OTA, an NMOS pair with a PMOS current-mirror load and a mirrored "
        "tail, with low-threshold pair and load. The integrator holds one on each side as a unity-gain buffer "
        "(inn tied to out) whose input is the integrator's output.",
        "Its output drives the assist paths: it is copied onto CA in p1 and pre-charges the next stage's load "
        "in p2pc. Its reference current comes from iaux1 or iaux2 of the main OTA. It must hold its loop gain "
        "over the output's range of {input_low} to {input_high} V.",
    ),
}

# Port: direction, what it carries, the level or phase that drives it.
PORTS = {
    "sc_integrator": {
        "inp": ("input", "positive input, sampled onto Cs in p1", "previous stage, common mode vcmo, changes in p1"),
        "inn": ("input", "negative input", "as inp"),
        "outp": ("output", "positive output, the main OTA's", "{input_low} to {input_high} V"),
        "outn": ("output", "negative output", "as outp"),
        "loadp": ("output", "positive output to the next stage's sampling capacitor", "joined to outp in p2, pre-charged in p2pc"),
        "loadn": ("output", "negative output to the next stage", "as loadp"),
        "vcmi": ("input", "summing-node common mode", "{vcmi} V"),
        "vcmo": ("input", "output common mode, reset level and Cs's step level", "{vcmo} V"),
        "rst": ("input", "reset of Cint, the outputs and Cc", "high through the operating point and the first p1"),
        "rstb": ("input", "complement of rst", "rst"),
        "ibias": ("input", "reference current of the main OTA, flowing in", "{ibias_ua} uA from vdda"),
        "p1": ("input", "sampling phase", "clock, table below"),
        "p1b": ("input", "complement of p1", "clock"),
        "p2": ("input", "integration phase", "clock"),
        "p2b": ("input", "complement of p2", "clock"),
        "p2sca": ("input", "assist path SCA, CA onto the output", "clock, start of p2"),
        "p2scab": ("input", "complement of p2sca", "clock"),
        "p2pc": ("input", "assist path PC, the load's pre-charge", "clock, ahead of p2"),
        "p2pcb": ("input", "complement of p2pc", "clock"),
        "p1e": ("input", "early sampling phase, opens S3 ahead of p1", "clock"),
        "p1eb": ("input", "complement of p1e", "clock"),
        "vdda": ("supply", "supply", "{vdd} V"),
        "vssa": ("supply", "ground", "0 V"),
    },
    "fc_ota": {
        "inp": ("input", "positive input, the integrator's summing node", "common mode {vcmi} V"),
        "inn": ("input", "negative input", "as inp"),
        "outp": ("output", "positive output", "common mode {vcmo} V, {input_low} to {input_high} V"),
        "outn": ("output", "negative output", "as outp"),
        "cmfb": ("input", "gate of the controlled PMOS sources", "the integrator's Cc and Cf, p1 and p2"),
        "cmref": ("output", "replica gate voltage, the CMFB's reference", "the OTA's replica branch"),
        "ibias": ("input", "reference current, flowing in", "{ibias_ua} uA from vdda"),
        "iaux1": ("output", "bias current of one auxiliary OTA, flowing out into its diode", "{iaux_ua} uA"),
        "iaux2": ("output", "bias current of the other auxiliary OTA", "{iaux_ua} uA"),
        "vdda": ("supply", "supply", "{vdd} V"),
        "vssa": ("supply", "ground", "0 V"),
    },
    "aux_ota": {
        "inp": ("input", "buffer input, the integrator's output", "{input_low} to {input_high} V"),
        "inn": ("input", "inverting input", "tied to out"),
        "out": ("output", "buffer output, to CA and the load's pre-charge switch", "follows inp"),
        "ibias": ("input", "reference current into the tail's diode", "{iaux_ua} uA from iaux1 or iaux2 of fc_ota"),
        "vdda": ("supply", "supply", "{vdd} V"),
        "vssa": ("supply", "ground", "0 V"),
    },
}

# Phase: its source in integrator_step, what it does.
PHASES = {
    "rst": ("vrst", "clears Cint, holds the outputs at vcmo and starts Cc"),
    "p1": ("vp1", "samples the input onto Cs and the output onto CA, puts Cf across Cc"),
    "p1e": ("vp1e", "holds Cs's summing plate at vcmi, opens first"),
    "p2pc": ("vp2pc", "pre-charges the next stage's load from the auxiliary buffers"),
    "p2": ("vp2", "moves Cs's charge onto Cint, joins the load, refreshes Cf"),
    "p2sca": ("vp2sca", "CA pushes the output"),
}
NON_OVERLAPPING = ("p1", "p2pc", "p2")


class DatasheetError(ValueError):
    """An input that is missing or cannot be read, or a row or figure that it lacks; the message names it."""


# READING
def text_of(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no {what} at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None


@dataclass
class Config:
    path: Path
    name: str
    limits: str
    cells: dict
    rows: list
    corners: list


def read_config(path, root):
    """The sign-off configuration with its included files; included rows come first."""
    def load(name):
        try:
            return tomllib.loads(text_of(root / name, "sign-off configuration"))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{name}: {error}") from None

    top = load(path)
    included = top.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [load(name) for name in included] + [top]
    return Config(Path(path), top.get("name", Path(path).stem), included[0] if included else str(path),
                  {cell["name"]: cell for part in parts for cell in part.get("cell", [])},
                  [row for part in parts for row in part.get("spec", [])],
                  [corner for part in parts for corner in part.get("corner", [])])


def source_of(row):
    return row.get("figure", "").rpartition(".")[0]


def rows_of(config, block):
    """The spec rows about block: those that name it, and those without a cell whose figure is read
    from its layout or from a bench whose other rows all name it."""
    held = {}
    for row in config.rows:
        if row.get("cell"):
            held.setdefault(source_of(row), set()).add(row["cell"])
    chosen = []
    for row in config.rows:
        cell, source = row.get("cell"), source_of(row)
        if not cell and source in config.cells:
            cell = source
        elif not cell and len(held.get(source, ())) == 1:
            cell = next(iter(held[source]))
        if cell == block:
            chosen.append(row)
    return chosen


def read_values(path):
    """{row: [(value, where)]} of the spec's values.csv."""
    lines = list(csv.reader(text_of(path, "values.csv of the sign-off run").splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: no header row,where,value")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        try:
            value = float(line[2])
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}: line {number} is not a row, a place and a number: {','.join(line)}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: {line[2]} is not a finite number")
        values.setdefault(line[0], []).append((value, line[1]))
    return values


def read_report(path):
    """report.json of the sign-off run, with its spec items and figures."""
    text = text_of(path, "report.json of the sign-off run")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    spec = report.get("checks", {}).get("spec", {}) if isinstance(report, dict) and isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path}: no spec items and figures, so not the report of a `signoff run` with spec")
    return report


def point_of(where):
    match = POINT.fullmatch(where.strip())
    return (match[1], float(match[2])) if match else None


def commit_of(report, root):
    """(short hash, inputs that differ from it) of the run: the report's own, else HEAD of root, the tree it ran in."""
    recorded = report.get("commit")
    if isinstance(recorded, str) and recorded:
        return recorded[:7], []

    def git(*words, data=None):
        done = subprocess.run(["git", "-C", str(root), *words], input=data, capture_output=True, check=True)
        return done.stdout

    try:
        head = git("rev-parse", "--short", "HEAD").decode().strip()
        top = Path(git("rev-parse", "--show-toplevel").decode().strip())
        inputs = report.get("inputs", {})
        prefix = Path(root).resolve().relative_to(top.resolve())
        tracked = {(prefix / name).as_posix(): name for name in inputs}
        known = [name for name in git("ls-files", "-z", "--full-name", "--", *inputs).decode().split("\0") if name] if inputs else []
        found = git("cat-file", "--batch", data="".join(f"HEAD:{name}\n" for name in known).encode())
    except (OSError, ValueError, subprocess.CalledProcessError):
        raise DatasheetError(f"report.json records no commit, and {root} is not a git checkout with a HEAD") from None

    # cat-file --batch answers each name with "HASH blob SIZE", the content and a newline.
    changed = []
    position = 0
    for name in known:
        end = found.index(b"\n", position)
        header = found[position:end].split()
        position = end + 1
        if header[-1] == b"missing":
            changed.append(tracked[name])
            continue
        size = int(header[2])
        if hashlib.sha256(found[position:position + size]).hexdigest() != inputs[tracked[name]]:
            changed.append(tracked[name])
        position += size + 1
    return head, changed


# BENCH VALUES
def spice_number(word):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise ValueError(word)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def evaluate(expression, names):
    """A SPICE expression of numbers, parameters and + - * / ( ), such as {ibias/2}."""
    parts = []
    for token in re.findall(r"\d+\.?\d*(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?[a-z]*|\.\d+\w*|[a-z_]\w*|[-+*/()]|\S", expression.strip("{}' "), re.I):
        if re.fullmatch(r"[-+*/()]", token):
            parts.append(token)
        elif token[0].isdigit() or token[0] == ".":
            parts.append(repr(spice_number(token)))
        elif token.lower() in names:
            parts.append(repr(names[token.lower()]))
        else:
            raise ValueError(f"{token} in {expression}")
    return float(eval("".join(parts), {"__builtins__": {}}))


def deck_lines(text):
    """Element and control lines of a deck, with continuation lines joined and comments left out."""
    lines = []
    for line in text.splitlines()[1:]:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def params(text):
    """{name: value} of the .param lines of a file; values that are expressions are left out."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                try:
                    found[name.lower()] = spice_number(value)
                except ValueError:
                    continue
    return found


def element(path, text, name):
    words = next((line.split() for line in deck_lines(text) if line.split()[0].lower() == name), None)
    if words is None:
        raise DatasheetError(f"{path}: no element {name}")
    return words


def pwl(path, text, source, names):
    """[(ns, value)] and the repeat time in ns, or None, of a PWL source."""
    line = " ".join(element(path, text, source))
    match = re.search(r"pwl\s*\(([^)]*)\)\s*(?:r\s*=\s*(\S+))?", line, re.I)
    if not match:
        raise DatasheetError(f"{path}: {source} is not a PWL source")
    words = match[1].split()
    try:
        points = [(spice_number(words[index]) * 1e9, evaluate(words[index + 1], names)) for index in range(0, len(words) - 1, 2)]
        repeat = spice_number(match[2]) * 1e9 if match[2] else None
    except ValueError as error:
        raise DatasheetError(f"{path}: {source}: cannot read {error}") from None
    return points, repeat


def edges(points):
    """(start, end, rising) of every change of a PWL, in its times."""
    return [(start, end, after > before) for (start, before), (end, after) in zip(points, points[1:]) if after != before]


@dataclass
class Clock:
    period: float              # the regular period, ns
    measured: float            # a measured period of integrator_step
    high: dict                 # phase: (rise, fall) in the regular period; rise None for rst
    edge: list                 # every edge time found
    t0: float                  # the rise of p2pc in a period
    fall_first: float          # the fall of p2 in the first period
    fall_measured: float       # and in a measured period, from its start


def clock(path, text, vdd):
    names = {"hi": vdd, "h2": 1.0, "h4": 1.0, "vdd": vdd}
    sources = {phase: pwl(path, text, source, names) for phase, (source, _) in PHASES.items()}
    p1_points, p1_repeat = sources["p1"]
    period = next((start for start, _, rising in edges(p1_points) if rising), None)
    if period is None or p1_repeat is None:
        raise DatasheetError(f"{path}: vp1 does not rise again and repeat, so the clock's period is not known")
    measured = p1_points[-1][0] - p1_repeat

    high, times = {}, []
    for phase, (points, _) in sources.items():
        found = [edge for edge in edges(points) if 0 <= edge[0] <= period]
        times += [end - start for start, end, _ in found]
        rise = next((start % period for start, _, rising in found if rising), None)
        fall = next((start for start, _, rising in found if not rising), None)
        if fall is None:
            raise DatasheetError(f"{path}: {PHASES[phase][0]} does not fall in the first period")
        high[phase] = (rise, fall)
    p2_later = [edge for edge in edges(sources["p2"][0]) if period <= edge[0] <= period + measured and not edge[2]]
    if not p2_later:
        raise DatasheetError(f"{path}: vp2 does not fall in the second period")
    return Clock(period, measured, high, times, high["p2pc"][0], high["p2"][1], p2_later[0][0] - period)


def window(timing, period):
    """(t0, fall) of a period of integrator_step in ns; fall is where the bench reads the final value."""
    if period == 1:
        return timing.t0, timing.fall_first - READ_AHEAD_NS
    begin = timing.period + timing.measured * (period - 2)
    return begin + timing.t0, begin + timing.fall_measured - READ_AHEAD_NS


@dataclass
class Conditions:
    values: dict               # names for the texts' braces
    table: dict                # block: [(condition, value, set in)]
    timing: Clock


def conditions(config, root):
    common, step_deck, aux_deck, ac_deck = "benches/common.sp", "benches/integrator_step.sp", "benches/aux_dc.sp", "benches/ota_ac.sp"
    built = "build/spice/sc_integrator.params.sp"
    level = params(text_of(root / common, "bench parameters"))
    drawn = params(text_of(root / built, "integrator parameters; run `make build`"))
    for name, where in (("vcmi", common), ("vcmo", common), ("ibias", common), ("cs_cint", built), ("unit_w", built),
                        ("unit_l", built), ("cc_units", built), ("cf_units", built)):
        if name not in level | drawn:
            raise DatasheetError(f"{where}: no .param {name}")
    supplies = sorted({corner.get("vdd") for corner in config.corners} - {None})
    if len(supplies) != 1:
        raise DatasheetError(f"{config.limits}: the corners give no single supply ({supplies})")
    vdd = supplies[0]
    temps = sorted({temp for row in config.rows for temp in row.get("at", {}).get("temp", [])})
    corners = ", ".join(corner["name"] for corner in config.corners)

    step_text, aux_text, ac_text = (text_of(root / name, "bench") for name in (step_deck, aux_deck, ac_deck))
    names = level | {"vdd": vdd}
    try:
        load = spice_number(element(step_deck, step_text, "cloadp")[3])
        bench_load = spice_number(element(ac_deck, ac_text, "cloadp")[3])
        held = spice_number(element(ac_deck, ac_text, "vaux1")[3])
        iaux = evaluate(element(aux_deck, aux_text, "iaux")[3], names)
    except (IndexError, ValueError) as error:
        raise DatasheetError(f"benches: cannot read a load or bias ({error})") from None
    sweep = re.search(r"let inputs = vector\((\d+)\)\*([\d.]+) \+ ([\d.]+)", aux_text)
    if not sweep:
        raise DatasheetError(f"{aux_deck}: no input sweep (let inputs = vector(N)*STEP + START)")
    low = float(sweep[3])
    high = low + float(sweep[2]) * (int(sweep[1]) - 1)

    values = {"vdd": f"{vdd:g}", "vcmi": f"{level['vcmi']:g}", "vcmo": f"{level['vcmo']:g}",
              "ibias_ua": f"{level['ibias'] * 1e6:g}", "iaux_ua": f"{iaux * 1e6:g}", "ratio": f"{drawn['cs_cint']:g}",
              "input_low": f"{low:g}", "input_high": f"{high:g}", "ac_load_ff": f"{bench_load * 1e15:g}"}
    supply = ("Supply, vdda to vssa", f"{vdd:g} V at every corner", config.limits)
    points = ("Corners and temperatures", f"{corners} at {', '.join(f'{temp:g}' for temp in temps)} C", config.limits)
    reference = ("Reference current into ibias", f"{level['ibias'] * 1e6:g} uA", common)
    unit = f"{drawn['unit_w']:g} x {drawn['unit_l']:g} um"
    table = {
        "sc_integrator": [
            supply, points,
            ("Summing-node common mode, vcmi", f"{level['vcmi']:g} V", common),
            ("Input and output common mode, vcmo", f"{level['vcmo']:g} V", common),
            reference,
            ("Cs/Cint, drawn", f"{drawn['cs_cint']:g}, MIM unit {unit}", built),
            ("Output range, each side", f"{low:g} to {high:g} V", aux_deck),
            ("Next-stage load", f"{load * 1e15:g} fF from each of loadp and loadn to ground, reset to vcmo in p1", step_deck),
        ],
        "fc_ota": [
            supply, points,
            ("Input common mode, vcmi", f"{level['vcmi']:g} V", common),
            ("Output common mode, vcmo", f"{level['vcmo']:g} V", common),
            reference,
            ("iaux1, iaux2 in ota_ac", f"held at {held:g} V", ac_deck),
            ("Load in ota_ac", f"{bench_load * 1e15:g} fF on each output", ac_deck),
            ("CMFB", f"Cc of {drawn['cc_units']:g} and Cf of {drawn['cf_units']:g} MIM units of {unit} a side, "
                     "in sc_integrator, clocked by p1 and p2", built),
        ],
        "aux_ota": [
            supply, points,
            ("Input range", f"{low:g} to {high:g} V", aux_deck),
            ("Reference current into ibias", f"{iaux * 1e6:g} uA", aux_deck),
        ],
    }
    return Conditions(values, table, clock(step_deck, step_text, vdd))


# RUN FOLDERS
def run_folder(runs, bench, point):
    folder = Path(runs) / "spec" / bench
    for each in sorted(folder.glob("*")) if folder.is_dir() else []:
        match = FOLDER.fullmatch(each.name)
        if match and (match[1], float(match[2])) == point:
            return each
    raise DatasheetError(f"no run folder of {bench} at {point[0]}, {point[1]:g} C under {folder}")


def printed(folder):
    """(log, {name: value}) of a run's log; a name printed twice keeps its last value."""
    log = text_of(Path(folder) / "run.log", "run log")
    figures = {}
    for name, value in FIGURE.findall(log):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            continue
    return log, figures


def figure(folder, figures, name):
    if name not in figures:
        raise DatasheetError(f"{folder}/run.log: no figure {name}")
    return figures[name]


def waveform(path, columns):
    """{column: array} of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text_of(path, "waveform file (the bench writes it with wrdata)").splitlines() if line.strip()]
    if not lines or lines[0][:len(columns)] != list(columns):
        raise DatasheetError(f"{path}: no header {' '.join(columns)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(lines[0]):
        raise DatasheetError(f"{path}: not at least two rows of {len(lines[0])} numbers")
    return dict(zip(lines[0], data.T))


@dataclass
class Step:
    point: tuple
    run: int
    period: int
    time: np.ndarray           # ns from t0
    out: np.ndarray            # outp - outn, V
    load: np.ndarray           # loadp - loadn, V
    error: np.ndarray          # the larger of both errors, % of the output's step
    final: float
    step: float
    late: float                # ns from t0
    end: float
    worst: float               # % as the bench takes it
    printed: float             # settling_error_pct of the run


def step(folder, point, timing):
    """The measured step that sets settling_error_pct in one run of integrator_step."""
    log, figures = printed(folder)
    measured = [(float(error), int(run), int(period)) for run, period, kind, error in STEP.findall(log) if kind == "4"]
    if not measured:
        raise DatasheetError(f"{folder}/run.log: no measured step (kind=4) was printed")
    _, run, period = max(measured)
    wave = waveform(Path(folder) / f"step_run{run}", ("time", "out_diff", "load_diff"))
    time, out, load = wave["time"] * 1e9, wave["out_diff"], wave["load_diff"]
    zero, fall = window(timing, period)
    if not time[0] <= zero < fall <= time[-1]:
        raise DatasheetError(f"{folder}/step_run{run}: ends before period {period}")

    # As the bench: the errors of both outputs over the output's step, each the larger of its
    # worst after t0 + 10 ns and its value there.
    final, load_final = np.interp(fall, time, out), np.interp(fall, time, load)
    scale = abs(final - np.interp(zero, time, out))
    if scale == 0:
        raise DatasheetError(f"{folder}/step_run{run}: the output does not move in period {period}")
    late = zero + SETTLED_AFTER_NS
    inside = (time >= late) & (time <= fall)
    worst = 0.0
    errors = []
    for trace, settled in ((out, final), (load, load_final)):
        error = np.abs(trace - settled) / scale * 100
        worst = max(worst, error[inside].max(initial=0.0), np.interp(late, time, error))
        errors.append(error)
    shown = (time >= zero - 2) & (time <= fall)
    return Step(point, run, period, time[shown] - zero, out[shown], load[shown], np.maximum(*errors)[shown], final,
                final - np.interp(zero, time, out), late - zero, fall - zero, worst,
                figure(folder, figures, "settling_error_pct"))


@dataclass
class Loop:
    point: tuple
    frequency: np.ndarray
    open_db: np.ndarray
    loop_db: np.ndarray
    phase: np.ndarray          # deg, 0 at low frequency
    dc_gain_db: float
    ugf_mhz: float
    phase_margin_deg: float


def loop(folder, point):
    wave = waveform(Path(folder) / "loop_gain.txt", ("frequency", "gain_db", "loop_dm_db", "loop_dm_phase"))
    _, figures = printed(folder)
    return Loop(point, wave["frequency"], wave["gain_db"], wave["loop_dm_db"], wave["loop_dm_phase"] - 180,
                *(figure(folder, figures, name) for name in ("dc_gain_db", "ugf_mhz", "phase_margin_deg")))


def crossing(frequency, level_db):
    """Frequency of the first fall through 0 dB, linear between points as ngspice's meas takes it."""
    below = np.nonzero((level_db[:-1] >= 0) & (level_db[1:] < 0))[0]
    if not len(below):
        return None
    k = below[0]
    return frequency[k] + (frequency[k + 1] - frequency[k]) * level_db[k] / (level_db[k] - level_db[k + 1])


@dataclass
class Sweep:
    point: tuple
    level: np.ndarray
    gain: np.ndarray
    current_ua: np.ndarray
    least: float


def sweep(folder, point):
    wave = waveform(Path(folder) / "sweep.txt", ("sweep_input", "sweep_loop_gain", "sweep_current_ua"))
    _, figures = printed(folder)
    return Sweep(point, wave["sweep_input"], wave["sweep_loop_gain"], wave["sweep_current_ua"],
                 figure(folder, figures, "loop_gain_min"))


def crossings(path, block):
    """The table of block's section in doc/crossings.md."""
    lines = text_of(path, "table of the crossings").splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip() == f"## {block}"), None)
    if start is None:
        raise DatasheetError(f"{path}: no section ## {block}")
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#") or (table and not line.startswith("|")):
            break
        if line.startswith("|"):
            table.append(line.rstrip())
    if len(table) < 3:
        raise DatasheetError(f"{path}: section ## {block} has no table")
    return table


# SPEC ROWS
def margin(row, value):
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bars, default=0.0)


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "none"


def number(value):
    """Four significant digits, all the integer digits, no exponent and no trailing zeros."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def where_words(where):
    point = point_of(where)
    return f"{point[0]}, {point[1]:g} C" if point else where


@dataclass
class Summary:
    row: dict
    least: float
    typical: float             # None where the row has no typical point
    greatest: float
    worst: tuple               # (value, where)
    points: int
    status: str
    statistic: str             # where the row is a statistic over samples, its words


def summarise(row, values, report):
    """Least, typical and greatest of a row, its worst point and its status in the run."""
    name = row["name"]
    found = values.get(name)
    if not found:
        raise DatasheetError(f"values.csv has no value of row {name}")
    numbers = [value for value, _ in found]
    worst = min(found, key=lambda pair: margin(row, pair[0]))
    recorded = report["figures"].get(f"spec.{name}")
    if not isinstance(recorded, (int, float)):
        raise DatasheetError(f"report.json has no figure spec.{name}")
    if not math.isclose(recorded, worst[0], rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError(f"row {name}: values.csv gives {worst[0]:g} at worst and report.json {recorded:g}, so they are of two runs")

    typical = [value for value, where in found if point_of(where) == TYPICAL]
    points = {point_of(where) for _, where in found} - {None}
    if points and not typical:
        raise DatasheetError(f"values.csv has no value of row {name} at {TYPICAL[0]}, {TYPICAL[1]:g} C")
    statistic = ""
    if row.get("samples"):
        statistic = found[0][1]

    if row.get("stretch"):
        status = "measured (stretch)"
    else:
        item = next((item for item in report["checks"]["spec"]["items"] if isinstance(item, dict) and item.get("name") == name), None)
        if item is None:
            raise DatasheetError(f"report.json has no spec item {name}")
        status = {"pass": "met", "fail": "not met", "error": "not measured"}.get(item.get("status"), str(item.get("status")))
        if "pending" in item:
            status += ", open in signoff/pending"
    return Summary(row, min(numbers), min(typical, key=lambda value: margin(row, value)) if typical else None,
                   max(numbers), worst, len(points), status, statistic)


def disagreements(config, values, printed_by):
    """Words for each plotted point whose run folder printed another figure than values.csv holds there.

    printed_by is {BENCH.NAME: [(point, value)]}. Both come from one run's logs, unless the run
    folders were put beside the tables of another run."""
    found = []
    for source, points in printed_by.items():
        row = next((row for row in config.rows if row.get("figure") == source), None)
        held = {point_of(where): value for value, where in values.get(row["name"], [])} if row else {}
        for point, value in points:
            if point in held and not math.isclose(value, held[point], rel_tol=1e-9):
                found.append(f"{source} at {label(point)} is {value:.6g} in its run folder and {held[point]:.6g} in values.csv")
    return found


# PICTURES
def save(figure, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg

    FigureCanvasAgg(figure)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    checked(path)


def checked(path):
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, more than {PNG_LIMIT}")
    return size


def label(point):
    return f"{point[0]} {point[1]:g} C"


def spoken(points):
    names = [label(point) for point in points]
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


def plot_steps(steps, path):
    from matplotlib.figure import Figure

    # The lower row is the upper one near the final value, where the band can be seen.
    figure = Figure(figsize=(10, 6), layout="constrained")
    axes = figure.subplots(2, len(steps), sharex=True)
    for column, each in enumerate(steps):
        colour = COLOURS.get(each.point[0], "black")
        band = BAND * abs(each.step)
        for axis in axes[:, column]:
            axis.plot(each.time, each.out, color=colour, label="outp - outn")
            axis.plot(each.time, each.load, color=colour, linestyle="--", linewidth=0.8, label="loadp - loadn")
            axis.fill_between([each.late, each.end], each.final - band, each.final + band, color="grey", alpha=0.3,
                              label="1 % band")
            axis.grid(alpha=0.3)
        axes[0, column].set_title(f"{label(each.point)}: run {each.run}, period {each.period}, "
                                  f"{each.step * 1000:+.0f} mV", fontsize=9)
        axes[1, column].set_ylim(each.final - 4 * band, each.final + 4 * band)
        axes[1, column].set_xlabel("time from t0 (ns)")
    for axis in axes[:, 0]:
        axis.set_ylabel("differential voltage (V)")
    axes[0, 0].legend(fontsize=8)
    save(figure, path)


def plot_errors(steps, path):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7, 4), layout="constrained")
    axis = figure.subplots()
    for each in steps:
        shown = each.time >= 0
        axis.semilogy(each.time[shown], each.error[shown], color=COLOURS.get(each.point[0], "black"),
                      label=f"{label(each.point)}: {each.worst:.3f} % from {each.late:g} ns")
    axis.set_ylim(bottom=1e-3)
    axis.axhline(100 * BAND, color="black", linewidth=0.8)
    axis.axvline(steps[0].late, color="black", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time from t0 (ns)")
    axis.set_ylabel("error, % of the output's step")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, path)


def plot_loops(loops, path):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7, 5.5), layout="constrained")
    gain, phase = figure.subplots(2, 1, sharex=True)
    for each in loops:
        colour = COLOURS.get(each.point[0], "black")
        gain.semilogx(each.frequency, each.loop_db, color=colour,
                      label=f"{label(each.point)}: {each.ugf_mhz:.1f} MHz, {each.phase_margin_deg:.1f} deg")
        gain.semilogx(each.frequency, each.open_db, color=colour, linestyle="--", linewidth=0.8)
        phase.semilogx(each.frequency, each.phase, color=colour)
        phase.plot([each.ugf_mhz * 1e6], [each.phase_margin_deg - 180], "o", color=colour, markersize=4)
    gain.axhline(0, color="black", linewidth=0.8)
    gain.set_ylabel("gain (dB)")
    gain.legend(fontsize=8)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, path)


def plot_sweeps(sweeps, least, path):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 4), layout="constrained")
    axis = figure.subplots()
    for each in sweeps:
        axis.plot(each.level, each.gain, "o-", markersize=3, color=COLOURS.get(each.point[0], "black"),
                  label=f"{label(each.point)}: least {each.least:.2f}")
    if least is not None:
        axis.axhline(least, color="black", linewidth=0.8, linestyle=":", label=f"limit {least:g}")
    axis.set_xlabel("input (V)")
    axis.set_ylabel("loop gain (V/V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def draw_layout(gds, path):
    """The layout as KLayout draws it, with the kit's layer colours where $PDK_ROOT has them; its box in um."""
    import klayout.lay as lay

    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: KLayout cannot read it ({str(error).splitlines()[0]})") from None
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: the top cell is empty")
    scale = LAYOUT_PIXELS / max(box.width(), box.height())
    view.save_image(str(path), max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
    checked(path)
    return box


# DOCUMENT
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]


def ports_table(config, block, values):
    ports = config.cells.get(block, {}).get("ports", "").split()
    if not ports:
        raise DatasheetError(f"{config.path}: no [[cell]] {block} with ports")
    rows = []
    for port in ports:
        if port not in PORTS[block]:
            raise DatasheetError(f"port {port} of {block} has no words in the datasheet generator")
        direction, carries, driven = PORTS[block][port]
        rows.append((port, direction, carries, driven.format_map(values)))
    return table(("Port", "Direction", "Carries", "Driven by"), rows)


def clock_text(timing):
    rows = []
    for phase, (source, use) in PHASES.items():
        rise, fall = timing.high[phase]
        high = f"{rise:.4g} to {fall:.4g}" if rise is not None else f"until {fall:.4g} of the first period"
        rows.append((phase, high, f"{phase}b", use))
    edge_times = sorted({round(each, 4) for each in timing.edge})
    gaps = []
    for this, following in zip(NON_OVERLAPPING, NON_OVERLAPPING[1:] + NON_OVERLAPPING[:1]):
        end = timing.high[this][1] + max(edge_times)
        gaps.append(f"{this} to {following} {round((timing.high[following][0] - end) % timing.period, 4):g} ns")
    lead = round(timing.high["p1"][1] - timing.high["p1e"][1], 4)
    words = [
        f"The regular clock period is {timing.period:g} ns. Times are where each edge starts, from the start of a period, "
        f"in ns. Edges take {' or '.join(f'{each:g}' for each in edge_times)} ns. The gaps between the non-overlapping "
        f"phases are {', '.join(gaps)}, and p1e falls {lead:g} ns ahead of p1. t0 is the rise of p2pc.",
        "",
        *table(("Phase", "High (ns)", "Complement", "Use"), rows),
        "",
        f"The measured periods of integrator_step last {timing.measured:g} ns, and p2 stays high in them until "
        f"{timing.fall_measured:g} ns from their start, so that each step reaches its final value.",
    ]
    return words


def spec_text(summaries):
    corner_rows, sample_rows = [], []
    for each in summaries:
        row = each.row
        about = row.get("about", "")
        unit = row.get("unit", "")
        if row.get("samples"):
            value = each.worst[0] if each.least == each.greatest else f"{number(each.least)} to {number(each.greatest)}"
            sample_rows.append((row["name"], limit(row), each.statistic, number(value) if isinstance(value, float) else value, unit, each.status, about))
        else:
            worst = where_words(each.worst[1]) if ("min" in row or "max" in row) else ""
            typical = number(each.typical) if each.typical is not None else ""
            corner_rows.append((row["name"], limit(row), number(each.least), typical, number(each.greatest), unit, worst, each.status, about))
    lines = []
    if corner_rows:
        lines += table(("Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Worst at", "Status", "About"), corner_rows)
    if sample_rows:
        lines += ["", "Mismatch rows give their statistic over the samples.", ""]
        lines += table(("Row", "Limit", "Statistic", "Value", "Unit", "Status", "About"), sample_rows)
    return lines


def document(block, heading, summaries, verdict, ports, conditions_of, crossing_table, pictures, other_run):
    lines = [heading, "", f"# {block}", ""]
    for paragraph in ABOUT[block]:
        lines += [paragraph.format_map(conditions_of.values), ""]
    lines += ["## Ports", "", *ports, ""]
    lines += ["## Operating conditions", "", *table(("Condition", "Value", "Set in"), conditions_of.table[block]), ""]
    if block == "sc_integrator":
        lines += ["### Clock", "", *clock_text(conditions_of.timing), ""]
    counts = sorted({each.points for each in summaries if each.points})
    lines += ["## Specification", "",
              f"The sign-off run's verdict was {verdict}. Least, typical (tt, 27 C) and greatest are taken over the "
              f"{' or '.join(map(str, counts)) or 'measured'} points of each row, and the worst point is the one with "
              "the least margin to the limit.", "", *spec_text(summaries), ""]
    lines += ["## Crossings", "", "From doc/crossings.md.", "", *crossing_table, ""]
    lines += ["## Pictures", ""]
    if other_run:
        lines += ["The waveforms are not of the run that the tables are from: " + "; ".join(other_run) + ".", ""]
    for name, caption in pictures:
        lines += [f"![{block}]({name})", "", caption, ""]
    return "\n".join(lines).rstrip() + "\n"


def write(config_path, out, runs=None, root=Path(".")):
    """Write the three datasheets and their pictures into out; [(path, rows, pictures)]."""
    root, out = Path(root), Path(out)
    config = read_config(config_path, root)
    runs = Path(runs) if runs else root / "build" / "signoff" / config.name
    report = read_report(runs / "report.json")
    values = read_values(runs / "spec" / "values.csv")
    conditions_of = conditions(config, root)
    tables = {block: crossings(root / "doc" / "crossings.md", block) for block in BLOCKS}
    summaries = {block: [summarise(row, values, report) for row in rows_of(config, block)] for block in BLOCKS}
    for block, found in summaries.items():
        if not found:
            raise DatasheetError(f"{config.path}: no spec row about {block}")
    ports = {block: ports_table(config, block, conditions_of.values) for block in BLOCKS}
    layouts = {block: config.cells[block].get("layout", "") for block in BLOCKS}
    for block, layout in layouts.items():
        if not (root / layout).is_file():
            raise DatasheetError(f"no layout of {block} at {root / layout}; run `make build`")
    steps = [step(run_folder(runs, "integrator_step", point), point, conditions_of.timing) for point in PLOTTED]
    loops = [loop(run_folder(runs, "ota_ac", point), point) for point in PLOTTED]
    sweeps = [sweep(run_folder(runs, "aux_dc", point), point) for point in PLOTTED]
    tree = runs.resolve().parents[2] if len(runs.resolve().parents) > 2 else runs   # runs is TREE/build/signoff/NAME
    commit, changed = commit_of(report, tree)

    out.mkdir(parents=True, exist_ok=True)
    heading = (f"Generated by `motcap datasheet {config.path}` (or `make datasheet`) from the sign-off run of commit {commit}"
               + (f", with {', '.join(changed)} changed from it" if changed else "") + ". Do not edit it by hand.")
    points = spoken(PLOTTED)
    plot_steps(steps, out / "sc_integrator_step.png")
    plot_errors(steps, out / "sc_integrator_error.png")
    plot_loops(loops, out / "fc_ota_loop.png")
    aux_limit = next((row.get("min") for row in rows_of(config, "aux_ota") if row.get("figure") == "aux_dc.loop_gain_min"), None)
    plot_sweeps(sweeps, aux_limit, out / "aux_ota_loop_gain.png")
    printed_by = {
        "sc_integrator": {"integrator_step.settling_error_pct": [(each.point, each.printed) for each in steps]},
        "fc_ota": {"ota_ac.dc_gain_db": [(each.point, each.dc_gain_db) for each in loops]},
        "aux_ota": {"aux_dc.loop_gain_min": [(each.point, each.least) for each in sweeps]},
    }
    pictures = {
        "sc_integrator": [
            ("sc_integrator_step.png",
             f"Differential output (solid) and load (dashed) over the measured step that sets settling_error_pct of "
             f"integrator_step at {points}, from t0. The band is 1 % of the output's step about its final value, read "
             f"{READ_AHEAD_NS * 1000:g} ps before p2 falls, from t0 + {SETTLED_AFTER_NS:g} ns."),
            ("sc_integrator_error.png",
             "Error of the same steps, the larger of the output's and the load's, over the output's step. The figure "
             f"in each label is the largest from t0 + {SETTLED_AFTER_NS:g} ns to the read, as the bench takes it."),
        ],
        "fc_ota": [
            ("fc_ota_loop.png",
             f"Differential loop gain of ota_ac's unity-gain copy with {conditions_of.values['ac_load_ff']} fF on each "
             f"output (solid) and open-loop "
             f"gain (dashed) at {points}, with the loop's phase below. The dots mark the unity-gain frequency."),
        ],
        "aux_ota": [
            ("aux_ota_loop_gain.png", f"Loop gain of the unity-gain buffer over its input range in aux_dc at {points}."),
        ],
    }
    written = []
    for block in BLOCKS:
        box = draw_layout(root / layouts[block], out / f"{block}_layout.png")
        pictures[block].append((f"{block}_layout.png",
                                f"Layout of {block}, {box.width():.2f} x {box.height():.2f} um "
                                f"({box.width() * box.height():.0f} um2), drawn by KLayout from {layouts[block]}."))
        text = document(block, heading, summaries[block], report.get("verdict", "not recorded"), ports[block], conditions_of,
                        tables[block], pictures[block], disagreements(config, values, printed_by[block]))
        path = out / f"{block}.md"
        path.write_text(text)
        written.append((path, len(summaries[block]), len(pictures[block])))
    return written


def run(arguments):
    for path, rows, pictures in write(arguments.config, arguments.out, arguments.signoff):
        print(f"{path}: {rows} rows, {pictures} pictures")
