import klayout.db as db

from .. import template
from ..devices import hbt_row, head_contacts, moved, resistor, resistor_head, resistor_margin, resistor_string, tail
from ..geometry import Canvas, snap, snap_up
from ..npn import npn13g2
from ..template import RING_WIDTH, TRACK, least_width, rule, via_reach, via_stack, width_for
from .wiring import Cell, label, parameters, path, rail_pins, signal_pins, tail_size, vbias_tap, wire

# a tap on a device's Metal1 or Metal2 that a Metal4 drop leaves upwards or downwards
TAP = {"along": {"Metal1": "x", "Metal2": "x", "Metal3": "x", "Metal4": "y"}, "wired": ("Metal4",)}
# a corner from a Metal4 drop to a Metal3 run
CORNER = {"along": {"Metal3": "x", "Metal4": "y"}, "wired": ("Metal3", "Metal4")}
# Via1 onto a base, whose Metal1 runs across the device
BASE_VIA = {"along": "x", "wired": ("Metal1", "Metal2")}
# HBTs from the left: follower, clock, data pair, hold pair, clock, follower
ORDER = ("QFA", "QCA", "QDA", "QDB", "QHB", "QHA", "QCB", "QFB")


def draw(layout):
    """osv_latch_1: a clock pair on a unit tail, fed by two followers, steering the tail to a data pair or to a
    cross-coupled hold pair that share two rppd loads. The latch is transparent while CK is high."""
    table = parameters()
    name = "osv_latch_1"
    canvas = Canvas(layout, name)
    nx = table(name, "nx")
    current = round(table("unit_tail", "current") * 1000)
    margin, side = resistor_margin(), template.side_margin()
    m2, m3, m4 = least_width("Metal2"), least_width("Metal3"), least_width("Metal4")
    wide2, wide4 = width_for(current, "Metal2"), width_for(current, "Metal4")

    def sized_string(key, x, bottom, start_top=False):
        return resistor_string(layout, canvas, "rppd", table.nm(name, f"{key}_width"), table.nm(name, f"{key}_length"),
                               table(name, f"{key}_segments"), x, bottom, f"{name}_{key}", start_top=start_top)

    follower_ua = round(table(name, "follower_current") * 1000)
    for part, needed in (("load", current), ("degeneration", current), ("follower", follower_ua)):
        if head_contacts(table.nm(name, f"{part}_width")) < template.cuts_for(needed, "Cont"):
            raise ValueError(f"{name}: the {part} resistor holds too few contacts across its head for {needed} uA")

    # TAIL, HBT ROW AND LOADS
    unit = tail(layout, tail_size(table, "unit_tail"), f"{name}_tail")
    tie = template.tie_band()[0]
    row_bottom = snap_up(tie + unit.box.height() + rule("pSD.c1") + rule("pSD.b"))
    device = npn13g2(layout, nx)
    load_width, load_length = table.nm(name, "load_width"), table.nm(name, "load_length")
    row_left = snap(side + margin + load_width + margin + rule("EXTB.c"))
    row = hbt_row(layout, canvas, nx, len(ORDER), row_left, row_bottom)
    hbts = dict(zip(ORDER, row.ports))

    load_top = template.ROW_HEIGHT - rule("pSD.b") - rule("Rppd.b") - resistor_head("rppd")
    load = resistor(layout, "rppd", load_width, load_length, f"{name}_load")
    loads = {}
    for key, x in (("Q_N", row.box.left - rule("EXTB.c") - margin - load_width),
                   ("Q", row.box.right + rule("EXTB.c") + margin)):
        canvas.place(load.cell, x, load_top - load_length)
        low, high = (boxes[0].moved(db.Vector(x, load_top - load_length)) for boxes in load.ports.values())
        canvas.box("Metal1", high.left, high.bottom, high.right, template.vcc_band()[0] + least_width("Metal1"))
        loads[key] = low
    width = snap_up(loads["Q"].right + margin + side, template.SITE_WIDTH)

    # the tail under the data and hold pairs
    middle = (hbts["QDA"]["E"][0].left + hbts["QHA"]["E"][0].right) // 2
    tail_left = snap(middle - unit.box.width() // 2)
    canvas.place(unit.cell, tail_left, tie)
    tail_ports = moved(unit.ports, tail_left, tie)
    ring = unit.box.moved(db.Vector(tail_left, tie))

    # HBT TIES DOWN TO THE TAIL'S RING
    band = device.tie[1] - device.tie[0]
    for x in row.ties:
        if ring.left <= x and x + band <= ring.right:
            canvas.box("Metal1", x, ring.top - RING_WIDTH, x + band, row_bottom + device.tie[1])

    # BOTTOM ROW: FOLLOWER STRINGS AT THE ENDS, R_C UNDER EACH CLOCK TRANSISTOR
    low_bottom = snap_up(template.tie_band()[1] + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d")
                         + resistor_head("rppd"))
    follower_width = table.nm(name, "follower_width")
    follower_span = (table(name, "follower_segments") - 1) * (follower_width + max(rule("Gat.b"), rule("M1.e"))) \
        + follower_width
    strings = {
        net: sized_string("follower", snap(hbts[follower]["E"][0].center().x - follower_span // 2), low_bottom,
                          start_top=True)
        for net, follower in (("CS", "QFA"), ("CS_N", "QFB"))
    }
    highest = row_bottom - max(rule("EXTB.c"), rule("pSD.b")) - margin
    for net, built in strings.items():
        if built.extent.top > highest:
            raise ValueError(f"{name}: the follower string of {net} reaches {built.extent.top} nm, above the HBT row's "
                             f"clearance at {highest} nm")
        if built.extent.left < side + margin or built.extent.right > width - side - margin:
            raise ValueError(f"{name}: the follower string of {net} leaves the cell")
        canvas.box("Metal1", built.last.left, template.vee_band()[1] - least_width("Metal1"), built.last.right,
                   built.last.top)

    # R_C: THE UPPER HEAD (T) ON A METAL2 BAND FROM THE DRAIN STRAP, THE LOWER HEAD (TA, TB) UNDER IT
    # The band clears the VBIAS tap at the gate strap's end, which lies under the drain strap's height.
    degeneration_width = table.nm(name, "degeneration_width")
    degeneration_length = table.nm(name, "degeneration_length")
    strap, gate = tail_ports["D"][0], tail_ports["G"][0]
    head = resistor_head("rppd")
    tap_options = {"along": {"Metal1": "x", "Metal2": "y", "Metal3": "y"}, "wired": ("Metal1", "Metal3")}
    band_bottom = snap_up(gate.center().y + via_reach("Metal1", "Metal3", **tap_options).top + rule("Mn.b"))
    band = db.Box(0, band_bottom, 0, band_bottom + wide2)
    degeneration_bottom = snap(highest - head - degeneration_length)
    if degeneration_bottom < low_bottom:
        raise ValueError(f"{name}: R_C of {degeneration_length} nm does not fit under the HBT row")
    degeneration = {}
    for key, clock in (("TA", "QCA"), ("TB", "QCB")):
        x = snap(hbts[clock]["E"][0].center().x - degeneration_width // 2)
        built = resistor_string(layout, canvas, "rppd", degeneration_width, degeneration_length,
                                table(name, "degeneration_segments"), x, degeneration_bottom,
                                f"{name}_degeneration", start_top=True)
        degeneration[key] = built
    if degeneration["TA"].extent.right + rule("EXTB.c") + margin + rule("pSD.c1") > ring.left or \
            degeneration["TB"].extent.left - rule("EXTB.c") - margin - rule("pSD.c1") < ring.right:
        raise ValueError(f"{name}: R_C reaches the tail's ring")

    # T: THE BAND FROM THE DRAIN STRAP TO EACH R_C'S UPPER HEAD
    for key in ("TA", "TB"):
        upper = degeneration[key].first
        landing = via_stack(canvas, upper.center().x, upper.center().y, "Metal1", "Metal2", current=current)["Metal2"]
        if landing.top <= band.bottom:
            raise ValueError(f"{name}: R_C's upper head at {upper.center().y} nm lies under the T band")
        left, right = (landing.left, strap.left + wide2) if key == "TA" else (strap.right - wide2, landing.right)
        canvas.box("Metal2", left, band.bottom, right, band.top)

    # TA AND TB: EACH CLOCK EMITTER DOWN ON METAL4 TO ITS R_C'S LOWER HEAD
    for key, clock in (("TA", "QCA"), ("TB", "QCB")):
        emitter, lower = hbts[clock]["E"][0], degeneration[key].last
        x = snap(emitter.center().x)
        via_stack(canvas, x, snap(emitter.center().y), "Metal2", "Metal4", current=current, **TAP)
        via_stack(canvas, x, lower.center().y, "Metal1", "Metal4", current=current, columns=6, along="x",
                  wired=("Metal4",))
        wire(canvas, "Metal4", (x, snap(emitter.center().y)), (x, lower.center().y), wide4)

    # EA AND EB: EMITTER BARS, AND A WIDE METAL2 STRAP OVER THE CLOCK TRANSISTOR'S COLLECTOR
    # A collector tap stands on the bar's lower edge and rises above it on Metal1, where its cuts have room.
    def collector_tap(hbt, upper, end, load=current):
        collector = hbts[hbt]["C"][0]
        reach = via_reach("Metal1", upper, current=load, columns=2, along="y")
        x = collector.left - reach.left if end == "left" else collector.right - reach.right
        y = collector.bottom - reach.bottom
        via_stack(canvas, x, y, "Metal1", upper, current=load, columns=2, along="y")
        return snap(x), snap(y), reach.moved(db.Vector(snap(x), snap(y)))

    bars, straps = {}, []
    for key, pair, clock in (("EA", ("QDA", "QDB"), "QCA"), ("EB", ("QHB", "QHA"), "QCB")):
        first, last = hbts[pair[0]]["E"][0], hbts[pair[1]]["E"][0]
        bar = db.Box(min(first.left, last.left), first.bottom, max(first.right, last.right), first.top)
        canvas.box("Metal2", bar.left, bar.bottom, bar.right, bar.top)
        own = hbts[clock]["E"][0]
        toward_bar = "right" if own.right < bar.left else "left"
        _, _, pad = collector_tap(clock, "Metal2", toward_bar)
        strap_top = max(pad.top, pad.bottom + wide2)
        if toward_bar == "right":
            leg = db.Box(own.right + rule("Mn.b"), bar.bottom, bar.left, strap_top)
            over = db.Box(pad.left, pad.bottom, leg.right, strap_top)
        else:
            leg = db.Box(bar.right, bar.bottom, own.left - rule("Mn.b"), strap_top)
            over = db.Box(leg.left, pad.bottom, pad.right, strap_top)
        canvas.box("Metal2", leg.left, leg.bottom, leg.right, leg.top)
        canvas.box("Metal2", over.left, over.bottom, over.right, over.top)
        bars[key] = bar
        straps.append(over)

    # CS AND CS_N: FOLLOWER EMITTER TO THE CLOCK BASE ON METAL3, AND DOWN TO THE PULL-DOWN STRING
    for key, follower, clock in (("CS", "QFA", "QCA"), ("CS_N", "QFB", "QCB")):
        emitter, base = hbts[follower]["E"][0], hbts[clock]["B"][0]
        toward = 1 if base.center().x > emitter.center().x else -1
        x_emitter = snap(emitter.center().x + toward * (emitter.width() // 2 - via_reach("Metal2", "Metal4").right))
        x_base = snap(base.center().x - toward * (base.width() // 2 - via_reach("Metal1", "Metal3").right))
        y = snap(base.center().y)
        via_stack(canvas, x_emitter, snap(emitter.center().y), "Metal2", "Metal3", along="y")
        wire(canvas, "Metal3", (x_emitter, snap(emitter.center().y)), (x_emitter, y), m3)
        wire(canvas, "Metal3", (x_emitter, y), (x_base, y), m3)
        via_stack(canvas, x_base, y, "Metal1", "Metal3", along="x")
        first = strings[key].first
        x_drop = snap(emitter.center().x - toward * (emitter.width() // 2 - via_reach("Metal2", "Metal4").right))
        x_head, y_head = snap(first.center().x), snap(first.center().y)
        via_stack(canvas, x_drop, snap(emitter.center().y), "Metal2", "Metal4", **TAP)
        via_stack(canvas, x_head, y_head, "Metal1", "Metal4", **TAP)
        path(canvas, "Metal4", [(x_drop, snap(emitter.center().y)), (x_drop, y_head), (x_head, y_head)], m4)

    # Q_N AND Q ABOVE THE ROW
    # Q_N runs on Metal3 across the collectors' taps, Q on Metal2 above the clock straps. The collectors of Q rise
    # into it on their Metal2 pads, and the hold pair's bases reach both buses on Metal4.
    wide3 = width_for(current, "Metal3")
    collector_bottom = min(hbts[hbt]["C"][0].bottom for hbt in ORDER)
    q_n_height = snap_up(collector_bottom + wide3 // 2)
    strap_tops = max(over.top for over in straps)
    q_height = snap_up(strap_tops + rule("Mn.b") + wide2 // 2)
    if q_height + wide2 // 2 > template.ROW_HEIGHT - template.rail_keepout():
        raise ValueError(f"{name}: the Q bus at {q_height} nm reaches the rail keep-out")
    base_tap = -via_reach("Metal1", "Metal4", **TAP).left
    pins = {}
    xs = {"Q_N": [], "Q": []}
    # each tap keeps to the end away from the clock strap's leg beside its device
    for hbt, end in (("QDA", "right"), ("QHA", "left")):
        x, _, _ = collector_tap(hbt, "Metal3", end)
        xs["Q_N"].append(x)
    for hbt in ("QDB", "QHB"):
        x, _, pad = collector_tap(hbt, "Metal2", "left")
        canvas.box("Metal2", pad.left, pad.bottom, pad.right, q_height)
        xs["Q"].append(x)
    for hbt, node, end, height, metal in (("QHB", "Q_N", "right", q_n_height, "Metal3"),
                                          ("QHA", "Q", "left", q_height, "Metal2")):
        base = hbts[hbt]["B"][0]
        x = snap(base.left + base_tap) if end == "left" else snap(base.right - base_tap)
        via_stack(canvas, x, base.center().y, "Metal1", "Metal4", **TAP)
        via_stack(canvas, x, height, metal, "Metal4", along={"Metal2": "x", "Metal3": "x", "Metal4": "y"},
                  wired=("Metal4",))
        wire(canvas, "Metal4", (x, base.center().y), (x, height), m4)
        xs[node].append(x)
    for node, height, metal in (("Q_N", q_n_height, "Metal3"), ("Q", q_height, "Metal2")):
        # the load's lower head rises on Metal2, the pin, to its bus
        head = loads[node]
        x = snap(head.center().x)
        via_stack(canvas, x, head.center().y, "Metal1", "Metal2", current=current, along="y")
        wire(canvas, "Metal2", (x, head.center().y), (x, height), wide2)
        if metal == "Metal3":
            via_stack(canvas, x, height, "Metal2", "Metal3", current=current, along="x")
        xs[node].append(x)
        wire(canvas, metal, (min(xs[node]), height), (max(xs[node]), height), width_for(current, metal))
        pins[node] = (x, (head.center().y + height) // 2)

    # FOLLOWER COLLECTORS UP TO VCC
    # QFA rises on Metal2 under Q_N and QFB on Metal3 beyond it, each on two stack columns, because a column's wire
    # is as narrow as the stack's pad.
    feeds = []
    for hbt, metal in (("QFA", "Metal2"), ("QFB", "Metal3")):
        collector = hbts[hbt]["C"][0]
        first = template.track_x(round(collector.center().x / TRACK))
        end = "left" if first < collector.center().x else "right"
        x, _, pad = collector_tap(hbt, metal, end, follower_ua)
        y = pad.bottom + width_for(follower_ua, metal) // 2
        wire(canvas, metal, (min(first, x), y), (max(first + TRACK, x), y), width_for(follower_ua, metal))
        for track in (first, first + TRACK):
            wire(canvas, metal, (track, y), (track, template.ROW_HEIGHT), least_width(metal))
            feeds.append(track)

    # INPUTS: A METAL2 PIN UNDER EACH BASE
    pin_bottom = max(band.top, max(built.extent.top for built in strings.values())) + rule("Mn.b")
    for key, hbt, side_x in (("D", "QDA", "left"), ("D_N", "QDB", "right"), ("CK", "QFA", "left"),
                             ("CK_N", "QFB", "right")):
        base = hbts[hbt]["B"][0]
        reach = via_reach("Metal1", "Metal2", **BASE_VIA)
        x = snap_up(base.left - reach.left) if side_x == "left" else snap(base.right - reach.right)
        x = template.track_x(round(x / TRACK))
        via_stack(canvas, x, base.center().y, "Metal1", "Metal2", **BASE_VIA)
        canvas.box("Metal2", x - m2 // 2, pin_bottom, x - m2 // 2 + m2, base.center().y)
        pins[key] = (x, (pin_bottom + base.center().y) // 2)

    # VBIAS DOWN TO THE TAIL'S GATE STRAP
    vbias_tap(canvas, tail_ports["G"][0])

    for pin_name, (x, y) in pins.items():
        canvas.text("Metal2.text", pin_name, x, y)
    for net, bar in bars.items():
        label(canvas, "Metal2", net, bar)
    label(canvas, "Metal2", "T", strap)
    label(canvas, "Metal1", "S", tail_ports["S"][0])
    for key in ("TA", "TB"):
        label(canvas, "Metal1", key, degeneration[key].last)
    for net, built in strings.items():
        label(canvas, "Metal1", net, built.first)
        prefix = "FAM" if net == "CS" else "FBM"
        for number, join in enumerate(built.joins, start=1):
            label(canvas, "Metal1", f"{prefix}{number}", join)
    stacks = sorted(set(template.rail_stack_tracks(width)) | set(feeds))
    template.rails(canvas, width, stacks=stacks)
    return Cell(name, canvas.cell, width, signal_pins(["D", "D_N", "CK", "CK_N"], ["Q", "Q_N"]) + rail_pins(), stacks)
