from .. import template
from ..geometry import Canvas
from .wiring import Cell, rail_pins


def draw(layout, sites):
    name = f"osv_fill_{sites}"
    canvas = Canvas(layout, name)
    width = sites * template.SITE_WIDTH
    stacks = template.rail_stack_tracks(width)
    template.rails(canvas, width, stacks=stacks, tie=sites > 1)
    return Cell(name, canvas.cell, width, rail_pins(), stacks, spacer=True)
