"""Row cells drawn from the rule table, the template and the parameter table."""

import dataclasses

import klayout.db as db

from . import parameters as parameter_table
from . import template
from .devices import TailSize, contacts, resistor, resistor_head, rule, tail, via_pad
from .geometry import Canvas, cut_row
from .lef import Pin
from .npn import npn13g2
from .template import ROW_HEIGHT, cut_pitch, cut_size

TIE_SIDE = 200, 700        # the npn13G2 tie ring's Activ band, from its pSD edge
TIE_OVERLAP = 900          # abutted npn13G2 share one tie side


@dataclasses.dataclass
class Cell:
    name: str
    cell: db.Cell
    width: int
    pins: list             # lef.Pin, in port order
    spacer: bool = False


def parameters():
    return parameter_table.load()


# WIRING

def wire(canvas, layer, start, end, width):
    """A straight wire of this width on a centre line from start to end (x, y), with square ends on the points."""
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


STACK = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5")]


def stack(canvas, x, y, lower, upper, count=1, vertical=True):
    """Vias from one metal up to another, centred at (x, y)."""
    names = [metal for metal, _, _ in STACK] + ["Metal5"]
    for low, cut, high in STACK[names.index(lower):names.index(upper)]:
        via_pad(canvas, cut, low, high, x, y, count, vertical)


def width_of(layer):
    return rule("M1.a") if layer == "Metal1" else rule("Mn.a")


# TRANSISTOR ROWS

def hbt_row(layout, canvas, nx, count, left, bottom):
    """count npn13G2 side by side sharing tie sides, with the whole tie ring contacted and covered in Metal1.

    Returns the devices' ports moved into the cell and the outer box of the row's pSD."""
    device = npn13g2(layout, nx)
    pitch = device.width - TIE_OVERLAP
    ports = []
    for n in range(count):
        x = left + n * pitch
        canvas.place(device.cell, x, bottom)
        ports.append({name: [box.moved(db.Vector(x, bottom)) for box in boxes] for name, boxes in device.ports.items()})
    right = left + (count - 1) * pitch + device.width
    inner, outer = TIE_SIDE
    size, enclosed = cut_size("Cont"), rule("Cnt.c")
    top = bottom + device.height
    for y in (bottom + inner, top - outer):
        band = db.Box(left + inner, y, right - inner, y + outer - inner)
        canvas.box("Metal1", band.left, band.bottom, band.right, band.top)
        for cx in cut_row(band.left + enclosed, band.right - enclosed, size, cut_pitch("Cont")):
            canvas.box("Cont", cx, y + (outer - inner - size) // 2, cx + size, y + (outer - inner + size) // 2)
    for n in range(count + 1):
        x = left + n * pitch + inner
        band = db.Box(x, bottom + outer, x + outer - inner, top - outer)
        canvas.box("Metal1", band.left, band.bottom, band.right, band.top)
        ys = cut_row(band.bottom + rule("Cnt.b") - (outer - inner - size) // 2,
                     band.top - rule("Cnt.b") + (outer - inner - size) // 2, size, cut_pitch("Cont"))
        for cy in ys:
            canvas.box("Cont", x + (outer - inner - size) // 2, cy, x + (outer - inner + size) // 2, cy + size)
    return ports, db.Box(left, bottom, right, top)


def tail_size(table, cell, replica=False):
    unit = "replica_tail" if replica else "unit_tail"
    fingers = table("replica_tail", "fingers") if replica else table("unit_tail", "fingers")
    drain = {}
    if cell:
        drain = dict(drain_width=table.nm(cell, "rd_width"), drain_length=table.nm(cell, "rd_length"),
                     drain_segments=table(cell, "rd_segments"))
    return TailSize(fingers, table.nm("unit_tail", "finger_width"), table.nm("unit_tail", "length"),
                    table.nm(unit, "re_width"), table.nm(unit, "re_length"), **drain)


def load_string(layout, canvas, table, cell, left, bottom, name, outward):
    """A load of rsil segments side by side, joined at alternate ends. The segment at the far side from the transistors
    meets VCC at its top; the nearest one ends at its bottom head, the output. outward is -1 when the string grows left."""
    width, length, segments = table.nm(cell, "load_width"), table.nm(cell, "load_length"), table(cell, "load_segments")
    unit = resistor(layout, "rsil", width, length, f"{name}_segment")
    pitch = width + max(rule("Gat.b"), rule("M1.e"))
    heads = []
    for n in range(segments):
        x = left + n * pitch if outward > 0 else left - n * pitch - width
        canvas.place(unit.cell, x, bottom)
        heads.append([box.moved(db.Vector(x, bottom)) for box in (unit.ports["1"][0], unit.ports["2"][0])])
    # nearest first: output at the bottom of heads[0], VCC at the far end
    for n in range(segments - 1):
        end = 1 if n % 2 == 0 else 0
        a, b = heads[n][end], heads[n + 1][end]
        canvas.box("Metal1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
    far = heads[-1][1 if segments % 2 else 0]
    if segments % 2 == 0:
        raise ValueError("a load needs an odd number of segments, so that its output and VCC ends lie at opposite sides")
    canvas.box("Metal1", far.left, far.bottom, far.right, template.vcc_band()[0] + rule("M1.a"))
    # one EXTBlock over the whole string, since the gaps between the segments' own are under EXTB.b
    outer, head = rule("Rsil.e"), resistor_head("rsil")
    span = sorted([left, left + outward * ((segments - 1) * pitch + width)])
    canvas.box("EXTBlock", span[0] - outer, bottom - head - outer, span[1] + outer, bottom + length + head + outer)
    return heads[0][0]


# CELLS

def fill(layout, sites):
    name = f"osv_fill_{sites}"
    canvas = Canvas(layout, name)
    width = sites * template.SITE_WIDTH
    stacks = [template.track_x(n) for n in range(2, sites, 4)] if sites > 1 else []
    template.rails(canvas, width, stacks=stacks, tie=sites > 1)
    return Cell(name, canvas.cell, width, rail_pins(), spacer=True)


def rail_pins(vbias="INPUT"):
    return [Pin("VCC", "INOUT", "POWER", ("Metal1", "Metal5")), Pin("VEE", "INOUT", "GROUND", ("Metal1", "Metal5")),
            Pin("VBIAS", vbias, "SIGNAL", ("Metal3",))]


def buf(layout):
    """osv_buf_1: one switching pair on a unit tail with R_D, rsil loads on both sides, outputs crossed once on Metal3."""
    table = parameters()
    name = "osv_buf_1"
    canvas = Canvas(layout, name)
    nx = table(name, "nx")
    m1, m2 = width_of("Metal1"), width_of("Metal2")

    # floorplan
    width = 38 * template.SITE_WIDTH
    hbt_left, hbt_bottom = 2790, 7200
    load_bottom = 7455
    tail_device = tail(layout, tail_size(table, name), f"{name}_tail")
    tail_left = (width - tail_device.box.width()) // 2 // 5 * 5
    tail_bottom = template.tie_band()[0]

    template.rails(canvas, width, stacks=[template.track_x(n) for n in (2, 19, 36)])
    canvas.place(tail_device.cell, tail_left, tail_bottom)
    tail_ports = {key: [box.moved(db.Vector(tail_left, tail_bottom)) for box in boxes] for key, boxes in tail_device.ports.items()}
    (left_hbt, right_hbt), row = hbt_row(layout, canvas, nx, 2, hbt_left, hbt_bottom)

    # HBT ties down to the tail's ring
    ring_top = tail_ports["D"][0].top
    for x in (row.left + TIE_SIDE[0], row.center().x - TIE_OVERLAP // 2 + TIE_SIDE[0], row.right - TIE_SIDE[1]):
        canvas.box("Metal1", x, ring_top - 100, x + TIE_SIDE[1] - TIE_SIDE[0], row.bottom + TIE_SIDE[1])

    # loads: Y on the left of Q_A, Y_N on the right of Q_B
    space = rule("EXTB.c") + rule("Rsil.e")
    left_out = load_string(layout, canvas, table, name, row.left - space, load_bottom, f"{name}_load_y", -1)
    right_out = load_string(layout, canvas, table, name, row.right + space, load_bottom, f"{name}_load_yn", 1)

    # emitters to R_D, R_D to the drains inside the tail
    e_left, e_right = left_hbt["E"][0], right_hbt["E"][0]
    canvas.box("Metal2", e_left.left, e_left.bottom, e_right.right, e_left.top)
    riser = tail_ports["E"][0]
    jog = ring_top + rule("Mn.e") + m2 // 2 + 20
    column = e_left.left + m2 // 2
    path(canvas, "Metal2", [(riser.center().x, riser.top), (riser.center().x, jog), (column, jog), (column, e_left.bottom)], m2)

    # bases to the input pins
    pins = {}
    for key, device, track in (("A", left_hbt, 14), ("A_N", right_hbt, 24)):
        base = device["B"][0]
        x = template.track_x(track)
        if not base.left < x < base.right:
            raise ValueError(f"the {key} track at {x} nm misses its base {base}")
        stack(canvas, x, base.center().y, "Metal1", "Metal2", vertical=False)
        wire(canvas, "Metal2", (x, row.bottom + TIE_SIDE[1]), (x, base.center().y), m2)
        pins[key] = (x, (row.bottom + TIE_SIDE[1] + base.center().y) // 2)

    # collector of Q_B (A_N) to the left load, Y: Metal2 over Q_A
    collector = right_hbt["C"][0]
    x_y = template.track_x(4)
    high = collector.top + rule("Mn.b") + m2
    stack(canvas, collector.left + 200, collector.center().y, "Metal1", "Metal2", vertical=False)
    path(canvas, "Metal2", [(collector.left + 200, collector.center().y), (collector.left + 200, high), (x_y, high),
                            (x_y, left_out.center().y)], m2)
    stack(canvas, x_y, left_out.center().y, "Metal1", "Metal2")
    pins["Y"] = (x_y, (left_out.center().y + high) // 2)

    # collector of Q_A (A) to the right load, Y_N: Metal3 over Q_B
    collector = left_hbt["C"][0]
    x_yn = template.track_x(33)
    start = collector.right - 200
    stack(canvas, start, collector.center().y, "Metal1", "Metal3", vertical=False)
    wire(canvas, "Metal3", (start, collector.center().y), (x_yn, collector.center().y), m2)
    stack(canvas, x_yn, collector.center().y, "Metal2", "Metal3")
    wire(canvas, "Metal2", (x_yn, collector.center().y), (x_yn, right_out.center().y), m2)
    stack(canvas, x_yn, right_out.center().y, "Metal1", "Metal2")
    pins["Y_N"] = (x_yn, (right_out.center().y + collector.center().y) // 2)

    # VBIAS down to the tail's gate strap
    gate = tail_ports["G"][0]
    low, _ = template.vbias_band()
    for x in (gate.left + 600, gate.right - 600):
        stack(canvas, x, gate.center().y, "Metal1", "Metal3", vertical=False)
        wire(canvas, "Metal3", (x, gate.center().y), (x, low + m2), m2)

    for key, (x, y) in pins.items():
        canvas.text("Metal2.text", key, x, y)
    signal = [Pin("A", "INPUT", "SIGNAL", ("Metal2",)), Pin("A_N", "INPUT", "SIGNAL", ("Metal2",)),
              Pin("Y", "OUTPUT", "SIGNAL", ("Metal2",)), Pin("Y_N", "OUTPUT", "SIGNAL", ("Metal2",))]
    return Cell(name, canvas.cell, width, signal + rail_pins())
