from dataclasses import dataclass, field, replace

import klayout.db as db

from motcap import tech

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}


@dataclass
class Device:
    """One drawn finger, with the junctions that the layout gives it."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float
    x: float = 0.0  # gate centre, um
    y: float = 0.0

    def moved(self, dx, dy):
        return replace(self, x=self.x + dx, y=self.y + dy)

    def mirrored(self):
        return replace(self, x=-self.x)

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {MODELS[self.model]} "
                f"w={self.w:g} l={self.l:g} ad={self.ad:.6g} as={self.as_:.6g} pd={self.pd:.6g} ps={self.ps:.6g}")


@dataclass
class Capacitor:
    """One drawn cap_mim_m3_1 unit; w is the capm's size along x and l along y."""

    name: str
    top: str
    bottom: str
    w: float
    l: float
    x: float = 0.0  # capm centre, um
    y: float = 0.0
    dummy: bool = False

    def moved(self, dx, dy):
        return replace(self, x=self.x + dx, y=self.y + dy)

    def mirrored(self):
        return replace(self, x=-self.x)

    def line(self):
        return f"XC{self.name} {self.top} {self.bottom} {tech.MIM_MODEL} W={self.w:g} L={self.l:g}"


@dataclass
class Terminal:
    """Where a stub can land on a net: a horizontal strip on one layer, extendable inside reach."""

    net: str
    layer: tuple
    drawn: db.DBox   # the metal that exists
    reach: db.DBox   # how far it may be extended along x
    down: bool = False   # rises to the channel below its row, not above

    def moved(self, dx, dy):
        vector = db.DVector(dx, dy)
        return replace(self, drawn=self.drawn.moved(vector), reach=self.reach.moved(vector))


@dataclass
class Drawn:
    """A primitive: its cell, the terminals that the router reaches, and the devices it draws."""

    cell: db.Cell
    terminals: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    nwell: bool = False

    def bbox(self):
        return self.cell.dbbox()

    def pins(self):
        return sorted({terminal.net for terminal in self.terminals})

    def netlist(self):
        return "\n".join(device.line() for device in self.devices) + "\n"
