"""Device generators: poly resistors, the thin-oxide unit tail in its guard ring, and cut rows."""

import dataclasses

import klayout.db as db

from .geometry import Canvas, cut_row, snap, snap_up
from .template import cut_pitch, cut_size, enclosure, rules


@dataclasses.dataclass
class Device:
    """A drawn device cell and its terminals: {name: [db.Box in the cell's coordinates, on the layer named]}."""

    cell: db.Cell
    box: db.Box
    ports: dict
    layers: dict


def rule(name):
    return rules().nm(name)


# CUTS

def contacts(canvas, left, bottom, right, top):
    """Contacts at the minimum pitch filling a box (their own extent), group centred."""
    size, pitch = cut_size("Cont"), cut_pitch("Cont")
    columns, rows = cut_row(left, right, size, pitch), cut_row(bottom, top, size, pitch)
    if len(columns) > 4 and len(rows) > 4:  # Cnt.b1 in one direction
        rows = cut_row(bottom, top, size, size + rule("Cnt.b1"))
    for x in columns:
        for y in rows:
            canvas.box("Cont", x, y, x + size, y + size)
    return len(columns) * len(rows)


def vias(canvas, cut, left, bottom, right, top):
    size, pitch = cut_size(cut), cut_pitch(cut)
    columns, rows = cut_row(left, right, size, pitch), cut_row(bottom, top, size, pitch)
    if len(columns) > 3 and len(rows) > 3:  # V1.b1 and Vn.b1 in one direction
        rows = cut_row(bottom, top, size, size + rule("V1.b1" if cut == "Via1" else "Vn.b1"))
    for x in columns:
        for y in rows:
            canvas.box(cut, x, y, x + size, y + size)
    return len(columns) * len(rows)


def via_pad(canvas, cut, lower, upper, x, y, count=1, vertical=True, along=None):
    """count vias in a line centred at (x, y), with both metals enclosing them.

    Each metal's pad runs along the line (vertical or not) unless along names its own direction; its ends take the
    endcap enclosure, and a pad under the least metal area is stretched along its direction."""
    size, pitch = cut_size(cut), cut_pitch(cut)
    x, y = snap(x), snap(y)
    length = size + (count - 1) * pitch
    half_long, half_short = length // 2, size // 2
    if vertical:
        cuts = db.Box(x - half_short, y - half_long, x - half_short + size, y - half_long + length)
    else:
        cuts = db.Box(x - half_long, y - half_short, x - half_long + length, y - half_short + size)
    for n in range(count):
        shift = db.Vector(0, n * pitch) if vertical else db.Vector(n * pitch, 0)
        one = db.Box(cuts.left, cuts.bottom, cuts.left + size, cuts.bottom + size).moved(shift)
        canvas.box(cut, one.left, one.bottom, one.right, one.top)
    pads = {}
    for name in (lower, upper):
        upright = (along or {}).get(name, vertical)
        side, cap = enclosure(name, cut), enclosure(name, cut, True)
        pad = cuts.enlarged(side, cap) if upright else cuts.enlarged(cap, side)
        width, least = (rule("M1.a"), rule("M1.d")) if name == "Metal1" else (rule("Mn.a"), rule("Mn.d"))
        if pad.width() < width:
            pad = pad.enlarged(snap_up((width - pad.width() + 1) // 2), 0)
        if pad.height() < width:
            pad = pad.enlarged(0, snap_up((width - pad.height() + 1) // 2))
        if pad.area() < least:
            short = pad.width() if upright else pad.height()
            extra = snap_up(max(0, (least + short - 1) // short - (pad.height() if upright else pad.width())) // 2)
            pad = pad.enlarged(0, extra) if upright else pad.enlarged(extra, 0)
        canvas.box(name, pad.left, pad.bottom, pad.right, pad.top)
        pads[name] = pad
    return pads[upper] if upper != "Metal1" else pads[lower]


# RESISTORS

def resistor_head(kind):
    """Length of poly beyond the body that holds the contact row."""
    space = rule("Rsil.b") if kind == "rsil" else rule("Rppd.c")
    return space + cut_size("Cont") + rule("Cnt.d")


def resistor(layout, kind, width, length, name=None):
    """A straight rsil or rppd along y: body from y = 0 to length, contact heads below and above, x from 0 to width."""
    if kind not in ("rsil", "rppd"):
        raise ValueError(f"no generator for a {kind} resistor")
    minimum = rule("Rsil.a" if kind == "rsil" else "Rppd.a")
    if width < minimum or length < rule("Rsil.f" if kind == "rsil" else "Rppd.e"):
        raise ValueError(f"a {kind} of {width} by {length} nm is under the kit's least size")
    canvas = Canvas(layout, name or f"osv_{kind}_w{width}_l{length}")
    head = resistor_head(kind)
    canvas.box("GatPoly", 0, -head, width, length + head)
    canvas.box("PolyRes", 0, 0, width, length)
    canvas.box("HeatRes", 0, 0, width, length)
    canvas.text("HeatRes", kind, width // 2, length // 2)
    outer = rule("Rsil.e") if kind == "rsil" else rule("Rppd.d")
    if kind == "rsil":
        canvas.box("RES", 0, 0, width, length)
        canvas.box("EXTBlock", -outer, -head - outer, width + outer, length + head + outer)
    else:
        salicide = rule("Sal.c")
        canvas.box("SalBlock", -salicide, 0, width + salicide, length)
        canvas.box("pSD", -rule("Rppd.b"), -head - rule("Rppd.b"), width + rule("Rppd.b"), length + head + rule("Rppd.b"))
        canvas.box("EXTBlock", -max(outer, salicide), -head - outer, width + max(outer, salicide), length + head + outer)

    # contact heads
    size, poly = cut_size("Cont"), rule("Cnt.d")
    ports = {}
    for end, y in (("1", -head + poly), ("2", length + head - poly - size)):
        columns = cut_row(poly, width - poly, size, cut_pitch("Cont"))
        for x in columns:
            canvas.box("Cont", x, y, x + size, y + size)
        cap, side = rule("M1.c1"), rule("M1.c")
        metal = db.Box(min(columns[0] - cap, 0), y - cap, max(columns[-1] + size + cap, width), y + size + cap)
        canvas.box("Metal1", metal.left, metal.bottom, metal.right, metal.top)
        ports[end] = [metal]
    box = canvas.cell.bbox()
    return Device(canvas.cell, box, ports, {"1": "Metal1", "2": "Metal1"})


# UNIT TAIL

@dataclasses.dataclass(frozen=True)
class TailSize:
    fingers: int
    finger_width: int      # nm
    length: int            # nm
    source_width: int      # R_E, rppd
    source_length: int
    drain_width: int = 0   # R_D, rppd, in series segments; none where 0
    drain_length: int = 0
    drain_segments: int = 1


RING = 600                 # guard ring Activ width, one contact row


def ring(canvas, left, bottom, right, top, bottom_contacts=True):
    """A closed ptap1 ring (Activ in pSD) between these outer Activ edges, with one contact row and Metal1 over all of it.

    Without bottom_contacts the lower side takes the contacts of the row's substrate tie, which it overlies."""
    inset = rule("pSD.c1")
    canvas.box("pSD", left - inset, bottom - inset, right + inset, bottom + RING + inset)
    canvas.box("pSD", left - inset, top - RING - inset, right + inset, top + inset)
    canvas.box("pSD", left - inset, bottom - inset, left + RING + inset, top + inset)
    canvas.box("pSD", right - RING - inset, bottom - inset, right + inset, top + inset)
    sides = [db.Box(left, bottom, right, bottom + RING), db.Box(left, top - RING, right, top),
             db.Box(left, bottom + RING, left + RING, top - RING), db.Box(right - RING, bottom + RING, right, top - RING)]
    enclosed, size = rule("Cnt.c"), cut_size("Cont")
    for n, side in enumerate(sides):
        canvas.box("Activ", side.left, side.bottom, side.right, side.top)
        canvas.box("Metal1", side.left, side.bottom, side.right, side.top)
        if n == 0 and not bottom_contacts:
            continue
        if n < 2:
            xs = cut_row(left + enclosed, right - enclosed, size, cut_pitch("Cont"))
            ys = [side.bottom + (RING - size) // 2]
        else:
            # the side rows keep Cnt.b from the corner contacts of the top and bottom rows
            xs = [side.left + (RING - size) // 2]
            ys = cut_row(side.bottom + rule("Cnt.b") - (RING - size) // 2, side.top - rule("Cnt.b") + (RING - size) // 2,
                         size, cut_pitch("Cont"))
        for x in xs:
            for y in ys:
                canvas.box("Cont", x, y, x + size, y + size)


def resistor_string(layout, canvas, kind, width, length, segments, left, bottom, name, leftward=False, start_top=False):
    """Resistor segments side by side from left (or leftward from it), bodies from bottom, joined in series by Metal1
    at alternate ends.

    Returns the first segment's lower head (upper with start_top), the last segment's free head (Metal1 boxes) and the
    string's poly extent."""
    pitch = width + max(rule("Gat.b"), rule("M1.e"))
    unit = resistor(layout, kind, width, length, f"{name}_segment")
    heads = []
    for n in range(segments):
        x = left - width - n * pitch if leftward else left + n * pitch
        canvas.place(unit.cell, x, bottom)
        heads.append([box.moved(db.Vector(x, bottom)) for box in (unit.ports["1"][0], unit.ports["2"][0])])
    first = 1 if start_top else 0
    for n in range(segments - 1):
        end = 1 - first if n % 2 == 0 else first
        a, b = heads[n][end], heads[n + 1][end]
        canvas.box("Metal1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
    span = sorted([left, left + (-1 if leftward else 1) * ((segments - 1) * pitch + width)])
    head = resistor_head(kind)
    extent = db.Box(span[0], bottom - head, span[1], bottom + length + head)
    if kind == "rsil":
        # one EXTBlock over the whole string, since the gaps between the segments' own are under EXTB.b
        canvas.box("EXTBlock", extent.left - rule("Rsil.e"), extent.bottom - rule("Rsil.e"),
                   extent.right + rule("Rsil.e"), extent.top + rule("Rsil.e"))
    return heads[0][first], heads[-1][1 - first if segments % 2 else first], extent


def tail(layout, size, name, on_tie=True):
    """The unit tail: straight-gate thin-oxide NMOS fingers, source resistor R_E and optional drain resistor R_D,
    inside an unbroken ptap1 ring.

    The gate strap lies below the fingers, the source strap above them, the drains rise on Metal2 to a strap over the
    ring's top side. With R_D the drains feed its upper end and its lower end rises on Metal2 over the ring as port E.
    The ring's lower outer edge is y = 0; the caller lays it over the row's substrate tie."""
    canvas = Canvas(layout, name)
    fingers, width, length = size.fingers, size.finger_width, size.length
    contact, enclosed, to_gate = cut_size("Cont"), rule("Cnt.c"), rule("Cnt.f")
    column = contact + 2 * to_gate            # source or drain between two gates
    end = enclosed + contact + to_gate        # outer source, from the Activ edge to the gate
    gate_pitch = length + column
    m1_space, m1_wide = rule("M1.b"), rule("M1.e")
    head = resistor_head("rppd")
    salicide = max(rule("Rppd.d"), rule("Sal.c"))
    resistor_floor = RING + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d") + head  # lowest resistor body

    # VERTICAL PLAN
    gate_strap = RING + m1_wide
    strap_height = contact + 2 * rule("M1.c1")
    bar = (gate_strap + rule("M1.c1") - rule("Cnt.d"), gate_strap + strap_height - rule("M1.c1") + rule("Cnt.d"))
    active_bottom = snap_up(max(bar[1] + rule("Gat.d"), gate_strap + strap_height + m1_space - enclosed + rule("M1.c1"),
                                RING + rule("pSD.c1") + rule("pSD.j")))
    active_top = active_bottom + width
    source_strap = active_top - enclosed + rule("M1.c1") + m1_space
    source_top = source_strap + strap_height
    ring_top = snap_up(max(source_top + m1_wide + RING, active_top + rule("pSD.j") + rule("pSD.c1") + RING))
    if size.drain_width:
        ring_top = max(ring_top, snap_up(resistor_floor + size.drain_length + head + rule("Rppd.d") + rule("EXTB.c")
                                         + rule("pSD.c1") + RING))

    # HORIZONTAL PLAN
    drain_left = RING + rule("pSD.c1") + rule("EXTB.c") + salicide
    active_left = RING + rule("pSD.c1") + rule("pSD.d")
    if size.drain_width:
        pitch = size.drain_width + max(rule("Gat.b"), rule("M1.e"))
        drain_right = drain_left + (size.drain_segments - 1) * pitch + size.drain_width
        active_left = max(active_left, drain_right + max(rule("Sal.c") + rule("Sal.d"), rule("Rppd.b") + rule("pSD.d")))
    active_right = active_left + 2 * end + fingers * length + (fingers - 1) * column
    resistor_left = active_right + max(rule("pSD.d") + rule("Rppd.b"), rule("Sal.d") + rule("Sal.c"))
    resistor_right = resistor_left + size.source_width
    ring_right = resistor_right + salicide + rule("EXTB.c") + rule("pSD.c1") + RING
    ring(canvas, 0, 0, ring_right, ring_top, bottom_contacts=not on_tie)

    # FINGERS AND GATE BAR
    canvas.box("Activ", active_left, active_bottom, active_right, active_top)
    gates = [active_left + end + n * gate_pitch for n in range(fingers)]
    for x in gates:
        canvas.box("GatPoly", x, bar[0], x + length, active_top + rule("Gat.c"))
        canvas.text("HeatTrans", "nmos", x + length // 2, (active_bottom + active_top) // 2)
    canvas.box("GatPoly", gates[0], bar[0], gates[-1] + length, bar[1])
    contacts(canvas, gates[0] + rule("Cnt.d"), gate_strap + rule("M1.c1"), gates[-1] + length - rule("Cnt.d"),
             gate_strap + rule("M1.c1") + contact)
    canvas.box("Metal1", gates[0], gate_strap, gates[-1] + length, gate_strap + strap_height)

    # SOURCE AND DRAIN COLUMNS
    drains, drain_top = [], None
    for n in range(fingers + 1):
        left = active_left + enclosed if n == 0 else gates[n - 1] + length + to_gate
        rows = cut_row(active_bottom + enclosed, active_top - enclosed, contact, cut_pitch("Cont"))
        for y in rows:
            canvas.box("Cont", left, y, left + contact, y + contact)
        bottom, top = rows[0] - rule("M1.c1"), rows[-1] + contact + rule("M1.c1")
        middle = left + contact // 2
        if n % 2:
            drains.append(middle)
            drain_top = top
            half = (cut_size("Via1") + 2 * rule("V1.c") + 1) // 2
            canvas.box("Metal1", middle - half, bottom, middle + half, top)
        else:
            canvas.box("Metal1", left, bottom, left + contact, source_top)
    canvas.box("Metal1", active_left + enclosed, source_strap, resistor_right, source_top)

    # DRAINS UP TO THE STRAP ON METAL2
    via, strap_bottom = cut_size("Via1"), ring_top - RING
    half = (via + 2 * rule("Mn.c") + 1) // 2
    for x in drains:
        top_via = drain_top - rule("V1.c1") - via
        for y in (top_via, top_via - cut_pitch("Via1")):
            canvas.box("Via1", x - via // 2, y, x - via // 2 + via, y + via)
        canvas.box("Metal2", x - half, top_via - cut_pitch("Via1") - rule("Mn.c1"), x + half, ring_top)
    strap_left = drains[0] - half
    ports = {"G": [db.Box(gates[0], gate_strap, gates[-1] + length, gate_strap + strap_height)],
             "VEE": [db.Box(0, 0, ring_right, RING)]}
    layers = {"G": "Metal1", "VEE": "Metal1", "D": "Metal2"}

    # R_D BETWEEN THE DRAIN STRAP AND PORT E
    if size.drain_width:
        bottom = resistor_floor
        first, last, _ = resistor_string(layout, canvas, "rppd", size.drain_width, size.drain_length,
                                         size.drain_segments, drain_left, bottom, f"{name}_rd")
        # the drains reach the string's free upper head from the right, E leaves its lower head at the left
        landing = via_pad(canvas, "Via1", "Metal1", "Metal2", last.right - half - rule("Mn.c1"), last.center().y)
        strap_left = min(strap_left, landing.left)
        canvas.box("Metal2", landing.left, landing.bottom, landing.right, strap_bottom)
        riser = via_pad(canvas, "Via1", "Metal1", "Metal2", first.left + half + rule("Mn.c1"), first.center().y)
        canvas.box("Metal2", riser.left, riser.bottom, riser.right, ring_top)
        ports["E"] = [db.Box(riser.left, strap_bottom, riser.right, ring_top)]
        layers["E"] = "Metal2"
    canvas.box("Metal2", strap_left, strap_bottom, drains[-1] + half, ring_top)
    ports["D"] = [db.Box(strap_left, strap_bottom, drains[-1] + half, ring_top)]

    # R_E BETWEEN THE SOURCE STRAP AND THE RING
    source = resistor(layout, "rppd", size.source_width, size.source_length, f"{name}_re")
    canvas.place(source.cell, resistor_left, resistor_floor)
    low, high = (box.moved(db.Vector(resistor_left, resistor_floor)) for box in (source.ports["1"][0], source.ports["2"][0]))
    canvas.box("Metal1", low.left, RING // 2, low.right, low.top)
    canvas.box("Metal1", high.left, high.bottom, high.right, source_top)

    return Device(canvas.cell, db.Box(0, 0, ring_right, ring_top), ports, layers)
