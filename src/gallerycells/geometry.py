"""Layout geometry in nanometres"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


def bound(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def groups(rects):
    """Merge rectangles that touch into the bounding boxes of their groups."""
    boxes = list(rects)
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                if boxes[i].touches(boxes[j]):
                    boxes[i] = boxes[i].union(boxes.pop(j))
                    merged = True
                    break
            if merged:
                break
    return sorted(boxes, key=lambda box: (box.x0, box.y0))


def um(value):
    """Convert um to nm on the 5 nm grid, refusing an off-grid value."""
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % 5:
        raise ValueError(f"{value} um is off the 0.005 um grid")
    return nm


def snap(nm, grid=5):
    return grid * round(nm / grid)
