"""Test cell of the integrator's switches: one low-threshold transmission gate and one NMOS switch."""

from motcap import netlist, route
from motcap.primitives.switch import switch, transmission_gate

NAME = "switch_tg"
PORTS = ["a", "b", "clk", "clkb", "c", "d", "vdda", "vssa"]


def read(design):
    sizes = {}
    for group in ("gate_nmos", "gate_pmos", "nmos_switch"):
        model, w, l = design.group(group)
        sizes[group] = (model, w, l, design.count(f"{group}.fingers"))
    return sizes


def build(layout, design):
    """The switch_tg cell and its schematic netlist from a Design."""
    size = read(design)
    gate_n, gate_p = transmission_gate(layout, f"{NAME}_gate", size["gate_nmos"], size["gate_pmos"],
                                       "a", "b", "clk", "clkb", devices=("MTN", "MTP"))
    model, w, l, fingers = size["nmos_switch"]
    plain = switch(layout, f"{NAME}_nmos", model, w, l, fingers, "c", "d", "clk", "vssa", device="MSN")

    rows = [
        route.Row("nmos", "ptap", "vssa", route.side_by_side(gate_n, plain)),
        route.Row("pmos", "ntap", "vdda", route.side_by_side(gate_p)),
    ]
    top = route.assemble(layout, NAME, rows, PORTS)
    return top, netlist.subckt(NAME, PORTS, top.devices)
