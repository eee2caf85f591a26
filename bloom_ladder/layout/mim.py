import dataclasses
import math

from .geometry import UNIT, Box, bounding
from .route import PITCH

BUS = 120  # 0.6 um met4 buses and trunks
WIDE_SPACE = 80  # 0.4 um, met3 and met4 beside plates wider than 3 um
PLATE_SPACE = 280  # 1.4 um from the bottom-plate met3 to other met3, 1.34 um from capm
CAPM_SPACE = 168  # 0.84 um between capm of different capacitors
TAB_HALF = 100
FENCE_HALF = 48  # met4 over a via3 line, as on the generator's bottom-plate strip
VIA3_INSET = 16
SHIELD_REACH = 1600  # 8 um of ground met3 past a shielded array, the fringe halo of the kit's extraction


@dataclasses.dataclass
class UnitGeometry:
    m3: Box
    capm: Box
    plate: Box  # met4 on the top plate
    strip: Box  # met4 on the bottom-plate contact


def unit_geometry(shape):
    m4 = shape.pieces("m4")
    contact = bounding(shape.boxes("mimcapcontact"))
    plate = next(piece for piece in m4 if piece.overlaps(contact))
    strip = next(piece for piece in m4 if not piece.overlaps(contact))
    return UnitGeometry(bounding(shape.boxes("metal3")), bounding(shape.boxes("mimcap")), plate, strip)


@dataclasses.dataclass
class Trim:
    device: object
    geometry: UnitGeometry
    variant: object


@dataclasses.dataclass
class ArrayLayout:
    units: list  # (net or None for a dummy, row, column, x, y); x, y place the unit cell's origin
    shapes: list  # (layer, box, net)
    landings: dict  # net -> met2 box the router reaches
    counts: dict  # net -> units drawn with that top plate
    extent: Box
    trims: list = dataclasses.field(default_factory=list)  # (Trim, copy, x, y)


def units_drawn(device):
    return device.mult


def assign(nets, counts, columns, rows):
    """Fills the active slots from the centre outwards, always with the net furthest behind its share."""
    centre_x = (columns - 1) / 2
    centre_y = (rows - 1) / 2
    slots = sorted(((column - centre_x) ** 2 + (row - centre_y) ** 2, row, column)
                   for row in range(rows) for column in range(columns))
    left = dict(counts)
    placed = {}
    for _, row, column in slots:
        waiting = [net for net in nets if left[net] > 0]
        if not waiting:
            placed[(row, column)] = None
            continue
        net = max(waiting, key=lambda name: (left[name] / counts[name], -nets.index(name)))
        left[net] -= 1
        placed[(row, column)] = net
    return placed


def build_array(spec, capacitors, geometry, origin, ground, trims=()):
    """Units of every top-plate net in one interleaved array, dummies on its edge, met4 combs to two landings.

    Trims, capacitors of another size on the same nets, stand in a row above the array, each net's at the end
    of its trunk, with their bottom plates joined to the array's met3."""
    nets = list(spec.nets)
    wanted = {net: sum(units_drawn(device) for device in capacitors if device.nets["c0"] == net) for net in nets}
    columns = spec.columns
    active_rows = math.ceil(sum(wanted.values()) / columns)
    ring = spec.dummies == "ring"
    sides = 0 if spec.dummies == "none" else 1
    total_rows = active_rows + (2 if ring else 0)
    total_columns = columns + 2 * sides
    placed = assign(nets, wanted, columns, active_rows)

    pitch_x = max(geometry.m3.width, geometry.strip.x2 - geometry.plate.x1 + WIDE_SPACE)
    pitch_x += pitch_x % 2
    pitch_y = geometry.strip.height + 2 * BUS + 3 * WIDE_SPACE
    pitch_y += pitch_y % 2
    origin_x, origin_y = origin

    def place(row, column):
        return (origin_x - geometry.m3.x1 + column * pitch_x, origin_y - geometry.m3.y1 + row * pitch_y)

    slots = {}
    for row in range(total_rows):
        for column in range(total_columns):
            active_row = row - (1 if ring else 0)
            active_column = column - sides
            net = placed.get((active_row, active_column)) if 0 <= active_column < columns else None
            slots[(row, column)] = net
    counts = {net: 0 for net in nets}
    for net in slots.values():
        if net is not None:
            counts[net] += 1

    shapes = []
    unit_list = []
    tabs = {}
    for (row, column), net in sorted(slots.items()):
        x, y = place(row, column)
        unit_list.append((net, row, column, x, y))
        plate = geometry.plate.shift(x, y)
        strip = geometry.strip.shift(x, y)
        middle_x, middle_y = plate.center
        if net is None:
            shapes.append(("m4", Box(plate.x2 - 20, middle_y - TAB_HALF, strip.x1 + 20, middle_y + TAB_HALF), ground))
            continue
        upward = nets.index(net) == 0
        if upward:
            bus_low = strip.y2 + WIDE_SPACE
            tab = Box(middle_x - TAB_HALF, plate.y2 - 20, middle_x + TAB_HALF, bus_low + BUS)
        else:
            bus_high = strip.y1 - WIDE_SPACE
            tab = Box(middle_x - TAB_HALF, bus_high - BUS, middle_x + TAB_HALF, plate.y1 + 20)
        shapes.append(("m4", tab, net))
        tabs.setdefault((net, row), []).append(tab)

    corners = [place(row, column) for row, column in slots]
    sheet = bounding([geometry.m3.shift(x, y) for x, y in corners])
    shapes.append(("m3", sheet, ground))

    metal4_top = max([tab.y2 for row_tabs in tabs.values() for tab in row_tabs]
                     + [geometry.strip.shift(x, y).y2 for x, y in corners]
                     + [geometry.plate.shift(x, y).y2 for x, y in corners])
    capm_top = max(geometry.capm.shift(x, y).y2 for x, y in corners)
    placed_trims = place_trims(trims, nets, sheet, metal4_top, capm_top)
    for trim, _, x, y in placed_trims:
        m3 = trim.geometry.m3.shift(x, y)
        shapes.append(("m3", Box(m3.x1, sheet.y2 - BUS, m3.x2, m3.y2), ground))

    left_plate = min([geometry.plate.shift(x, y).x1 for x, y in corners]
                     + [trim.geometry.plate.shift(x, y).x1 for trim, _, x, y in placed_trims])
    right_strip = max([geometry.strip.shift(x, y).x2 for x, y in corners]
                      + [trim.geometry.strip.shift(x, y).x2 for trim, _, x, y in placed_trims])
    trunk_columns = [math.floor((left_plate - WIDE_SPACE - BUS // 2) / PITCH),
                     math.ceil((right_strip + WIDE_SPACE + BUS // 2) / PITCH)]
    bus_boxes = {}
    for (net, row), row_tabs in sorted(tabs.items()):
        first = nets.index(net) == 0
        trunk_x = trunk_columns[0 if first else 1] * PITCH
        low, high = row_tabs[0].y1, row_tabs[0].y2
        if first:
            bus = Box(trunk_x - BUS // 2, high - BUS, max(tab.x2 for tab in row_tabs), high)
        else:
            bus = Box(min(tab.x1 for tab in row_tabs), low, trunk_x + BUS // 2, low + BUS)
        shapes.append(("m4", bus, net))
        bus_boxes.setdefault(net, []).append(bus)

    # trim tabs and buses
    for net in nets:
        own = [(trim, x, y) for trim, _, x, y in placed_trims if trim.device.nets["c0"] == net]
        if not own:
            continue
        first = nets.index(net) == 0
        trunk_x = trunk_columns[0 if first else 1] * PITCH
        bus_low = max(trim.geometry.strip.shift(x, y).y2 for trim, x, y in own) + WIDE_SPACE
        bus_low += bus_low % 2
        trim_tabs = []
        for trim, x, y in own:
            plate = trim.geometry.plate.shift(x, y)
            middle_x = plate.center[0]
            trim_tabs.append(Box(middle_x - TAB_HALF, plate.y2 - 20, middle_x + TAB_HALF, bus_low + BUS))
        if first:
            bus = Box(trunk_x - BUS // 2, bus_low, max(tab.x2 for tab in trim_tabs), bus_low + BUS)
        else:
            bus = Box(min(tab.x1 for tab in trim_tabs), bus_low, trunk_x + BUS // 2, bus_low + BUS)
        shapes += [("m4", tab, net) for tab in trim_tabs] + [("m4", bus, net)]
        bus_boxes.setdefault(net, []).append(bus)

    bottom = min([sheet.y1] + [bus.y1 for boxes in bus_boxes.values() for bus in boxes])
    landing_row = math.floor((min(sheet.y1 - PLATE_SPACE - 60, bottom - WIDE_SPACE - 60)) / PITCH)
    landings = {}
    for index, net in enumerate(nets):
        if not bus_boxes.get(net):
            continue
        x = trunk_columns[index] * PITCH
        y = landing_row * PITCH
        top = max(bus.y2 for bus in bus_boxes[net])
        shapes.append(("m4", Box(x - BUS // 2, y - 60, x + BUS // 2, top), net))
        shapes += landing_stack(x, y, net)
        landings[net] = Box.around(x, y, 28, 38)

    if spec.shield:
        shapes += shield(shapes, nets, sheet, trunk_columns, landings, ground)

    # bottom plate reaches met2 between the two middle units of the lowest row
    middle = total_columns // 2
    if total_columns > 1:
        x_left, y_low = place(0, middle - 1)
        x_right, _ = place(0, middle)
        gap_x = (geometry.capm.shift(x_left, 0).x2 + geometry.capm.shift(x_right, 0).x1) // 2
        x = round(gap_x / PITCH) * PITCH
        y = round((y_low + geometry.capm.center[1]) / PITCH) * PITCH
    else:
        # A lone column has no gap between units, so the via stands on a met3 tab below the sheet.
        x_unit, _ = place(0, 0)
        x = round(geometry.capm.shift(x_unit, 0).center[0] / PITCH) * PITCH
        y = math.floor((sheet.y1 - 60) / PITCH) * PITCH
        shapes.append(("m3", Box(x - 60, y - 60, x + 60, sheet.y1), ground))
    shapes.append(("m2", Box.around(x, y, 28, 38), ground))
    shapes.append(("via2", Box.around(x, y, 28, 28), ground))
    landings[ground] = Box.around(x, y, 28, 38)

    extent = bounding([box for _, box, _ in shapes])
    return ArrayLayout(unit_list, shapes, landings, counts, extent, placed_trims)


def landing_stack(x, y, net):
    return [
        ("m2", Box.around(x, y, 28, 38), net),
        ("via2", Box.around(x, y, 28, 28), net),
        ("m3", Box.around(x, y, 60, 60), net),
        ("via3", Box.around(x, y, 32, 32), net),
    ]


def place_trims(trims, nets, sheet, metal4_top, capm_top):
    """Lines up each net's trims from its trunk's side: the first net's from the west, the second's from the east."""
    placed = []
    reach = {}
    for index, net in enumerate(nets):
        cursor = sheet.x1 if index == 0 else sheet.x2
        own = sorted((trim for trim in trims if trim.device.nets["c0"] == net), key=lambda trim: trim.device.name)
        for trim in own:
            shape = trim.geometry
            width = max(shape.m3.width, shape.strip.x2 - shape.plate.x1 + WIDE_SPACE, shape.capm.width + CAPM_SPACE)
            width += width % 2
            lowest = min(shape.plate.y1, shape.strip.y1)
            y = max(metal4_top + WIDE_SPACE - lowest, capm_top + CAPM_SPACE - shape.capm.y1)
            y += y % 2
            for copy in range(units_drawn(trim.device)):
                x = cursor - shape.m3.x1 if index == 0 else cursor - shape.m3.x2
                x += x % 2
                cursor = cursor + width if index == 0 else cursor - width
                placed.append((trim, copy, x, y))
                reach[net] = cursor
    west_end = reach.get(nets[0], sheet.x1)
    east_end = reach.get(nets[1], sheet.x2) if len(nets) == 2 else sheet.x2
    if west_end > east_end:
        raise ValueError(f"the trims of {' and '.join(nets)} need more than the array's width of "
                         f"{sheet.width * UNIT:.2f} um")
    return placed


def shield(shapes, nets, sheet, trunk_columns, landings, ground):
    """Ground met3 under the array's met4 buses and trunks, reaching SHIELD_REACH past the array to the north
    and south but for a notch around each landing, and a ground met4 fence on it outside each trunk, so that
    the trunks face no other net's met4 and the fringe of the plates' edges ends on ground."""
    own = [box for layer, box, net in shapes if layer == "m4" and net in nets]
    top = max(box.y2 for box in own) + WIDE_SPACE
    fences = []
    for index in range(len(nets)):
        trunk_x = trunk_columns[index] * PITCH
        side = -1 if index == 0 else 1
        middle = trunk_x + side * (BUS // 2 + WIDE_SPACE + FENCE_HALF)
        fences.append(Box(middle - FENCE_HALF, sheet.y1, middle + FENCE_HALF, top + SHIELD_REACH))
    cover = bounding([sheet] + fences)
    drawn = [("m3", cover, ground)]
    west, east = cover.x1, cover.x2
    for net in nets:
        if net in landings:
            landing = landings[net].grow(60 + WIDE_SPACE)
            if landing.center[0] < sheet.center[0]:
                west = max(west, landing.x2)
            else:
                east = min(east, landing.x1)
    drawn.append(("m3", Box(west, cover.y1 - SHIELD_REACH, east, cover.y1), ground))
    for fence in fences:
        drawn += [("m4", fence, ground), ("via3", fence.grow(-VIA3_INSET), ground)]
    return drawn
