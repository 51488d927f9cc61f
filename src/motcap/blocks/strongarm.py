"""StrongARM comparator with isolated inputs and a NOR latch that holds each decision for a clock period."""

from motcap import netlist, route
from motcap.primitives.diff_pair import STYLES, diff_pair
from motcap.primitives.mosfet import Finger, chain, mosfet
from motcap.primitives.stack import stacked

NAME = "strongarm"
PORTS = ["inp", "inn", "clk", "outp", "outn", "q", "qb", "vdda", "vssa"]
# The left half of every symmetric row carries the x side, and the right half is its mirror image.
HALF = {"inp": "inn", "gp": "gn", "x": "y", "outn": "outp", "an": "ap", "qb": "q", "b": "a",
        "MSNP": "MSNN", "MSPP": "MSPN", "MCXP": "MCXN", "MLN1": "MLN2", "MLP1": "MLP2", "MR1": "MR2", "MR3": "MR4",
        "MVNN": "MVPN", "MVNP": "MVPP", "MB1": "MA1", "MB2": "MA2", "MB3": "MA3", "MB4": "MA4"}
# Both ways, because the cross-coupled gates of each half are nets of the other half.
MIRROR = {**HALF, **{right: left for left, right in HALF.items()}}
SINGLE = ("tail", "latch_nmos", "latch_pmos", "reset", "switch_nmos", "switch_pmos", "gate_cap", "driver_nmos",
          "driver_pmos", "delay_nmos", "delay_pmos", "nor_pmos", "latch_nor_pmos")
LOGIC = {"logic_nmos": ("inverter", "delay", "nor", "output", "latch"), "logic_pmos": ("inverter", "delay", "output")}


def read(design):
    """Every size of the design file, checked, as plain values."""
    sizes = {}
    for group in SINGLE:
        sizes[group] = design.group(group)
        sizes[f"{group}.fingers"] = design.count(f"{group}.fingers")
    for group, keys in LOGIC.items():
        sizes[group] = design.group(group)
        for key in keys:
            sizes[f"{group}.{key}"] = design.count(f"{group}.fingers.{key}")
    sizes["input_pair"] = design.group("input_pair")
    style = design.table("input_pair.style")
    if style not in STYLES:
        design.fail("input_pair.style", style, f"not one of {', '.join(STYLES)}")
    sizes["input_pair.style"] = style
    sizes["input_pair.fingers"] = design.count("input_pair.fingers", 4 if style == "common_centroid" else 2)
    return sizes


def fingers(device, gate, source, drain, count):
    return [Finger(f"{device}_{index}", gate, source, drain) for index in range(count)]


def series(upper, lower, count):
    """Two devices in series, count fingers each, ordered upper lower lower upper so that every diffusion is shared.

    upper and lower are (device, gate, source, drain), the drain of upper being the source of lower.
    """
    order = []
    for index in range(count):
        pair = [upper, lower] if index % 2 == 0 else [lower, upper]
        order += [Finger(f"{device}_{index}", gate, source, drain) for device, gate, source, drain in pair]
    return order


def rows(layout, design, name=NAME):
    """Its ringed rows, with cell names under name."""
    size = read(design)

    def single(group, cell, drain, gate, source, body, device):
        model, w, l = size[group]
        return mosfet(layout, f"{name}_{cell}", model, w, l, size[f"{group}.fingers"], drain, gate, source, body,
                      device=device)

    def sides(build, cell):
        """A left part and the mirror image of its partner, for the two flanks of a row.

        build(net, cell) draws the part with every net and device name passed through net.
        """
        left = build(lambda net: net, f"{cell}_left")
        right = build(lambda net: MIRROR.get(net, net), f"{cell}_right_drawn")
        return left, route.mirrored(layout, right, f"{name}_{cell}_right")

    def single_sides(group, cell, drain, gate, source, body, device):
        return sides(lambda net, part: single(group, part, net(drain), net(gate), net(source), body, net(device)), cell)

    def chain_sides(group, cell, units, body):
        renamed = lambda net: [Finger(f"{net(finger.name.rsplit('_', 1)[0])}_{finger.name.rsplit('_', 1)[1]}",
                                      net(finger.gate), net(finger.source), net(finger.drain)) for finger in units]
        return sides(lambda net, part: row_of(group, part, renamed(net), body), cell)

    def row_of(group, cell, units, body, mirror=None):
        model, w, l = size[group]
        return chain(layout, f"{name}_{cell}", model, w, l, units, body, mirror=mirror)

    logic_n = lambda key: size[f"logic_nmos.{key}"]
    logic_p = lambda key: size[f"logic_pmos.{key}"]

    # INPUT ISOLATION
    cap_left, cap_right = single_sides("gate_cap", "gate_cap", "vssa", "gp", "vssa", "vssa", "MCXP")
    switch_n_left, switch_n_right = single_sides("switch_nmos", "switch_nmos", "gp", "non", "inp", "vssa", "MSNP")
    switch_p_left, switch_p_right = single_sides("switch_pmos", "switch_pmos", "gp", "pon", "inp", "vdda", "MSPP")

    # CLOCKS
    # clkc runs the core, and the isolation gates open while clk or its delayed copy clkd is high.
    gates_n = row_of("logic_nmos", "clock_nmos",
                     fingers("MO1", "clk", "vssa", "non", logic_n("nor")) + fingers("MO2", "clkd", "vssa", "non", logic_n("nor"))
                     + fingers("MI1N", "clk", "vssa", "c1", logic_n("inverter"))
                     + fingers("MD1N", "clk", "vssa", "d1", logic_n("delay"))
                     + fingers("MO5N", "non", "vssa", "pon", logic_n("inverter")), "vssa")
    gates_p = row_of("logic_pmos", "clock_pmos",
                     fingers("MI1P", "clk", "vdda", "c1", logic_p("inverter"))
                     + fingers("MO5P", "non", "vdda", "pon", logic_p("inverter"))
                     + fingers("MD1P", "clk", "vdda", "d1", logic_p("delay")), "vdda")
    nor_p = row_of("nor_pmos", "nor_pmos", series(("MO3", "clk", "vdda", "o3"), ("MO4", "clkd", "o3", "non"),
                                                  size["nor_pmos.fingers"]), "vdda")
    driver_n = single("driver_nmos", "driver_nmos", "clkc", "c1", "vssa", "vssa", "MI2N")
    driver_p = single("driver_pmos", "driver_pmos", "clkc", "c1", "vdda", "vdda", "MI2P")
    delay_n = single("delay_nmos", "delay_nmos", "clkd", "d1", "vssa", "vssa", "MD2N")
    delay_p = single("delay_pmos", "delay_pmos", "clkd", "d1", "vdda", "vdda", "MD2P")

    # CORE
    tail = single("tail", "tail", "tail", "clkc", "vssa", "vssa", "MT")
    model, w, l = size["input_pair"]
    pair = diff_pair(layout, f"{name}_input_pair", model, w, l, size["input_pair.fingers"], "gp", "gn", "x", "y",
                     "tail", "vssa", style=size["input_pair.style"], devices=("MIN1", "MIN2"))
    latch_n_left, latch_n_right = chain_sides("latch_nmos", "latch_nmos",
                                              fingers("MLN1", "outp", "x", "outn", size["latch_nmos.fingers"]), "vssa")
    latch_p = row_of("latch_pmos", "latch_pmos", fingers("MLP1", "outp", "vdda", "outn", size["latch_pmos.fingers"]),
                     "vdda", MIRROR)
    reset = row_of("reset", "reset", fingers("MR3", "clkc", "vdda", "x", size["reset.fingers"])
                   + fingers("MR1", "clkc", "vdda", "outn", size["reset.fingers"]), "vdda", MIRROR)

    # OUTPUT INVERTERS AND NOR LATCH
    # The inverters keep the latch's load off the core, so that outp and outn see the same small gates.
    output_n = row_of("logic_nmos", "output_nmos",
                      fingers("MB2", "q", "vssa", "qb", logic_n("latch")) + fingers("MB1", "an", "vssa", "qb", logic_n("latch"))
                      + fingers("MVNN", "outn", "vssa", "an", logic_n("output")), "vssa", MIRROR)
    inverter_p_left, inverter_p_right = chain_sides("logic_pmos", "output_pmos",
                                                    fingers("MVNP", "outn", "vdda", "an", logic_p("output")), "vdda")
    latch_nor_p_left, latch_nor_p_right = chain_sides(
        "latch_nor_pmos", "latch_nor_pmos",
        series(("MB3", "an", "vdda", "b"), ("MB4", "q", "b", "qb"), size["latch_nor_pmos.fingers"]), "vdda")

    stack = lambda cell, *parts: stacked(layout, f"{name}_{cell}", list(parts))
    placed = [
        route.Row("input_nmos", "ptap", "vssa", route.side_by_side(switch_n_left, gates_n, driver_n, delay_n,
                                                                  switch_n_right)),
        route.Row("input_pmos", "ntap", "vdda", route.side_by_side(switch_p_left, gates_p, nor_p, driver_p, delay_p,
                                                                  switch_p_right)),
        route.Row("output_nmos", "ptap", "vssa", route.side_by_side(cap_left, output_n, cap_right)),
        route.Row("core_pmos", "ntap", "vdda", route.side_by_side(
            stack("core_pmos_left", inverter_p_left, latch_nor_p_left), stack("core_pmos_middle", reset, latch_p),
            stack("core_pmos_right", inverter_p_right, latch_nor_p_right))),
        route.Row("core_nmos", "ptap", "vssa", route.side_by_side(
            latch_n_left, stack("core_nmos_middle", tail, pair), latch_n_right)),
    ]
    return placed


def build(layout, design):
    """The cell and its schematic netlist from a Design."""
    top = route.assemble(layout, NAME, rows(layout, design), PORTS, mirror=MIRROR)
    return top, netlist.subckt(NAME, PORTS, top.devices)
