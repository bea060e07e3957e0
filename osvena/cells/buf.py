import klayout.db as db

from .. import template
from ..devices import hbt_row, head_contacts, moved, resistor, resistor_head, resistor_margin, resistor_string, tail
from ..geometry import Canvas, snap, snap_up
from ..npn import npn13g2
from ..template import ACROSS_PITCH, RING_WIDTH, TRACK, least_width, rule, via_reach, via_stack, width_for
from .wiring import Cell, label, parameters, path, rail_pins, signal_pins, tail_size, vbias_tap, wire

# Via2 at an input pin, its Metal2 pad along the pin and its Metal3 pad along the route
PIN_VIA = {"along": {"Metal2": "y", "Metal3": "x"}, "wired": ("Metal2", "Metal3")}
# Via1 onto a base, whose Metal1 runs across the device
BASE_VIA = {"along": "x", "wired": ("Metal1", "Metal2")}


def draw(layout):
    """One switching pair on a unit tail, with R_D beside the tail's ring and the rppd loads beside the pair.

    The pair is centred between the two input tracks, and each input reaches the far transistor's base on its own
    Metal3 track, so the inputs neither cross nor pass over each other's pin."""
    table = parameters()
    name = "osv_buf_1"
    canvas = Canvas(layout, name)
    nx = table(name, "nx")
    current = round(table("unit_tail", "current") * 1000)
    wide2, wide4 = width_for(current, "Metal2"), width_for(current, "Metal4")
    margin, side = resistor_margin(), template.side_margin()

    # TAIL ON THE SUBSTRATE TIE, R_D BESIDE ITS RING
    unit = tail(layout, tail_size(table, "unit_tail"), f"{name}_tail")
    tail_left, tail_bottom = side + rule("pSD.c1"), template.tie_band()[0]
    canvas.place(unit.cell, tail_left, tail_bottom)
    tail_ports = moved(unit.ports, tail_left, tail_bottom)
    ring = unit.box.moved(db.Vector(tail_left, tail_bottom))

    rd_width, rd_length = table.nm(name, "rd_width"), table.nm(name, "rd_length")
    if head_contacts(rd_width) < template.cuts_for(current, "Cont"):
        raise ValueError(f"{name}: R_D of {rd_width} nm holds too few contacts across its head for {current} uA")
    rd_left = ring.right + rule("pSD.c1") + rule("EXTB.c") + margin
    rd_bottom = snap_up(template.tie_band()[1] + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d") + resistor_head("rppd"))
    rd = resistor_string(layout, canvas, "rppd", rd_width, rd_length, table(name, "rd_segments"), rd_left, rd_bottom,
                         f"{name}_rd", start_top=True)

    # PAIR AND LOADS
    load_width, load_length = table.nm(name, "load_width"), table.nm(name, "load_length")
    if head_contacts(load_width) < template.cuts_for(current, "Cont"):
        raise ValueError(f"{name}: a load of {load_width} nm holds too few contacts across its head for {current} uA")
    device = npn13g2(layout, nx)
    row_width = 2 * device.width - device.shared
    least_left = side + margin + load_width + margin + rule("EXTB.c")
    centre = -(-(least_left + row_width // 2 - TRACK // 2) // TRACK) * TRACK + TRACK // 2
    row = hbt_row(layout, canvas, nx, 2, snap(centre - row_width // 2), snap_up(ring.top + rule("pSD.c1") + rule("pSD.b")))
    q_l, q_r = row.ports

    load_top = template.ROW_HEIGHT - rule("pSD.b") - rule("Rppd.b") - resistor_head("rppd")
    load = resistor(layout, "rppd", load_width, load_length, f"{name}_load")
    loads = {}
    for key, x in (("Y", row.box.left - rule("EXTB.c") - margin - load_width), ("Y_N", row.box.right + rule("EXTB.c") + margin)):
        canvas.place(load.cell, x, load_top - load_length)
        low, high = (boxes[0].moved(db.Vector(x, load_top - load_length)) for boxes in load.ports.values())
        canvas.box("Metal1", high.left, high.bottom, high.right, template.vcc_band()[0] + least_width("Metal1"))
        loads[key] = low
    width = snap_up(max(loads["Y_N"].right, rd.extent.right) + margin + side, template.SITE_WIDTH)
    stacks = template.rail_stack_tracks(width)
    template.rails(canvas, width, stacks=stacks)

    # HBT TIES DOWN TO THE TAIL'S RING
    band = device.tie[1] - device.tie[0]
    for x in row.ties:
        if ring.left <= x and x + band <= ring.right:
            canvas.box("Metal1", x, ring.top - RING_WIDTH, x + band, row.box.bottom + device.tie[1])

    # COLLECTORS TO THE LOADS ON WIDE METAL2
    pins = {}
    above = snap_up(q_l["E"][0].top + rule("Mn.e") + wide2 // 2)
    for key, ports in (("Y", q_l), ("Y_N", q_r)):
        collector, head = ports["C"][0], loads[key]
        pad = db.Box(collector.left, collector.bottom, collector.right, above + wide2 // 2)
        canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        landing = via_stack(canvas, pad.center().x, pad.center().y, "Metal1", "Metal2", current=current)["Metal2"]
        drop = via_stack(canvas, head.center().x, head.center().y, "Metal1", "Metal2", current=current,
                         columns=head_contacts(load_width))["Metal2"]
        path(canvas, "Metal2", [(drop.center().x, drop.center().y), (drop.center().x, above), (landing.center().x, above)],
             wide2)
        pins[key] = (template.track_x(round(drop.center().x / TRACK)), above)

    # EMITTERS DOWN TO R_D
    e_left, e_right = q_l["E"][0], q_r["E"][0]
    bar = db.Box(e_left.left, e_left.bottom, e_right.right, e_left.top)
    canvas.box("Metal2", bar.left, bar.bottom, bar.right, bar.top)
    tap, head = snap(bar.center().y), rd.last
    via_stack(canvas, centre, tap, "Metal2", "Metal4", current=current)
    via_stack(canvas, head.center().x, head.center().y, "Metal1", "Metal4", current=current)
    path(canvas, "Metal4", [(centre, tap), (centre, head.center().y), (head.center().x, head.center().y)], wide4)

    # DRAIN STRAP TO R_D'S FIRST HEAD
    strap = tail_ports["D"][0]
    landing = via_stack(canvas, rd.first.center().x, rd.first.center().y, "Metal1", "Metal2", current=current)["Metal2"]
    canvas.box("Metal2", strap.left, strap.bottom, landing.right, strap.top)
    canvas.box("Metal2", landing.left, landing.bottom, landing.right, strap.top)

    # INPUTS
    # A lies on the track left of the axis and drives Q_R. Its route takes the lower Metal3 track and A_N's the upper
    # one, three tracks apart, so that each pin keeps the two tracks between them for its own access.
    reach = via_reach("Metal2", "Metal3", **PIN_VIA).top
    low_track = template.across_track(strap.top + rule("Mn.e") + reach)
    high_track = low_track + 3 * ACROSS_PITCH
    if high_track + reach + rule("Mn.e") > bar.bottom:
        raise ValueError(f"{name}: the input tracks reach the emitter bar at {bar.bottom} nm")
    base_l, base_r = q_l["B"][0], q_r["B"][0]
    x_r = snap_up(base_r.left - via_reach("Metal1", "Metal2", **BASE_VIA).left)
    x_l = 2 * centre - x_r
    m2, m3 = least_width("Metal2"), least_width("Metal3")
    for key, x_pin, track, x_base, base in (("A", centre - TRACK // 2, low_track, x_r, base_r),
                                            ("A_N", centre + TRACK // 2, high_track, x_l, base_l)):
        first = low_track + ACROSS_PITCH if key == "A_N" else low_track
        last = high_track if key == "A_N" else high_track - ACROSS_PITCH
        canvas.box("Metal2", x_pin - m2 // 2, first - reach, x_pin - m2 // 2 + m2, last + reach)
        via_stack(canvas, x_pin, track, "Metal2", "Metal3", **PIN_VIA)
        wire(canvas, "Metal3", (x_pin, track), (x_base, track), m3)
        via_stack(canvas, x_base, track, "Metal2", "Metal3", **PIN_VIA)
        wire(canvas, "Metal2", (x_base, track), (x_base, base.center().y), m2)
        via_stack(canvas, x_base, base.center().y, "Metal1", "Metal2", **BASE_VIA)
        pins[key] = (x_pin, (first + last) // 2)

    # VBIAS DOWN TO THE TAIL'S GATE STRAP
    vbias_tap(canvas, tail_ports["G"][0])

    for key, (x, y) in pins.items():
        canvas.text("Metal2.text", key, x, y)
    label(canvas, "Metal2", "E", bar)
    label(canvas, "Metal2", "D", strap)
    label(canvas, "Metal1", "DM", rd.joins[0])
    label(canvas, "Metal1", "S", tail_ports["S"][0])
    return Cell(name, canvas.cell, width, signal_pins(["A", "A_N"], ["Y", "Y_N"]) + rail_pins(), stacks)
