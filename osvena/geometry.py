import klayout.db as db

from .layers import number
from .rules import GRID_NM


def nm(microns):
    return round(microns * 1000)


def snap(value, grid=GRID_NM):
    return grid * round(value / grid)


def snap_up(value, grid=GRID_NM):
    return -grid * (-value // grid)


class Canvas:
    """A cell of a layout, with shapes addressed by the kit's layer names."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*number(name))

    def box(self, name, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {name} box ({left}, {bottom}, {right}, {top})")
        self.cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def polygon(self, name, points):
        self.cell.shapes(self.layer(name)).insert(db.Polygon([db.Point(x, y) for x, y in points]))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def text(self, name, string, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(string, x, y))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, y))))

    def shapes_of(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))


def cut_row(start, end, size, pitch, grid=GRID_NM):
    """Lower edges of as many cuts of this size as fit between start and end at exactly this pitch, the group centred
    on the grid."""
    count = (end - start - size) // pitch + 1
    if count < 1:
        return []
    spare = end - start - (count - 1) * pitch - size
    first = start + grid * (spare // 2 // grid)
    return [first + n * pitch for n in range(count)]
