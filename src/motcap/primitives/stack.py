import klayout.db as db

from motcap.primitives.base import Drawn

STACK_GAP = 0.6


def stacked(layout, name, parts, gap=STACK_GAP):
    """Primitives placed one above another, centred on x = 0, in one cell."""
    cell = layout.create_cell(name)
    terminals, devices, y = [], [], 0.0
    for part in parts:
        box = part.bbox()
        dx, dy = round(-box.center().x / 0.005) * 0.005, round((y - box.bottom) / 0.005) * 0.005
        cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        terminals += [terminal.moved(dx, dy) for terminal in part.terminals]
        devices += [device.moved(dx, dy) for device in part.devices]
        y += box.height() + gap
    return Drawn(cell, terminals, devices, nwell=any(part.nwell for part in parts))
