import argparse
import shutil
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from motcap import tech
from motcap.blocks import fc_ota
from motcap.design import Design, DesignError
from motcap.primitives.mosfet import SizeError
from motcap.route import RouteError

CELLS = {"fc_ota": fc_ota}


def build_cell(name, designs):
    """(GDS layout, netlist text) of one cell from designs/NAME.toml."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, text = CELLS[name].build(layout, Design(Path(designs) / f"{name}.toml"))
    return layout, top, text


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
            gds, spice = Path(scratch) / f"{name}.gds", Path(scratch) / f"{name}.spice"
            layout.write(str(gds))
            spice.write_text(f"* {name}, written by motcap build from {arguments.designs}/{name}.toml\n{text}")
            made.append((name, gds, spice, top))
        for folder in ("gds", "spice"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        for name, gds, spice, top in made:
            shutil.move(gds, out / "gds" / gds.name)
            shutil.move(spice, out / "spice" / spice.name)
            box = top.cell.dbbox()
            print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {len(top.devices)} transistors")
    print(f"built {len(made)} cells in {time.monotonic() - started:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="motcap")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="draw every cell and write its schematic netlist")
    making.add_argument("cells", nargs="*")
    making.add_argument("--designs", default="designs")
    making.add_argument("--out", default="build")
    making.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (DesignError, SizeError, RouteError) as error:
        print(f"motcap {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
