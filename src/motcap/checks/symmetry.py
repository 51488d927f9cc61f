import re
import sys
from collections import defaultdict
from pathlib import Path

from motcap.blocks import fc_ota, sc_integrator

LIMIT_PCT = 10.0
FLOOR_FF = 2.0
PAIRS = [(f"{net}p", f"{net}n") for net in sc_integrator.PAIRED]
SCALE = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
LABEL_WIDTH = 44


class CheckError(RuntimeError):
    """A netlist that the check cannot judge."""


def integrator_pairs(nets):
    """Mirrored nets of sc_integrator: its own, the main OTA's inner ones and every auxiliary OTA net found in nets."""
    # Flattening gives the OTA's ports (outp, iaux1) the integrator's net names, so only inner nets keep xota_.
    ota = [(f"xota_{p}", f"xota_{n}") for p, n in fc_ota.MIRROR.items() if p.islower() and p not in fc_ota.PORTS]
    aux = [(net, "xauxn_" + net.removeprefix("xauxp_")) for net in sorted(nets) if net.startswith("xauxp_")]
    return PAIRS + ota + aux


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def read(path):
    """{net: {other net: farads}} of every capacitor line, couplings within a net left out."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None

    coupled = defaultdict(lambda: defaultdict(float))
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise CheckError(f"{path}, line {number}: a capacitor needs a name, two nodes and a value: {line.strip()}")
        try:
            value = farads(fields[3])
        except ValueError:
            raise CheckError(f"{path}, line {number}: {fields[3]} is not a capacitance") from None
        first, second = (node.split("__")[0] for node in fields[1:3])
        coupled[first][second] += value
        coupled[second][first] += value

    if not coupled:
        raise CheckError(f"{path}: no capacitor lines")
    for net, others in coupled.items():
        others.pop(net, None)
    return coupled


def fails(p, n, limit_pct, floor_ff):
    difference = abs(p - n)
    return difference > floor_ff and difference > limit_pct / 100 * max(abs(p), abs(n))


def row(label, p, n, failing):
    percent = 100 * abs(p - n) / max(abs(p), abs(n)) if p or n else 0.0
    verdict = "  FAIL" if failing else ""
    return f"{label:<{LABEL_WIDTH}} {p:10.2f} {n:10.2f} {abs(p - n):9.2f} {percent:7.1f}{verdict}"


def report(coupled, pairs, limit_pct=LIMIT_PCT, floor_ff=FLOOR_FF):
    """(table lines, number of pairs over the limit), values in fF."""
    mirror = {p: n for p, n in pairs} | {n: p for p, n in pairs}
    lines = [f"{'pair':<{LABEL_WIDTH}} {'p fF':>10} {'n fF':>10} {'diff fF':>9} {'diff %':>7}"]
    over = 0
    for p, n in pairs:
        missing = [net for net in (p, n) if net not in coupled]
        if missing:
            lines.append(f"{p}/{n}: {' and '.join(missing)} not in the netlist  FAIL")
            over += 1
            continue

        # TOTALS
        total_p, total_n = (1e15 * sum(coupled[net].values()) for net in (p, n))
        failing = fails(total_p, total_n, limit_pct, floor_ff)
        lines.append(row(f"{p}/{n} total", total_p, total_n, failing))

        # COUPLINGS TO MIRRORED NETS
        others = set(coupled[p]) | {mirror.get(net, net) for net in coupled[n]}
        for other in sorted(others):
            image = mirror.get(other, other)
            value_p, value_n = 1e15 * coupled[p].get(other, 0.0), 1e15 * coupled[n].get(image, 0.0)
            coupling_fails = fails(value_p, value_n, limit_pct, floor_ff)
            if coupling_fails or max(abs(value_p), abs(value_n)) > floor_ff:
                label = f"{p}/{n} to {other}" if image == other else f"{p}/{n} to {other}/{image}"
                lines.append(row(label, value_p, value_n, coupling_fails))
            failing = failing or coupling_fails
        over += failing

    lines.append(f"symmetry: {len(pairs)} pairs, {over} over the limit")
    return lines, over


def run(path, limit_pct=LIMIT_PCT, floor_ff=FLOOR_FF, pairs=None, out=None, err=None):
    """Print the report of one netlist; 0 when every pair is within the limit."""
    out, err = out or sys.stdout, err or sys.stderr
    try:
        coupled = read(path)
    except CheckError as error:
        print(f"motcap check symmetry: {error}", file=err)
        return 1
    lines, over = report(coupled, pairs or integrator_pairs(coupled), limit_pct, floor_ff)
    print("\n".join(lines), file=out)
    return 1 if over else 0
