from pathlib import Path

import klayout.db as db

from motcap import tech
from motcap.blocks import aux_ota, fc_ota, sc_integrator, strongarm, switch_tg
from motcap.design import Design

CELLS = {"fc_ota": fc_ota, "aux_ota": aux_ota, "switch_tg": switch_tg, "sc_integrator": sc_integrator, "strongarm": strongarm}


def build_cell(name, designs):
    """(layout, top cell, netlist text) of one cell from designs/NAME.toml."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, text = CELLS[name].build(layout, Design(Path(designs) / f"{name}.toml"))
    return layout, top, text


def write_netlists(name, text, designs, folder, command):
    """The cell's netlist, and its bench parameters where the cell has them, written into folder; their paths."""
    header = f"* {name}, written by motcap {command} from {designs}/{name}.toml\n"
    spice = Path(folder) / f"{name}.spice"
    spice.write_text(header + text)
    written = [spice]
    if hasattr(CELLS[name], "bench_params"):
        params = Path(folder) / f"{name}.params.sp"
        params.write_text(header + CELLS[name].bench_params(Design(Path(designs) / f"{name}.toml")))
        written.append(params)
    return written
