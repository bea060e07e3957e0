import dataclasses

import klayout.db as db

from . import parameters as parameter_table
from . import template
from .devices import TailSize, head_contacts, resistor, resistor_head, resistor_string, rule, tail, via_pad
from .geometry import Canvas, cut_row, snap, snap_up
from .lef import Pin
from .npn import npn13g2
from .template import ROW_HEIGHT, cut_pitch, cut_size, cuts_for, enclosure

TIE_SIDE = 200, 700        # the npn13G2 tie ring's Activ band, from its pSD edge
TIE_OVERLAP = 900          # abutted npn13G2 share one tie side
GATE_TAP = 420             # from a tail's gate strap's left end to its VBIAS via stack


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


def tail_size(table, replica=False):
    unit = "replica_tail" if replica else "unit_tail"
    return TailSize(table(unit, "fingers"), table.nm("unit_tail", "finger_width"), table.nm("unit_tail", "length"),
                    round(table(unit, "current") * 1000))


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


def via_array(canvas, x, y, lower, upper, current, columns=None):
    """Enough vias for this current (uA) from one metal up to another, in an array centred at (x, y), with both metals
    enclosing it. Returns the array's outer metal box."""
    names = [metal for metal, _, _ in STACK] + ["Metal5"]
    box = None
    for low, cut, high in STACK[names.index(lower):names.index(upper)]:
        count = cuts_for(current, cut)
        across = columns or min(count, 4)
        rows = -(-count // across)
        size, pitch = cut_size(cut), cut_pitch(cut)
        if across > 3 and rows > 3:
            raise ValueError(f"a {across} by {rows} array of {cut} needs the wider array spacing")
        left = snap(x - ((across - 1) * pitch + size) // 2)
        bottom = snap(y - ((rows - 1) * pitch + size) // 2)
        for column in range(across):
            for row in range(rows):
                canvas.box(cut, left + column * pitch, bottom + row * pitch, left + column * pitch + size,
                           bottom + row * pitch + size)
        cuts = db.Box(left, bottom, left + (across - 1) * pitch + size, bottom + (rows - 1) * pitch + size)
        for metal in (low, high):
            cap = enclosure(metal, cut, True)
            pad = cuts.enlarged(cap, cap)
            canvas.box(metal, pad.left, pad.bottom, pad.right, pad.top)
            box = pad if box is None else box + pad
    return box


def buf(layout):
    """osv_buf_1: one switching pair on a unit tail, R_D outside the tail's ring, rppd loads beside the pair.
    The inputs cross once on Metal3 and Metal4, so that each true pin lies left of its complement."""
    table = parameters()
    name = "osv_buf_1"
    canvas = Canvas(layout, name)
    nx = table(name, "nx")
    current = round(table("unit_tail", "current") * 1000)
    m2 = width_of("Metal2")
    wide2, wide3 = template.width_for(current, "Metal2"), template.width_for(current, "Metal3")
    salicide = max(rule("Rppd.d"), rule("Sal.c"), rule("Rppd.b"))

    # TAIL ON THE SUBSTRATE TIE, R_D BESIDE IT
    tail_device = tail(layout, tail_size(table), f"{name}_tail")
    tail_left, tail_bottom = 300, template.tie_band()[0]
    canvas.place(tail_device.cell, tail_left, tail_bottom)
    tail_ports = moved(tail_device.ports, tail_left, tail_bottom)
    ring_top = tail_bottom + tail_device.box.height()

    rd_width, rd_length = table.nm(name, "rd_width"), table.nm(name, "rd_length")
    if head_contacts(rd_width) < template.cuts_for(current, "Cont"):
        raise ValueError(f"{name}: R_D of {rd_width} nm holds too few contacts across its head for {current} uA")
    rd_left = tail_left + tail_device.box.width() + rule("pSD.c1") + rule("EXTB.c") + salicide + 300
    rd_bottom = snap_up(template.tie_band()[1] + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d") + resistor_head("rppd"))
    rd_drain, rd_emitter, rd_extent = resistor_string(layout, canvas, "rppd", rd_width, rd_length, table(name, "rd_segments"),
                                                      rd_left, rd_bottom, f"{name}_rd", start_top=True)

    # HBT PAIR AND LOADS
    load_width, load_length = table.nm(name, "load_width"), table.nm(name, "load_length")
    if head_contacts(load_width) < template.cuts_for(current, "Cont"):
        raise ValueError(f"{name}: a load of {load_width} nm holds too few contacts across its head for {current} uA")
    load_head = resistor_head("rppd")
    hbt_left = template.side_margin() + salicide + load_width + salicide + rule("EXTB.c")
    hbt_bottom = snap_up(ring_top + rule("pSD.c1") + rule("pSD.b"))
    (q_l, q_r), row = hbt_row(layout, canvas, nx, 2, hbt_left, hbt_bottom)
    load_top = template.ROW_HEIGHT - rule("pSD.b") - rule("Rppd.b") - load_head
    load_bottom = load_top - load_length
    load = resistor(layout, "rppd", load_width, load_length, f"{name}_load")
    loads = {}
    for key, x in (("Y", hbt_left - rule("EXTB.c") - salicide - load_width), ("Y_N", row.right + rule("EXTB.c") + salicide)):
        canvas.place(load.cell, x, load_bottom)
        low, high = (boxes[0].moved(db.Vector(x, load_bottom)) for boxes in load.ports.values())
        canvas.box("Metal1", high.left, high.bottom, high.right, template.vcc_band()[0] + rule("M1.a"))
        loads[key] = low
    width = snap_up(max(loads["Y_N"].right, rd_extent.right) + salicide + template.side_margin(), template.SITE_WIDTH)
    stacks = [template.track_x(n) for n in (2, width // template.SITE_WIDTH // 2, width // template.SITE_WIDTH - 2)]
    template.rails(canvas, width, stacks=stacks)

    # HBT TIES DOWN TO THE TAIL'S RING
    for x in (row.left + TIE_SIDE[0], row.center().x - TIE_OVERLAP // 2 + TIE_SIDE[0], row.right - TIE_SIDE[1]):
        canvas.box("Metal1", x, ring_top - 100, x + TIE_SIDE[1] - TIE_SIDE[0], row.bottom + TIE_SIDE[1])

    # COLLECTORS TO THE LOADS ON WIDE METAL2
    pins = {}
    above = q_l["E"][0].top + rule("Mn.e") + wide2 // 2
    for key, device in (("Y", q_l), ("Y_N", q_r)):
        collector, head = device["C"][0], loads[key]
        pad = db.Box(collector.left, collector.bottom, collector.right, snap_up(above + wide2 // 2))
        canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        landing = via_array(canvas, pad.center().x, pad.center().y, "Metal1", "Metal2", current)
        drop = via_array(canvas, head.center().x, head.center().y, "Metal1", "Metal2", current, columns=6)
        path(canvas, "Metal2", [(drop.center().x, drop.center().y), (drop.center().x, above), (landing.center().x, above)], wide2)
        x = template.track_x(round(drop.center().x / template.TRACK))
        pins[key] = (x, above)

    # EMITTERS ON METAL3 TO R_D'S FREE HEAD; ITS FIRST HEAD TO THE DRAIN STRAP
    e_left, e_right = q_l["E"][0], q_r["E"][0]
    canvas.box("Metal2", e_left.left, e_left.bottom, e_right.right, e_left.top)
    start = via_array(canvas, e_right.right - 600, e_right.center().y, "Metal2", "Metal3", current, columns=2)
    end = via_array(canvas, rd_emitter.center().x, rd_emitter.center().y, "Metal1", "Metal3", current)
    path(canvas, "Metal3", [(start.center().x, start.center().y), (end.center().x, start.center().y),
                            (end.center().x, end.center().y)], wide3)

    strap = tail_ports["D"][0]
    landing = via_array(canvas, rd_drain.center().x, rd_drain.center().y, "Metal1", "Metal2", current)
    canvas.box("Metal2", strap.left, strap.bottom, landing.right, strap.top)
    canvas.box("Metal2", landing.left, landing.bottom, landing.right, strap.top)

    # INPUTS, CROSSED: A UNDER Q_L DRIVES Q_R'S BASE, A_N UNDER Q_R DRIVES Q_L'S BASE
    base_l, base_r = q_l["B"][0], q_r["B"][0]
    pin_low = row.bottom + TIE_SIDE[1] + m2
    x_a, x_an = template.track_x(base_l.center().x // template.TRACK), template.track_x(base_r.center().x // template.TRACK)
    x_to_r, x_to_l = x_an + 2 * template.TRACK, x_a - 2 * template.TRACK
    m3, m4 = width_of("Metal3"), width_of("Metal4")
    wire(canvas, "Metal2", (x_a, pin_low), (x_a, pin_low + 800), m2)
    stack(canvas, x_a, pin_low + 100, "Metal2", "Metal3")
    path(canvas, "Metal3", [(x_a, pin_low + 100), (x_to_r, pin_low + 100), (x_to_r, base_r.center().y)], m3)
    stack(canvas, x_to_r, base_r.center().y, "Metal1", "Metal3", along={"Metal1": False, "Metal2": False, "Metal3": False})
    wire(canvas, "Metal2", (x_an, pin_low), (x_an, pin_low + 800), m2)
    stack(canvas, x_an, pin_low + 700, "Metal2", "Metal4", along={"Metal3": False})
    path(canvas, "Metal4", [(x_an, pin_low + 700), (x_to_l, pin_low + 700), (x_to_l, base_l.center().y)], m4)
    stack(canvas, x_to_l, base_l.center().y, "Metal1", "Metal4",
          along={"Metal1": False, "Metal2": False, "Metal3": False, "Metal4": False})
    pins["A"], pins["A_N"] = (x_a, pin_low + 400), (x_an, pin_low + 400)

    # VBIAS DOWN TO THE TAIL'S GATE STRAP, TAPPED NEAR ITS LEFT END, CLEAR OF THE RING AND THE DRAIN STRAP
    gate = tail_ports["G"][0]
    vbias_taps(canvas, gate, [gate.left + GATE_TAP])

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


def vbias_taps(canvas, gate, xs, along=None):
    """Join a tail's gate strap or a resistor's head to the VBIAS rail: vias up to Metal3 and a Metal3 stub."""
    low, _ = template.vbias_band()
    for x in xs:
        stack(canvas, x, gate.center().y, "Metal1", "Metal3", along=along or {"Metal1": False})
        wire(canvas, "Metal3", (x, gate.center().y), (x, low + width_of("Metal3")), width_of("Metal3"))


def bias(layout):
    """osv_bias_1: a one-fifth replica of the buffer's half circuit, an NPN diode, an error amplifier and a follower
    with a divider onto VBIAS."""
    table = parameters()
    name = "osv_bias_1"
    canvas = Canvas(layout, name)
    nx = table(name, "nx")
    branch = round(table("replica_tail", "current") * 1000)
    lane = template.width_for(branch, "Metal2")
    tie = template.tie_band()[0]
    salicide = max(rule("Rppd.d"), rule("Sal.c"), rule("Rppd.b"))
    beside = rule("pSD.c1") + rule("EXTB.c") + salicide    # from a ring's Activ to a resistor's poly
    head_space = rule("EXTB.c") + rule("Rppd.d")
    low_bottom = snap_up(template.tie_band()[1] + rule("pSD.c1") + head_space + resistor_head("rppd"))

    def string(key, x, bottom, start_top=False):
        return resistor_string(layout, canvas, "rppd", table.nm(name, f"{key}_width"), table.nm(name, f"{key}_length"),
                               table(name, f"{key}_segments"), x, bottom, f"{name}_{key}", start_top=start_top)

    # BOTTOM ROW: T2, R_D2, T3, T1, R_D1, R_REF, R_A, R_B
    replica = tail(layout, tail_size(table, replica=True), f"{name}_replica")
    ports, drains = {}, {}
    x = 300
    for key in ("T2", "T3", "T1"):
        canvas.place(replica.cell, x, tie)
        ports[key] = moved(replica.ports, x, tie)
        gate = ports[key]["G"][0]
        vbias_taps(canvas, gate, [gate.left + GATE_TAP])
        x += replica.box.width()
        if key != "T3":
            x += beside
            drains[key] = string("rd", x, low_bottom, start_top=True)
            x = drains[key][2].right + beside
        else:
            x += 400
    ring_top = ports["T1"]["D"][0].top
    # R_REF's first head stands under a rail stack, so that VCC comes straight down to it on Metal4
    x += string_gap() - beside
    ref_width = table.nm(name, "ref_width")
    vcc_track = template.track_x(-(-(x + ref_width // 2) // template.TRACK))
    x = vcc_track - ref_width // 2
    reference = string("ref", x, low_bottom)
    x = reference[2].right + string_gap()
    f_end, vbias_a, extent = string("divider_top", x, low_bottom)
    x = extent.right + string_gap()
    vbias_b, vee_end, bottom_extent = string("divider_bottom", x, low_bottom)
    canvas.box("Metal1", vee_end.left, template.vee_band()[1] - 100, vee_end.right, vee_end.top)
    for end in (vbias_a, vbias_b):
        vbias_taps(canvas, end, [end.center().x], along={"Metal1": False, "Metal2": False, "Metal3": False})

    # TOP ROW: Q_D, Q5, Q4, Q6 AND THE COLLECTOR STRINGS
    hbt_bottom = snap_up(ring_top + rule("pSD.c1") + rule("pSD.b"))
    (q_d, q_5, q_4, q_6), row = hbt_row(layout, canvas, nx, 4, 400, hbt_bottom)
    rings = [(ports[key]["VEE"][0].left, ports[key]["VEE"][0].right) for key in ports]
    for n in range(5):
        x = row.left + n * (row.width() - TIE_OVERLAP) // 4 + TIE_SIDE[0]
        if any(left <= x and x + TIE_SIDE[1] - TIE_SIDE[0] <= right for left, right in rings):
            canvas.box("Metal1", x, ring_top - 100, x + TIE_SIDE[1] - TIE_SIDE[0], row.bottom + TIE_SIDE[1])
    top_bottom = snap_up(hbt_bottom + rule("pSD.c1") + head_space + resistor_head("rppd"))
    strings = {}
    x = row.right + rule("EXTB.c") + salicide
    for key, part in (("C5", "amp_load"), ("C4", "amp_load"), ("X", "follower_collector")):
        start, end, extent = string(part, x, top_bottom, start_top=table(name, f"{part}_segments") % 2 == 0)
        if table(name, f"{part}_segments") % 2:
            start, end = end, start
        strings[key] = end
        canvas.box("Metal1", start.left, start.bottom, start.right, template.vcc_band()[0] + rule("M1.a"))
        x = extent.right + string_gap()
    width = snap_up(max(extent.right, bottom_extent.right) + salicide + template.side_margin(), template.SITE_WIDTH)
    stacks = sorted({template.track_x(7), template.track_x(30), vcc_track, template.track_x(width // template.SITE_WIDTH - 3)})
    template.rails(canvas, width, stacks=stacks)

    # Q_D AS A DIODE FROM VCC
    base, collector = q_d["B"][0], q_d["C"][0]
    canvas.box("Metal1", collector.left, base.bottom, collector.left + width_of("Metal1") + 40, collector.top)
    x = template.track_x(7)
    stack(canvas, x, collector.center().y, "Metal1", "Metal4", vertical=False)
    wire(canvas, "Metal4", (x, collector.center().y), (x, template.vcc_band()[0] + 300), width_of("Metal4"))

    # DRAIN STRAPS TO THE R_D STRINGS
    for key in ("T2", "T1"):
        strap, first = ports[key]["D"][0], drains[key][0]
        landing = via_array(canvas, first.center().x, first.center().y, "Metal1", "Metal2", branch)
        canvas.box("Metal2", strap.left, strap.bottom, landing.right, strap.top)
        canvas.box("Metal2", landing.left, landing.bottom, landing.right, strap.top)

    # LOW CHANNEL ON METAL2: B FROM R_D2 TO Q_D'S EMITTER AND Q5'S BASE; A FROM R_D1 TO Q4'S BASE AND R_REF
    low = row.bottom + TIE_SIDE[1] + rule("Mn.b") + lane // 2
    emitter, base = q_d["E"][0], q_5["B"][0]
    free = drains["T2"][1]
    riser = via_array(canvas, free.center().x, free.center().y, "Metal1", "Metal2", branch)
    x_emitter, x_base = emitter.left + 400, base.left + 250
    path(canvas, "Metal2", [(riser.center().x, riser.center().y), (riser.center().x, low), (x_emitter, low),
                            (x_emitter, emitter.bottom + 100)], lane)
    path(canvas, "Metal2", [(riser.center().x, low), (x_base, low), (x_base, base.center().y)], lane)
    stack(canvas, x_base, base.center().y, "Metal1", "Metal2", vertical=False)

    base, free, top_end = q_4["B"][0], drains["T1"][1], reference[1]
    riser = via_array(canvas, free.center().x, free.center().y, "Metal1", "Metal2", branch)
    join = via_array(canvas, top_end.center().x, top_end.center().y, "Metal1", "Metal2", branch)
    x_base = base.left + 450
    path(canvas, "Metal2", [(join.center().x, join.center().y), (join.center().x, low), (x_base, low),
                            (x_base, base.center().y)], lane)
    wire(canvas, "Metal2", (riser.center().x, riser.center().y), (riser.center().x, low), lane)
    stack(canvas, x_base, base.center().y, "Metal1", "Metal2", vertical=False)

    # VCC DOWN TO R_REF'S FIRST HEAD ON METAL4
    first = reference[0]
    landing = snap_up(max(first.center().y, template.rail_keepout() + 400))
    canvas.box("Metal1", first.left, first.bottom, first.right, landing + 100)
    stack(canvas, vcc_track, landing, "Metal1", "Metal4")
    wire(canvas, "Metal4", (vcc_track, landing), (vcc_track, template.vcc_band()[0] + 300), width_of("Metal4"))

    # P: THE PAIR'S EMITTERS TO T3'S DRAIN
    left, right = q_5["E"][0], q_4["E"][0]
    canvas.box("Metal2", left.left, left.bottom, right.right, left.top)
    drain = ports["T3"]["D"][0]
    jog = snap(drain.top + rule("Mn.b") + lane // 2 + 50)
    x = q_5["E"][0].right + 600
    path(canvas, "Metal2", [(drain.center().x, drain.top), (drain.center().x, jog), (x, jog), (x, left.bottom + 100)], lane)

    # HIGH CHANNELS ON METAL3 ABOVE THE STRINGS, DROPS ON METAL4: C5, C4, X
    m3, m4 = width_of("Metal3"), width_of("Metal4")
    highest = max([end.center().y for end in strings.values()] + [device["C"][0].center().y for device in (q_5, q_4, q_6)])
    channel = snap(highest + lane // 2 + rule("Mn.b") + m3 // 2 + 100)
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

    # F: THE FOLLOWER'S EMITTER DOWN TO R_A, JOGGING ON METAL3 BETWEEN THE ROWS
    emitter = follower["E"][0]
    stack(canvas, column, emitter.center().y, "Metal2", "Metal4")
    between = snap((ring_top + row.bottom) // 2)
    target = f_end.center().x
    landing = snap_up(max(f_end.center().y, template.rail_keepout() + 400))
    canvas.box("Metal1", f_end.left, f_end.bottom, f_end.right, landing + 100)
    wire(canvas, "Metal4", (column, emitter.center().y), (column, between), m4)
    stack(canvas, column, between, "Metal3", "Metal4", vertical=False)
    wire(canvas, "Metal3", (column, between), (target, between), m3)
    stack(canvas, target, between, "Metal3", "Metal4", vertical=False)
    wire(canvas, "Metal4", (target, between), (target, landing), m4)
    stack(canvas, target, landing, "Metal1", "Metal4")

    return Cell(name, canvas.cell, width, rail_pins("OUTPUT"), stacks)
