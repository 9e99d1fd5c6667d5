# ---------------------------------------------------------------------------
# geometry/drawing.py: one cell, shapes in microns on the kit grid
# ---------------------------------------------------------------------------
import dataclasses
import math

import klayout.db as db


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def snap_down(value, grid):
    return round(math.floor(round(value / grid, 6)) * grid, 6)


@dataclasses.dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def width(self):
        return round(self.right - self.left, 6)

    @property
    def height(self):
        return round(self.top - self.bottom, 6)

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(round(self.left - dx, 6), round(self.bottom - dy, 6), round(self.right + dx, 6), round(self.top + dy, 6))

    def moved(self, dx, dy):
        return Box(round(self.left + dx, 6), round(self.bottom + dy, 6), round(self.right + dx, 6), round(self.top + dy, 6))

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom), max(self.right, other.right), max(self.top, other.top))


class Drawing:
    """A top cell drawn in microns; every coordinate lands on the kit grid."""

    def __init__(self, kit, name, parent=None):
        self.kit, self.name = kit, name
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = kit.DBU
        else:
            self.layout = parent.layout
        self.cell = self.layout.create_cell(name)

    def child(self, name):
        """A cell of its own in the same layout, drawn at its own origin."""
        return Drawing(self.kit, f"{self.name}_{name}", self)

    def snap(self, value):
        return snap(value, self.kit.GRID)

    def place(self, child, dx, dy, mirrored=False):
        """A child at (dx, dy); a mirrored child is first flipped top to bottom (y to -y)."""
        flip = db.DTrans.M0 if mirrored else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(flip, db.DVector(self.snap(dx), self.snap(dy)))))

    def layer(self, name):
        number, datatype = self.kit.LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, box):
        left, right = self.snap(box.left), self.snap(box.right)
        bottom, top = self.snap(box.bottom), self.snap(box.top)
        if right <= left or top <= bottom:
            raise ValueError(f"empty {name} rectangle {box}")
        self.cell.shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))
        return Box(left, bottom, right, top)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(f"{name}.label")).insert(db.DText(text, self.snap(x), self.snap(y)))

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name))).merged()

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format, options.write_context_info = "GDS2", False
        self.layout.write(str(path), options)
        return path
