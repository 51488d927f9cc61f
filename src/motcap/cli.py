import argparse
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from motcap import datasheet
from motcap import symbols
from motcap.build import CELLS, build_cell, write_netlists
from motcap.checks import rings, symmetry
from motcap.design import DesignError
from motcap.primitives.mosfet import SizeError
from motcap.route import RouteError
from motcap.study import conductance, sizing, wiring


def build(arguments):
    names = arguments.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise DesignError(f"no cell named {', '.join(unknown)} (known: {', '.join(CELLS)})")
    out = Path(arguments.out)
    started = time.monotonic()

    # Everything is made in a scratch folder first, so that a bad design leaves build/ as it was.
    with tempfile.TemporaryDirectory(prefix="motcap-") as scratch:
        made = []
        for name in names:
            layout, top, text = build_cell(name, arguments.designs)
            gds = Path(scratch) / f"{name}.gds"
            layout.write(str(gds))
            netlists = write_netlists(name, text, arguments.designs, scratch, "build")
            made.append((name, gds, netlists, layout, top))   # the layout must outlive its cells
        for folder in ("gds", "spice"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        for name, gds, netlists, _, top in made:
            shutil.move(gds, out / "gds" / gds.name)
            for netlist in netlists:
                shutil.move(netlist, out / "spice" / netlist.name)
            box = top.cell.dbbox()
            print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {len(top.devices)} transistors")
    print(f"built {len(made)} cells in {time.monotonic() - started:.2f} s")


def study_conductance(arguments):
    assumptions = conductance.Assumptions(arguments.window_share, arguments.ratio, arguments.target,
                                          arguments.residual, arguments.aux_share)
    for name, source in conductance.SOURCES.items():
        value = getattr(assumptions, name, None)
        print(f"{name} = {value:g}    # {source}" if value is not None else f"# {source}")

    figures = conductance.paper_figures(assumptions)
    for name, value in figures.items():
        unit = "" if name == "improvement" else " Cs/t_clk"
        print(f"{name} = {value:.2f}{unit}    # paper {conductance.PAPER[name]:.2f}")

    if arguments.cs_ff is not None:
        if arguments.cint_ff is None or arguments.window_ns is None:
            raise conductance.StudyError("--cs-ff needs --cint-ff and --window-ns")
        cell = conductance.Integrator(arguments.cs_ff * 1e-15, arguments.cint_ff * 1e-15,
                                      arguments.load_ff * 1e-15, arguments.input_ff * 1e-15)
        window = arguments.window_ns * 1e-9
        print(f"# integrator: Cs {arguments.cs_ff:g} fF, Cint {arguments.cint_ff:g} fF, load {arguments.load_ff:g} fF, "
              f"input {arguments.input_ff:g} fF, window {arguments.window_ns:g} ns")
        print(f"feedback_factor = {cell.feedback:.4f}")
        print(f"driven_ff = {cell.loaded * 1e15:.1f}")
        print(f"kick = {cell.kick:.4f}")
        for name, value in conductance.design_figures(cell, window, assumptions).items():
            print(f"{name}_us = {value * 1e6:.1f}")

    missed = conductance.misses(figures)
    for name in missed:
        print(f"motcap study conductance: {name} is {figures[name]:.4f}, the paper's is {conductance.PAPER[name]:.2f} "
              f"(tolerance {conductance.TOLERANCE})", file=sys.stderr)
    return 1 if missed else 0


def size(arguments):
    space = sizing.read_space(arguments.sizing)
    name = arguments.study or f"{space.name}-{arguments.sampler}"
    storage = arguments.storage or sizing.default_storage(space, arguments.runs)
    if arguments.apply:
        chosen, changes = sizing.apply(space, storage, name, space.path.parent)
        print(f"trial {chosen['number']} of {name}: {chosen['area']:.1f} um2")
        for key, (was, now) in changes.items():
            print(f"{key}: {was} -> {now}")
        return 0
    benches = arguments.benches.split(",") if arguments.benches else list(sizing.BENCHES)
    where = None
    if arguments.points:
        try:
            where = [(point.split(":")[0], float(point.split(":")[1])) for point in arguments.points.split(",")]
        except (IndexError, ValueError):
            raise sizing.SizingError(f"--points {arguments.points!r} is not CORNER:TEMP, with commas between") from None
    if arguments.landed:
        return sizing.landed(space, Path(arguments.runs) / f"{space.name}-landed", arguments.jobs, benches, where,
                             with_wiring=not arguments.no_wiring)
    record = sizing.study(space, arguments.trials, arguments.sampler, storage, name, arguments.runs, arguments.jobs,
                          benches, where, arguments.seed, arguments.enqueue)
    chosen = sizing.best(sizing.summary(each) for each in record.get_trials(deepcopy=False))
    print(f"{name}: {len(record.trials)} trials, best feasible "
          + (f"{chosen['area']:.1f} um2 (trial {chosen['number']})" if chosen else "none"))
    return 0


def netlist_text(path, kind, target):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise wiring.WiringError(f"no {kind} netlist at {path}; run `make {target}`") from None
    except (OSError, UnicodeDecodeError) as error:
        raise wiring.WiringError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None


def make_wiring(arguments):
    extracted = netlist_text(arguments.extracted, "extracted", "wiring")
    schematic = netlist_text(arguments.schematic, "schematic", "build")
    pairs = wiring.table(extracted, schematic)
    Path(arguments.out).write_text(wiring.write(pairs, arguments.source or arguments.extracted))
    print(f"{arguments.out}: {len(pairs)} net pairs, {sum(pairs.values()) * 1e15:.1f} fF")


def check_rings(arguments):
    return rings.run(arguments.files)


def check_symmetry(arguments):
    return symmetry.run(arguments.netlist, arguments.limit_pct, arguments.floor_ff)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="motcap")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="draw every cell and write its schematic netlist")
    making.add_argument("cells", nargs="*")
    making.add_argument("--designs", default="designs")
    making.add_argument("--out", default="build")
    making.set_defaults(run=build)

    studies = commands.add_parser("study", help="design studies").add_subparsers(dest="study", required=True)
    study = studies.add_parser("conductance", help="OTA conductance for settling, from the reference paper's Section III")
    defaults = conductance.Assumptions()
    study.add_argument("--window-share", type=float, default=defaults.window_share)
    study.add_argument("--ratio", type=float, default=defaults.ratio, help="Cs/Cint")
    study.add_argument("--target", type=float, default=defaults.target)
    study.add_argument("--residual", type=float, default=defaults.residual)
    study.add_argument("--aux-share", type=float, default=defaults.aux_share)
    study.add_argument("--cs-ff", type=float)
    study.add_argument("--cint-ff", type=float)
    study.add_argument("--load-ff", type=float, default=0.0)
    study.add_argument("--input-ff", type=float, default=0.0)
    study.add_argument("--window-ns", type=float)
    study.set_defaults(run=study_conductance)

    sizer = commands.add_parser("size", help="least-area sizing of the integrator, an Optuna study over ngspice runs")
    sizer.add_argument("sizing", metavar="SIZING.toml")
    sizer.add_argument("--trials", type=int, default=sizing.MAX_TRIALS)
    sizer.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    sizer.add_argument("--storage", help="an Optuna RDB storage URL (default: SQLite under --runs)")
    sizer.add_argument("--study", help="the study's name (default: the sizing file's name and the sampler)")
    sizer.add_argument("--seed", type=int, help="the sampler's seed (default: the sizing file's); give each process of a shared study its own")
    sizer.add_argument("--runs", default="runs")
    sizer.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    sizer.add_argument("--benches", help="these benches only, with commas between")
    sizer.add_argument("--points", help="these CORNER:TEMP points only, with commas between")
    sizer.add_argument("--enqueue", metavar="DESIGNS", help="the design files in this folder are the study's next trial")
    sizer.add_argument("--apply", action="store_true", help="write the best feasible trial into the design files")
    sizer.add_argument("--landed", action="store_true", help="run the design files as they are, with no study")
    sizer.add_argument("--no-wiring", action="store_true", help="with --landed, leave out the wiring table")
    sizer.set_defaults(run=size)

    wires = commands.add_parser("wiring", help="table of the integrator's extracted wiring capacitance")
    wires.add_argument("extracted", metavar="EXTRACTED.spice")
    wires.add_argument("--schematic", default="build/spice/sc_integrator.spice")
    wires.add_argument("--out", default="designs/sc_integrator.wiring.csv")
    wires.add_argument("--source", help="words for the table's header that name the extraction (default: its path)")
    wires.set_defaults(run=make_wiring)

    sheets = commands.add_parser("datasheet", help="datasheets of the integrator and its OTAs from the sign-off run")
    sheets.add_argument("config", metavar="CONFIG.toml")
    sheets.add_argument("--out", default="doc/datasheet")
    sheets.add_argument("--signoff", help="the sign-off run's folder (default: build/signoff/NAME, NAME the configuration's)")
    sheets.set_defaults(run=datasheet.run)

    symbol_maker = commands.add_parser("symbols", help="xschem symbols of the blocks, pins in their netlists' port order")
    symbol_maker.add_argument("--spice", default="build/spice")
    symbol_maker.add_argument("--out", default="symbols")
    symbol_maker.set_defaults(run=lambda arguments: symbols.run(arguments.spice, arguments.out))

    checks = commands.add_parser("check", help="the project's own layout checks").add_subparsers(dest="check", required=True)
    ring_check = checks.add_parser("rings", help="every transistor group inside a closed, contacted tap ring of its type")
    ring_check.add_argument("files", nargs="+", metavar="FILE.gds")
    ring_check.set_defaults(run=check_rings)
    symmetry_check = checks.add_parser("symmetry", help="extracted capacitance of the integrator's mirrored nets")
    symmetry_check.add_argument("netlist", metavar="NETLIST")
    symmetry_check.add_argument("--limit-pct", type=float, default=symmetry.LIMIT_PCT, help="percent of the larger side")
    symmetry_check.add_argument("--floor-ff", type=float, default=symmetry.FLOOR_FF, help="differences up to it always pass")
    symmetry_check.set_defaults(run=check_symmetry)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (DesignError, SizeError, RouteError, conductance.StudyError, sizing.SizingError, wiring.WiringError,
            symbols.SymbolError, datasheet.DatasheetError) as error:
        print(f"motcap {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
