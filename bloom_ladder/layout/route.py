import dataclasses
import heapq

from .geometry import Box

PITCH = 96  # 0.48 um between routing tracks on met1 and met2
SPACING = 28  # 0.14 um, met1 and met2
LAYERS = ("m1", "m2")
# Wires and via1 landings share one cross-section, so a wire keeps the clearance its end points were given
PAD_HALF = {"m1": (33, 26), "m2": (26, 33)}
VIA_HALF = 26  # Magic's via1 contact area, 0.26 um square

FREE = -1
BLOCKED = -2

STEP = {"m1": (10, 20), "m2": (20, 10)}  # cost of a horizontal and a vertical step
VIA_COST = 30
HALO_COST = 200
UNREACHED = 1 << 60
BARRIER = -1  # below any path cost


@dataclasses.dataclass
class Grid:
    columns: int
    rows: int

    def node(self, layer, column, row):
        return (layer * self.rows + row) * self.columns + column

    def split(self, node):
        layer, rest = divmod(node, self.rows * self.columns)
        row, column = divmod(rest, self.columns)
        return layer, column, row

    def point(self, node):
        layer, column, row = self.split(node)
        return layer, column * PITCH, row * PITCH

    def pad(self, layer, column, row):
        half_x, half_y = PAD_HALF[LAYERS[layer]]
        return Box.around(column * PITCH, row * PITCH, half_x, half_y)

    def span(self, box, reach):
        """Columns and rows whose points lie within reach of a box."""
        first_column = max(0, -((-(box.x1 - reach)) // PITCH))
        last_column = min(self.columns - 1, (box.x2 + reach) // PITCH)
        first_row = max(0, -((-(box.y1 - reach)) // PITCH))
        last_row = min(self.rows - 1, (box.y2 + reach) // PITCH)
        return range(first_column, last_column + 1), range(first_row, last_row + 1)


class Router:
    """Maze router on two layers of one grid; fixed metal marks which net, if any, may use each point."""

    def __init__(self, grid, nets):
        self.grid = grid
        self.nets = list(nets)
        self.index = {net: number for number, net in enumerate(self.nets)}
        size = 2 * grid.rows * grid.columns
        self.fixed = [FREE] * size
        self.used = [FREE] * size
        self.adjacent = [tuple(self.neighbours(node)) for node in range(size)]
        self.column_of = [node % grid.columns for node in range(size)]
        self.row_of = [(node // grid.columns) % grid.rows for node in range(size)]
        self.paths = {net: [] for net in self.nets}

    # FIXED METAL
    def add_fixed(self, layer_name, box, net):
        layer = LAYERS.index(layer_name)
        owner = self.index[net] if net is not None else BLOCKED
        reach = SPACING + max(PAD_HALF[layer_name])
        columns, rows = self.grid.span(box, reach)
        for row in rows:
            for column in columns:
                pad = self.grid.pad(layer, column, row)
                gap = pad.gap(box)
                if gap >= SPACING:
                    continue
                node = self.grid.node(layer, column, row)
                if (gap <= 0 and owner != BLOCKED and self.fixed[node] in (FREE, owner)
                        and pad.neck(box) >= SPACING):
                    self.fixed[node] = owner
                else:
                    self.fixed[node] = BLOCKED

    def reserve(self, node, net):
        """Keeps a point for one net, such as the via above a terminal's access point."""
        owner = self.index[net]
        self.fixed[node] = owner if self.fixed[node] in (FREE, owner) else BLOCKED

    def owner(self, node):
        return self.fixed[node]

    def usable(self, node, number):
        return self.fixed[node] in (FREE, number) and self.used[node] in (FREE, number)

    # SEARCH
    def neighbours(self, node):
        layer, column, row = self.grid.split(node)
        horizontal, vertical = STEP[LAYERS[layer]]
        plane = self.grid.rows * self.grid.columns
        if column > 0:
            yield node - 1, horizontal
        if column < self.grid.columns - 1:
            yield node + 1, horizontal
        if row > 0:
            yield node - self.grid.columns, vertical
        if row < self.grid.rows - 1:
            yield node + self.grid.columns, vertical
        yield (node + plane if layer == 0 else node - plane), VIA_COST

    def halo(self, node):
        """The point, its four neighbours on the same layer and the point across on the other layer."""
        columns = self.grid.columns
        plane = self.grid.rows * columns
        layer, column, row = self.grid.split(node)
        yield node
        yield (node + plane) % (2 * plane)
        if column > 0:
            yield node - 1
        if column < columns - 1:
            yield node + 1
        if row > 0:
            yield node - columns
        if row < self.grid.rows - 1:
            yield node + columns

    def search(self, number, sources, targets, kind, present, guard=None):
        column_of, row_of = self.column_of, self.row_of
        left = min(column_of[node] for node in targets)
        right = max(column_of[node] for node in targets)
        bottom = min(row_of[node] for node in targets)
        top = max(row_of[node] for node in targets)

        # Distance to the targets' bounding box, split into a column part and a row part
        across = [10 * (left - column if column < left else column - right if column > right else 0)
                  for column in range(self.grid.columns)]
        along = [10 * (bottom - row if row < bottom else row - top if row > top else 0)
                 for row in range(self.grid.rows)]

        history = self.history
        scale = self.scale
        penalty = HALO_COST * present
        apart = self.near["quiet" if kind == "digital" else "digital"] if kind else self.calm
        exempt = self.exempt
        guard = self.calm if guard is None else guard
        spared = self.spared
        adjacent = self.adjacent
        best = self.barrier.copy()
        for node in self.held.get(number, ()):
            best[node] = UNREACHED
        parent = {}
        heap = []
        push, pop = heapq.heappush, heapq.heappop
        for node in sorted(sources):
            best[node] = 0
            push(heap, (across[column_of[node]] + along[row_of[node]], 0, node))
        while heap:
            _, cost, node = pop(heap)
            if cost > best[node]:
                continue
            if node in targets:
                path = [node]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            for neighbour, step in adjacent[node]:
                # A step costs at least its base price, so a point already reached as cheaply, or held by
                # another net, is left alone
                known = best[neighbour]
                if cost + step >= known:
                    continue
                total = cost + (step + history[neighbour]) * scale[neighbour]
                if apart[neighbour] and neighbour not in exempt:
                    total += penalty
                if guard[neighbour] and neighbour not in spared:
                    total += penalty
                if total < known:
                    best[neighbour] = total
                    parent[neighbour] = node
                    # Add the integer estimate to the float cost in one step: two float additions can round
                    # differently and reorder ties in the heap, which changes the chosen path
                    estimate = across[column_of[neighbour]] + along[row_of[neighbour]]
                    push(heap, (total + estimate, total, neighbour))
        return None

    def connect(self, net, terminals, kind, present, guard=None):
        """One tree over the terminals (each a set of points); returns its paths and the terminals left out."""
        number = self.index[net]
        terminals = [set(node for node in terminal if self.usable(node, number)) for terminal in terminals]
        missing = [index for index, terminal in enumerate(terminals) if not terminal]
        pending = [index for index, terminal in enumerate(terminals) if terminal]
        paths = []
        if not pending:
            return paths, missing
        tree = set(terminals[pending.pop(0)])
        while pending:
            targets = {}
            for index in pending:
                for node in terminals[index]:
                    targets.setdefault(node, index)
            path = self.search(number, tree, targets, kind, present, guard)
            if path is None:
                missing += pending
                break
            reached = targets[path[-1]]
            pending.remove(reached)
            paths.append(path)
            tree.update(path)
            tree.update(terminals[reached])
        return paths, missing

    def negotiate(self, nets, terminals, quiet=(), digital=(), exempt=(), shielded=(), free=(), spared=(),
                  rounds=60):
        """Routes the nets together, letting them share points at a rising price until none is shared.

        A digital net pays to pass beside or across a quiet net, except at its own terminals, and the
        other way round.  No net but the free ones (the supplies) may take a point beside or across a
        shielded net's wire, except at the spared points (device terminals).  Returns what is left wrong
        as (net, terminal index) pairs, -1 for a shared point, -2 for a digital wire beside a quiet one
        and -3 for a wire beside a shielded one; the nets are left drawn."""
        size = len(self.fixed)
        self.occupancy = [0] * size
        self.history = [0] * size
        self.near = {"quiet": [0] * size, "digital": [0] * size, "signal": [0] * size, "shield": [0] * size}
        self.exempt = set(exempt)
        self.spared = set(spared)
        self.calm = bytes(size)
        self.barrier, self.held = self.claims()
        kinds = {net: "quiet" if net in quiet else "digital" if net in digital else None for net in nets}
        guards = {net: None if net in free else self.near["signal"] if net in shielded else self.near["shield"]
                  for net in nets}
        nodes = {net: set() for net in nets}
        missing = {}
        present = 0.5

        def mark(net, sign):
            for node in nodes[net]:
                self.occupancy[node] += sign
                self.scale[node] = 1 + present * self.occupancy[node]
            if kinds[net]:
                near = self.near[kinds[net]]
                for node in nodes[net]:
                    for other in self.halo(node):
                        near[other] += sign
            if net in free:
                return
            # A shielded net's own marks are lifted while it is rerouted, so it sees only the other nets
            near = self.near["signal"]
            for node in nodes[net] - self.spared:
                for other in self.halo(node):
                    near[other] += sign
            if net in shielded:
                near = self.near["shield"]
                for node in nodes[net]:
                    for other in self.halo(node):
                        near[other] += sign

        def problems():
            shared = {node for node in range(size) if self.occupancy[node] > 1}
            beside = {node for net in nets if kinds[net] == "digital" for node in nodes[net]
                      if self.near["quiet"][node] and node not in self.exempt}
            owners = {}
            for net in nets:
                if net not in free:
                    for node in nodes[net] - self.spared:
                        owners.setdefault(node, set()).add(net)
            exposed = set()
            for net in shielded:
                for node in nodes.get(net, ()):
                    for other in self.halo(node):
                        if owners.get(other, set()) - {net}:
                            exposed |= {node, other}
            return shared, beside, exposed

        again = list(nets)
        for _ in range(rounds):
            self.scale = [1 + present * count for count in self.occupancy]
            for net in again:
                mark(net, -1)
                paths, missing[net] = self.connect(net, terminals[net], kinds[net], present, guards[net])
                self.paths[net] = paths
                nodes[net] = {node for path in paths for node in path}
                mark(net, 1)
            shared, beside, exposed = problems()
            if not shared and not beside and not exposed:
                break
            for node in shared | beside | exposed:
                self.history[node] += 5
            present *= 1.6
            crowded = shared | exposed | {other for node in beside for other in self.halo(node)}
            again = [net for net in nets if nodes[net] & crowded]
        shared, beside, exposed = problems()
        failures = [(net, index) for net in nets for index in missing[net]]
        failures += sorted({(net, -1) for net in nets if nodes[net] & shared})
        failures += sorted({(net, -2) for net in nets if kinds[net] == "digital" and nodes[net] & beside})
        failures += sorted({(net, -3) for net in nets if net not in free and nodes[net] & exposed})
        for net in nets:
            number = self.index[net]
            for node in nodes[net]:
                if self.used[node] == FREE:
                    self.used[node] = number
        return failures

    def claims(self):
        """Start costs that bar every point held by fixed metal or earlier routing, and for each net the held
        points it may still use."""
        barrier = [UNREACHED] * len(self.fixed)
        held = {}
        for node, (fixed, used) in enumerate(zip(self.fixed, self.used)):
            if fixed == FREE and used == FREE:
                continue
            barrier[node] = BARRIER
            owners = {fixed, used} - {FREE}
            if len(owners) == 1 and BLOCKED not in owners:
                held.setdefault(owners.pop(), set()).add(node)
        return barrier, held

    # METAL
    def shapes(self, net):
        """Wires, via landings and vias of one routed net as (layer, box) pairs."""
        number = self.index[net]
        edges = set()
        vias = set()
        for path in self.paths[net]:
            for first, second in zip(path, path[1:]):
                a = self.grid.split(first)
                b = self.grid.split(second)
                if a[0] != b[0]:
                    vias.add(a[1:])
                else:
                    edges.add((a, b) if a < b else (b, a))
        drawn = []
        for layer_index, layer in enumerate(LAYERS):
            runs = {}
            for a, b in sorted(edges):
                if a[0] != layer_index:
                    continue
                direction = "h" if a[2] == b[2] else "v"
                runs.setdefault(direction, []).append((a, b))
            for direction, items in runs.items():
                half_x, half_y = PAD_HALF[layer]
                for start, end in merge_runs(items, direction):
                    box = Box(start[1] * PITCH, start[2] * PITCH, end[1] * PITCH, end[2] * PITCH)
                    drawn.append((layer, box.grow(half_x, half_y)))
        pads = set()
        for column, row in vias:
            pads.add((0, column, row))
            pads.add((1, column, row))
        for path in self.paths[net]:
            for node in path:
                if self.fixed[node] == number:
                    pads.add(self.grid.split(node))
        for layer_index, column, row in sorted(pads):
            drawn.append((LAYERS[layer_index], self.grid.pad(layer_index, column, row)))
        for column, row in sorted(vias):
            drawn.append(("via1", Box.around(column * PITCH, row * PITCH, VIA_HALF, VIA_HALF)))
        return drawn


def merge_runs(edges, direction):
    """Joins unit edges that continue one another along a track into single segments."""
    along = 1 if direction == "h" else 2
    across = 2 if direction == "h" else 1
    tracks = {}
    for a, b in edges:
        tracks.setdefault(a[across], []).append((a[along], b[along], a, b))
    merged = []
    for key in sorted(tracks):
        items = sorted(tracks[key])
        start_a, end_b = items[0][2], items[0][3]
        last = items[0][1]
        for low, high, a, b in items[1:]:
            if low == last:
                end_b = b
            else:
                merged.append((start_a, end_b))
                start_a, end_b = a, b
            last = high
        merged.append((start_a, end_b))
    return merged
