from motcap import tech
from motcap.primitives.mosfet import Finger, SizeError, chain, orient


def switch(layout, name, model, w, l, fingers, a, b, gate, body, dummy_gate=None, device=None, dummies=True):
    """A pass device of several fingers between nodes a and b, with a dummy finger at each end.

    The dummies take the net of the diffusion beside them and have their gates on dummy_gate
    (default body), which holds them off. dummies=False leaves them out: each adds its gate
    overlap and a diffusion to the node beside it.
    """
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise SizeError(f"{name}: fingers = {fingers!r} is not a positive whole number")
    device = device or name
    channel = [Finger(f"{device}_{index}", gate, a, b) for index in range(fingers)]
    placed = orient(channel)
    left, right = placed[0][1], placed[-1][2]
    dummy_gate = dummy_gate or body
    row = channel
    if dummies:
        row = ([Finger(f"{name}_dummy_0", dummy_gate, left, left)] + channel
               + [Finger(f"{name}_dummy_1", dummy_gate, right, right)])
    return chain(layout, name, model, w, l, row, body)


def transmission_gate(layout, name, nmos, pmos, a, b, clk, clkb, vssa="vssa", vdda="vdda", devices=None, dummies=True):
    """The NMOS and PMOS halves of a CMOS gate between a and b, as two parts.

    nmos and pmos are (model, w, l, fingers) with w per finger. The NMOS part, gated by clk, goes
    in a row ringed by p-tap on vssa and the PMOS part, gated by clkb, in one ringed by n-tap on
    vdda, and the router joins their a and b. dummies is passed to switch().
    """
    for part, channel in ((nmos, "n"), (pmos, "p")):
        if not isinstance(part, (tuple, list)) or len(part) != 4:
            raise SizeError(f"{name}: {part!r} is not (model, w, l, fingers)")
        model = part[0]
        if model not in tech.DEVICES:
            raise SizeError(f"{name}: unknown device {model!r}")
        if tech.DEVICES[model]["channel"] != channel:
            raise SizeError(f"{name}: {model} is not a {channel}-channel device")
    device_n, device_p = devices or (f"{name}_n", f"{name}_p")
    model, w, l, fingers = nmos
    lower = switch(layout, f"{name}_n", model, w, l, fingers, a, b, clk, vssa, device=device_n, dummies=dummies)
    model, w, l, fingers = pmos
    upper = switch(layout, f"{name}_p", model, w, l, fingers, a, b, clkb, vdda, device=device_p, dummies=dummies)
    return lower, upper
