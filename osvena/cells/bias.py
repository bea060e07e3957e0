import klayout.db as db

from .. import template
from ..devices import hbt_row, moved, resistor_head, resistor_margin, resistor_string, string_gap, tail
from ..geometry import Canvas, snap, snap_up
from ..npn import npn13g2
from ..template import TRACK, least_width, rule, via_reach, via_stack, width_for
from .wiring import Cell, label, parameters, path, rail_pins, tail_size, vbias_tap, wire

# a tap that leaves a device sideways: every pad runs along x
SIDEWAYS = {"along": "x"}
# a corner from a Metal4 drop to a Metal3 run
CORNER = {"along": {"Metal3": "x", "Metal4": "y"}, "wired": ("Metal3", "Metal4")}


def draw(layout):
    """osv_bias_1: a one-fifth replica of the buffer's half circuit, an NPN diode, an error amplifier and a follower
    with a divider onto VBIAS."""
    table = parameters()
    name = "osv_bias_1"
    canvas = Canvas(layout, name)
    nx = table(name, "nx")
    branch = round(table("replica_tail", "current") * 1000)
    lane = width_for(branch, "Metal2")
    m3, m4 = least_width("Metal3"), least_width("Metal4")
    tie = template.tie_band()[0]
    margin, side = resistor_margin(), template.side_margin()
    beside = rule("pSD.c1") + rule("EXTB.c") + margin      # from a ring's Activ to a resistor's poly
    rings_apart = 2 * rule("pSD.c1") + rule("pSD.b")       # Activ to Activ of two rings side by side
    low_bottom = snap_up(template.tie_band()[1] + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d") + resistor_head("rppd"))
    keepout = template.rail_keepout()

    def string(key, x, bottom, start_top=False):
        return resistor_string(layout, canvas, "rppd", table.nm(name, f"{key}_width"), table.nm(name, f"{key}_length"),
                               table(name, f"{key}_segments"), x, bottom, f"{name}_{key}", start_top=start_top)

    def above_keepout(head, stack_options):
        """A head's Metal1 raised clear of the rail keep-out, where a via stack can stand: the stack's y."""
        y = snap_up(max(head.center().y, keepout - via_reach("Metal1", "Metal4", **stack_options).bottom))
        canvas.box("Metal1", head.left, head.bottom, head.right, y + least_width("Metal1"))
        return y

    # BOTTOM ROW: M2, R_D2, M3, M1, R_D1, R_REF, R_A, R_B
    replica = tail(layout, tail_size(table, "replica_tail"), f"{name}_replica")
    ports, drains = {}, {}
    x = side + rule("pSD.c1")
    for key in ("M2", "M3", "M1"):
        canvas.place(replica.cell, x, tie)
        ports[key] = moved(replica.ports, x, tie)
        vbias_tap(canvas, ports[key]["G"][0])
        x += replica.box.width()
        if key == "M3":
            x += rings_apart
        else:
            drains[key] = string("rd", x + beside, low_bottom, start_top=True)
            x = drains[key].extent.right + beside
    ring_top = ports["M1"]["D"][0].top
    # R_REF's first head stands under a rail stack, so that VCC comes straight down to it on Metal4
    x += string_gap() - beside
    ref_width = table.nm(name, "ref_width")
    vcc_track = template.track_x(-(-(x + ref_width // 2) // TRACK))
    reference = string("ref", vcc_track - ref_width // 2, low_bottom)
    top_string = string("divider_top", reference.extent.right + string_gap(), low_bottom)
    bottom_string = string("divider_bottom", top_string.extent.right + string_gap(), low_bottom)
    vee_end = bottom_string.last
    canvas.box("Metal1", vee_end.left, template.vee_band()[1] - least_width("Metal1"), vee_end.right, vee_end.top)
    for end in (top_string.last, bottom_string.first):
        vbias_tap(canvas, end, end.center().x, low=True)

    # TOP ROW: Q_D, Q5, Q4, Q6 AND THE COLLECTOR STRINGS
    device = npn13g2(layout, nx)
    row = hbt_row(layout, canvas, nx, 4, side, snap_up(ring_top + rule("pSD.c1") + rule("pSD.b")))
    q_d, q_5, q_4, q_6 = row.ports
    band = device.tie[1] - device.tie[0]
    rings = [(ports[key]["VEE"][0].left, ports[key]["VEE"][0].right) for key in ports]
    for x in row.ties:
        if any(left <= x and x + band <= right for left, right in rings):
            canvas.box("Metal1", x, ring_top - template.RING_WIDTH, x + band, row.box.bottom + device.tie[1])
    top_bottom = snap_up(row.box.bottom + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d") + resistor_head("rppd"))
    strings = {}
    x = row.box.right + rule("EXTB.c") + margin
    for key, part in (("C5", "amp_load"), ("C4", "amp_load"), ("X", "follower_collector")):
        even = table(name, f"{part}_segments") % 2 == 0
        built = string(part, x, top_bottom, start_top=even)
        start, end = (built.first, built.last) if even else (built.last, built.first)
        strings[key] = (end, built.joins if even else built.joins[::-1])
        canvas.box("Metal1", start.left, start.bottom, start.right, template.vcc_band()[0] + least_width("Metal1"))
        x = built.extent.right + string_gap()
    width = snap_up(max(built.extent.right, bottom_string.extent.right) + margin + side, template.SITE_WIDTH)

    # Q_D AS A DIODE FROM VCC, ITS COLLECTOR FED ON METAL4 FROM A RAIL STACK
    base, collector = q_d["B"][0], q_d["C"][0]
    canvas.box("Metal1", collector.left, base.bottom, collector.left + least_width("Metal1"), collector.top)
    diode_track = template.track_x(round(collector.center().x / TRACK))
    via_stack(canvas, diode_track, collector.center().y, "Metal1", "Metal4", current=branch, along="x", wired=("Metal4",))
    wire(canvas, "Metal4", (diode_track, collector.center().y), (diode_track, template.ROW_HEIGHT), m4)

    stacks = sorted(set(template.rail_stack_tracks(width)) | {diode_track, vcc_track})
    template.rails(canvas, width, stacks=stacks)

    # DRAIN STRAPS TO THE R_D STRINGS
    for key in ("M2", "M1"):
        strap, first = ports[key]["D"][0], drains[key].first
        landing = via_stack(canvas, first.center().x, first.center().y, "Metal1", "Metal2", current=branch)["Metal2"]
        canvas.box("Metal2", strap.left, strap.bottom, landing.right, strap.top)
        canvas.box("Metal2", landing.left, landing.bottom, landing.right, strap.top)

    # LOW CHANNEL ON METAL2: B FROM R_D2 TO Q_D'S EMITTER AND Q5'S BASE; A FROM R_D1 TO Q4'S BASE AND R_REF
    low = row.box.bottom + device.tie[1] + rule("Mn.b") + lane // 2
    base_tap = -via_reach("Metal1", "Metal2", **SIDEWAYS).left

    def channel(heads, ends, base):
        """Risers from resistor heads and drops to device terminals, all on one Metal2 channel at y = low."""
        taps = [(via_stack(canvas, head.center().x, head.center().y, "Metal1", "Metal2", current=branch)["Metal2"]
                 .center()) for head in heads]
        taps = [(point.x, point.y) for point in taps] + ends
        x_base = snap_up(base.left + base_tap)
        taps.append((x_base, base.center().y))
        via_stack(canvas, x_base, base.center().y, "Metal1", "Metal2", **SIDEWAYS)
        xs = [x for x, _ in taps]
        wire(canvas, "Metal2", (min(xs), low), (max(xs), low), lane)
        for x, y in taps:
            wire(canvas, "Metal2", (x, low), (x, y), lane)

    emitter = q_d["E"][0]
    channel([drains["M2"].last], [(emitter.center().x, emitter.bottom)], q_5["B"][0])
    channel([drains["M1"].last, reference.last], [], q_4["B"][0])

    # VCC DOWN TO R_REF'S FIRST HEAD ON METAL4
    feed = {"current": branch, "along": "x", "wired": ("Metal1", "Metal4")}
    landing = above_keepout(reference.first, feed)
    via_stack(canvas, vcc_track, landing, "Metal1", "Metal4", **feed)
    wire(canvas, "Metal4", (vcc_track, landing), (vcc_track, template.ROW_HEIGHT), m4)

    # P: THE PAIR'S EMITTERS TO M3'S DRAIN, RISING BETWEEN Q5 AND Q4
    left, right = q_5["E"][0], q_4["E"][0]
    canvas.box("Metal2", left.left, left.bottom, right.right, left.top)
    drain = ports["M3"]["D"][0]
    jog = snap_up(drain.top + rule("Mn.b") + lane // 2)
    x = row.ties[2] + band // 2
    path(canvas, "Metal2", [(drain.center().x, drain.top), (drain.center().x, jog), (x, jog), (x, left.bottom)], lane)

    # HIGH CHANNELS ON METAL3 ABOVE THE STRINGS, DROPS ON METAL4: C5, C4, X
    tap_options = {"along": {"Metal1": "x", "Metal2": "x", "Metal3": "x", "Metal4": "y"}, "wired": ("Metal4",)}
    tap_reach = via_reach("Metal1", "Metal4", **tap_options)
    highest = max([end.center().y for end, _ in strings.values()] + [q["C"][0].center().y for q in (q_5, q_4, q_6)])
    channel = snap_up(highest + tap_reach.top + rule("Mn.b") + m3 // 2)
    follower = q_6
    column = follower["E"][0].center().x
    collector_tap = -tap_reach.left
    for key, collector, x_start, drops in (
            ("C5", q_5["C"][0], q_5["C"][0].left + collector_tap, [follower["B"][0].left + collector_tap]),
            ("C4", q_4["C"][0], q_4["C"][0].right - collector_tap, []),
            ("X", follower["C"][0], column, [])):
        end = strings[key][0]
        taps = [(snap(x_start), collector.center().y)] + [(snap(x), follower["B"][0].center().y) for x in drops]
        taps.append((end.center().x, end.center().y))
        for x, y in taps:
            via_stack(canvas, x, y, "Metal1", "Metal4", **tap_options)
            via_stack(canvas, x, channel, "Metal3", "Metal4", **CORNER)
            wire(canvas, "Metal4", (x, y), (x, channel), m4)
        xs = [x for x, _ in taps]
        wire(canvas, "Metal3", (min(xs), channel), (max(xs), channel), m3)
        channel += m3 + rule("Mn.b")

    # F: THE FOLLOWER'S EMITTER DOWN TO R_A, JOGGING ON METAL3 BETWEEN THE ROWS
    emitter, f_end = follower["E"][0], top_string.first
    via_stack(canvas, column, emitter.center().y, "Metal2", "Metal4")
    between = snap((ring_top + row.box.bottom) // 2)
    target = f_end.center().x
    landing = above_keepout(f_end, {})
    wire(canvas, "Metal4", (column, emitter.center().y), (column, between), m4)
    via_stack(canvas, column, between, "Metal3", "Metal4", **CORNER)
    wire(canvas, "Metal3", (column, between), (target, between), m3)
    via_stack(canvas, target, between, "Metal3", "Metal4", **CORNER)
    wire(canvas, "Metal4", (target, between), (target, landing), m4)
    via_stack(canvas, target, landing, "Metal1", "Metal4")

    # INNER NETS, NAMED AS IN THE SCHEMATIC
    for key, number in (("M1", "1"), ("M2", "2"), ("M3", "3")):
        label(canvas, "Metal1", f"S{number}", ports[key]["S"][0])
    for key, number in (("M1", "1"), ("M2", "2")):
        label(canvas, "Metal2", f"D{number}", ports[key]["D"][0])
        label(canvas, "Metal1", f"D{number}M", drains[key].joins[0])
    label(canvas, "Metal2", "P", left)
    label(canvas, "Metal2", "F", emitter)
    label(canvas, "Metal1", "A", reference.last)
    label(canvas, "Metal2", "B", q_d["E"][0])
    label(canvas, "Metal1", "REF1", reference.joins[0])
    label(canvas, "Metal1", "REF2", reference.joins[1])
    label(canvas, "Metal1", "FM", top_string.joins[0])
    for number, join in enumerate(bottom_string.joins, start=1):
        label(canvas, "Metal1", f"BM{number}", join)
    for key, (end, joins) in strings.items():
        label(canvas, "Metal1", key, end)
        for number, join in enumerate(joins, start=1):
            label(canvas, "Metal1", f"{key}M{number}" if key != "X" else "XM", join)
    return Cell(name, canvas.cell, width, rail_pins("OUTPUT"), stacks)
