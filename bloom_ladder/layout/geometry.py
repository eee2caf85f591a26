import dataclasses
import math

UNIT = 0.005  # um per Magic internal unit under the kit's magscale 1 2


def units(um):
    return int(round(um / UNIT))


@dataclasses.dataclass(frozen=True, order=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    @staticmethod
    def around(x, y, half_width, half_height):
        return Box(x - half_width, y - half_height, x + half_width, y + half_height)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def center(self):
        return ((self.x1 + self.x2) // 2, (self.y1 + self.y2) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def shift(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def overlaps(self, other):
        """Shares area or an edge."""
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def gap(self, other):
        """Clearance in the axis that separates the boxes; negative when they overlap."""
        return max(other.x1 - self.x2, self.x1 - other.x2, other.y1 - self.y2, self.y1 - other.y2)

    def neck(self, other):
        """Narrowest width of metal where two touching or overlapping boxes join, as a width rule measures it.

        Boxes that meet corner to corner join through the diagonal of their overlap, which a sliver of a few
        nanometres makes far narrower than either box."""
        across_x = min(self.x2, other.x2) - max(self.x1, other.x1)
        across_y = min(self.y2, other.y2) - max(self.y1, other.y1)
        if across_x < 0 or across_y < 0:
            raise ValueError(f"boxes {self} and {other} are apart, so they have no joint")
        within_x = self.x1 <= other.x1 <= other.x2 <= self.x2 or other.x1 <= self.x1 <= self.x2 <= other.x2
        within_y = self.y1 <= other.y1 <= other.y2 <= self.y2 or other.y1 <= self.y1 <= self.y2 <= other.y2
        if within_x and within_y:
            return math.inf
        if within_x:
            return across_x
        if within_y:
            return across_y
        return math.hypot(across_x, across_y)


def bounding(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def merge_components(boxes):
    """Groups boxes that overlap or touch into connected pieces, each returned as a list."""
    boxes = list(boxes)
    parent = list(range(len(boxes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(boxes)):
        for second in range(first + 1, len(boxes)):
            if boxes[first].overlaps(boxes[second]):
                parent[find(first)] = find(second)
    groups = {}
    for index, box in enumerate(boxes):
        groups.setdefault(find(index), []).append(box)
    return sorted((sorted(group) for group in groups.values()), key=lambda group: bounding(group))
