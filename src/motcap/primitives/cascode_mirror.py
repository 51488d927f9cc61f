from motcap.primitives.mosfet import Finger, SizeError, chain, orient
from motcap.primitives.stack import stacked


def _row(layout, name, model, w, l, units, body, dummy_gate, mirror=None):
    """units: (device, gate, source, drain, fingers) in placement order, dummies added at both ends.

    With mirror, units are the left half and the dummy goes at the left end only; the mirror
    image adds the other.
    """
    fingers = []
    for device, gate, source, drain, count in units:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SizeError(f"{name}: fingers = {count!r} of {device} is not a positive whole number")
        start = sum(1 for finger in fingers if finger.name.startswith(f"{device}_"))
        fingers += [Finger(f"{device}_{start + index}", gate, source, drain) for index in range(count)]
    placed = orient(fingers)
    left, right = placed[0][1], placed[-1][2]
    fingers.insert(0, Finger(f"{name}_dummy_0", dummy_gate, left, left))
    if mirror is None:
        fingers.append(Finger(f"{name}_dummy_1", dummy_gate, right, right))
    return chain(layout, name, model, w, l, fingers, body, mirror)


def cascode_mirror(layout, name, model, w, l, gate, source, body, branches, cascode=None, dummy_gate=None,
                   mirror=None):
    """Mirror devices on one gate and source, with an optional row of cascodes above them.

    branches: (device, drain, fingers) in placement order; a device may appear more than once to
    spread it across the row. cascode: {"model", "w", "l", "gate", "branches": [(device, source,
    drain, fingers)]}. Every row ends in a dummy finger on each side. With mirror (a map of net
    and device names), branches are the left half of a row that is drawn symmetric.
    """
    dummy_gate = dummy_gate or body
    units = [(device, gate, source, drain, count) for device, drain, count in branches]
    parts = [_row(layout, f"{name}_mirror", model, w, l, units, body, dummy_gate, mirror)]
    if cascode:
        units = [(device, cascode["gate"], low, high, count) for device, low, high, count in cascode["branches"]]
        parts.append(_row(layout, f"{name}_cascode", cascode["model"], cascode["w"], cascode["l"], units, body,
                          dummy_gate, mirror))
    return parts[0] if len(parts) == 1 else stacked(layout, name, parts)
