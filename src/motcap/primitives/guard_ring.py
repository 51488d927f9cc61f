import klayout.db as db

from motcap import draw, tech
from motcap.primitives.base import Drawn, Terminal

LI_WIDTH = 0.23
MET1_WIDTH = 0.32
CORNER_KEEP = 0.2   # contacts stay this far from the inner corners
# An n-tap ring carries only well leakage, and each contact on it is a node of the well's resistance
# network: at the least pitch the integrator's extracted vdda held 27349 resistors, at 4 um 2217 and
# at 8 um 1266, which took integrator_step at ff and -40 C from 156 to 121 s on one core.
NTAP_CONTACT_PITCH = 8.0


def sides(inner, width):
    """The four rectangles of a ring of the given width around inner: bottom, top, left, right."""
    outer = inner.enlarged(width, width)
    return [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]


def guard_ring(layout, name, inner, kind, net):
    """Closed tap ring around the box inner, contacted on all four sides up to met1."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"{name}: ring kind {kind!r} is neither ptap nor ntap")
    cell = layout.create_cell(name)
    width = tech.RING_TAP_WIDTH

    # TAP AND IMPLANT
    for side in sides(inner, width):
        draw.box(cell, tech.TAP, side.left, side.bottom, side.right, side.top)
    implant = tech.PSDM if kind == "ptap" else tech.NSDM
    grown = inner.enlarged(-tech.IMPLANT_ENCLOSURE, -tech.IMPLANT_ENCLOSURE)
    for side in sides(grown, width + 2 * tech.IMPLANT_ENCLOSURE):
        draw.box(cell, implant, side.left, side.bottom, side.right, side.top)
    if kind == "ntap":
        well = inner.enlarged(width + tech.NWELL_NTAP_ENCLOSURE, width + tech.NWELL_NTAP_ENCLOSURE)
        draw.box(cell, tech.NWELL, well.left, well.bottom, well.right, well.top)

    # CONTACTS, LI1 AND MET1
    middle = inner.enlarged(width / 2, width / 2)
    for spec, band in ((tech.LI1, LI_WIDTH), (tech.MET1, MET1_WIDTH)):
        for side in sides(middle.enlarged(-band / 2, -band / 2), band):
            draw.box(cell, spec, side.left, side.bottom, side.right, side.top)
    low_x, high_x = inner.left + CORNER_KEEP, inner.right - CORNER_KEEP
    low_y, high_y = inner.bottom + CORNER_KEEP, inner.top - CORNER_KEEP
    licon_space, mcon_space = tech.LICON_SPACE, tech.MCON_SPACE
    if kind == "ntap":
        licon_space = round(NTAP_CONTACT_PITCH - tech.LICON_SIZE, 3)
        mcon_space = round(NTAP_CONTACT_PITCH - tech.MCON_SIZE, 3)
    for y in (middle.bottom, middle.top):
        draw.cut_row(cell, tech.LICON, tech.snap(y), low_x, high_x, tech.LICON_SIZE, licon_space)
        draw.cut_row(cell, tech.MCON, tech.snap(y), low_x, high_x, tech.MCON_SIZE, mcon_space)
    for x in (middle.left, middle.right):
        draw.cut_column(cell, tech.LICON, tech.snap(x), low_y, high_y, tech.LICON_SIZE, licon_space)
        draw.cut_column(cell, tech.MCON, tech.snap(x), low_y, high_y, tech.MCON_SIZE, mcon_space)

    top = db.DBox(inner.left, middle.top - MET1_WIDTH / 2, inner.right, middle.top + MET1_WIDTH / 2)
    cell.set_property("kind", kind)
    return Drawn(cell, [Terminal(net, tech.MET1, top, top)], [], nwell=kind == "ntap")
