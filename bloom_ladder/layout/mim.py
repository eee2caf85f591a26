import dataclasses
import math

from .geometry import Box, bounding
from .route import PITCH

BUS = 120  # 0.6 um met4 buses and trunks
WIDE_SPACE = 80  # 0.4 um, met3 and met4 beside plates wider than 3 um
PLATE_SPACE = 280  # 1.4 um from the bottom-plate met3 to other met3, 1.34 um from capm
TAB_HALF = 100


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
class ArrayLayout:
    units: list  # (net or None for a dummy, row, column, x, y); x, y place the unit cell's origin
    shapes: list  # (layer, box, net)
    landings: dict  # net -> met2 box the router reaches
    counts: dict  # net -> units drawn with that top plate
    extent: Box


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


def build_array(spec, capacitors, geometry, origin, ground):
    """Units of every top-plate net in one interleaved array, dummies on its edge, met4 combs to two landings."""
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

    left_plate = min(geometry.plate.shift(x, y).x1 for x, y in corners)
    right_strip = max(geometry.strip.shift(x, y).x2 for x, y in corners)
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

    # bottom plate reaches met2 between the two middle units of the lowest row
    middle = total_columns // 2
    x_left, y_low = place(0, middle - 1)
    x_right, _ = place(0, middle)
    gap_x = (geometry.capm.shift(x_left, 0).x2 + geometry.capm.shift(x_right, 0).x1) // 2
    tap_column = round(gap_x / PITCH)
    tap_row = round((y_low + geometry.capm.center[1]) / PITCH)
    x, y = tap_column * PITCH, tap_row * PITCH
    shapes.append(("m2", Box.around(x, y, 28, 38), ground))
    shapes.append(("via2", Box.around(x, y, 28, 28), ground))
    landings[ground] = Box.around(x, y, 28, 38)

    extent = bounding([box for _, box, _ in shapes])
    return ArrayLayout(unit_list, shapes, landings, counts, extent)


def landing_stack(x, y, net):
    return [
        ("m2", Box.around(x, y, 28, 38), net),
        ("via2", Box.around(x, y, 28, 28), net),
        ("m3", Box.around(x, y, 60, 60), net),
        ("via3", Box.around(x, y, 32, 32), net),
    ]
