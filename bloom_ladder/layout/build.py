import dataclasses
import math

from ..circuit import RESISTOR_WIDTH
from .floorplan import Floorplan
from .geometry import Box, bounding, units
from .mim import Trim, build_array, unit_geometry
from .probe import mim_variant, mos_variant, probe, resistor_variant
from .route import LAYERS, PITCH, SPACING, Grid, Router

HALF = PITCH // 2
TAP_HALF = 41  # tap band 0.41 um wide, licon enclosed by 0.12 um across it
CONTACT_HALF = 17
M1_HALF = 34
NWELL_OVER_TAP = 36
NWELL_SPACE = 254  # 1.27 um between wells on different nets
NWELL_WIDTH = 168
CLEAR = 60  # device to tap band
SPACE = 60  # device to device
IMPLANT_OVER = 25  # n+ and p+ implant past its diffusion
# Magic fills a gap under 0.375 um between the implants of two device cells, and the kit's rule asks for 0.38 um
IMPLANT_FILLED = 75
IMPLANT_SPACE = 76
DIFFUSION = ("ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos", "nmoslvt", "pmoslvt")
POLY_TO_TAP = 20
LICON_TO_TAP = 50  # poly licon to tap of the other implant, 0.235 um and a margin
RESISTOR_SPACE = 100
RESISTOR_CLEAR = 100
ROW_CLEAR = 100  # between the drawn edges of stacked rows
MARGIN_COLUMNS = 5  # free columns between the pin column and the rows
WMIN = 0.42
WIDEN_STEPS = 3  # extra channel tracks tried, one at a time, when routing fails
MIM_UNIT_MIN = 2.0  # um, plate sides the kit's MIM generator draws
MIM_UNIT_MAX = 30.0


class LayoutError(ValueError):
    pass


class UnroutedError(LayoutError):
    pass


@dataclasses.dataclass
class Unit:
    """One generator cell: a finger of a MOS, a straight piece of a resistor or one MIM unit."""
    name: str
    variant: object
    nets: dict  # generator terminal -> net
    kind: str  # n, p, r or c
    device: str
    x: int = 0
    y: int = 0


@dataclasses.dataclass
class Ring:
    group: str
    tap: str  # psd or nsd
    box: Box  # centre lines of the four sides
    net: str


@dataclasses.dataclass
class Layout:
    name: str
    units: list
    shapes: list  # (layer, box, net) painted in the top cell
    rings: list
    arrays: list
    labels: list  # (text, layer, box) of the ports
    probes: list  # (text, layer, box) of internal nets, labelled without a port
    wiring: dict  # net -> [(layer, box)]
    grid: Grid
    mim_counts: dict
    channel_tracks: int


# DEVICE UNITS
def polarity(model):
    return "n" if model.startswith("nfet") else "p"


def low_threshold(unit):
    return unit.variant.model.endswith("_lvt")


def snap(value, step=0.01):
    return round(round(value / step) * step, 3)


def check_circuit(circuit, plan):
    problems = []
    entries = [entry for row in plan.rows for entry in row]
    wells = {}
    for device in circuit.devices:
        nets = device.nets
        if device.family == "mos":
            bulk = nets["b"]
            entry = entry_of(device, plan, entries)
            if not isinstance(bulk, str) or not bulk:
                problems.append(f"{device.name}: bulk net {bulk!r} is missing or garbled")
            elif polarity(device.model) == "n" or entry is None:
                rail = plan.ground if polarity(device.model) == "n" else plan.supply
                if bulk != rail:
                    problems.append(f"{device.name}: bulk on {bulk}, the row taps give {rail}")
            else:
                wells.setdefault(entry, {}).setdefault(bulk, []).append(device.name)
        elif device.family == "res":
            if nets["b"] != plan.ground:
                problems.append(f"{device.name}: resistor body on {nets['b']}, the substrate is {plan.ground}")
            drawn = RESISTOR_WIDTH.get(device.model)
            if drawn is None:
                problems.append(f"{device.name}: no drawn width is known for {device.model}")
            elif abs(device.w - drawn) > 1e-6:
                problems.append(f"{device.name}: w={device.w:g} um, the kit draws {device.model} {drawn:g} um wide")
        elif device.family == "cap" and nets["c1"] != plan.ground:
            problems.append(f"{device.name}: bottom plate on {nets['c1']}, the MIM arrays put it on {plan.ground}")
    nets = circuit.nets()
    ports = {port.name for port in circuit.ports}
    for entry, bulks in wells.items():
        if len(bulks) > 1:
            listed = "; ".join(f"{', '.join(names)} on {net}" for net, names in sorted(bulks.items()))
            problems.append(f"{entry}: pfet bulks differ ({listed}), and an entry's pfets share one n-well")
            continue
        (net, names), = bulks.items()
        if net == plan.ground:
            problems.append(f"{entry}: pfet bulk on the ground {net}, which no n-well may take")
        elif net != plan.supply and net not in ports and all(
                terminal == "b" for device in circuit.devices if device.name in nets[net]
                for terminal, other in device.nets.items() if other == net):
            problems.append(f"{entry}: pfet bulk on {net}, which reaches no terminal but bulks, so its well floats")
    for net in plan.shielded_nets:
        if net not in nets:
            problems.append(f"shielded net {net} is no net of {circuit.name}")
    for net in plan.probes:
        if net in ports:
            problems.append(f"probe {net} is a port, which carries its own label")
        elif net not in nets:
            problems.append(f"probe {net} is no net of {circuit.name}")
    if problems:
        raise LayoutError("; ".join(problems))


def unit_sized(device, unit):
    return abs(device.w - unit[0]) < 1e-6 and abs(device.l - unit[1]) < 1e-6


def array_unit(array, members):
    """The capacitor size found on every net of the array, the most used one where there are several."""
    sizes = {net: {} for net in array.nets}
    for device in members:
        size = (round(device.w, 6), round(device.l, 6))
        found = sizes[device.nets["c0"]]
        found[size] = found.get(size, 0) + device.mult
    common = set.intersection(*(set(found) for found in sizes.values()))
    if not common:
        raise LayoutError(f"MIM array nets {array.nets} have no capacitor size in common, so the array has no unit")
    drawn = {size: sum(found.get(size, 0) for found in sizes.values()) for size in common}
    most = max(drawn.values())
    leaders = sorted(size for size, count in drawn.items() if count == most)
    if len(leaders) > 1:
        raise LayoutError(f"MIM array nets {array.nets} hold sizes {leaders} equally often, so the unit is unclear")
    unit = leaders[0]
    if not all(MIM_UNIT_MIN <= value <= MIM_UNIT_MAX for value in unit):
        raise LayoutError(f"MIM unit {unit[0]:g} x {unit[1]:g} um of {array.nets} is outside "
                          f"{MIM_UNIT_MIN:g} to {MIM_UNIT_MAX:g} um")
    return unit


def group_entry(group, entries):
    matches = [entry for entry in entries if group == entry or group.startswith(entry + ".")]
    return max(matches, key=len) if matches else None


def entry_of(device, plan, entries):
    return plan.moves.get(device.name) or group_entry(device.group, entries)


def well_nets(circuit, plan):
    """Row entries whose pfets sit in a well of their own, with the net that well is tied to."""
    entries = [entry for row in plan.rows for entry in row]
    wells = {}
    for device in circuit.devices:
        if device.family == "mos" and polarity(device.model) == "p" and device.nets["b"] != plan.supply:
            wells[entry_of(device, plan, entries)] = device.nets["b"]
    return wells


def expand(circuit, plan):
    """Cuts every MOS into single fingers and every resistor into straight pieces."""
    entries = [entry for row in plan.rows for entry in row]
    members = {entry: [] for entry in entries}
    unplaced = []
    devices = {device.name for device in circuit.devices if device.family != "cap"}
    if absent := sorted(set(plan.moves) - devices):
        raise LayoutError(f"layout.moves names {absent}, which are no MOS or resistor of {circuit.name}")
    for device in circuit.devices:
        if device.family == "cap":
            continue
        entry = entry_of(device, plan, entries)
        if entry is None:
            unplaced.append(f"{device.name} ({device.group or 'no group'})")
        else:
            members[entry].append(device)
    if unplaced:
        raise LayoutError(f"devices in no layout row: {', '.join(unplaced)}")

    units_of = {}
    for entry in entries:
        for device in members[entry]:
            units_of[device.name] = device_units(device, plan, entry in plan.pairs)
    placed = {}
    for entry in entries:
        devices = members[entry]
        if entry in plan.pairs:
            placed[entry] = interleave(entry, devices, units_of)
        else:
            placed[entry] = [unit for device in devices for unit in units_of[device.name]]
    return placed


def device_units(device, plan, paired):
    if device.family == "mos":
        kind = polarity(device.model)
        fingers = device.nf * device.mult
        width = device.w / device.nf
        if paired and fingers % 2:
            fingers *= 2
            width /= 2
        width = snap(width)
        if width < WMIN - 1e-9:
            raise LayoutError(f"{device.name}: a finger of {width} um is under the {WMIN} um minimum")
        variant = mos_variant(device.model, width, snap(device.l), "top" if kind == "n" else "bottom")
        nets = {"d": device.nets["d"], "g": device.nets["g"], "s": device.nets["s"]}
        return [Unit(f"M{device.name}_{index}", variant, dict(nets), kind, device.name) for index in range(fingers)]
    pieces = max(1, math.ceil(device.l / plan.resistor_piece - 1e-9))
    variant = resistor_variant(device.model, snap(device.l / pieces))
    result = []
    for copy in range(device.mult):
        tag = f"{device.name}_{copy}" if device.mult > 1 else device.name
        chain = [device.nets["p"]] + [f"{tag}_n{index}" for index in range(1, pieces)] + [device.nets["m"]]
        for index in range(pieces):
            nets = {"p": chain[index], "m": chain[index + 1]}
            result.append(Unit(f"R{tag}_{index}", variant, nets, "r", device.name))
    return result


def interleave(entry, devices, units_of):
    if len(devices) != 2:
        raise LayoutError(f"pair {entry} holds {len(devices)} devices, a common-centroid pair needs two")
    first, second = devices
    same = ("model", "w", "l", "nf", "mult")
    if any(getattr(first, key) != getattr(second, key) for key in same):
        raise LayoutError(f"pair {entry}: {first.name} and {second.name} differ in size or model")
    a, b = units_of[first.name], units_of[second.name]
    order = []
    for index in range(0, len(a), 2):
        order += [a[index], b[index], b[index + 1], a[index + 1]]
    return order


# ROWS
@dataclasses.dataclass
class Subrow:
    kind: str
    units: list
    shapes: list
    rings: list
    rails: list  # (net, m1 box)
    top_row: int
    bottom: int  # lowest drawn edge
    top: int  # highest drawn edge
    right: int


class RowBuilder:
    def __init__(self, shapes, plan, wells=None):
        self.shapes = shapes  # variant -> CellShape
        self.plan = plan
        self.wells = wells or {}  # row entry -> net of its own n-well
        self.cores = {}
        self.m1_pieces = {}
        self.gates = {}

    def core(self, unit):
        if unit.variant not in self.cores:
            shape = self.shapes[unit.variant]
            self.cores[unit.variant] = bounding([box for layer, boxes in shape.layers.items()
                                                 if layer not in ("nwell", "properties") for box in boxes])
        return self.cores[unit.variant]

    def pieces(self, unit):
        if unit.variant not in self.m1_pieces:
            self.m1_pieces[unit.variant] = self.shapes[unit.variant].pieces("m1")
        return list(self.m1_pieces[unit.variant])

    def gate(self, unit):
        if unit.variant not in self.gates:
            self.gates[unit.variant] = min(self.pieces(unit), key=lambda piece: abs(piece.center[0]))
        return self.gates[unit.variant]

    def anchor(self, unit):
        if unit.kind in "np":
            return self.gate(unit).center[0]
        return self.core(unit).center[0]

    def diffusion(self, unit):
        boxes = self.shapes[unit.variant].boxes(*DIFFUSION)
        return bounding(boxes) if boxes else None

    def place_x(self, unit, cursor, after=None):
        """Places the unit at the first grid column east of cursor; after is the east edge of the previous
        unit's diffusion in the same row, whose implant must not end a gap that Magic leaves open and the
        kit refuses."""
        core = self.core(unit)
        anchor = self.anchor(unit)
        column = math.ceil((cursor - core.x1 + anchor) / PITCH)
        diffusion = self.diffusion(unit)
        while (after is not None and diffusion is not None
               and IMPLANT_FILLED <= column * PITCH - anchor + diffusion.x1 - after - 2 * IMPLANT_OVER < IMPLANT_SPACE):
            column += 1
        unit.x = column * PITCH - anchor
        return unit.x + core.x2

    def build(self, kind, entries, base, x0, width):
        if kind == "r":
            return self.resistor_row(entries, base, x0, width)
        return self.mos_row(kind, entries, base, x0, width)

    def well_margin(self, unit):
        """How far the unit's own n-well reaches west of its core."""
        core = self.core(unit)
        return max([0] + [core.x1 - box.x1 for box in self.shapes[unit.variant].boxes("nwell")])

    def well_right(self, unit):
        boxes = self.shapes[unit.variant].boxes("nwell")
        return max((unit.x + box.x2 for box in boxes), default=unit.x + self.core(unit).x2)

    def mos_row(self, kind, entries, base, x0, width):
        units = [unit for _, group in entries for unit in group]
        gates = {id(unit): self.gate(unit).center[1] for unit in units}
        if kind == "n":
            rail_y = base * PITCH
            gate_row = max(math.ceil((rail_y + TAP_HALF + CLEAR + gates[id(unit)] - self.core(unit).y1) / PITCH)
                           for unit in units)
        else:
            gate_row = base + 1
        for unit in units:
            unit.y = gate_row * PITCH - gates[id(unit)]
        cursor = x0
        rings = []
        edge = None  # east end of the last unit's diffusion

        def place(unit, cursor):
            nonlocal edge
            right = self.place_x(unit, cursor, edge)
            if (diffusion := self.diffusion(unit)) is not None:
                edge = unit.x + diffusion.x2
            return right
        supply_right = None  # east edge of the supply's wells so far
        fence = None  # west limit of the next supply well, east of an own well
        for entry, group in entries:
            own = self.wells.get(entry) if kind == "p" else None
            # Low-threshold devices outside the pairs share one ring in their group, standing in for the
            # per-device ring that the kit's lvt generators draw and that is switched off here.
            if own or entry in self.plan.pairs:
                guarded = group
            else:
                guarded = [unit for unit in group if low_threshold(unit)]
            if guarded:
                walls = [] if fence is None else [fence]
                if own and supply_right is not None:
                    walls.append(supply_right + NWELL_SPACE)
                start = max([cursor] + [wall + NWELL_OVER_TAP for wall in walls])
                left = math.ceil((start + TAP_HALF) / PITCH)
                cursor = left * PITCH + TAP_HALF + CLEAR
                for unit in guarded:
                    cursor = place(unit, cursor) + SPACE
                right = math.ceil((cursor - SPACE + CLEAR + TAP_HALF) / PITCH)
                rings.append((entry, left, right, guarded, own))
                cursor = right * PITCH + TAP_HALF + SPACE
                edge = right * PITCH + TAP_HALF + NWELL_OVER_TAP
                if own:
                    fence = max(edge, max(self.well_right(unit) for unit in guarded)) + NWELL_SPACE
                elif kind == "p":
                    supply_right = edge
            inside = {id(unit) for unit in guarded}
            for unit in group:
                if id(unit) not in inside:
                    if kind == "p" and fence is not None:
                        cursor = max(cursor, fence + self.well_margin(unit))
                    cursor = place(unit, cursor) + SPACE
                    if kind == "p":
                        supply_right = max(supply_right or 0, self.well_right(unit))
        own_units = {id(unit) for *_, group, own in rings if own for unit in group}
        tops = [unit.y + self.core(unit).y2 for unit in units]
        bottoms = [unit.y + self.core(unit).y1 for unit in units]
        metal_tops = [unit.y + self.gate(unit).y2 for unit in units]
        metal_bottoms = [unit.y + self.gate(unit).y1 for unit in units]
        licons = [box.shift(unit.x, unit.y) for unit in units for box in self.shapes[unit.variant].boxes("polycont")]
        if kind == "n":
            rail_row = base
            ring_edge = math.ceil(max(max(tops) + POLY_TO_TAP + TAP_HALF,
                                      max(metal_tops) + SPACING + M1_HALF,
                                      max(box.y2 for box in licons) + LICON_TO_TAP + TAP_HALF) / PITCH)
        else:
            # A ring of its own well closes a track below the supply rail, which runs over it in met1 only.
            rail_row = max(math.ceil((unit.y + self.core(unit).y2 + CLEAR + TAP_HALF) / PITCH)
                           + (id(unit) in own_units) for unit in units)
            ring_edge = math.floor(min(min(bottoms) - POLY_TO_TAP - TAP_HALF,
                                       min(metal_bottoms) - SPACING - M1_HALF,
                                       min(box.y1 for box in licons) - LICON_TO_TAP - TAP_HALF) / PITCH)
        net = self.plan.ground if kind == "n" else self.plan.supply
        tap = "psd" if kind == "n" else "nsd"
        right_edge = max(cursor - SPACE, x0)
        span = (x0 - HALF, max(x0 + width, right_edge + HALF))
        ring_list = []
        for entry, left, right, group, own in rings:
            low, high = sorted((rail_row - bool(own), ring_edge))
            ring_list.append(Ring(entry, tap, Box(left * PITCH, low * PITCH, right * PITCH, high * PITCH),
                                  own or net))
        islands = []
        for ring, (*_, group, own) in zip(ring_list, rings):
            if own:
                wells = [box.shift(unit.x, unit.y) for unit in group
                         for box in self.shapes[unit.variant].boxes("nwell")]
                islands.append((bounding(wells + [ring.box.grow(TAP_HALF + NWELL_OVER_TAP)]), own))
        rail_line = Box(span[0], rail_row * PITCH, span[1], rail_row * PITCH)
        if islands:
            taps = []
            low = span[0]
            for well, _ in sorted(islands, key=lambda item: item[0].x1):
                taps.append((low, well.x1 - NWELL_SPACE - NWELL_OVER_TAP - TAP_HALF))
                low = well.x2 + NWELL_SPACE + NWELL_OVER_TAP + TAP_HALF
            taps.append((low, span[1]))
            shapes = []
            for x1, x2 in taps:
                if x2 - x1 >= 2 * TAP_HALF:
                    shapes += [shape for shape in tap_band(tap, Box(x1, rail_line.y1, x2, rail_line.y2), net)[0]
                               if shape[0] != "m1"]
            rail = Box(span[0], rail_line.y1 - M1_HALF, span[1], rail_line.y2 + M1_HALF)
            shapes.append(("m1", rail, net))
        else:
            shapes, rail = tap_band(tap, rail_line, net)
        drawn_top = max(tops + [rail_row * PITCH + TAP_HALF] + [ring.box.y2 + TAP_HALF for ring in ring_list])
        drawn_bottom = min(bottoms + [rail_row * PITCH - TAP_HALF] + [ring.box.y1 - TAP_HALF for ring in ring_list])
        if kind == "p":
            wells = [unit_box.shift(unit.x, unit.y) for unit in units if id(unit) not in own_units
                     for unit_box in self.shapes[unit.variant].boxes("nwell")]
            wells.append(Box(span[0], drawn_top, span[1], drawn_top).grow(NWELL_OVER_TAP))
            wells += [ring.box.grow(TAP_HALF + NWELL_OVER_TAP) for ring in ring_list]
            well = bounding(wells)
            well = Box(min(well.x1, span[0] - TAP_HALF - NWELL_OVER_TAP), well.y1,
                       max(well.x2, span[1] + TAP_HALF + NWELL_OVER_TAP), well.y2)
            pieces = [(well.x1, well.x2)]
            for island, own in sorted(islands, key=lambda item: item[0].x1):
                shapes.append(("nwell", island, own))
                x1, x2 = pieces.pop()
                pieces += [(x1, island.x1 - NWELL_SPACE), (island.x2 + NWELL_SPACE, x2)]
            for x1, x2 in pieces:
                if x2 - x1 >= NWELL_WIDTH:
                    shapes.append(("nwell", Box(x1, well.y1, x2, well.y2), net))
            drawn_top, drawn_bottom = well.y2, min(drawn_bottom, well.y1)
            top_row = rail_row
        else:
            top_row = max([gate_row] + [ring.box.y2 // PITCH for ring in ring_list])
        return Subrow(kind, units, shapes, ring_list, [(net, rail)], top_row, drawn_bottom, drawn_top,
                      span[1])

    def resistor_row(self, entries, base, x0, width):
        units = [unit for _, group in entries for unit in group]
        rail_y = base * PITCH
        cursor = x0
        for unit in units:
            core = self.core(unit)
            unit.y = rail_y + TAP_HALF + RESISTOR_CLEAR - core.y1
            cursor = self.place_x(unit, cursor) + RESISTOR_SPACE
        tops = [unit.y + self.core(unit).y2 for unit in units]
        right_edge = max(cursor - RESISTOR_SPACE, x0)
        span = (x0 - HALF, max(x0 + width, right_edge + HALF))
        shapes, rail = tap_band("psd", Box(span[0], rail_y, span[1], rail_y), self.plan.ground)
        top = max(tops)
        return Subrow("r", units, shapes, [], [(self.plan.ground, rail)], math.ceil(top / PITCH),
                      rail_y - TAP_HALF, top, span[1])


def tap_band(tap, line, net):
    """Tap, licon, li1, mcon and met1 along a horizontal or vertical centre line."""
    horizontal = line.height == 0
    contact = "psc" if tap == "psd" else "nsc"
    if horizontal:
        tap_box = line.grow(TAP_HALF, TAP_HALF)
        contact_box = Box(line.x1 + 12, line.y1 - CONTACT_HALF, line.x2 - 12, line.y2 + CONTACT_HALF)
        li_box = contact_box.grow(16, 0)
        mcon_box = Box(line.x1 + 12, line.y1 - CONTACT_HALF, line.x2 - 12, line.y2 + CONTACT_HALF)
        m1_box = Box(line.x1, line.y1 - M1_HALF, line.x2, line.y2 + M1_HALF)
    else:
        tap_box = line.grow(TAP_HALF, TAP_HALF)
        contact_box = Box(line.x1 - CONTACT_HALF, line.y1 + 12, line.x2 + CONTACT_HALF, line.y2 - 12)
        li_box = contact_box.grow(0, 16)
        mcon_box = Box(line.x1 - CONTACT_HALF, line.y1 + 12, line.x2 + CONTACT_HALF, line.y2 - 12)
        m1_box = Box(line.x1 - M1_HALF, line.y1, line.x2 + M1_HALF, line.y2)
    shapes = [(tap, tap_box, net), (contact, contact_box, net), ("li", li_box, net),
              ("mcon", mcon_box, net), ("m1", m1_box, net)]
    return shapes, m1_box


def guard_ring(ring):
    """A closed ring of tap, li1 and met1, with contacts on every side, around one input pair."""
    box = ring.box
    shapes = []
    for line in (Box(box.x1, box.y1, box.x2, box.y1), Box(box.x1, box.y2, box.x2, box.y2),
                 Box(box.x1, box.y1, box.x1, box.y2), Box(box.x2, box.y1, box.x2, box.y2)):
        shapes += tap_band(ring.tap, line, ring.net)[0]
    corners = [(box.x1, box.y1), (box.x1, box.y2), (box.x2, box.y1), (box.x2, box.y2)]
    for x, y in corners:
        shapes.append(("m1", Box.around(x, y, M1_HALF, M1_HALF), ring.net))
        shapes.append(("li", Box.around(x, y, CONTACT_HALF + 16, CONTACT_HALF + 16), ring.net))
    return shapes


# ACCESS TO DEVICE METAL
class Metal:
    """Fixed met1 with its nets, bucketed for spacing look-ups."""

    def __init__(self):
        self.buckets = {}

    def keys(self, box):
        size = 800
        for bx in range(box.x1 // size, box.x2 // size + 1):
            for by in range(box.y1 // size, box.y2 // size + 1):
                yield bx, by

    def add(self, box, net):
        for key in self.keys(box):
            self.buckets.setdefault(key, []).append((box, net))

    def legal(self, boxes, net, own):
        """Each new box keeps its spacing to other metal, or joins metal of its own net no narrower than a wire;
        own is the terminal the boxes reach, which they may approach closer than the spacing."""
        for box in boxes:
            seen = set()
            for key in self.keys(box.grow(SPACING)):
                for other, other_net in self.buckets.get(key, []):
                    if (other, other_net) in seen:
                        continue
                    seen.add((other, other_net))
                    gap = box.gap(other)
                    if gap >= SPACING or gap > 0 and other == own:
                        continue
                    if gap <= 0 and other_net == net and net is not None and box.neck(other) >= SPACING:
                        continue
                    return False
        return True


def access_options(grid, piece, net, metal):
    """Grid points that reach a device terminal through one straight met1 stub."""
    options = []
    columns, rows = grid.span(piece, PITCH)
    for row in rows:
        for column in columns:
            pad = grid.pad(0, column, row)
            x, y = column * PITCH, row * PITCH
            if pad.gap(piece) <= 0:
                stub = None
            elif piece.y1 <= y <= piece.y2:
                stub = (Box(pad.x1, pad.y1, piece.x1 + min(piece.width, 20), pad.y2) if piece.x1 > pad.x2
                        else Box(piece.x2 - min(piece.width, 20), pad.y1, pad.x2, pad.y2))
            elif piece.x1 <= x <= piece.x2:
                stub = (Box(pad.x1, pad.y1, pad.x2, piece.y1 + min(piece.height, 20)) if piece.y1 > pad.y2
                        else Box(pad.x1, piece.y2 - min(piece.height, 20), pad.x2, pad.y2))
            else:
                continue
            boxes = [pad] + ([stub] if stub else [])
            if not metal.legal(boxes, net, piece):
                continue
            reach = 0 if stub is None else stub.width * stub.height
            options.append((reach, abs(x - piece.center[0]) + abs(y - piece.center[1]), row, column, boxes))
    return sorted(options, key=lambda option: option[:4])


# WHOLE CELL
def plan_layout(circuit, plan, workdir=None, widen=WIDEN_STEPS):
    """Places and routes the cell, widening every channel by a track while routing fails, at most widen times."""
    if not isinstance(plan, Floorplan):
        raise LayoutError("the floorplan must be a Floorplan")
    failures = []
    for extra in range(widen + 1):
        trial = dataclasses.replace(plan, channel_tracks=plan.channel_tracks + extra)
        try:
            return plan_once(circuit, trial, workdir)
        except UnroutedError as error:
            failures.append(f"with {trial.channel_tracks} tracks: {error}")
            last = error
    failed = LayoutError("; ".join(failures))
    failed.partial = last.partial
    raise failed


def plan_once(circuit, plan, workdir):
    circuit.check()
    check_circuit(circuit, plan)
    placed = expand(circuit, plan)
    for entry in plan.pairs:
        kinds = {unit.kind for unit in placed[entry]}
        if len(kinds) != 1 or kinds <= {"r"}:
            raise LayoutError(f"pair {entry} must hold MOS devices of one polarity")

    capacitors = [device for device in circuit.devices if device.family == "cap"]
    array_nets = {net for array in plan.mim for net in array.nets}
    if stray := [device.name for device in capacitors if device.nets["c0"] not in array_nets]:
        raise LayoutError(f"capacitors {stray} have a top plate in no [[layout.mim]] array")
    array_units = []
    array_variants = []
    trim_variants = []
    for array in plan.mim:
        members = [device for device in capacitors if device.nets["c0"] in array.nets]
        models = {device.model for device in members}
        if len(models) != 1:
            raise LayoutError(f"capacitors {sorted(models)} share the array of {array.nets}, which draws one model")
        model = models.pop()
        unit = array_unit(array, members)
        array_units.append(unit)
        array_variants.append(mim_variant(model, *unit))
        trim_variants.append({device.name: mim_variant(model, device.w, device.l)
                              for device in members if not unit_sized(device, unit)})

    variants = {unit.variant for units_list in placed.values() for unit in units_list} | set(array_variants)
    variants |= {variant for trims in trim_variants for variant in trims.values()}
    shapes_of = probe(variants, workdir)
    builder = RowBuilder(shapes_of, plan, well_nets(circuit, plan))

    # ROWS
    x0 = MARGIN_COLUMNS * PITCH
    first_base = 2

    def stack(width):
        subrows = []
        previous = None
        for row in plan.rows:
            for kind in ("r", "n", "p"):
                entries = [(entry, [unit for unit in placed[entry] if unit.kind == kind]) for entry in row]
                entries = [(entry, group) for entry, group in entries if group]
                if not entries:
                    continue
                base = first_base if previous is None else previous.top_row + plan.channel_tracks + 1
                while True:
                    subrow = builder.build(kind, entries, base, x0, width)
                    if previous is None or subrow.bottom - previous.top >= ROW_CLEAR:
                        break
                    base += 1
                subrows.append(subrow)
                previous = subrow
        return subrows

    subrows = stack(0)
    if not subrows:
        raise LayoutError("the floorplan rows hold no device")
    width = max(subrow.right for subrow in subrows) - x0
    subrows = stack(width)
    units_list = [unit for subrow in subrows for unit in subrow.units]
    shapes = [shape for subrow in subrows for shape in subrow.shapes]
    rings = [ring for subrow in subrows for ring in subrow.rings]
    for ring in rings:
        shapes.extend(guard_ring(ring))

    # MIM ARRAYS
    arrays = []
    mim_counts = {}
    rows_bottom = min(subrow.bottom for subrow in subrows)
    origin_x = x0
    arrays_planned = zip(plan.mim, array_units, array_variants, trim_variants)
    for index, (array, unit, variant, trim_of) in enumerate(arrays_planned):
        members = [device for device in capacitors if device.nets["c0"] in array.nets and unit_sized(device, unit)]
        trims = [Trim(circuit.device(name), unit_geometry(shapes_of[trim_variant]), trim_variant)
                 for name, trim_variant in sorted(trim_of.items())]
        geometry = unit_geometry(shapes_of[variant])
        origin = [origin_x + units(array.offset[0]), rows_bottom + units(array.offset[1])]
        origin = [value + value % 2 for value in origin]
        try:
            built = build_array(array, members, geometry, tuple(origin), plan.ground, trims)
            if built.extent.y1 < PITCH:
                origin[1] += PITCH - built.extent.y1 + (PITCH - built.extent.y1) % 2
                built = build_array(array, members, geometry, tuple(origin), plan.ground, trims)
        except ValueError as error:
            raise LayoutError(str(error)) from error
        for net, row, column, x, y in built.units:
            top = net if net is not None else plan.ground
            units_list.append(Unit(f"C{index}_{row}_{column}", variant, {"c0": top, "c1": plan.ground},
                                   "c", "dummy" if net is None else net, x, y))
        for trim, copy, x, y in built.trims:
            net = trim.device.nets["c0"]
            units_list.append(Unit(f"C{index}_{trim.device.name}_{copy}", trim.variant,
                                   {"c0": net, "c1": plan.ground}, "c", net, x, y))
        shapes += built.shapes
        arrays.append(built)
        mim_counts.update(built.counts)
        origin_x = built.extent.x2 + 4 * PITCH

    # PORTS
    unit_boxes = [builder.core(unit).shift(unit.x, unit.y) if unit.kind != "c"
                  else shapes_of[unit.variant].bbox.shift(unit.x, unit.y) for unit in units_list]
    extent = bounding(unit_boxes + [box for _, box, _ in shapes])
    last_column = math.ceil(extent.x2 / PITCH) + MARGIN_COLUMNS
    last_row = math.ceil(extent.y2 / PITCH) + 2
    grid = Grid(last_column + 1, last_row + 1)
    rails = {}
    for subrow in subrows:
        for net, box in subrow.rails:
            rails.setdefault(net, []).append(box)
    digital = {port.name for port in circuit.ports if port.kind == "digital"} | set(plan.digital_nets)
    opposite = {"west": "east", "east": "west", "south": "north", "north": "south"}[plan.digital_side]
    sides = {plan.digital_side: [], opposite: []}
    labels = []
    pins = []
    for port in circuit.ports:
        if port.kind == "supply" and port.name in rails:
            rail = min(rails[port.name], key=lambda box: (box.y1, box.x1))
            labels.append((port.name, "m1", Box(rail.x1, rail.y1, rail.x1 + 2 * M1_HALF, rail.y2)))
            continue
        sides[plan.digital_side if port.name in digital else opposite].append(port.name)
    for side, names in sides.items():
        for order, name in enumerate(names):
            if side in ("west", "east"):
                column = 0 if side == "west" else last_column
                row = 1 + round((order + 1) * (last_row - 2) / (len(names) + 1))
            else:
                row = 0 if side == "south" else last_row
                column = 1 + round((order + 1) * (last_column - 2) / (len(names) + 1))
            pad = grid.pad(1, column, row)
            shapes.append(("m2", pad, name))
            labels.append((name, "m2", pad))
            pins.append((name, pad))

    # TERMINALS
    metal = Metal()
    small = []
    for unit in units_list:
        if unit.kind == "c":
            continue
        pieces = builder.pieces(unit)
        if unit.kind in "np":
            gate = builder.gate(unit)
            sides_of = sorted((piece for piece in pieces if piece != gate), key=lambda piece: piece.x1)
            named = {"g": gate, "d": sides_of[0], "s": sides_of[-1]}
        else:
            low, high = sorted(pieces, key=lambda piece: piece.y1)
            named = {"p": low, "m": high}
        for terminal, piece in named.items():
            placed_piece = piece.shift(unit.x, unit.y)
            metal.add(placed_piece, unit.nets[terminal])
            small.append((unit.name, terminal, unit.nets[terminal], placed_piece))
    for layer, box, net in shapes:
        if layer == "m1":
            metal.add(box, net)

    options = {(name, terminal): access_options(grid, piece, net, metal) for name, terminal, net, piece in small}
    chosen = {}
    nets_of = {(name, terminal): net for name, terminal, net, _ in small}
    for name, terminal, net, piece in sorted(small, key=lambda item: (len(options[item[:2]]), item[0], item[1])):
        pick = next((option for option in options[(name, terminal)] if metal.legal(option[4], net, piece)), None)
        if pick is None:
            raise LayoutError(f"terminal {terminal} of {name} ({net}) has no free access point on the grid")
        chosen[(name, terminal)] = (pick[2], pick[3])
        for box in pick[4]:
            metal.add(box, net)
            shapes.append(("m1", box, net))

    terminals = {}
    for name, terminal, net, piece in small:
        row, column = chosen[(name, terminal)]
        terminals.setdefault(net, []).append(("point", {grid.node(0, column, row)}, f"{name}.{terminal}"))
    for net, boxes in rails.items():
        for box in boxes:
            terminals.setdefault(net, []).append(("m1", [box], f"{net} rail"))
    for ring in rings:
        terminals.setdefault(ring.net, []).append(
            ("m1", [box for layer, box, _ in guard_ring(ring) if layer == "m1"], f"{ring.group} ring"))
    for index, built in enumerate(arrays):
        for net, box in built.landings.items():
            terminals.setdefault(net, []).append(("m2", [box], f"MIM array {index}"))
    for name, pad in pins:
        terminals.setdefault(name, []).append(("m2", [pad], f"pin {name}"))

    # ROUTING
    nets = sorted(terminals)
    quiet = set(plan.quiet_nets) | array_nets
    router = Router(grid, nets)
    for layer, box, net in shapes:
        if layer in LAYERS:
            router.add_fixed(layer, box, net)
    for name, terminal, net, piece in small:
        router.add_fixed("m1", piece, net)
    for (name, terminal), (row, column) in sorted(chosen.items()):
        router.reserve(grid.node(1, column, row), nets_of[(name, terminal)])
    routable = {}
    for net in nets:
        sets = [node_set(grid, router, net, terminal) for terminal in terminals[net]]
        if len(sets) >= 2:
            routable[net] = sets
    exempt = set()
    for net in digital:
        for terminal in routable.get(net, []):
            for node in terminal:
                exempt.add(node)
                exempt.add(node + grid.rows * grid.columns if node < grid.rows * grid.columns else node)
    spared = {grid.node(layer, column, row) for row, column in chosen.values() for layer in (0, 1)}
    order = sorted(routable, key=lambda net: (net not in plan.shielded_nets, net not in quiet,
                                              -len(routable[net]), net))
    failures = router.negotiate(order, routable, quiet=quiet, digital=digital, exempt=exempt,
                                shielded=set(plan.shielded_nets), free={plan.ground, plan.supply}, spared=spared)
    if failures:
        reasons = {-1: "shares points with another net", -2: "runs beside a quiet net",
                   -3: "runs beside a shielded net"}
        detail = "; ".join(f"{net}: {terminals[net][index][2] if index >= 0 else reasons[index]}"
                           for net, index in failures)
        error = UnroutedError(f"routing left terminals unconnected ({detail})")
        error.partial = (router, shapes, units_list, builder)
        raise error
    wiring = {net: router.shapes(net) for net in nets}

    # PROBES
    probes = []
    for net in plan.probes:
        carriers = [(layer, box) for layer, box in wiring.get(net, []) if layer in LAYERS]
        carriers += [(layer, box) for layer, box, owner in shapes if owner == net and layer in LAYERS]
        if not carriers:
            raise LayoutError(f"probe {net} has no met1 or met2 in the top cell to carry its label")
        layer, box = max(carriers, key=lambda item: (item[1].width * item[1].height, item[1], item[0]))
        probes.append((net, layer, box))
    return Layout(circuit.name, units_list, shapes, rings, arrays, labels, probes, wiring, grid, mim_counts,
                  plan.channel_tracks)


def node_set(grid, router, net, terminal):
    kind, content, _ = terminal
    if kind == "point":
        return set(content)
    layer = LAYERS.index(kind)
    number = router.index[net]
    found = set()
    for box in content:
        columns, rows = grid.span(box, 0)
        for row in rows:
            for column in columns:
                pad = grid.pad(layer, column, row)
                if box.x1 <= pad.x1 and pad.x2 <= box.x2 and box.y1 <= pad.y1 and pad.y2 <= box.y2:
                    node = grid.node(layer, column, row)
                    if router.owner(node) == number:
                        found.add(node)
    return found
