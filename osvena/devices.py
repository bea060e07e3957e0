import dataclasses

import klayout.db as db

from .geometry import Canvas, cut_row, snap, snap_up
from .template import cut_pitch, cut_size, cuts_for, enclosure, rules, width_for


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
    columns = cut_row(poly, width - poly, size, cut_pitch("Cont"))
    ports = {}
    # one row only: Rppd.c is both the least and the greatest space from SalBlock to a contact
    for end, y in (("1", -head + poly), ("2", length + head - poly - size)):
        for x in columns:
            canvas.box("Cont", x, y, x + size, y + size)
        cap = rule("M1.c1")
        metal = db.Box(min(columns[0] - cap, 0), y - cap, max(columns[-1] + size + cap, width), y + size + cap)
        canvas.box("Metal1", metal.left, metal.bottom, metal.right, metal.top)
        ports[end] = [metal]
    box = canvas.cell.bbox()
    return Device(canvas.cell, box, ports, {"1": "Metal1", "2": "Metal1"})


def head_contacts(width):
    return len(cut_row(rule("Cnt.d"), width - rule("Cnt.d"), cut_size("Cont"), cut_pitch("Cont")))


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


# UNIT TAIL

@dataclasses.dataclass(frozen=True)
class TailSize:
    fingers: int
    finger_width: int      # nm
    length: int            # nm
    current: int           # uA, the design current of the whole tail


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


def source_resistor(size):
    """R_E of a tail: (width, length) in nm of the rppd that spans its fingers."""
    contact, enclosed, to_gate = cut_size("Cont"), rule("Cnt.c"), rule("Cnt.f")
    column = contact + 2 * to_gate
    end = enclosed + contact + to_gate
    return 2 * end + size.fingers * size.length + (size.fingers - 1) * column, rule("Rppd.e")


def tail(layout, size, name, on_tie=True):
    """The unit tail: straight-gate thin-oxide NMOS fingers over a source resistor R_E as wide as they are, inside an
    unbroken ptap1 ring.

    R_E lies between the ring's lower side and the fingers, so that every source column drops straight into it. The
    gate strap lies above the fingers, and the drains rise on Metal2 over it to a strap across the ring's top side.
    The ring's lower outer edge is y = 0; on_tie lays it over the row's substrate tie."""
    canvas = Canvas(layout, name)
    fingers, width, length = size.fingers, size.finger_width, size.length
    contact, enclosed, to_gate = cut_size("Cont"), rule("Cnt.c"), rule("Cnt.f")
    column = contact + 2 * to_gate            # source or drain between two gates
    end = enclosed + contact + to_gate        # outer source, from the Activ edge to the gate
    gate_pitch = length + column
    salicide = max(rule("Rppd.d"), rule("Sal.c"))
    per_finger = -(-size.current // fingers)
    via = cut_size("Via1")
    drain_metal = max(width_for(2 * per_finger, "Metal1"), via + 2 * rule("V1.c"))
    source_metal = width_for(2 * per_finger, "Metal1")
    if (drain_metal + source_metal) // 2 + rule("M1.e") > gate_pitch:
        raise ValueError(f"{name}: source and drain columns for {size.current} uA do not fit the {gate_pitch} nm gate pitch")
    strap = width_for(size.current, "Metal2")

    # horizontal plan: R_E spans the Activ, both inset from the ring for EXTB.c
    active_left = RING + rule("pSD.c1") + rule("EXTB.c") + salicide
    source_width, source_length = source_resistor(size)
    active_right = active_left + source_width
    ring_right = active_right + salicide + rule("EXTB.c") + rule("pSD.c1") + RING

    # vertical plan
    if head_contacts(source_width) < cuts_for(size.current, "Cont"):
        raise ValueError(f"{name}: R_E holds too few contacts across its head for {size.current} uA")
    head = resistor_head("rppd")
    resistor_bottom = RING + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d") + head
    active_bottom = snap_up(resistor_bottom + source_length + head + rule("Rppd.b")
                            + max(rule("pSD.d"), rule("pSD.j")))
    active_top = active_bottom + width
    rows_of_contacts = cut_row(active_bottom + enclosed, active_top - enclosed, contact, cut_pitch("Cont"))
    column_top = rows_of_contacts[-1] + contact + rule("M1.c1")
    gate_contacts = max(column_top + rule("M1.b") + rule("M1.c1"), active_top + rule("Cnt.e"))
    gate_strap = gate_contacts - rule("M1.c1")
    strap_height = contact + 2 * rule("M1.c1")
    bar = (gate_contacts - rule("Cnt.d"), gate_contacts + contact + rule("Cnt.d"))
    ring_top = snap_up(max(gate_strap + strap_height + rule("M1.e") + RING,
                           active_top + rule("pSD.j") + rule("pSD.c1") + RING))
    ring(canvas, 0, 0, ring_right, ring_top, bottom_contacts=not on_tie)

    # R_E
    source = resistor(layout, "rppd", source_width, source_length, f"{name}_re")
    canvas.place(source.cell, active_left, resistor_bottom)
    low, high = (box.moved(db.Vector(active_left, resistor_bottom)) for box in (source.ports["1"][0], source.ports["2"][0]))
    canvas.box("Metal1", low.left, RING // 2, low.right, low.top)

    # fingers and gate bar
    canvas.box("Activ", active_left, active_bottom, active_right, active_top)
    gates = [active_left + end + n * gate_pitch for n in range(fingers)]
    for x in gates:
        canvas.box("GatPoly", x, active_bottom - rule("Gat.c"), x + length, bar[1])
        canvas.text("HeatTrans", "nmos", x + length // 2, (active_bottom + active_top) // 2)
    # the bar runs on to the ring's left side, where the gate is tapped clear of the drain strap
    tap = RING + rule("M1.e")
    canvas.box("GatPoly", RING + rule("Gat.d"), bar[0], gates[-1] + length, bar[1])
    contacts(canvas, tap + rule("M1.c1"), gate_strap + rule("M1.c1"), gates[-1] + length - rule("Cnt.d"),
             gate_strap + rule("M1.c1") + contact)
    canvas.box("Metal1", tap, gate_strap, gates[-1] + length, gate_strap + strap_height)

    # source and drain columns; sources drop onto R_E's upper head, drains rise on Metal2
    drain_vias = max(2, cuts_for(per_finger * 2, "Via1"))
    lane = max(width_for(2 * per_finger, "Metal2"), via + 2 * rule("Mn.c"))
    drains = []
    for n in range(fingers + 1):
        left = active_left + enclosed if n == 0 else gates[n - 1] + length + to_gate
        middle = left + contact // 2
        for y in rows_of_contacts:
            canvas.box("Cont", left, y, left + contact, y + contact)
        bottom = rows_of_contacts[0] - rule("M1.c1")
        if n % 2:
            drains.append(middle)
            canvas.box("Metal1", middle - drain_metal // 2, bottom, middle - drain_metal // 2 + drain_metal, column_top)
            top_via = column_top - rule("V1.c1") - via
            for k in range(drain_vias):
                y = top_via - k * cut_pitch("Via1")
                canvas.box("Via1", middle - via // 2, y, middle - via // 2 + via, y + via)
            canvas.box("Metal2", middle - lane // 2, top_via - (drain_vias - 1) * cut_pitch("Via1") - rule("Mn.c1"),
                       middle - lane // 2 + lane, ring_top)
        else:
            canvas.box("Metal1", middle - source_metal // 2, high.bottom, middle - source_metal // 2 + source_metal, column_top)

    strap_box = db.Box(drains[0] - 100, ring_top - strap, drains[-1] + 100, ring_top)
    canvas.box("Metal2", strap_box.left, strap_box.bottom, strap_box.right, strap_box.top)
    ports = {"G": [db.Box(tap, gate_strap, gates[-1] + length, gate_strap + strap_height)],
             "D": [strap_box], "VEE": [db.Box(0, 0, ring_right, RING)]}
    return Device(canvas.cell, db.Box(0, 0, ring_right, ring_top), ports, {"G": "Metal1", "D": "Metal2", "VEE": "Metal1"})
