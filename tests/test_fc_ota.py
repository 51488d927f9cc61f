from pathlib import Path

import pytest

from motcap import tech
from motcap.blocks import fc_ota
from motcap.design import Design

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "fc_ota.toml"
HALVES = [("MIN1", "MIN2"), ("MNS1", "MNS2"), ("MCT1", "MCT2"), ("MCK1", "MCK2"), ("MNK1", "MNK2"), ("MPK1", "MPK2"),
          ("MP1", "MP2"), ("MPC1", "MPC2"), ("MPA1", "MPA2")]


@pytest.fixture(scope="module")
def devices():
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, _ = fc_ota.build(layout, Design(DESIGN))
    return top.devices


def places(devices, name, sign):
    return sorted((round(sign * device.x, 3), round(device.y, 3)) for device in devices
                  if device.name.rsplit("_", 1)[0] == name)


@pytest.mark.parametrize("outp_side, outn_side", HALVES)
def test_differential_halves_mirror_about_the_cell_axis(devices, outp_side, outn_side):
    left = places(devices, outp_side, -1)
    assert left and left == places(devices, outn_side, 1)


def test_input_pair_halves_share_a_centroid(devices):
    centres = []
    for name in ("MIN1", "MIN2"):
        members = [device for device in devices if device.name.startswith(f"{name}_")]
        centres.append((sum(d.x for d in members) / len(members), sum(d.y for d in members) / len(members)))
    assert centres[0] == pytest.approx(centres[1], abs=tech.GRID)


def test_every_device_of_the_topology_is_drawn(devices):
    names = {device.name.rsplit("_", 1)[0] for device in devices if "dummy" not in device.name}
    assert names == {"MIN1", "MIN2", "MTAIL", "MP1", "MP2", "MPC1", "MPC2", "MPK1", "MPK2", "MNK1", "MNK2",
                     "MNS1", "MNS2", "MB1", "MB1K", "MBD", "MPB3", "MPB1", "MPB1K", "MB2", "MB2K", "MPBD", "MB3",
                     "MPA1", "MPA2", "MCT1", "MCT2", "MCK1", "MCK2", "MCD", "MCDK", "MST"}


def test_every_mirrored_pair_is_a_half():
    pairs = {(key, value) for key, value in fc_ota.MIRROR.items() if key.startswith("M")}
    assert pairs | {("MIN1", "MIN2")} == set(HALVES)


def test_replica_branch_sets_cmref(devices):
    def nets(name):
        found = {(device.drain, device.gate, device.source) for device in devices
                 if device.name.rsplit("_", 1)[0] == name}
        assert found, name
        return found

    for side in "12":
        assert nets(f"MCT{side}") == {("ct", "ibias", "vssa")}
        assert nets(f"MCK{side}") == {("cmref", "vbnc", "ct")}
    assert nets("MCD") == {("ycd", "cmref", "vdda")}
    assert nets("MCDK") == {("cmref", "vbpc", "ycd")}


def test_replica_fingers_follow_the_design(devices):
    design = Design(DESIGN)
    count = lambda name: sum(1 for device in devices if device.name.rsplit("_", 1)[0] == name)
    assert count("MCT1") == count("MCT2") == design.table("nmos_mirror.fingers.replica")
    assert count("MCK1") == count("MCK2") == design.table("nmos_cascode.fingers.replica")
    assert count("MCD") == design.table("cmfb_load.fingers")


def test_controlled_sources_take_the_cmfb_port(devices):
    controlled = [device for device in devices if device.name.startswith(("MPC1_", "MPC2_"))]
    assert controlled and {device.gate for device in controlled} == {"cmfb"}
    assert {(device.name[:4], device.drain) for device in controlled} == {("MPC1", "fp"), ("MPC2", "fn")}
    others = {device.name.rsplit("_", 1)[0] for device in devices
              if "cmfb" in (device.gate, device.drain, device.source)}
    assert others == {"MPC1", "MPC2"}
