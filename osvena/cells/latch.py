import dataclasses

import klayout.db as db

from .. import template
from ..devices import (hbt_row, head_contacts, moved, resistor, resistor_head, resistor_margin, resistor_string,
                       string_gap, tail)
from ..geometry import Canvas, snap, snap_up
from ..npn import npn13g2
from ..template import ACROSS_PITCH, RING_WIDTH, TRACK, least_width, rule, via_reach, via_stack, width_for
from .wiring import Cell, label, parameters, path, rail_pins, signal_pins, tail_size, vbias_tap, wire

# a tap on a device's Metal1 or Metal2 that a Metal4 drop leaves upwards or downwards
TAP = {"along": {"Metal1": "x", "Metal2": "x", "Metal3": "x", "Metal4": "y"}, "wired": ("Metal4",)}
# Via1 onto a base, whose Metal1 runs across the device
BASE_VIA = {"along": "x", "wired": ("Metal1", "Metal2")}
# Via2 where a Metal2 riser meets a Metal3 run of the channel
CHANNEL_VIA = {"along": {"Metal2": "y", "Metal3": "x"}, "wired": ("Metal2", "Metal3")}
# HBTs of the left half from the outside in, and their mirror partners in the right half
LEFT = ("QFA", "QCA", "QDB", "QHB")
RIGHT = ("QFB", "QCB", "QDA", "QHA")
# the channel under the row, from the lowest Metal3 run: net, the riser it starts from, the riser it ends on
# The order mirrors itself, so that each side of a pair lies beside the same neighbours as the other side.
CHANNEL = (("Q", "Q load", "QHA"), ("D", "D pin", "QDA"), ("D_N", "QDB", "D_N pin"), ("Q_N", "QHB", "Q_N load"))


def draw(layout):
    """osv_latch_1: a clock pair on a unit tail, fed by two followers, steering the tail to a data pair or to a
    cross-coupled hold pair that share two rppd loads. The latch is transparent while CK is high.

    The loads of Q and Q_N stand side by side on the cell's axis, with the hold and data devices of each output
    beside its own load and the clock device and follower outside them, so that every port pair lies mirrored about
    the axis. The hold pair's bases and the data inputs cross under the row in a channel of Metal3 runs and Metal2
    risers. EA runs on Metal4 and EB on Metal3 above the collectors."""
    table = parameters()
    name = "osv_latch_1"
    canvas = Canvas(layout, name)
    nx = table(name, "nx")
    current = round(table("unit_tail", "current") * 1000)
    margin, side = resistor_margin(), template.side_margin()
    m2, m3 = least_width("Metal2"), least_width("Metal3")
    wide2, wide3, wide4 = (width_for(current, metal) for metal in ("Metal2", "Metal3", "Metal4"))

    follower_ua = round(table(name, "follower_current") * 1000)
    for part, needed in (("load", current), ("follower", follower_ua)):
        if head_contacts(table.nm(name, f"{part}_width")) < template.cuts_for(needed, "Cont"):
            raise ValueError(f"{name}: the {part} resistor holds too few contacts across its head for {needed} uA")

    # PLAN ACROSS: TWO HALF ROWS OF HBTS AND THE LOADS BETWEEN THEM
    device = npn13g2(layout, nx)
    half_row = len(LEFT) * device.width - (len(LEFT) - 1) * device.shared
    load_width, load_length = table.nm(name, "load_width"), table.nm(name, "load_length")
    inner = string_gap() // 2 + load_width + margin + rule("EXTB.c")
    width = snap_up(2 * (inner + half_row + side), 2 * template.SITE_WIDTH)
    axis = width // 2

    # TAIL ON THE SUBSTRATE TIE, UNDER THE LOADS
    unit = tail(layout, tail_size(table, "unit_tail"), f"{name}_tail")
    tie = template.tie_band()[0]
    tail_left = snap(axis - unit.box.width() // 2)
    canvas.place(unit.cell, tail_left, tie)
    tail_ports = moved(unit.ports, tail_left, tie)
    ring = unit.box.moved(db.Vector(tail_left, tie))

    # HBT ROWS
    row_bottom = snap_up(tie + unit.box.height() + rule("pSD.c1") + rule("pSD.b"))
    left_row = hbt_row(layout, canvas, nx, len(LEFT), axis - inner - half_row, row_bottom)
    right_row = hbt_row(layout, canvas, nx, len(RIGHT), axis + inner, row_bottom)
    hbts = dict(zip(LEFT, left_row.ports)) | dict(zip(reversed(RIGHT), right_row.ports))
    band = device.tie[1] - device.tie[0]
    for x in left_row.ties + right_row.ties:
        if ring.left <= x and x + band <= ring.right:
            canvas.box("Metal1", x, ring.top - RING_WIDTH, x + band, row_bottom + device.tie[1])

    # LOADS ON THE AXIS, EACH UPPER HEAD ON VCC
    load_top = template.ROW_HEIGHT - rule("pSD.b") - rule("Rppd.b") - resistor_head("rppd")
    load = resistor(layout, "rppd", load_width, load_length, f"{name}_load")
    heads = {}
    for key, x in (("Q", axis - string_gap() // 2 - load_width), ("Q_N", axis + string_gap() // 2)):
        canvas.place(load.cell, x, load_top - load_length)
        low, high = (boxes[0].moved(db.Vector(x, load_top - load_length)) for boxes in load.ports.values())
        canvas.box("Metal1", high.left, high.bottom, high.right, template.vcc_band()[0] + least_width("Metal1"))
        heads[key] = low

    # FOLLOWER STRINGS UNDER THE FOLLOWERS
    low_bottom = snap_up(template.tie_band()[1] + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d")
                         + resistor_head("rppd"))
    follower_width = table.nm(name, "follower_width")
    follower_span = (table(name, "follower_segments") - 1) * (follower_width + max(rule("Gat.b"), rule("M1.e"))) \
        + follower_width
    strings = {}
    for net, follower in (("CS", "QFA"), ("CS_N", "QFB")):
        strings[net] = resistor_string(layout, canvas, "rppd", follower_width, table.nm(name, "follower_length"),
                                       table(name, "follower_segments"),
                                       snap(hbts[follower]["E"][0].center().x - follower_span // 2), low_bottom,
                                       f"{name}_follower", start_top=True)
    highest = row_bottom - max(rule("EXTB.c"), rule("pSD.b")) - margin
    for net, built in strings.items():
        if built.extent.top > highest:
            raise ValueError(f"{name}: the follower string of {net} reaches {built.extent.top} nm, above the HBT row's "
                             f"clearance at {highest} nm")
        if built.extent.left < side + margin or built.extent.right > width - side - margin:
            raise ValueError(f"{name}: the follower string of {net} leaves the cell")
        if built.extent.right + margin + rule("EXTB.c") + rule("pSD.c1") > ring.left and \
                built.extent.left - margin - rule("EXTB.c") - rule("pSD.c1") < ring.right:
            raise ValueError(f"{name}: the follower string of {net} reaches the tail's ring")
        canvas.box("Metal1", built.last.left, template.vee_band()[1] - least_width("Metal1"), built.last.right,
                   built.last.top)

    def collector_tap(hbt, upper, end, load=current):
        """A stack on one end of a collector, standing on its lower edge and rising above it on Metal1, where its
        cuts have room."""
        collector = hbts[hbt]["C"][0]
        reach = via_reach("Metal1", upper, current=load, columns=2, along="y")
        x = collector.left - reach.left if end == "left" else collector.right - reach.right
        y = collector.bottom - reach.bottom
        via_stack(canvas, x, y, "Metal1", upper, current=load, columns=2, along="y")
        return snap(x), snap(y), reach.moved(db.Vector(snap(x), snap(y)))

    def toward_axis(hbt):
        return "right" if hbts[hbt]["C"][0].center().x < axis else "left"

    # HEIGHTS ABOVE THE COLLECTORS
    # EB takes the top of the band on Metal3 and EA, the longer, the middle on Metal4, where it lies further from
    # VCC. The output buses lie as low as the emitters allow, so that EB's run to QCB, which passes over Q_N's bus
    # alone, overlaps neither bus.
    emitter_top = max(hbts[hbt]["E"][0].top for hbt in LEFT + RIGHT)
    eb_height = template.ROW_HEIGHT - template.rail_keepout() - rule("Mn.e") + rule("Mn.b") - wide3 // 2
    bus_height = snap_up(emitter_top + rule("Mn.e") + wide2 // 2)
    ea_height = bus_height

    # T: EACH CLOCK EMITTER DOWN ON METAL4 AND ACROSS TO THE TAIL'S DRAIN STRAP
    strap = tail_ports["D"][0]
    strap_y = snap(strap.center().y)
    strap_stack = via_reach("Metal2", "Metal4", current=current, along="x")
    for clock in ("QCA", "QCB"):
        emitter = hbts[clock]["E"][0]
        x, y = snap(emitter.center().x), snap(emitter.center().y)
        via_stack(canvas, x, y, "Metal2", "Metal4", current=current, **TAP)
        x_strap = strap.left - strap_stack.left if x < axis else strap.right - strap_stack.right
        via_stack(canvas, x_strap, strap_y, "Metal2", "Metal4", current=current, along="x", wired=("Metal4",))
        path(canvas, "Metal4", [(x, y), (x, strap_y), (x_strap, strap_y)], wide4)

    # EA AND EB: EACH CLOCK COLLECTOR, THEN DOWN TO ITS PAIR'S EMITTERS
    emitter_nets = {}
    for net, clock, metal, pair, height in (("EA", "QCA", "Metal4", ("QDB", "QDA"), ea_height),
                                            ("EB", "QCB", "Metal3", ("QHB", "QHA"), eb_height)):
        across = width_for(current, metal)
        x_tap, _, pad = collector_tap(clock, metal, toward_axis(clock))
        wire(canvas, metal, (x_tap, pad.center().y), (x_tap, height), across)
        drops = [x_tap]
        for hbt in pair:
            emitter = hbts[hbt]["E"][0]
            x, y = snap(emitter.center().x), snap(emitter.center().y)
            via_stack(canvas, x, y, "Metal2", metal, current=current,
                      along={"Metal2": "x", "Metal3": "x", "Metal4": "y"}, wired=(metal,))
            wire(canvas, metal, (x, y), (x, height), across)
            drops.append(x)
        wire(canvas, metal, (min(drops), height), (max(drops), height), across)
        emitter_nets[net] = (metal, db.Box(x_tap - across // 2, height - across // 2, x_tap + across // 2,
                                           height + across // 2))

    # Q AND Q_N: EACH LOAD'S LOWER HEAD UP TO A BUS OVER ITS DATA AND HOLD COLLECTORS
    # The riser from the head is the output pin, and a narrow piece below the head carries the hold pair's base
    # current down into the channel. A Metal3 bridge joins the riser to the bus, so that the pin is the riser alone:
    # a pin that took in the bus made OpenROAD's pin access in the routed block take minutes.
    bridge = via_reach("Metal2", "Metal3", current=current)
    pins, risers = {}, {}
    for key, data, hold in (("Q", "QDB", "QHB"), ("Q_N", "QDA", "QHA")):
        head = heads[key]
        outward = -1 if key == "Q" else 1
        x = snap(head.center().x)
        via_stack(canvas, x, head.center().y, "Metal1", "Metal2", current=current, columns=head_contacts(load_width))
        wire(canvas, "Metal2", (x, head.center().y), (x, bus_height), wide2)
        x_bus = x + outward * (bridge.width() + rule("Mn.e"))
        for end in (x, x_bus):
            via_stack(canvas, end, bus_height, "Metal2", "Metal3", current=current)
        wire(canvas, "Metal3", (x, bus_height), (x_bus, bus_height), wide3)
        ends = [x_bus]
        for hbt in (data, hold):
            tap, _, _ = collector_tap(hbt, "Metal2", "left" if key == "Q" else "right")
            ends.append(tap)
        wire(canvas, "Metal2", (min(ends), bus_height), (max(ends), bus_height), wide2)
        pins[key] = (template.track_x(round(x / TRACK)), (head.top + bus_height) // 2)
        risers[f"{key} load"] = x

    # CHANNEL UNDER THE ROW
    # Each net runs on its own Metal3 track and meets its Metal2 risers by one via at each end. The data pins rise
    # above the channel between the loads, where no other Metal3 passes over them.
    base_reach = via_reach("Metal1", "Metal2", **BASE_VIA)
    for hbt in ("QDB", "QHB", "QHA", "QDA"):
        base = hbts[hbt]["B"][0]
        risers[hbt] = snap(base.right - base_reach.right) if base.center().x < axis \
            else snap(base.left - base_reach.left)
    risers["D pin"], risers["D_N pin"] = axis - TRACK, axis + TRACK
    channel_via = via_reach("Metal2", "Metal3", **CHANNEL_VIA)
    lowest = template.across_track(max(row_bottom, strap.top + rule("Mn.b") - channel_via.bottom))
    runs = {net: (lowest + index * ACROSS_PITCH, start, end) for index, (net, start, end) in enumerate(CHANNEL)}
    base_y = snap(hbts["QDB"]["B"][0].center().y)
    if max(height for height, _, _ in runs.values()) + channel_via.top + rule("Mn.b") > base_y + base_reach.bottom:
        raise ValueError(f"{name}: the channel's top run reaches the bases")
    drop_reach = via_reach("Metal1", "Metal2", current=current, columns=head_contacts(load_width))
    pin_top = snap(heads["Q"].center().y) + drop_reach.bottom - rule("Mn.b")
    for net, (height, start, end) in runs.items():
        for riser in (start, end):
            x = risers[riser]
            via_stack(canvas, x, height, "Metal2", "Metal3", **CHANNEL_VIA)
            if riser in hbts:
                via_stack(canvas, x, base_y, "Metal1", "Metal2", **BASE_VIA)
                wire(canvas, "Metal2", (x, height), (x, base_y), m2)
            elif riser.endswith("load"):
                wire(canvas, "Metal2", (x, height), (x, heads[riser[:-5]].center().y), m2)
            else:
                top = pin_top - m2 // 2
                wire(canvas, "Metal2", (x, height), (x, top), m2)
                pins[net] = (x, (height + top) // 2)
        wire(canvas, "Metal3", (risers[start], height), (risers[end], height), m3)

    # CS AND CS_N: FOLLOWER EMITTER TO THE CLOCK BASE ON METAL3, AND DOWN TO THE PULL-DOWN STRING ON METAL4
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
        path(canvas, "Metal4", [(x_drop, snap(emitter.center().y)), (x_drop, y_head), (x_head, y_head)],
             least_width("Metal4"))

    # FOLLOWER COLLECTORS UP TO VCC ON TWO STACK COLUMNS EACH
    # A column's wire is as narrow as the stack's pad, so one column alone would carry too little.
    feeds = []
    for hbt in ("QFA", "QFB"):
        collector = hbts[hbt]["C"][0]
        first = template.track_x(round(collector.center().x / TRACK))
        end = "left" if first < collector.center().x else "right"
        x, _, pad = collector_tap(hbt, "Metal2", end, follower_ua)
        y = pad.bottom + width_for(follower_ua, "Metal2") // 2
        wire(canvas, "Metal2", (min(first, x), y), (max(first + TRACK, x), y), width_for(follower_ua, "Metal2"))
        for track in (first, first + TRACK):
            wire(canvas, "Metal2", (track, y), (track, template.ROW_HEIGHT), m2)
            feeds.append(track)

    # CLOCK INPUTS: A METAL2 PIN UNDER EACH FOLLOWER'S BASE
    pin_bottom = max(built.extent.top for built in strings.values()) + rule("Mn.b")
    for key, hbt, side_x in (("CK", "QFA", "left"), ("CK_N", "QFB", "right")):
        base = hbts[hbt]["B"][0]
        reach = via_reach("Metal1", "Metal2", **BASE_VIA)
        x = snap_up(base.left - reach.left) if side_x == "left" else snap(base.right - reach.right)
        x = template.track_x(round(x / TRACK))
        via_stack(canvas, x, base.center().y, "Metal1", "Metal2", **BASE_VIA)
        canvas.box("Metal2", x - m2 // 2, pin_bottom, x - m2 // 2 + m2, base.center().y)
        pins[key] = (x, (pin_bottom + base.center().y) // 2)

    # VBIAS DOWN TO THE TAIL'S GATE STRAP
    vbias_tap(canvas, tail_ports["G"][0])

    # LABELS
    for pin_name, (x, y) in pins.items():
        canvas.text("Metal2.text", pin_name, x, y)
    for net, (metal, box) in emitter_nets.items():
        label(canvas, metal, net, box)
    label(canvas, "Metal2", "T", strap)
    label(canvas, "Metal1", "S", tail_ports["S"][0])
    for net, built in strings.items():
        label(canvas, "Metal1", net, built.first)
        prefix = "FAM" if net == "CS" else "FBM"
        for number, join in enumerate(built.joins, start=1):
            label(canvas, "Metal1", f"{prefix}{number}", join)
    stacks = sorted(set(template.rail_stack_tracks(width)) | set(feeds))
    template.rails(canvas, width, stacks=stacks)
    # Each port is a pin on its labelled riser or stub only. The rest of its net runs far across the cell and under
    # other nets' Metal3 and Metal4, where a router's via would not fit.
    ports = [dataclasses.replace(pin, at_label=True) for pin in signal_pins(["D", "D_N", "CK", "CK_N"], ["Q", "Q_N"])]
    return Cell(name, canvas.cell, width, ports + rail_pins(), stacks)
