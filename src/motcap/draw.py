"""Rectangles on the 5 nm grid, contact rows, via stacks and labels."""

import math

import klayout.db as db

from motcap import tech

STACK = [tech.LI1, tech.MET1, tech.MET2, tech.MET3]
CUT_BELOW = {tech.MET1: tech.MCON, tech.MET2: tech.VIA1, tech.MET3: tech.VIA2}
CUT_SIZE = {tech.MCON: tech.MCON_SIZE, tech.VIA1: tech.VIA1_SIZE, tech.VIA2: tech.VIA2_SIZE}

# Pad (width, height) of each layer around the cuts below and above it; the height carries the end rule.
PAD = {
    tech.MET1: (max(tech.MCON_SIZE, tech.VIA1_SIZE + 2 * tech.MET1_VIA1_END),
                max(tech.MCON_SIZE + 2 * tech.MET1_MCON_END, tech.VIA1_SIZE + 2 * tech.MET1_VIA1_END)),
    tech.MET2: (tech.VIA1_SIZE + 2 * tech.MET2_VIA1_END, tech.VIA2_SIZE + 2 * tech.MET2_VIA2_END),
    tech.MET3: (tech.STUB_WIDTH, tech.STUB_WIDTH),
}


def layer(layout, spec):
    return layout.layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    """Insert a rectangle in um, snapped outward to the grid."""
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    unit = tech.GRID
    shape = db.DBox(math.floor(left / unit + 1e-6) * unit, math.floor(bottom / unit + 1e-6) * unit,
                    math.ceil(right / unit - 1e-6) * unit, math.ceil(top / unit - 1e-6) * unit)
    cell.shapes(layer(cell.layout(), spec)).insert(shape)
    return shape


def centred(cell, spec, x, y, width, height):
    return box(cell, spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cut_centres(low, high, size, space):
    """Centres of as many cuts as fit inside low..high, spread about the middle."""
    pitch = size + space
    count = int((high - low + space) / pitch + 1e-9)
    first = tech.snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [tech.snap(first + index * pitch) for index in range(max(count, 0))]


def cut_column(cell, spec, x, y1, y2, size, space):
    """Cuts along a vertical line, inside y1..y2."""
    places = cut_centres(y1, y2, size, space)
    for y in places:
        centred(cell, spec, x, y, size, size)
    return places


def cut_row(cell, spec, y, x1, x2, size, space):
    places = cut_centres(x1, x2, size, space)
    for x in places:
        centred(cell, spec, x, y, size, size)
    return places


def via_stack(cell, x, y, bottom, top):
    """Cuts and pads from layer bottom up to layer top at one point; bottom itself is the caller's."""
    low, high = STACK.index(bottom), STACK.index(top)
    for index in range(low, high + 1):
        spec = STACK[index]
        if index > low:
            width, height = PAD[spec]
            centred(cell, spec, x, y, width, height)
        if index > low:
            cut = CUT_BELOW[spec]
            centred(cell, cut, x, y, CUT_SIZE[cut], CUT_SIZE[cut])


def label(cell, spec, text, x, y, pin=True):
    """A net label, with a small pin shape unless pin is False, on a metal that is already drawn at (x, y)."""
    layout = cell.layout()
    cell.shapes(layout.layer(*tech.LABEL[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if pin:
        centred(cell, tech.PIN[spec], x, y, 0.1, 0.1)
