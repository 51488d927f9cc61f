from pathlib import Path

import pytest

from motcap import cli
from motcap.checks import symmetry

CASES = Path(__file__).resolve().parent / "cases"
SUMMING = [("sump", "sumn")]


@pytest.fixture
def check(capsys, monkeypatch):
    """motcap check symmetry on one netlist, with the given pairs in place of the integrator's."""
    def run(netlist, pairs, *options):
        monkeypatch.setattr(symmetry, "integrator_pairs", lambda nets: pairs)
        code = cli.main(["check", "symmetry", str(netlist), *options])
        output = capsys.readouterr()
        return code, output.out.splitlines(), output.err
    return run


def deck(tmp_path, *capacitors):
    netlist = tmp_path / "deck.spice"
    lines = ["* deck", ".subckt deck sump sumn vdda vssa", "R0 sump__a_0_0t0 sump__a_0_0n1 10", *capacitors, ".ends"]
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


def values(lines, label):
    """p fF, n fF and whether the row named label fails."""
    line = next(line for line in lines if line.startswith(label + " "))
    fields = line[len(label):].split()
    return float(fields[0]), float(fields[1]), fields[-1] == "FAIL"


# LIMITS

@pytest.mark.parametrize("p, n, failing", [
    (30, 27.1, False), (30, 26.9, True), (26.9, 30, True),     # 10 % of the larger side
    (10, 8.1, False), (10, 7.9, True), (7.9, 10, True)])       # 2 fF floor
def test_limit_and_floor(tmp_path, check, p, n, failing):
    netlist = deck(tmp_path, f"C1 sump__a_0_0t0 vssa {p}f", f"C2 sumn__a_5_0t0 vssa {n}f")
    code, lines, _ = check(netlist, SUMMING)
    assert values(lines, "sump/sumn total") == (p, n, failing)
    assert lines[-1] == f"symmetry: 1 pairs, {int(failing)} over the limit"
    assert code == int(failing)


def test_options_move_the_limits(tmp_path, check):
    relative = deck(tmp_path, "C1 sump vssa 30f", "C2 sumn vssa 26.9f")
    assert check(relative, SUMMING, "--limit-pct", "11")[0] == 0
    assert check(relative, SUMMING, "--floor-ff", "3.5")[0] == 0
    floor = deck(tmp_path, "C1 sump vssa 10f", "C2 sumn vssa 8.1f")
    assert check(floor, SUMMING, "--floor-ff", "1")[0] == 1


def test_coupling_fails_while_totals_match(tmp_path, check):
    netlist = deck(tmp_path, "C1 sump vdda 8f", "C2 sump vssa 4f", "C3 sumn vdda 4f", "C4 sumn vssa 8f")
    code, lines, _ = check(netlist, SUMMING)
    assert values(lines, "sump/sumn total") == (12, 12, False)
    assert values(lines, "sump/sumn to vdda") == (8, 4, True)
    assert values(lines, "sump/sumn to vssa") == (4, 8, True)
    assert code == 1


# MIRRORED NETS

def test_sub_nodes_add_up_and_couplings_meet_their_mirror(check):
    code, lines, _ = check(CASES / "symmetry_halves.sp", [("sump", "sumn"), ("outp", "outn"), ("csbp", "csbn"), ("caop", "caon")])
    assert values(lines, "sump/sumn total") == (23.4, 23.4, False)      # without the 30 fF between sump's own sub-nodes
    assert values(lines, "sump/sumn to outp/outn") == (10, 10, False)
    assert values(lines, "sump/sumn to caop/caon") == (3, 3, False)
    assert values(lines, "sump/sumn to sumn/sump") == (2.4, 2.4, False)
    assert values(lines, "csbp/csbn to caon/caop") == (2.5, 2.5, False)
    assert lines[-1] == "symmetry: 4 pairs, 0 over the limit"
    assert code == 0


def test_cross_coupling_without_its_mirror_fails(tmp_path, check):
    netlist = deck(tmp_path, "C1 csbn caop 5f", "C2 csbp caop 5f", "C3 caon vssa 10f")
    code, lines, _ = check(netlist, [("csbp", "csbn"), ("caop", "caon")])
    assert values(lines, "csbp/csbn to caop/caon") == (5, 0, True)
    assert values(lines, "csbp/csbn to caon/caop") == (0, 5, True)
    assert code == 1


def test_integrator_pairs():
    pairs = symmetry.integrator_pairs({"sump", "xauxp_vm", "xauxn_vm", "xota_fp"})
    assert {("sump", "sumn"), ("auxbiasp", "auxbiasn"), ("xauxp_vm", "xauxn_vm"), ("cstp", "cstn"),
            ("csfp", "csfn")} <= set(pairs)
    assert {pair for pair in pairs if pair[0].startswith("xota_")} == {("xota_fp", "xota_fn"), ("xota_np", "xota_nn")}
    # cmfb and cmref serve both sides, and the replica's ct is one net
    assert not {net for pair in pairs for net in pair} & {"cmfb", "cmref", "xota_ct", "xota_cmref"}


# NETLISTS THAT FAIL

def test_missing_net_fails(tmp_path, check):
    code, lines, _ = check(deck(tmp_path, "C1 sump vssa 3f"), SUMMING)
    assert "sump/sumn: sumn not in the netlist  FAIL" in lines
    assert lines[-1] == "symmetry: 1 pairs, 1 over the limit"
    assert code == 1


@pytest.mark.parametrize("line, reason", [
    ("C1 sump vssa", "a capacitor needs a name, two nodes and a value"),
    ("C1 sump vssa 3f 4f", "a capacitor needs a name, two nodes and a value"),
    ("C1 sump vssa three", "three is not a capacitance"),
    ("C1 sump vssa 3.f.4", "3.f.4 is not a capacitance")])
def test_garbled_capacitor_is_an_error(tmp_path, check, line, reason):
    code, lines, error = check(deck(tmp_path, "C0 sumn vssa 3f", line), SUMMING)
    assert error.startswith(f"motcap check symmetry: {tmp_path / 'deck.spice'}, line 5: {reason}")
    assert error.count("\n") == 1 and lines == []
    assert code == 1


@pytest.mark.parametrize("capacitors", [(), ("* C1 sump vssa 3f",)])
def test_netlist_without_capacitors_fails(tmp_path, check, capacitors):
    code, _, error = check(deck(tmp_path, *capacitors), SUMMING)
    assert "no capacitor lines" in error
    assert code == 1


@pytest.mark.parametrize("text, value", [
    ("2f", 2e-15), ("2fF", 2e-15), ("2e-15", 2e-15), (".002pF", 2e-15), ("2000a", 2e-15), ("1.5MEG", 1.5e6),
    ("1.5m", 1.5e-3)])
def test_spice_suffixes(text, value):
    assert symmetry.farads(text) == pytest.approx(value)
