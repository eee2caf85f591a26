import argparse
import dataclasses
import os
import sys

try:
    import klayout.db as db
except ImportError:  # main reports it as a failed check
    db = None

# LAYERS (GDS layer, datatype) as in the kit's sky130A.lyp
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LI1 = (67, 20)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)

TAP_NAMES = {"nfet": "p+ substrate tap", "pfet": "n+ n-well tap"}


class GuardError(Exception):
    pass


@dataclasses.dataclass
class Gate:
    polygon: object
    kind: str  # nfet, pfet, or "" when it straddles the nwell edge


@dataclasses.dataclass
class Ring:
    tap: object  # merged tap polygon that owns the hole
    hole: object
    gates: list = dataclasses.field(default_factory=list)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}")
        print("GUARD FAIL")
        sys.exit(1)


# LAYOUT INPUT

def load_top(path, cell_name):
    if db is None:
        raise GuardError("the klayout Python module is not installed")
    if not os.path.isfile(path):
        raise GuardError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GuardError(f"{path}: cannot read layout ({str(error).strip()})") from None
    top = layout.cell(cell_name)
    if top is None:
        raise GuardError(f"{path}: no cell named {cell_name}")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# GEOMETRY

def holes(region):
    found = []
    for index, polygon in enumerate(region.each_merged()):
        for number in range(polygon.holes()):
            found.append(((index, number), polygon, db.Polygon(list(polygon.each_point_hole(number)))))
    return found


def encloses(hole, polygon):
    if not polygon.bbox().inside(hole.bbox()):
        return False
    return (db.Region(polygon) - db.Region(hole)).is_empty()


def tap_kind(tap, nwell, nsdm, psdm):
    ring = db.Region(tap)
    if (ring - psdm).is_empty() and (ring & nwell).is_empty():
        return "nfet"
    if (ring - nsdm).is_empty() and (ring - nwell).is_empty():
        return "pfet"
    return ""


def closed_on_tap(metal, ring, gates):
    # Compare gate sets rather than take any hole, so that metal running only round the
    # outside of two rings that share a tap side does not count for either of them.
    on_tap = metal & db.Region(ring.tap)
    wanted = {id(gate) for gate in gates if encloses(ring.hole, gate.polygon)}
    for _, _, hole in holes(on_tap):
        inside = {id(gate) for gate in gates if encloses(hole, gate.polygon)}
        if inside == wanted:
            return True
    return False


# CHECK

def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    center = box.center()
    return f"({um(center.x, dbu)}, {um(center.y, dbu)}) um"


def check(path, cell_name, expected):
    layout, top = load_top(path, cell_name)
    dbu = layout.dbu
    shapes = {layer: flat_region(layout, top, layer) for layer in (NWELL, DIFF, TAP, POLY, LI1, MET1, NSDM, PSDM, LVTN)}
    nwell = shapes[NWELL]
    problems = []

    # lvt gates and their device type
    gates = []
    for polygon in (shapes[POLY] & shapes[DIFF] & shapes[LVTN]).each_merged():
        area = db.Region(polygon)
        if (area - nwell).is_empty():
            kind = "pfet"
        elif (area & nwell).is_empty():
            kind = "nfet"
        else:
            kind = ""
            problems.append(f"lvt gate at {where(polygon.bbox(), dbu)} straddles the nwell edge")
        gates.append(Gate(polygon, kind))
    if not gates:
        raise GuardError(f"no lvt gates (poly and diff under lvtn) in {cell_name}")
    gates.sort(key=lambda gate: (gate.polygon.bbox().center().x, gate.polygon.bbox().center().y))

    # innermost tap hole around each gate
    tap_holes = holes(shapes[TAP])
    rings = {}
    for gate in gates:
        around = [(hole.area(), key, polygon, hole) for key, polygon, hole in tap_holes
                  if encloses(hole, gate.polygon)]
        if not around:
            label = f"{gate.kind} lvt gate" if gate.kind else "lvt gate"
            problems.append(f"{label} at {where(gate.polygon.bbox(), dbu)} has no closed guard ring of tap around it")
            continue
        _, key, polygon, hole = min(around, key=lambda entry: entry[0])
        if key not in rings:
            rings[key] = Ring(polygon, hole)
        rings[key].gates.append(gate)

    # each ring: one device type, right tap, li1 and met1 closed on the tap
    lines = []
    ordered = sorted(rings.values(), key=lambda ring: (ring.hole.bbox().left, ring.hole.bbox().bottom))
    for number, ring in enumerate(ordered, start=1):
        name = f"ring {number}"
        kinds = sorted({gate.kind for gate in ring.gates if gate.kind})
        tap = tap_kind(ring.tap, nwell, shapes[NSDM], shapes[PSDM])
        hole = ring.hole.bbox()
        counts = ", ".join(f"{sum(gate.kind == kind for gate in ring.gates)} {kind}" for kind in kinds) or "unknown"
        lines.append(f"{name}: {TAP_NAMES.get(tap, 'mixed or unimplanted tap')} around {len(ring.gates)} lvt gates "
                     f"({counts}), hole ({um(hole.left, dbu)}, {um(hole.bottom, dbu)})"
                     f"-({um(hole.right, dbu)}, {um(hole.top, dbu)}) um")
        if len(kinds) > 1:
            problems.append(f"{name} holds both nfet and pfet lvt gates")
        if not tap:
            problems.append(f"{name} tap is neither wholly psdm outside nwell nor wholly nsdm inside nwell")
        elif len(kinds) == 1 and tap != kinds[0]:
            problems.append(f"{name} holds {kinds[0]} gates but is {TAP_NAMES[tap]}, not {TAP_NAMES[kinds[0]]}")
        if not closed_on_tap(shapes[LI1], ring, gates):
            problems.append(f"{name} has no closed li1 ring on its tap")
        if not closed_on_tap(shapes[MET1], ring, gates):
            problems.append(f"{name} has no closed met1 ring on its tap")

    if len(rings) != expected:
        problems.append(f"guard rings holding lvt gates: {len(rings)} found, {expected} expected")
    return lines, problems


def main(argv=None):
    parser = Parser(prog="python3 -m bloom_ladder.guard",
                    description="Confirm that every lvt input pair sits in a closed tap, li1 and met1 guard ring.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", required=True, help="top cell, flattened before the check")
    parser.add_argument("--rings", required=True, type=int, help="number of rings that must hold lvt gates")
    args = parser.parse_args(argv)
    if args.rings < 1:
        parser.error(f"--rings must be at least 1, not {args.rings}")

    try:
        lines, problems = check(args.layout, args.cell, args.rings)
    except GuardError as error:
        lines, problems = [], [str(error)]
    except Exception as error:  # a crash is a failed check, never a pass
        lines, problems = [], [f"check could not run: {type(error).__name__}: {error}"]

    for line in lines + problems:
        print(line)
    print("GUARD FAIL" if problems else "GUARD PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
