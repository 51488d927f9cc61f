"""Folded-cascode main OTA with an NMOS input pair, controlled by a switched-capacitor CMFB outside it."""

from motcap import netlist, route
from motcap.primitives.cascode_mirror import cascode_mirror
from motcap.primitives.diff_pair import STYLES, diff_pair
from motcap.primitives.mosfet import Finger, chain, mosfet

NAME = "fc_ota"
# The outn half of every symmetric row is the mirror image of the outp half.
MIRROR = {"fp": "fn", "np": "nn", "outp": "outn", "iaux1": "iaux2", "MCT1": "MCT2", "MCK1": "MCK2", "MNS1": "MNS2", "MNK1": "MNK2", "MPK1": "MPK2", "MPA1": "MPA2",
          "MP1": "MP2", "MPC1": "MPC2"}
PORTS = ["inp", "inn", "outp", "outn", "cmfb", "cmref", "ibias", "iaux1", "iaux2", "vdda", "vssa"]


def read(design):
    """Every size of the design file, checked, as plain values."""
    sizes = {}
    for group in ("input_pair", "nmos_mirror", "nmos_cascode", "nmos_cascode_bias", "pmos_source",
                  "pmos_cascode", "pmos_cascode_bias", "cmfb_load", "startup"):
        sizes[group] = design.group(group)
    style = design.table("input_pair.style")
    if style not in STYLES:
        design.fail("input_pair.style", style, f"not one of {', '.join(STYLES)}")
    sizes["input_fingers"] = design.count("input_pair.fingers", 4 if style == "common_centroid" else 2)
    sizes["input_style"] = style
    for group, keys in (("nmos_mirror", ("sink", "tail", "reference", "pmos_bias", "cascode_bias", "replica")),
                        ("nmos_cascode", ("output", "reference", "pmos_bias", "replica")),
                        ("pmos_source", ("fixed", "controlled", "aux", "reference", "cascode_bias")),
                        ("pmos_cascode", ("output", "reference", "cmfb"))):
        for key in keys:
            sizes[f"{group}.{key}"] = design.count(f"{group}.fingers.{key}")
    sizes["tail_fingers"] = design.count("nmos_mirror.fingers.tail", 2)
    sizes["cmfb_cascode_fingers"] = design.count("pmos_cascode.fingers.cmfb", 2)
    for group in ("nmos_cascode_bias", "pmos_cascode_bias", "cmfb_load"):
        sizes[f"{group}.fingers"] = design.count(f"{group}.fingers")
    return sizes


def rows(layout, design, name=NAME):
    """Its ringed rows, with cell names under name."""
    size = read(design)
    fingers = lambda key: size[key]

    # NMOS BIAS
    model, w, l = size["nmos_mirror"]
    cascode_model, cascode_w, cascode_l = size["nmos_cascode"]
    nmos_bias = cascode_mirror(
        layout, f"{name}_nmos_bias", model, w, l, "ibias", "vssa", "vssa",
        [("MB2", "xb2", fingers("nmos_mirror.pmos_bias")), ("MB1", "xb", fingers("nmos_mirror.reference")),
         ("MB3", "vbpc", fingers("nmos_mirror.cascode_bias"))],
        cascode={"model": cascode_model, "w": cascode_w, "l": cascode_l, "gate": "vbnc",
                 "branches": [("MB2K", "xb2", "vbp", fingers("nmos_cascode.pmos_bias")),
                              ("MB1K", "xb", "ibias", fingers("nmos_cascode.reference"))]})
    model, w, l = size["nmos_cascode_bias"]
    nmos_diode = mosfet(layout, f"{name}_nmos_diode", model, w, l, fingers("nmos_cascode_bias.fingers"),
                        "vbnc", "vbnc", "vssa", "vssa", device="MBD")

    # The bias has no other way out of the state with vbnc low and ibias at the supply, where only
    # leakage pulls vbp down (6 ms at ss and -40 C). MST follows ibias there and lifts vbnc until the
    # reference flows. Once the bias runs, its gate sits 0.3 V or more below vbnc, so it is off.
    # From vbp to vbnc instead, it held both near 0.7 V on the extracted netlist at ss and -40 C.
    model, w, l = size["startup"]
    startup = mosfet(layout, f"{name}_startup", model, w, l, 1, "vdda", "ibias", "vbnc", "vssa", device="MST")

    # NMOS SINKS, TAIL AND CASCODES
    model, w, l = size["nmos_mirror"]
    nmos_main = cascode_mirror(
        layout, f"{name}_nmos_main", model, w, l, "ibias", "vssa", "vssa",
        [("MCT1", "ct", fingers("nmos_mirror.replica")), ("MNS1", "np", fingers("nmos_mirror.sink")), ("MTAIL", "tail", fingers("tail_fingers") // 2)],
        cascode={"model": cascode_model, "w": cascode_w, "l": cascode_l, "gate": "vbnc",
                 "branches": [("MCK1", "ct", "cmref", fingers("nmos_cascode.replica")),
                              ("MNK1", "np", "outp", fingers("nmos_cascode.output"))]},
        mirror=MIRROR)

    # INPUT PAIR
    model, w, l = size["input_pair"]
    pair = diff_pair(layout, f"{name}_input_pair", model, w, l, size["input_fingers"], "inp", "inn", "fn", "fp",
                     "tail", "vssa", style=size["input_style"], devices=("MIN1", "MIN2"))

    # PMOS CASCODES
    model, w, l = size["pmos_cascode"]
    pmos_cascode = chain(layout, f"{name}_pmos_cascode", model, w, l,
                         [Finger(f"{name}_pmos_cascode_dummy_0", "vdda", "fp", "fp")]
                         + [Finger(f"MPK1_{index}", "vbpc", "fp", "outp") for index in range(fingers("pmos_cascode.output"))]
                         + [Finger(f"MCDK_{index}", "vbpc", "ycd", "cmref")
                            for index in range(fingers("cmfb_cascode_fingers") // 2)],
                         "vdda", mirror=MIRROR)

    # PMOS SOURCES
    model, w, l = size["pmos_source"]
    units = [("MPA1", "vbp", "iaux1", "pmos_source.aux"), ("MP1", "vbp", "fp", "pmos_source.fixed"),
             ("MPC1", "cmfb", "fp", "pmos_source.controlled")]
    source_fingers = [Finger(f"{name}_pmos_main_dummy_0", "vdda", "vdda", "vdda")]
    for device, gate, drain, key in units:
        source_fingers += [Finger(f"{device}_{index}", gate, "vdda", drain) for index in range(fingers(key))]
    pmos_main = chain(layout, f"{name}_pmos_main", model, w, l, source_fingers, "vdda", mirror=MIRROR)

    # PMOS BIAS AND CMFB LOADS
    cascode_model, cascode_w, cascode_l = size["pmos_cascode"]
    pmos_bias = cascode_mirror(
        layout, f"{name}_pmos_bias", model, w, l, "vbp", "vdda", "vdda",
        [("MPB3", "vbnc", fingers("pmos_source.cascode_bias")), ("MPB1", "yb", fingers("pmos_source.reference"))],
        cascode={"model": cascode_model, "w": cascode_w, "l": cascode_l, "gate": "vbpc",
                 "branches": [("MPB1K", "yb", "vbp", fingers("pmos_cascode.reference"))]})
    model, w, l = size["pmos_cascode_bias"]
    pmos_diode = mosfet(layout, f"{name}_pmos_diode", model, w, l, fingers("pmos_cascode_bias.fingers"),
                        "vbpc", "vbpc", "vdda", "vdda", device="MPBD")
    model, w, l = size["cmfb_load"]
    count = fingers("cmfb_load.fingers")
    loads = chain(layout, f"{name}_cmfb_load", model, w, l,
                  [Finger(f"{name}_cmfb_load_dummy0", "vdda", "vdda", "vdda")]
                  + [Finger(f"MCD_{index}", "cmref", "vdda", "ycd") for index in range(count)]
                  + [Finger(f"{name}_cmfb_load_dummy1", "vdda", "vdda", "vdda")], "vdda")

    placed = [
        route.Row("nmos_bias", "ptap", "vssa", route.side_by_side(nmos_bias, nmos_diode, startup)),
        route.Row("nmos_main", "ptap", "vssa", route.side_by_side(nmos_main)),
        route.Row("input", "ptap", "vssa", route.side_by_side(pair)),
        route.Row("pmos_cascode", "ntap", "vdda", route.side_by_side(pmos_cascode)),
        route.Row("pmos_main", "ntap", "vdda", route.side_by_side(pmos_main)),
        route.Row("pmos_bias", "ntap", "vdda", route.side_by_side(pmos_bias, pmos_diode, loads)),
    ]
    return placed


def build(layout, design):
    """The cell and its schematic netlist from a Design."""
    top = route.assemble(layout, NAME, rows(layout, design), PORTS)
    return top, netlist.subckt(NAME, PORTS, top.devices)
