"""Row cells drawn from the rule table, the template and the parameter table."""

import dataclasses

import klayout.db as db

from . import parameters as parameter_table
from . import template
from .devices import TailSize, resistor_head, resistor_string, rule, tail, via_pad
from .geometry import Canvas, cut_row, snap, snap_up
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
    stacks: list           # x of the rail stacks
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


def stack(canvas, x, y, lower, upper, count=1, vertical=True, along=None):
    """Vias from one metal up to another, centred at (x, y); along gives some metals' pads their own direction."""
    names = [metal for metal, _, _ in STACK] + ["Metal5"]
    for low, cut, high in STACK[names.index(lower):names.index(upper)]:
        via_pad(canvas, cut, low, high, x, y, count, vertical, along)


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


def load_string(layout, canvas, table, cell, left, bottom, name, leftward):
    """A load of rsil segments, the nearest to the transistors first: the output at its lower head, VCC at the far
    segment's upper head."""
    segments = table(cell, "load_segments")
    if segments % 2 == 0:
        raise ValueError("a load needs an odd number of segments, so that its output and VCC ends lie at opposite sides")
    output, far, _ = resistor_string(layout, canvas, "rsil", table.nm(cell, "load_width"), table.nm(cell, "load_length"),
                                     segments, left, bottom, name, leftward)
    canvas.box("Metal1", far.left, far.bottom, far.right, template.vcc_band()[0] + rule("M1.a"))
    return output


# CELLS

def fill(layout, sites):
    name = f"osv_fill_{sites}"
    canvas = Canvas(layout, name)
    width = sites * template.SITE_WIDTH
    stacks = [template.track_x(n) for n in range(2, sites, 4)] if sites > 1 else []
    template.rails(canvas, width, stacks=stacks, tie=sites > 1)
    return Cell(name, canvas.cell, width, rail_pins(), stacks, spacer=True)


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

    stacks = [template.track_x(n) for n in (2, 19, 36)]
    template.rails(canvas, width, stacks=stacks)
    canvas.place(tail_device.cell, tail_left, tail_bottom)
    tail_ports = {key: [box.moved(db.Vector(tail_left, tail_bottom)) for box in boxes] for key, boxes in tail_device.ports.items()}
    (left_hbt, right_hbt), row = hbt_row(layout, canvas, nx, 2, hbt_left, hbt_bottom)

    # HBT ties down to the tail's ring
    ring_top = tail_ports["D"][0].top
    for x in (row.left + TIE_SIDE[0], row.center().x - TIE_OVERLAP // 2 + TIE_SIDE[0], row.right - TIE_SIDE[1]):
        canvas.box("Metal1", x, ring_top - 100, x + TIE_SIDE[1] - TIE_SIDE[0], row.bottom + TIE_SIDE[1])

    # loads: Y on the left of Q_A, Y_N on the right of Q_B
    space = rule("EXTB.c") + rule("Rsil.e")
    left_out = load_string(layout, canvas, table, name, row.left - space, load_bottom, f"{name}_load_y", True)
    right_out = load_string(layout, canvas, table, name, row.right + space, load_bottom, f"{name}_load_yn", False)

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
    vbias_taps(canvas, gate, [gate.left + 600, gate.right - 600])

    for key, (x, y) in pins.items():
        canvas.text("Metal2.text", key, x, y)
    signal = [Pin("A", "INPUT", "SIGNAL", ("Metal2",)), Pin("A_N", "INPUT", "SIGNAL", ("Metal2",)),
              Pin("Y", "OUTPUT", "SIGNAL", ("Metal2",)), Pin("Y_N", "OUTPUT", "SIGNAL", ("Metal2",))]
    return Cell(name, canvas.cell, width, signal + rail_pins(), stacks)


def moved(ports, x, y):
    return {key: [box.moved(db.Vector(x, y)) for box in boxes] for key, boxes in ports.items()}


def string_gap():
    """Poly to poly between two rppd strings, so that their SalBlock, pSD and EXTBlock keep their spacings."""
    return 2 * max(rule("Rppd.d"), rule("Sal.c"), rule("Rppd.b")) + max(rule("Sal.b"), rule("pSD.b"), rule("EXTB.b"))


def vbias_taps(canvas, gate, xs):
    """Join a tail's gate strap to the VBIAS rail: vias up to Metal3 and a Metal3 stub into the rail."""
    low, _ = template.vbias_band()
    for x in xs:
        stack(canvas, x, gate.center().y, "Metal1", "Metal3", vertical=False)
        wire(canvas, "Metal3", (x, gate.center().y), (x, low + width_of("Metal3")), width_of("Metal3"))


def bias(layout):
    """osv_bias_1: a one-fifth replica of the buffer's half circuit, an NPN diode, an error amplifier and a follower
    with a divider onto VBIAS."""
    table = parameters()
    name = "osv_bias_1"
    canvas = Canvas(layout, name)
    nx = table(name, "nx")
    m2 = width_of("Metal2")
    width = 69 * template.SITE_WIDTH
    tie = template.tie_band()[0]
    gap = 400

    # TAILS ON THE SUBSTRATE TIE
    replica = tail(layout, tail_size(table, name, replica=True), f"{name}_replica")
    amplifier = tail(layout, tail_size(table, None, replica=True), f"{name}_amplifier")
    x_t2 = 300
    x_t3 = x_t2 + replica.box.width() + gap
    x_t1 = x_t3 + amplifier.box.width() + gap
    stacks = [template.track_x(n) for n in (7, 30, 52, 64)]
    template.rails(canvas, width, stacks=stacks)
    ports = {}
    for key, device, x in (("T2", replica, x_t2), ("T3", amplifier, x_t3), ("T1", replica, x_t1)):
        canvas.place(device.cell, x, tie)
        ports[key] = moved(device.ports, x, tie)
        gate = ports[key]["G"][0]
        vbias_taps(canvas, gate, [gate.center().x])
    ring_top = ports["T1"]["D"][0].top

    # HBT ROW: Q_D, Q5, Q4, Q6
    hbt_left, hbt_bottom = 400, 7200
    (q_d, q_5, q_4, q_6), row = hbt_row(layout, canvas, nx, 4, hbt_left, hbt_bottom)
    rings = [(x, x + device.box.width()) for device, x in ((replica, x_t2), (amplifier, x_t3), (replica, x_t1))]
    for n in range(5):
        x = row.left + n * (row.width() - TIE_OVERLAP) // 4 + TIE_SIDE[0]
        if any(left <= x and x + TIE_SIDE[1] - TIE_SIDE[0] <= right for left, right in rings):
            canvas.box("Metal1", x, ring_top - 100, x + TIE_SIDE[1] - TIE_SIDE[0], row.bottom + TIE_SIDE[1])

    # RESISTOR STRINGS
    rppd = table.nm(name, "ref_width")
    head_space = rule("EXTB.c") + rule("Rppd.d")
    top_bottom = snap_up(ring_top + rule("pSD.c1") + head_space + resistor_head("rppd"))
    strings = {}
    x = row.right + rule("EXTB.c") + max(rule("Rppd.d"), rule("Sal.c"))
    for key, part in (("C5", "amp_load"), ("C4", "amp_load"), ("X", "follower_collector"), ("A", "ref")):
        start, end, extent = resistor_string(layout, canvas, "rppd", rppd, table.nm(name, f"{part}_length"),
                                             table(name, f"{part}_segments"), x, top_bottom, f"{name}_r{key.lower()}",
                                             start_top=True)
        strings[key] = end
        canvas.box("Metal1", start.left, start.bottom, start.right, template.vcc_band()[0] + rule("M1.a"))
        x = extent.right + string_gap()
    if extent.right + max(rule("Rppd.d"), rule("Sal.c")) + rule("EXTB.b") // 2 > width:
        raise ValueError(f"{name}: the resistor strings end at {extent.right} nm, too near the cell's side at {width} nm")

    low_bottom = snap_up(template.tie_band()[1] + rule("pSD.c1") + head_space + resistor_head("rppd"))
    x = snap(q_6["E"][0].center().x - rppd // 2)
    if x < x_t1 + replica.box.width() + rule("pSD.c1") + rule("EXTB.c") + max(rule("Rppd.d"), rule("Sal.c")):
        raise ValueError(f"{name}: R_A under the follower's emitter would meet T1's ring")
    f_end, vbias_a, extent = resistor_string(layout, canvas, "rppd", rppd, table.nm(name, "divider_top_length"),
                                             table(name, "divider_top_segments"), x, low_bottom, f"{name}_ra")
    x = extent.right + string_gap()
    vbias_b, vee_end, extent = resistor_string(layout, canvas, "rppd", rppd, table.nm(name, "divider_bottom_length"),
                                               table(name, "divider_bottom_segments"), x, low_bottom, f"{name}_rb")
    canvas.box("Metal1", vee_end.left, template.vee_band()[1] - 100, vee_end.right, vee_end.top)
    for end in (vbias_a, vbias_b):
        vbias_taps(canvas, end, [end.center().x])

    # Q_D AS A DIODE FROM VCC
    base, collector = q_d["B"][0], q_d["C"][0]
    canvas.box("Metal1", collector.left, base.bottom, collector.left + width_of("Metal1") + 40, collector.top)
    x = template.track_x(7)
    stack(canvas, x, collector.center().y, "Metal1", "Metal4", vertical=False)
    wire(canvas, "Metal4", (x, collector.center().y), (x, template.vcc_band()[0] + 300), width_of("Metal4"))

    # LOW CHANNEL ON METAL2: B from T2 to Q_D's emitter and Q5's base, A from T1 to Q4's base and R_REF
    low = row.bottom + TIE_SIDE[1] + rule("Mn.b") + m2 // 2
    riser = ports["T2"]["E"][0]
    emitter, base = q_d["E"][0], q_5["B"][0]
    x_emitter, x_base = emitter.left + 400, base.left + 250
    path(canvas, "Metal2", [(riser.center().x, riser.top), (riser.center().x, low), (x_base, low), (x_base, base.center().y)], m2)
    wire(canvas, "Metal2", (x_emitter, low), (x_emitter, emitter.bottom + 100), m2)
    stack(canvas, x_base, base.center().y, "Metal1", "Metal2", vertical=False)

    riser, base, reference = ports["T1"]["E"][0], q_4["B"][0], strings["A"]
    x_base, x_ref = base.left + 450, reference.center().x
    path(canvas, "Metal2", [(riser.center().x, riser.top), (riser.center().x, low), (x_ref, low),
                            (x_ref, reference.center().y)], m2)
    wire(canvas, "Metal2", (x_base, low), (x_base, base.center().y), m2)
    stack(canvas, x_base, base.center().y, "Metal1", "Metal2", vertical=False)
    stack(canvas, x_ref, reference.center().y, "Metal1", "Metal2")

    # P: THE PAIR'S EMITTERS TO T3'S DRAIN
    left, right = q_5["E"][0], q_4["E"][0]
    canvas.box("Metal2", left.left, left.bottom, right.right, left.top)
    drain = ports["T3"]["D"][0]
    jog = snap(drain.top + rule("Mn.b") + m2 // 2 + 50)
    x = q_5["E"][0].right + 600
    path(canvas, "Metal2", [(drain.center().x, drain.top), (drain.center().x, jog), (x, jog), (x, left.bottom + 100)], m2)

    # HIGH CHANNELS ON METAL3 ABOVE THE STRINGS, DROPS ON METAL4: C5, C4, X
    m3, m4 = width_of("Metal3"), width_of("Metal4")
    channel = snap(max(end.center().y for end in strings.values()) + m2 // 2 + rule("Mn.b") + width_of("Metal3") // 2 + 100)
    follower = q_6
    column = follower["E"][0].center().x
    for key, collector, x_start, drops in (("C5", q_5["C"][0], q_5["C"][0].left + 300, [follower["B"][0].left + 300]),
                                           ("C4", q_4["C"][0], q_4["C"][0].right - 300, []),
                                           ("X", follower["C"][0], column, [])):
        end = strings[key]
        y = collector.center().y
        taps = [(x_start, y)] + [(x, follower["B"][0].center().y) for x in drops] + [(end.center().x, end.center().y)]
        for x, tap_y in taps:
            stack(canvas, x, tap_y, "Metal1", "Metal4", along={"Metal1": False, "Metal2": False, "Metal3": False})
            stack(canvas, x, channel, "Metal3", "Metal4", vertical=False)
            wire(canvas, "Metal4", (x, tap_y), (x, channel), m4)
        xs = [x for x, _ in taps]
        wire(canvas, "Metal3", (min(xs), channel), (max(xs), channel), m3)
        channel += rule("Mn.b") + m3 + 50

    # F: THE FOLLOWER'S EMITTER DOWN TO R_A, BELOW THE X COLUMN
    emitter = follower["E"][0]
    stack(canvas, column, emitter.center().y, "Metal2", "Metal4")
    # the stack stands a little above R_A's head, with its Metal1 reaching down onto it, to keep out of the rails' band
    landing = snap_up(max(f_end.center().y, template.rail_keepout() + 400))
    canvas.box("Metal1", f_end.left, f_end.bottom, f_end.right, landing + 100)
    wire(canvas, "Metal4", (column, emitter.center().y), (column, landing), m4)
    stack(canvas, column, landing, "Metal1", "Metal4")

    return Cell(name, canvas.cell, width, rail_pins("OUTPUT"), stacks)
