import klayout.db as db

from .. import template
from ..devices import hbt_row, mos_capacitor, moved, resistor_head, resistor_margin, resistor_string, string_gap, tail
from ..geometry import Canvas, snap, snap_up
from ..npn import npn13g2
from ..template import RING_WIDTH, TRACK, cut_size, least_width, rule, via_reach, via_stack, width_for
from .wiring import Cell, label, parameters, rail_pins, tail_size, vbias_tap, wire

# a tap on a device's Metal1 or Metal2 that a Metal4 drop leaves upwards or downwards
TAP = {"along": {"Metal1": "x", "Metal2": "x", "Metal3": "x", "Metal4": "y"}, "wired": ("Metal4",)}
# a corner from a Metal4 drop to a Metal3 run
CORNER = {"along": {"Metal3": "x", "Metal4": "y"}, "wired": ("Metal3", "Metal4")}
# Via1 onto a base, whose Metal1 runs across the device
SIDEWAYS = {"along": "x", "wired": ("Metal1", "Metal2")}


def draw(layout):
    """A bandgap core on one-fifth replica tails, an error amplifier, and a follower with a divider onto VBIAS.

    Q_N hangs diode-connected under the diode Q_D, and Q1 shares its base and carries the other tail. R1 between their
    emitters takes the difference of their VBE. The loop holds Q1's collector at Q_N's, so a tail carries one VBE plus a
    multiple of that difference over the core load."""
    table = parameters()
    name = "osv_bias_1"
    canvas = Canvas(layout, name)
    nx, wide = table(name, "nx"), table(name, "ptat_nx")
    branch = round(table("replica_tail", "current") * 1000)
    lane = width_for(branch, "Metal2")
    m3, m4 = least_width("Metal3"), least_width("Metal4")
    margin, side = resistor_margin(), template.side_margin()
    tie = template.tie_band()[0]

    def string(key, x, bottom, start_top=False):
        return resistor_string(layout, canvas, "rppd", table.nm(name, f"{key}_width"), table.nm(name, f"{key}_length"),
                               table(name, f"{key}_segments"), x, bottom, f"{name}_{key}", start_top=start_top)

    # TOP ROW
    replica = tail(layout, tail_size(table, "replica_tail"), f"{name}_replica")
    ring_top = tie + replica.box.height()
    row_bottom = snap_up(ring_top + rule("pSD.c1") + rule("pSD.b"))
    top_bottom = snap_up(row_bottom + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d") + resistor_head("rppd"))
    strings = {}

    def hanging(key, node, x):
        """A string from the VCC rail down to node."""
        even = table(name, f"{key}_segments") % 2 == 0
        built = string(key, x, top_bottom, start_top=even)
        start, end = (built.first, built.last) if even else (built.last, built.first)
        canvas.box("Metal1", start.left, start.bottom, start.right, template.vcc_band()[0] + least_width("Metal1"))
        strings[node] = (end, built.joins if even else built.joins[::-1])
        return built.extent

    # R_L hangs from the midpoint of R_X, so that at power-up, with the amplifier starved, it holds Q5's collector
    # below VCC by the follower's drop across R_X's upper half.
    x = side + margin
    x = hanging("follower_collector", "X", x).right + string_gap()
    if not strings["X"][1]:
        raise ValueError(f"{name}: R_X needs two segments at least, because R_L hangs from its middle join")
    amplifier = string("amp_load", x, top_bottom)
    middle_join = strings["X"][1][0]
    canvas.box("Metal1", middle_join.left, middle_join.bottom, amplifier.first.right, middle_join.top)
    strings["C5"] = (amplifier.last, amplifier.joins)
    x = amplifier.extent.right + margin + rule("EXTB.c")
    single = npn13g2(layout, nx)
    row = hbt_row(layout, canvas, [nx, nx, nx, nx, nx, wide, nx], 7, x, row_bottom)
    q_6, q_c, q_4, q_5, q_d, q_n, q_1 = row.ports
    core_extent = hanging("core_load", "C1", row.box.right + rule("EXTB.c") + margin)
    band = single.tie[1] - single.tie[0]
    ties = row.ties

    # DIODES FROM VCC
    # The collectors of Q_D and Q_C are fed on Metal4 from rail stacks above them.
    feeds = []
    feed_reach = -via_reach("Metal1", "Metal4", current=branch, **TAP).left
    for device in (q_d, q_c):
        base, collector = device["B"][0], device["C"][0]
        canvas.box("Metal1", collector.left, base.bottom, collector.left + least_width("Metal1"), collector.top)
        track = template.track_x((collector.right - feed_reach) // TRACK)
        via_stack(canvas, track, collector.center().y, "Metal1", "Metal4", current=branch, **TAP)
        wire(canvas, "Metal4", (track, collector.center().y), (track, template.ROW_HEIGHT), m4)
        feeds.append(track)
    # Q_N is diode-connected the same way
    base, collector = q_n["B"][0], q_n["C"][0]
    canvas.box("Metal1", collector.left, base.bottom, collector.left + least_width("Metal1"), collector.top)

    # BOTTOM ROW
    low_bottom = snap_up(template.tie_band()[1] + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d")
                         + resistor_head("rppd"))
    x = side + margin
    top_string = string("divider_top", x, low_bottom)
    if not top_string.joins:
        raise ValueError(f"{name}: R_A needs two segments at least, because F lands below its first join")
    isolation = string("isolation", top_string.extent.right + string_gap(), low_bottom)
    bottom_string = string("divider_bottom", isolation.extent.right + string_gap(), low_bottom)
    vee_end = bottom_string.last
    canvas.box("Metal1", vee_end.left, template.vee_band()[1] - least_width("Metal1"), vee_end.right, vee_end.top)
    # R_A's end joins R_I's start on Metal1 beside it, and R_B's start on Metal2 across R_I (VD).
    near, far = top_string.last, isolation.first
    canvas.box("Metal1", near.left, near.bottom, far.right, near.top)
    link = [via_stack(canvas, head.center().x, head.center().y, "Metal1", "Metal2", along="x")["Metal2"]
            for head in (far, bottom_string.first)]
    canvas.box("Metal2", link[0].left, link[0].bottom, link[1].right, link[0].top)
    vbias_tap(canvas, isolation.last, isolation.last.center().x, low=True)
    beside = rule("pSD.c1") + rule("EXTB.c") + margin      # from a ring's Activ to a resistor's poly
    rings_apart = 2 * rule("pSD.c1") + rule("pSD.b")       # Activ to Activ of two rings side by side
    emitters = {"P": (q_4["E"][0].right + q_5["E"][0].left) // 2, "EN": q_n["E"][0].center().x,
                "E1": q_1["E"][0].center().x}
    ports = {}
    decoupling = mos_capacitor(layout, table.nm(name, "decoupling_width"), table.nm(name, "decoupling_length"),
                               replica.box.height(), f"{name}_decoupling")
    least = bottom_string.extent.right + beside
    for key, node in (("M3", "P"), ("C_D", None), ("M2", "EN"), ("M1", "E1")):
        if node is None:
            canvas.place(decoupling.cell, least, tie)
            ports[key] = moved(decoupling.ports, least, tie)
            vbias_tap(canvas, ports[key]["G"][0])
            least += decoupling.box.width() + rings_apart
            continue
        drain = replica.ports["D"][0].center().x
        x = max(least, snap(emitters[node] - drain))
        canvas.place(replica.cell, x, tie)
        ports[key] = moved(replica.ports, x, tie)
        vbias_tap(canvas, ports[key]["G"][0])
        least = x + replica.box.width() + rings_apart
    # R_Q beside M1
    clamp = string("clamp", least - rings_apart + beside, low_bottom, start_top=True)
    width = snap_up(max(core_extent.right, clamp.extent.right) + margin + side, template.SITE_WIDTH)

    # R1 between the drains of M2 and M1
    strap_2, strap_1 = ports["M2"]["D"][0], ports["M1"]["D"][0]
    ptat_x = snap((ports["M2"]["VEE"][0].right + ports["M1"]["VEE"][0].left) // 2 - table.nm(name, "ptat_width") // 2)
    if ptat_x - beside < ports["M2"]["VEE"][0].right or ptat_x + table.nm(name, "ptat_width") + beside > \
            ports["M1"]["VEE"][0].left:
        raise ValueError(f"{name}: R1 does not fit between the tails M2 and M1")
    head_centre = resistor_head("rppd") - rule("Cnt.d") - cut_size("Cont") // 2
    ptat_bottom = snap_up(max(low_bottom, template.rail_keepout()
                              - via_reach("Metal1", "Metal2", current=branch).bottom + head_centre))
    ptat = string("ptat", ptat_x, ptat_bottom, start_top=True)
    # The upper head joins M2's strap on Metal2, and the lower head joins E1's drop on Metal4 below that strap.
    landing = via_stack(canvas, ptat.first.center().x, ptat.first.center().y, "Metal1", "Metal2",
                        current=branch)["Metal2"]
    canvas.box("Metal2", min(strap_2.left, landing.left), strap_2.bottom, max(strap_2.right, landing.right),
               strap_2.top)
    canvas.box("Metal2", landing.left, landing.bottom, landing.right, strap_2.top)
    lower_head = ptat.last.center()
    via_stack(canvas, lower_head.x, lower_head.y, "Metal1", "Metal4", current=branch, **TAP)

    template.rails(canvas, width, stacks=sorted(set(template.rail_stack_tracks(width)) | set(feeds)))

    # HBT TIES DOWN TO THE TAILS' RINGS
    rings = [(ports[key]["VEE"][0].left, ports[key]["VEE"][0].right) for key in ports]
    del ports["C_D"]
    for x in ties:
        if any(left <= x and x + band <= right for left, right in rings):
            canvas.box("Metal1", x, ring_top - RING_WIDTH, x + band, row_bottom + single.tie[1])

    # EMITTERS DOWN TO THE TAILS AND R_A
    left, right = q_4["E"][0], q_5["E"][0]
    canvas.box("Metal2", left.left, left.bottom, right.right, left.top)
    middle = snap(left.center().y)
    for key, node in (("M3", "P"), ("M2", "EN"), ("M1", "E1")):
        x, strap = snap(emitters[node]), ports[key]["D"][0]
        via_stack(canvas, x, middle, "Metal2", "Metal4", **TAP)
        via_stack(canvas, x, strap.center().y, "Metal2", "Metal4", **TAP)
        wire(canvas, "Metal4", (x, middle), (x, strap.center().y), m4)
        if node == "E1":
            wire(canvas, "Metal4", (x, strap.center().y), (x, lower_head.y), m4)
            wire(canvas, "Metal4", (x, lower_head.y), (lower_head.x, lower_head.y), m4)
        canvas.box("Metal2", min(x - lane // 2, strap.left), strap.bottom, max(x + lane // 2, strap.right), strap.top)
    f_end = top_string.first
    x = snap(q_6["E"][0].center().x)
    landing = snap_up(max(f_end.center().y, template.rail_keepout() - via_reach("Metal1", "Metal4").bottom))
    if landing + via_reach("Metal1", "Metal4").top + rule("M1.b") > top_string.joins[0].bottom:
        raise ValueError(f"{name}: F's landing on R_A reaches the string's upper join")
    canvas.box("Metal1", f_end.left, f_end.bottom, f_end.right, landing + least_width("Metal1"))
    via_stack(canvas, x, middle, "Metal2", "Metal4", **TAP)
    jog = snap((ring_top + row_bottom) // 2)
    wire(canvas, "Metal4", (x, middle), (x, jog), m4)
    via_stack(canvas, x, jog, "Metal3", "Metal4", **CORNER)
    target = f_end.center().x
    wire(canvas, "Metal3", (x, jog), (target, jog), m3)
    via_stack(canvas, target, jog, "Metal3", "Metal4", **CORNER)
    wire(canvas, "Metal4", (target, jog), (target, landing), m4)
    via_stack(canvas, target, landing, "Metal1", "Metal4")

    # CN ON A LOW METAL2 CHANNEL
    low = row_bottom + single.tie[1] + rule("Mn.b") + lane // 2
    base_tap = -via_reach("Metal1", "Metal2", **SIDEWAYS).left
    taps = [(q_d["E"][0].center().x, q_d["E"][0].bottom)]
    head = clamp.last.center()
    via_stack(canvas, head.x, head.y, "Metal1", "Metal2")
    taps.append((snap(head.x), head.y))
    for device in (q_5, q_n, q_1):
        base = device["B"][0]
        x = snap_up(base.left + base_tap)
        via_stack(canvas, x, base.center().y, "Metal1", "Metal2", **SIDEWAYS)
        taps.append((x, base.center().y))
    xs = [x for x, _ in taps]
    wire(canvas, "Metal2", (min(xs), low), (max(xs), low), lane)
    for x, y in taps:
        wire(canvas, "Metal2", (x, low), (x, y), lane)

    # X, C4, C1 AND C5 ON METAL3 CHANNELS
    # C5 takes the upper channel and the others the lower one, each reached by Metal4 drops.
    tap_reach = via_reach("Metal1", "Metal4", **TAP)
    collector_tap = -tap_reach.left
    highest = max([end.center().y for end, _ in strings.values()]
                  + [device["C"][0].center().y for device in (q_6, q_4, q_5, q_1)])
    lower = snap_up(highest + tap_reach.top + rule("Mn.b") + m3 // 2)
    upper = lower + m3 + rule("Mn.b")
    buses = {
        "X": (lower, [(q_6["C"][0].right - collector_tap, q_6["C"][0].center().y, "Metal1"), strings["X"][0]]),
        "C4": (lower, [(q_4["C"][0].left + collector_tap, q_4["C"][0].center().y, "Metal1"),
                       (q_c["E"][0].left + collector_tap, q_c["E"][0].center().y, "Metal2")]),
        "C1": (lower, [(q_1["C"][0].left + collector_tap, q_1["C"][0].center().y, "Metal1"), strings["C1"][0],
                       (q_4["B"][0].right - collector_tap, q_4["B"][0].center().y, "Metal1"), clamp.first]),
        "C5": (upper, [(q_5["C"][0].left + collector_tap, q_5["C"][0].center().y, "Metal1"), strings["C5"][0],
                       (q_6["B"][0].left + collector_tap, q_6["B"][0].center().y, "Metal1")]),
    }
    for node, (height, points) in buses.items():
        xs = []
        for point in points:
            if isinstance(point, db.Box):
                point = (point.center().x, point.center().y, "Metal1")
            x, y, metal = snap(point[0]), point[1], point[2]
            via_stack(canvas, x, y, metal, "Metal4", **TAP)
            via_stack(canvas, x, height, "Metal3", "Metal4", **CORNER)
            wire(canvas, "Metal4", (x, y), (x, height), m4)
            xs.append(x)
        wire(canvas, "Metal3", (min(xs), height), (max(xs), height), m3)

    # INNER NETS, NAMED AS IN THE SCHEMATIC
    for key, number in (("M1", "1"), ("M2", "2"), ("M3", "3")):
        label(canvas, "Metal1", f"S{number}", ports[key]["S"][0])
    label(canvas, "Metal1", "VD", near)
    for number, join in enumerate(clamp.joins, start=1):
        label(canvas, "Metal1", f"QM{number}", join)
    for number, join in enumerate(isolation.joins, start=1):
        label(canvas, "Metal1", f"IM{number}", join)
    label(canvas, "Metal2", "CN", q_d["E"][0])
    label(canvas, "Metal2", "EN", q_n["E"][0])
    label(canvas, "Metal2", "E1", q_1["E"][0])
    label(canvas, "Metal2", "P", left)
    label(canvas, "Metal2", "C4", q_c["E"][0])
    label(canvas, "Metal2", "F", q_6["E"][0])
    label(canvas, "Metal1", "C1", q_1["C"][0])
    label(canvas, "Metal1", "C5", q_5["C"][0])
    label(canvas, "Metal1", "X", q_6["C"][0])
    label(canvas, "Metal1", "FM", top_string.joins[0])
    for number, join in enumerate(bottom_string.joins, start=1):
        label(canvas, "Metal1", f"BM{number}", join)
    for node, prefix in (("C1", "CM"), ("C5", "LM"), ("X", "XM")):
        joins = strings[node][1]
        for number, join in enumerate(joins, start=1):
            label(canvas, "Metal1", prefix if len(joins) == 1 else f"{prefix}{number}", join)
    return Cell(name, canvas.cell, width, rail_pins("OUTPUT"), sorted(set(template.rail_stack_tracks(width)) | set(feeds)))
