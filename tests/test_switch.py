import os
import re
import subprocess
from pathlib import Path

import pytest

from motcap import cli
from motcap.primitives.mosfet import SizeError
from motcap.primitives.switch import switch, transmission_gate

ROOT = Path(__file__).resolve().parents[1]
TOY = ROOT / "tests" / "cases" / "switch_tg_toy.sp"
GATE_N = ("nfet_01v8_lvt", 4.0, 0.15, 4)
GATE_P = ("pfet_01v8_lvt", 4.0, 0.35, 8)


# PRIMITIVE
def test_switch_alternates_its_ends_between_two_dummies(layout):
    drawn = switch(layout, "sw", "nfet_01v8", 2.0, 0.15, 4, "a", "b", "clk", "vssa", device="MS")
    row = sorted(drawn.devices, key=lambda device: device.x)
    assert [device.name for device in row[1:-1]] == [f"MS_{index}" for index in range(4)]
    assert all({device.source, device.drain} == {"a", "b"} and device.gate == "clk" for device in row[1:-1])
    for dummy, neighbour in ((row[0], row[1]), (row[-1], row[-2])):
        assert "dummy" in dummy.name and dummy.gate == "vssa"
        assert dummy.source == dummy.drain and dummy.source in (neighbour.source, neighbour.drain)


def test_switch_without_dummies_has_only_its_channel(layout):
    drawn = switch(layout, "sw", "nfet_01v8", 2.0, 0.15, 3, "a", "b", "clk", "vssa", device="MS", dummies=False)
    row = sorted(drawn.devices, key=lambda device: device.x)
    assert [device.name for device in row] == [f"MS_{index}" for index in range(3)]
    assert all({device.source, device.drain} == {"a", "b"} and device.gate == "clk" for device in row)


def test_transmission_gate_without_dummies(layout):
    lower, upper = transmission_gate(layout, "tg", GATE_N, GATE_P, "a", "b", "clk", "clkb", devices=("MTN", "MTP"),
                                     dummies=False)
    assert len(lower.devices) == GATE_N[3] and len(upper.devices) == GATE_P[3]
    assert not any("dummy" in device.name for device in lower.devices + upper.devices)


def test_transmission_gate_parts_go_to_their_own_rings(layout):
    lower, upper = transmission_gate(layout, "tg", GATE_N, GATE_P, "a", "b", "clk", "clkb", devices=("MTN", "MTP"))
    assert not lower.nwell and upper.nwell
    channel = [device for device in lower.devices + upper.devices if "dummy" not in device.name]
    assert sum(device.w for device in channel if device.name.startswith("MTN_")) == pytest.approx(16.0)
    assert sum(device.w for device in channel if device.name.startswith("MTP_")) == pytest.approx(32.0)
    assert {device.gate for device in channel if device.name.startswith("MTN_")} == {"clk"}
    assert {device.gate for device in channel if device.name.startswith("MTP_")} == {"clkb"}
    assert {device.body for device in lower.devices} == {"vssa"}
    assert {device.body for device in upper.devices} == {"vdda"}
    assert {device.gate for device in upper.devices if "dummy" in device.name} == {"vdda"}


@pytest.mark.parametrize("nmos, pmos, words", [
    (("pfet_01v8_lvt", 4.0, 0.35, 4), GATE_P, "not a n-channel"),
    (GATE_N, ("nfet_01v8_lvt", 4.0, 0.15, 8), "not a p-channel"),
    (GATE_N, ("pfet_01v8_lvt", 4.0, 0.30, 8), "under the 0.35 um"),
    (("nfet_01v8_lvt", 0.40, 0.15, 4), GATE_P, "under the 0.42 um"),
    (("nfet_01v8_lvt", 4.003, 0.15, 4), GATE_P, "off the"),
    (GATE_N, ("pfet_01v8_lvt", 4.0, 0.35, 0), "fingers = 0"),
    (GATE_N, ("pfet_01v8_lvt", 4.0, 0.35), "not (model, w, l, fingers)"),
    (("nokit_nfet", 4.0, 0.15, 4), GATE_P, "unknown device"),
])
def test_bad_sizes_fail(layout, nmos, pmos, words):
    with pytest.raises(SizeError, match=re.escape(words)):
        transmission_gate(layout, "tg", nmos, pmos, "a", "b", "clk", "clkb")


# BENCH ON A STAND-IN
# Base values; a bump adds to the base resistance within 10 mV of its node voltage.
BASE = dict(tg_r=400, tg_at1=9, tg_bump1=0, tg_at2=9, tg_bump2=0, tg_c=50e-15, tg_cat=9, tg_cbump=0,
            nmos_r=200, nmos_at1=9, nmos_bump1=0, nmos_at2=9, nmos_bump2=0, nmos_c=10e-15)


def run_bench(folder, dut, header=".param vdd=1.8", **values):
    """switch_ron on a DUT as the sign-off command would run it: {name: value}, log."""
    params = " ".join(f"{name}={value}" for name, value in values.items())
    title, body = (ROOT / "benches" / "switch_ron.sp").read_text().split("\n", 1)
    deck = "\n".join([title, header, f".param {params}" if params else "", dut, body])
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)
             if re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value, re.I)}
    return found, log


def table(log):
    """{node mV: (tg ohm, tg fF, nmos ohm, nmos fF)} from the printed sweep."""
    rows = re.findall(r"^\d+\t(\S+)\t(\S+)\t(\S+)\t(\S+)\t(\S+)", log, re.M)
    return {round(float(row[0])): tuple(float(value) for value in row[1:]) for row in rows}


def test_flat_switches_read_back_exactly(tmp_path):
    got, log = run_bench(tmp_path, TOY.read_text(), **BASE)
    assert len(table(log)) == 37
    for name in ("tg_ron_low_ohm", "tg_ron_mid_ohm", "tg_ron_high_ohm"):
        assert got[name] == pytest.approx(400, rel=1e-4)
    assert got["nmos_ron_low_ohm"] == pytest.approx(200, rel=1e-4)
    assert got["tg_cap_mid_ff"] == pytest.approx(50, rel=1e-4)
    assert got["nmos_cap_low_ff"] == pytest.approx(10, rel=1e-4)
    assert got["tg_tau_576ff_ns"] == pytest.approx(400 * (576 + 50) * 1e-6, rel=1e-4)
    assert got["nmos_tau_600ff_ns"] == pytest.approx(200 * (600 + 10) * 1e-6, rel=1e-4)


@pytest.mark.parametrize("first, second", [(100, 300), (300, 100)])
def test_worst_resistance_is_the_larger_bump_in_either_order(tmp_path, first, second):
    values = dict(BASE, tg_at1=0.7, tg_bump1=first, tg_at2=1.2, tg_bump2=second,
                  nmos_at1=0.1, nmos_bump1=first, nmos_at2=0.5, nmos_bump2=second)
    got, _ = run_bench(tmp_path, TOY.read_text(), **values)
    assert got["tg_ron_mid_ohm"] == pytest.approx(700, rel=1e-4)
    assert got["nmos_ron_low_ohm"] == pytest.approx(500, rel=1e-4)


@pytest.mark.parametrize("at, mid, high", [(1.30, 1400, 1400), (1.35, 400, 1400), (0.60, 1400, 400),
                                           (0.55, 400, 400)])
def test_mid_range_holds_its_ends_and_nothing_past_them(tmp_path, at, mid, high):
    got, _ = run_bench(tmp_path, TOY.read_text(), **dict(BASE, tg_at1=at, tg_bump1=1000))
    assert got["tg_ron_mid_ohm"] == pytest.approx(mid, rel=1e-4)
    assert got["tg_ron_high_ohm"] == pytest.approx(high, rel=1e-4)


@pytest.mark.parametrize("at, low", [(0.60, 1200), (0.65, 200)])
def test_low_range_ends_at_600_mv(tmp_path, at, low):
    got, _ = run_bench(tmp_path, TOY.read_text(), **dict(BASE, nmos_at1=at, nmos_bump1=1000))
    assert got["nmos_ron_low_ohm"] == pytest.approx(low, rel=1e-4)


def test_time_constant_takes_the_worst_product_not_the_worst_of_each(tmp_path):
    # 500 ohm with 50 fF at 0.8 V against 400 ohm with 250 fF at 1.1 V: 0.4352 and 0.3504 ns with 576 fF.
    values = dict(BASE, tg_at1=0.8, tg_bump1=100, tg_cat=1.1, tg_cbump=200e-15)
    got, _ = run_bench(tmp_path, TOY.read_text(), **values)
    assert got["tg_cap_mid_ff"] == pytest.approx(250, rel=1e-4)
    assert got["tg_tau_576ff_ns"] == pytest.approx(max(500 * 626, 400 * 826) * 1e-6, rel=1e-4)
    assert got["tg_tau_576ff_ns"] < 500 * 826 * 1e-6


def test_missing_dut_is_an_error(tmp_path):
    got, log = run_bench(tmp_path, "", **BASE)
    assert re.search(r"error|unknown subckt", log, re.I)
    assert not got


def test_an_open_switch_voids_the_run(tmp_path):
    open_gate = "\n".join(line for line in TOY.read_text().splitlines() if not line.startswith("btg"))
    got, log = run_bench(tmp_path, open_gate, **BASE)
    assert "not positive" in log
    assert not got


# HAND CHECK WITH THE KIT'S MODELS
def kit_header(corner="tt"):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    return f".lib {library} {corner}\n.param vdd=1.8\n.temp 27"


# Every kit device in the combined models carries nrs = nrd = 0.14/w squares of sheet resistance
# a/w + b outside the channel, and gds does not include it.
SHEET = {"nfet_01v8": (89.1, 443.5), "nfet_01v8_lvt": (89.1, 443.5), "pfet_01v8_lvt": (361, 1489)}


def finger_gds(folder, netlist, node, devices):
    """gds of each named finger, with both ends of each switch at node volts."""
    title, body = (ROOT / "benches" / "switch_ron.sp").read_text().split("\n", 1)
    circuit = body.split(".control")[0].replace("vnode node 0 0", f"vnode node 0 {node}")
    lines = [title, kit_header(), netlist, circuit, ".control", "op"]
    for name, model in devices:
        lines += [f"let gds = @m.xdut.x{name}.msky130_fd_pr__{model}[gds]", f'echo "{name} = $&gds"']
    (folder / "op.sp").write_text("\n".join(lines + [".endc", ".end"]))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert all(name in found for name, _ in devices), done.stdout + done.stderr
    return [float(found[name]) for name, _ in devices]


def hand_resistance(gds, devices, w):
    total = 0.0
    for conductance, (_, model) in zip(gds, devices):
        a, b = SHEET[model]
        series = 2 * 0.14 / w * (a / w + b)
        total += 1 / (1 / conductance + series)
    return 1 / total


@pytest.fixture(scope="module")
def schematic():
    _, _, text = cli.build_cell("switch_tg", ROOT / "designs")
    return text


def test_on_resistance_by_hand_from_the_fingers(tmp_path, schematic):
    # Transmission gate at 1.05 V and NMOS switch at 0.3 V, tt and 27 C, with the finger sizes of designs/switch_tg.toml.
    _, log = run_bench(tmp_path, schematic, header=kit_header())
    sweep = table(log)
    gate = [(f"mtn_{index}", "nfet_01v8_lvt") for index in range(4)]
    gate += [(f"mtp_{index}", "pfet_01v8_lvt") for index in range(8)]
    plain = [(f"msn_{index}", "nfet_01v8") for index in range(6)]
    gate_hand = hand_resistance(finger_gds(tmp_path, schematic, 1.05, gate), gate, 4.0)
    plain_hand = hand_resistance(finger_gds(tmp_path, schematic, 0.3, plain), plain, 2.0)
    assert sweep[1050][0] == pytest.approx(gate_hand, rel=0.03)
    assert sweep[300][2] == pytest.approx(plain_hand, rel=0.03)
