"""Auxiliary OTA: an NMOS pair with a low-threshold PMOS mirror load, used as a unity-gain buffer."""

from motcap import netlist, route
from motcap.primitives.cascode_mirror import cascode_mirror
from motcap.primitives.diff_pair import STYLES, diff_pair

NAME = "aux_ota"
PORTS = ["inp", "inn", "out", "ibias", "vdda", "vssa"]


def read(design):
    """Every size of the design file, checked, as plain values."""
    sizes = {}
    for group in ("input_pair", "load", "tail_mirror"):
        sizes[group] = design.group(group)
    for group in ("input_pair", "load"):
        style = design.table(f"{group}.style")
        if style not in STYLES:
            design.fail(f"{group}.style", style, f"not one of {', '.join(STYLES)}")
        sizes[f"{group}.style"] = style
        sizes[f"{group}.fingers"] = design.count(f"{group}.fingers", 4 if style == "common_centroid" else 2)
    for key in ("tail", "reference"):
        sizes[f"tail_mirror.{key}"] = design.count(f"tail_mirror.fingers.{key}")
    return sizes


def rows(layout, design, name=NAME):
    """Its ringed rows, with cell names under name."""
    size = read(design)

    # TAIL MIRROR
    # The reference diode sits in the middle of the tail fingers, so that both see the same gradient.
    model, w, l = size["tail_mirror"]
    tail = size["tail_mirror.tail"]
    mirror = cascode_mirror(layout, f"{name}_tail", model, w, l, "ibias", "vssa", "vssa",
                            [("MT", "tail", tail - tail // 2), ("MD", "ibias", size["tail_mirror.reference"]),
                             ("MT", "tail", tail // 2)])

    # INPUT PAIR
    # inp drives the diode side, so the output follows it; the buffer ties inn to out.
    model, w, l = size["input_pair"]
    pair = diff_pair(layout, f"{name}_input_pair", model, w, l, size["input_pair.fingers"], "inp", "inn", "vm", "out",
                     "tail", "vssa", style=size["input_pair.style"], devices=("MN1", "MN2"))

    # MIRROR LOAD
    model, w, l = size["load"]
    load = diff_pair(layout, f"{name}_load", model, w, l, size["load.fingers"], "vm", "vm", "vm", "out",
                     "vdda", "vdda", style=size["load.style"], devices=("MP1", "MP2"))

    placed = [
        route.Row("nmos", "ptap", "vssa", route.side_by_side(mirror, pair)),
        route.Row("pmos", "ntap", "vdda", route.side_by_side(load)),
    ]
    return placed


def build(layout, design):
    """The cell and its schematic netlist from a Design."""
    top = route.assemble(layout, NAME, rows(layout, design), PORTS)
    return top, netlist.subckt(NAME, PORTS, top.devices)
