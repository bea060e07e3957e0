import dataclasses

import klayout.db as db

from .. import parameters as parameter_table
from .. import template
from ..devices import TailSize
from ..lef import Pin
from ..template import least_width, via_reach, via_stack


@dataclasses.dataclass
class Cell:
    name: str
    cell: db.Cell
    width: int
    pins: list             # lef.Pin, in port order
    stacks: list           # x of the rail stacks
    spacer: bool = False


def parameters():
    return parameter_table.load()


def tail_size(table, kind):
    """A unit or replica tail, which both take the unit tail's finger."""
    return TailSize(table(kind, "fingers"), table.nm("unit_tail", "finger_width"), table.nm("unit_tail", "length"),
                    round(table(kind, "current") * 1000), table.nm(kind, "source_length"))


def rail_pins(vbias="INPUT"):
    return [Pin("VCC", "INOUT", "POWER", ("Metal1", "Metal5")), Pin("VEE", "INOUT", "GROUND", ("Metal1", "Metal5")),
            Pin("VBIAS", vbias, "SIGNAL", ("Metal3",))]


def signal_pins(inputs, outputs):
    return ([Pin(name, "INPUT", "SIGNAL", ("Metal2",)) for name in inputs]
            + [Pin(name, "OUTPUT", "SIGNAL", ("Metal2",)) for name in outputs])


# WIRES

def wire(canvas, layer, start, end, width):
    """A horizontal or vertical wire on a centre line, with square ends on the points."""
    (x1, y1), (x2, y2) = start, end
    half = width // 2
    if y1 == y2:
        canvas.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 - half + width)
    elif x1 == x2:
        canvas.box(layer, x1 - half, min(y1, y2) - half, x1 - half + width, max(y1, y2) + half)
    else:
        raise ValueError(f"a {layer} wire from {start} to {end} is neither horizontal nor vertical")


def path(canvas, layer, points, width):
    for start, end in zip(points, points[1:]):
        wire(canvas, layer, start, end, width)


def label(canvas, metal, name, box):
    centre = box.center()
    canvas.text(f"{metal}.text", name, centre.x, centre.y)


def vbias_tap(canvas, strap, x=None, low=False):
    """Join a Metal1 gate strap or resistor head to the VBIAS rail by a via stack and a Metal3 stub. Without x the
    stack stands at the strap's left end. A low strap lies near the rail keep-out, so every pad of its stack runs
    along x."""
    along = "x" if low else {"Metal1": "x", "Metal2": "y", "Metal3": "y"}
    options = {"along": along, "wired": ("Metal1", "Metal3")}
    if x is None:
        x = strap.left - via_reach("Metal1", "Metal3", **options).left
    y = strap.center().y
    via_stack(canvas, x, y, "Metal1", "Metal3", **options)
    wire(canvas, "Metal3", (x, y), (x, template.VBIAS_CENTRE), least_width("Metal3"))
    return x
