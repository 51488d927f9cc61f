"""Fully differential SC integrator with switched-current-assisting and pre-charge paths."""

from pathlib import Path

from motcap import route
from motcap.blocks import aux_ota, fc_ota
from motcap.design import Design
from motcap.primitives.mim_array import mirrored_array
from motcap.primitives.mosfet import SizeError
from motcap.primitives.switch import transmission_gate

NAME = "sc_integrator"
PORTS = ["inp", "inn", "outp", "outn", "loadp", "loadn", "vcmi", "vcmo", "rst", "rstb", "ibias",
         "p1", "p1b", "p2", "p2b", "p2sca", "p2scab", "p2pc", "p2pcb", "p1e", "p1eb", "vdda", "vssa"]
CLASSES = ("sample", "reference", "summing", "reset", "copy", "assist_output", "assist_reference", "precharge", "load",
           "cmfb_sense", "cmfb_refresh", "cmfb_reset", "output_reset")

# Each side's switches: name, nodes, phase, class. Nets ending in _ are completed with the side (p, n);
# sum_ is the summing node whose Cint goes to out_, and opp_ the other side's input.
SWITCHES = [
    ("S1", "in_", "csa_", "p1", "sample"),          # samples the input onto Cs
    ("S2", "csa_", "vcmo", "p2", "reference"),      # Cs input plate to vcmo, which steps the charge over
    ("S3", "csb_", "vcmi", "p1e", "reference"),     # Cs summing plate to vcmi; opens first, so S1's charge goes to the input
    ("S4", "csb_", "sum_", "p2", "summing"),        # Cs onto the summing node
    ("S5", "sum_", "vcmi", "rst", "reset"),
    ("S6", "out_", "vcmo", "rst", "output_reset"),
    ("S7", "aux_", "cao_", "p1", "copy"),           # auxiliary copy of the output onto CA
    ("S8", "opp_", "cai_", "p1", "copy"),           # the other side's input onto CA
    ("S9", "cao_", "out_", "p2sca", "assist_output"),  # CA pushes the output at the start of p2
    ("S10", "cai_", "vcmo", "p2sca", "assist_reference"),
    ("S11", "aux_", "load_", "p2pc", "precharge"),  # auxiliary output charges the load ahead of p2
    ("S12", "out_", "load_", "p2", "load"),
    # Switched-capacitor CMFB of the main OTA. Cc of each side holds the output against cmfb; Cf is
    # refreshed to vcmo - cmref in p2 and shares its charge with Cc in p1.
    ("S13", "out_", "cst_", "p1", "cmfb_sense"),
    ("S14", "csf_", "cmfb", "p1", "cmfb_sense"),
    ("S15", "cst_", "vcmo", "p2", "cmfb_refresh"),
    ("S16", "csf_", "cmref", "p2", "cmfb_refresh"),
    ("S17", "cmfb", "cmref", "rst", "cmfb_reset"),   # sets Cc while rst holds the outputs at vcmo
]
# Which rows of the main OTA take which switches: the NMOS halves go in its p-tap rows and the PMOS
# halves in its n-tap rows, spread so that the rows come out about as wide.
NMOS_ROWS = {"nmos_bias": ("S9", "S10"), "nmos_main": ("S1", "S2", "S3", "S4", "S5", "S6", "S11", "S12"),
             "input": ("S7", "S8", "S13", "S14", "S15", "S16", "S17")}
PMOS_ROWS = {"pmos_bias": ("S9", "S10"), "pmos_main": ("S1", "S2", "S3", "S4", "S5", "S6", "S11", "S12"),
             "pmos_cascode": ("S7", "S8", "S13", "S14", "S15", "S16", "S17")}
# Which items of the auxiliary OTAs' rows go into which row: the tail mirror (item 0 of its NMOS row)
# beside the main OTA's input pair, the pair and the load beside the main OTA's bias rows, so that no
# row is much wider than the array.
AUX_ROWS = {"input": [("nmos", 0)], "nmos_bias": [("nmos", 1)], "pmos_bias": [("pmos", 0)]}
DUMMY = ("vdda", "vssa")        # dummy units' top and bottom plates, a supply decoupling capacitor
PROBED = ("sump", "sumn", "cmfb", "cmref")   # labelled in the top cell, so that benches reach them in any extraction
SPACED = ("sump", "sumn", "csbp", "csbn")   # the summing islands, routed clear of other nets
PAIRED = ("in", "out", "load", "sum", "csa", "csb", "cao", "cai", "aux", "auxbias", "cst", "csf")   # nets named by side, p or n
OTA_ROWS = ("nmos_bias", "nmos_main", "input", "pmos_cascode", "pmos_main", "pmos_bias")


def side_net(net, side):
    other = "n" if side == "p" else "p"
    if net == "in_":
        return f"in{side}"
    if net == "opp_":
        return f"in{other}"
    return f"{net[:-1]}{side}" if net.endswith("_") else net


def drop_order():
    """The array's bus nets left to right where they drop below it: the p side left, the n side right in mirror order."""
    plates = ["csb", "sum", "cao", "csa", "out", "cai", "cst", "csf"]
    return [f"{net}p" for net in plates] + ["cmfb", *DUMMY, "cmfb"] + [f"{net}n" for net in reversed(plates)]


def mirror_net(net):
    """The n side's name of a p side's net or group."""
    return f"{net[:-1]}n" if net.endswith("p") else net


def partner(net):
    """The net's partner in the other half of the integrator, or the net itself."""
    sides = {"p": "n", "n": "p"}
    if net[:-1] in PAIRED and net[-1] in sides:
        return net[:-1] + sides[net[-1]]
    if net.startswith(("xauxp_", "xauxn_")):
        return f"xaux{sides[net[4]]}_{net[6:]}"
    if net.startswith("xota_"):
        inner = {**fc_ota.MIRROR, **{value: key for key, value in fc_ota.MIRROR.items()}}
        name = net[5:]
        return f"xota_{inner[name]}" if name in inner else net
    return net


def placement(size):
    """The left half's core, lowest row first. The column beside the axis holds Cs between the Cint
    units at its foot, then a dummy where there is room, then CA; CA fills the outer column first. The
    dummy and the channel order keep CA's tracks off the summing island's. The CMFB's Cc and Cf take
    rows of their own above, Cc beside the axis, with no dummy row over them."""
    rows, sampling, integrating, assist = size["rows"], size["sampling"], size["integrating"], size["assist"]
    block = ["cintp"] * (integrating // 2) + ["csp"] * sampling + ["cintp"] * (integrating - integrating // 2)
    outer = ["cap"] * min(assist, rows) + [None] * (rows - min(assist, rows))
    left = assist - outer.count("cap")
    inner = block + ([None] if len(block) + 1 + left <= rows else []) + ["cap"] * left
    if len(inner) > rows:
        raise SizeError(f"{NAME}: {sampling} units of Cs, {integrating} of Cint and {assist} of CA "
                        f"do not fit two columns of {rows}")
    inner += [None] * (rows - len(inner))
    cmfb = ["ccp"] * size["sensing"] + ["cfp"] * size["refresh"]
    cmfb += [None] * (len(cmfb) % 2)
    return [[outer[row], inner[row]] for row in range(rows)] + [[cmfb[index + 1], cmfb[index]] for index in range(0, len(cmfb), 2)]


def read(design):
    sizes = {"nmos": design.group("switch_nmos"), "pmos": design.group("switch_pmos"),
             "cmfb_nmos": design.group("cmfb_switch_nmos"), "cmfb_pmos": design.group("cmfb_switch_pmos")}
    for key in CLASSES:
        value = design.table(f"switch_fingers.{key}")
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in value)):
            design.fail(f"switch_fingers.{key}", value, "not [NMOS fingers, PMOS fingers], two positive whole numbers")
        sizes[key] = value
    for key in ("sampling", "integrating", "assist", "sensing", "refresh", "rows"):
        sizes[key] = design.count(f"capacitors.{key}")
    dummies = design.table("switch_fingers.end_dummies")
    if not isinstance(dummies, bool):
        design.fail("switch_fingers.end_dummies", dummies, "not true or false")
    sizes["end_dummies"] = dummies
    sizes["unit"] = (design.size("capacitors.unit_w"), design.size("capacitors.unit_l"))
    return sizes


def bench_params(design):
    """Parameters that the benches read from the drawn integrator, as a SPICE include."""
    size = read(design)
    return (f".param cs_cint={size['sampling'] / size['integrating']:.6g}\n"
            f".param unit_w={size['unit'][0]:.6g} unit_l={size['unit'][1]:.6g} cc_units={size['sensing']} cf_units={size['refresh']}\n")


def ota_nets():
    """The main OTA's ports on the integrator's nets."""
    return {"inp": "sumn", "inn": "sump", "outp": "outp", "outn": "outn", "cmfb": "cmfb", "cmref": "cmref", "ibias": "ibias", "iaux1": "auxbiasp", "iaux2": "auxbiasn", "vdda": "vdda", "vssa": "vssa"}


def aux_nets(side):
    """One auxiliary OTA's ports, as a buffer of that side's output."""
    return {"inp": f"out{side}", "inn": f"aux{side}", "out": f"aux{side}", "ibias": f"auxbias{side}",
            "vdda": "vdda", "vssa": "vssa"}


def placed_rows(block, layout, designs, instance, nets):
    """A block's rows with its ports on the integrator's nets and its inner nets under the instance name."""
    rows = block.rows(layout, Design(Path(designs) / f"{block.NAME}.toml"), name=f"{NAME}_{instance[1:]}")   # cells: xota gives ota
    return route.renamed(rows, lambda net: nets.get(net, f"{instance}_{net}"), lambda device: f"{instance}_{device}")


def instance_line(block, instance, nets):
    return f"{instance} {' '.join(nets[port] for port in block.PORTS)} {block.NAME}"


def build(layout, design):
    """The sc_integrator cell and its schematic netlist from a Design, with the OTAs' design files beside it."""
    size = read(design)
    designs = design.path.parent
    ota = {row.name: row for row in placed_rows(fc_ota, layout, designs, "xota", ota_nets())}
    aux = {side: {row.name: row for row in placed_rows(aux_ota, layout, designs, f"xaux{side}", aux_nets(side))}
           for side in "pn"}

    # SWITCHES
    halves = {}
    for side in "pn":
        for number, low, high, phase, kind in SWITCHES:
            flavour = "cmfb_" if kind.startswith("cmfb_") else ""
            model_n, w_n, l_n = size[f"{flavour}nmos"]
            model_p, w_p, l_p = size[f"{flavour}pmos"]
            fingers_n, fingers_p = size[kind]
            lower, upper = transmission_gate(
                layout, f"{NAME}_{number.lower()}{side}", (model_n, w_n, l_n, fingers_n), (model_p, w_p, l_p, fingers_p),
                side_net(low, side), side_net(high, side), phase, f"{phase}b",
                devices=(f"M{number}N{side.upper()}", f"M{number}P{side.upper()}"), dummies=size["end_dummies"])
            halves[number, side] = (lower, upper)

    # CAPACITORS
    # Buses below the array, from it outward. The dummy bus keeps CA's away from Cs's summing plate
    # and from the summing node, which are one island in p2.
    stack = (["csbp", "sump", "vdda", "caop", "csfp", "cmfb"], ["vssa", "caip", "csap", "outp", "cstp"])
    groups = [("cap", "caop", "caip", size["assist"]), ("csp", "csbp", "csap", size["sampling"]),
              ("cintp", "sump", "outp", size["integrating"]), ("ccp", "cmfb", "outp", size["sensing"]),
              ("cfp", "csfp", "cstp", size["refresh"])]
    names = {net: mirror_net(net) for group in groups for net in group[:3]}
    capacitors = mirrored_array(layout, f"{NAME}_capacitors", *size["unit"], groups, DUMMY, names, placement(size),
                                drops=drop_order(), stack=stack, ring_top=False)

    # ROWS
    # The p side sits left of the main OTA and the n side right, in mirror order, so the halves match.
    def around(row, left, right):
        drawn = left + [place.drawn for place in row.items] + right
        return route.Row(row.name, row.ring, row.body, route.side_by_side(*drawn))

    # The n side's items are mirror images of the p side's, so that the router can wire the halves alike.
    rows = []
    for row in (ota[name] for name in OTA_ROWS):
        half = 0 if row.name in NMOS_ROWS else 1
        numbers = NMOS_ROWS.get(row.name) or PMOS_ROWS[row.name]
        left = [halves[number, "p"][half] for number in numbers]
        right = [route.mirrored(layout, halves[number, "n"][half], f"{NAME}_{number.lower()}n_{half}_mirrored")
                 for number in reversed(numbers)]
        for name, number in AUX_ROWS.get(row.name, []):
            left.append(aux["p"][name].items[number].drawn)
            right.insert(0, route.mirrored(layout, aux["n"][name].items[number].drawn, f"{NAME}_auxn_{name}_{number}_mirrored"))
        rows.append(around(row, left, right))
    # The array has no device in the substrate, so its row has no ring.
    rows.append(route.Row("capacitors", None, "vssa", route.side_by_side(capacitors), crossable=False))
    nets = {terminal.net for row in rows for place in row.items for terminal in place.drawn.terminals}
    top = route.assemble(layout, NAME, rows, PORTS, inner=PROBED, mirror={net: partner(net) for net in nets},
                         spaced=SPACED)

    # SCHEMATIC
    # The OTAs are subcircuits of their own cells, so LVS flattens them to match the drawn cell.
    own = [device for device in top.devices if not device.name.startswith(("xota_", "xauxp_", "xauxn_"))]
    lines = [f".subckt {NAME} {' '.join(PORTS)}", instance_line(fc_ota, "xota", ota_nets()),
             instance_line(aux_ota, "xauxp", aux_nets("p")), instance_line(aux_ota, "xauxn", aux_nets("n"))]
    lines += [device.line() for device in own]
    lines.append(f".ends {NAME}")
    return top, "\n".join(lines) + "\n"
