"""SPICE subcircuits from drawn devices, with the kit's device names."""


def subckt(name, ports, devices):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device.line() for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
