"""Guard-ring check: every transistor group must lie inside a closed, contacted tap ring of its own type.

Transistors are found in the flattened geometry of each top cell. A gate is poly over diff. It is
PMOS when it lies wholly inside nwell and psdm, and NMOS when it lies wholly inside nsdm and clear of
nwell. Any other gate is unclassified and fails.

A ring is one merged tap polygon with a hole. It is a p-tap ring when all of it is psdm outside nwell,
and an n-tap ring when all of it is nsdm inside nwell. Gates of one kind whose smallest enclosing hole
is the same form one group. Gates in no hole are grouped by the nwell polygon (PMOS) or the nsdm
polygon (NMOS) that holds them.

A group passes when a contacted ring of its own type (p-tap around NMOS, n-tap around PMOS) holds it
in a hole. The sides of a ring are its parts below, above, left and right of that hole's bounding
box. The ring is contacted when every side holds a licon that lies wholly on the ring's tap and
wholly under li1. A licon in a corner counts for both of its sides.

A failing group is given the first reason that applies:

- not contacted: a ring of its own type holds it, but a side has no contact
- ring open: a tap polygon has the group inside its bounding box but not in a hole
- wrong type: only rings of another type hold it
- no ring
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from motcap import tech

RING_FOR = {"NMOS": "ptap", "PMOS": "ntap"}
RING_NAME = {"ptap": "p-tap", "ntap": "n-tap", None: "unclassified tap"}
SIDES = ("bottom", "top", "left", "right")


class CheckError(RuntimeError):
    """A file that the check cannot judge."""


@dataclass
class Hole:
    ring: int            # index into the cell's rings
    region: db.Region
    box: db.Box
    area: int


@dataclass
class Ring:
    polygon: db.Polygon
    kind: str            # ptap, ntap or None
    contacts: list       # licon centres on the ring, under li1


@dataclass
class Group:
    kind: str            # NMOS, PMOS or unclassified
    gates: list = field(default_factory=list)
    holes: set = None    # indices of the holes that hold every gate
    reason: str = ""

    def box(self):
        box = db.Box()
        for gate in self.gates:
            box += gate.bbox()
        return box


@dataclass
class CellResult:
    name: str
    groups: list

    def failing(self):
        return [group for group in self.groups if group.reason]


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def members(region, container):
    """The polygons of region that lie wholly inside container, as a set."""
    return set(region.inside(container).each())


def sides_missing(ring, hole):
    box = hole.box
    found = set()
    for point in ring.contacts:
        if point.y < box.bottom:
            found.add("bottom")
        if point.y > box.top:
            found.add("top")
        if point.x < box.left:
            found.add("left")
        if point.x > box.right:
            found.add("right")
    return [side for side in SIDES if side not in found]


def owner(gate, pools):
    """Index of the pool (a set of gates) that holds gate."""
    return next((index for index, pool in enumerate(pools) if gate in pool), None)


def describe(gate, in_well, over_well, in_psdm, in_nsdm):
    well = "inside nwell" if gate in in_well else "across the nwell edge" if gate in over_well else "outside nwell"
    implant = {(True, False): "psdm", (False, True): "nsdm", (True, True): "psdm and nsdm"}.get(
        (gate in in_psdm, gate in in_nsdm), "no full implant")
    return f"neither NMOS nor PMOS ({implant}, {well})"


def judge(group, rings, holes):
    """The reason that a group of NMOS or PMOS fails, or an empty string when it passes."""
    wanted = RING_FOR[group.kind]
    own = [holes[index] for index in group.holes if rings[holes[index].ring].kind == wanted]
    missing = [sides_missing(rings[hole.ring], hole) for hole in own]
    if own and not all(missing):
        return ""
    if own:
        fewest = min(missing, key=len)
        plural = "s" if len(fewest) > 1 else ""
        return f"{RING_NAME[wanted]} ring not contacted on the {', '.join(fewest)} side{plural}"

    # Rings of the group's own type are named first, then the smallest.
    box = group.box()
    enclosing = {holes[index].ring for index in group.holes}
    around = [ring for index, ring in enumerate(rings)
              if box.inside(ring.polygon.bbox()) and index not in enclosing]
    if around:
        ring = min(around, key=lambda ring: (ring.kind != wanted, ring.polygon.bbox().area()))
        return f"{RING_NAME[ring.kind]} ring open"
    if group.holes:
        ring = rings[holes[min(group.holes, key=lambda index: holes[index].area)].ring]
        return f"wrong type, {RING_NAME[ring.kind]} ring"
    return "no ring"


def check_cell(layout, cell):
    """Groups of one top cell, each with an empty reason when it passes."""
    region = {name: flat(layout, cell, spec) for name, spec in (
        ("diff", tech.DIFF), ("tap", tech.TAP), ("poly", tech.POLY), ("nwell", tech.NWELL),
        ("nsdm", tech.NSDM), ("psdm", tech.PSDM), ("licon", tech.LICON), ("li1", tech.LI1))}

    # GATES AND THEIR KIND
    gates = region["poly"] & region["diff"]
    in_well = members(gates, region["nwell"])
    over_well = set(gates.overlapping(region["nwell"]).each())
    in_psdm = members(gates, region["psdm"])
    in_nsdm = members(gates, region["nsdm"])
    kinds = {}
    for gate in gates.each():
        if gate in in_well and gate in in_psdm and gate not in in_nsdm:
            kinds[gate] = "PMOS"
        elif gate not in over_well and gate in in_nsdm and gate not in in_psdm:
            kinds[gate] = "NMOS"
        else:
            kinds[gate] = None

    # RINGS AND HOLES
    ptap = (region["tap"] & region["psdm"]) - region["nwell"]
    ntap = region["tap"] & region["nsdm"] & region["nwell"]
    contacts = region["licon"].inside(region["tap"]).inside(region["li1"])
    rings, holes = [], []
    for polygon in region["tap"].each():
        piece = db.Region(polygon)
        kind = "ptap" if (piece - ptap).is_empty() else "ntap" if (piece - ntap).is_empty() else None
        centres = [licon.bbox().center() for licon in contacts.inside(piece).each()]
        rings.append(Ring(polygon, kind, centres))
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            holes.append(Hole(len(rings) - 1, db.Region(hole), hole.bbox(), hole.area()))
    held = [members(gates, hole.region) for hole in holes]

    # GROUPS
    pools = {}

    def pool(name):
        if name not in pools:
            pools[name] = [members(gates, db.Region(polygon)) for polygon in region[name].each()]
        return pools[name]

    groups = {}
    for gate, kind in kinds.items():
        inside = {index for index, gates_held in enumerate(held) if gate in gates_held}
        if kind is None:
            key = ("unclassified", "diff", owner(gate, pool("diff")))
        elif inside:
            key = (kind, "hole", min(inside, key=lambda index: holes[index].area))
        else:
            key = (kind, "free", owner(gate, pool("nwell" if kind == "PMOS" else "nsdm")))
        group = groups.setdefault(key, Group(key[0]))
        group.gates.append(gate)
        group.holes = inside if group.holes is None else group.holes & inside
        if kind is None and not group.reason:
            group.reason = describe(gate, in_well, over_well, in_psdm, in_nsdm)

    for group in groups.values():
        if group.kind != "unclassified":
            group.reason = judge(group, rings, holes)
    order = lambda group: (group.kind, group.box().bottom, group.box().left)
    return CellResult(cell.name, sorted(groups.values(), key=order))


def check_file(path):
    """Results for every top cell of one GDS file."""
    if not Path(path).exists():
        raise CheckError(f"{path}: no such file")
    if not Path(path).is_file():
        raise CheckError(f"{path}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read ({str(error).split(' in Layout.read')[0]})") from None
    results = [check_cell(layout, cell) for cell in layout.top_cells()]
    if not any(result.groups for result in results):
        raise CheckError(f"{path}: no transistor (poly over diff) in any top cell")
    return results, layout.dbu


def run(paths, out=None, err=None):
    """Check every file, print one line for each failing group and one for each cell; 0 when all pass."""
    out, err = out or sys.stdout, err or sys.stderr
    code = 0
    for path in paths:
        try:
            results, dbu = check_file(path)
        except CheckError as error:
            print(f"motcap check rings: {error}", file=err)
            code = 1
            continue
        for result in results:
            failing = result.failing()
            for group in failing:
                box = group.box().to_dtype(dbu)
                print(f"{path}: {result.name}: {group.kind} group: {group.reason}, {len(group.gates)} gates "
                      f"at x {box.left:.2f} to {box.right:.2f}, y {box.bottom:.2f} to {box.top:.2f} um", file=out)
            gates = sum(len(group.gates) for group in result.groups)
            verdict = "FAIL" if failing else "pass"
            print(f"{path}: {result.name}: {verdict}, {gates} gates in {len(result.groups)} groups, "
                  f"{len(failing)} failing", file=out)
            if failing:
                code = 1
    return code
