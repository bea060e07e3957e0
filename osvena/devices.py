import dataclasses

import klayout.db as db

from .geometry import Canvas, cut_row, snap_up
from .npn import npn13g2
from .template import RING_WIDTH, cut_line, cut_pitch, cut_size, cuts_for, rule, via_stack, width_for


@dataclasses.dataclass
class Device:
    cell: db.Cell
    box: db.Box
    ports: dict            # terminal name to its boxes in the cell's coordinates


def moved(ports, x, y):
    return {key: [box.moved(db.Vector(x, y)) for box in boxes] for key, boxes in ports.items()}


# CUTS

def contact_row(canvas, left, right, bottom):
    size = cut_size("Cont")
    for x in cut_line("Cont", left, right):
        canvas.box("Cont", x, bottom, x + size, bottom + size)


# RESISTORS

def resistor_head(kind):
    """Length of poly beyond the body that holds the contact row."""
    space = rule("Rsil.b") if kind == "rsil" else rule("Rppd.c")
    return space + cut_size("Cont") + rule("Cnt.d")


def resistor_margin():
    """From an rppd's poly to the outer edge of its SalBlock, pSD and EXTBlock at its sides."""
    return max(rule("Rppd.d"), rule("Sal.c"), rule("Rppd.b"))


def resistor(layout, kind, width, length, name=None):
    """A straight rsil or rppd along y. Its body spans x = 0 to width and y = 0 to length, with a contact head below
    and above."""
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

    # one contact row in each head, because Rppd.c is both the least and the greatest space from SalBlock to a contact
    size, poly = cut_size("Cont"), rule("Cnt.d")
    columns = cut_row(poly, width - poly, size, cut_pitch("Cont"))
    ports = {}
    for end, y in (("1", -head + poly), ("2", length + head - poly - size)):
        for x in columns:
            canvas.box("Cont", x, y, x + size, y + size)
        cap = rule("M1.c1")
        metal = db.Box(min(columns[0] - cap, 0), y - cap, max(columns[-1] + size + cap, width), y + size + cap)
        canvas.box("Metal1", metal.left, metal.bottom, metal.right, metal.top)
        ports[end] = [metal]
    box = canvas.cell.bbox()
    return Device(canvas.cell, box, ports)


def head_contacts(width):
    return len(cut_row(rule("Cnt.d"), width - rule("Cnt.d"), cut_size("Cont"), cut_pitch("Cont")))


@dataclasses.dataclass
class String:
    first: db.Box          # free head at the start
    last: db.Box           # free head at the end
    joins: list            # Metal1 between segments
    extent: db.Box         # poly


def resistor_string(layout, canvas, kind, width, length, segments, left, bottom, name, start_top=False):
    """Resistor segments side by side from left, bodies from bottom, joined in series by Metal1 at alternate ends.
    The string starts at the first segment's lower head, or at its upper head with start_top."""
    if segments < 1:
        raise ValueError(f"{name}: a resistor string needs one segment at least, not {segments}")
    pitch = width + max(rule("Gat.b"), rule("M1.e"))
    unit = resistor(layout, kind, width, length, f"{name}_segment")
    heads = []
    for n in range(segments):
        x = left + n * pitch
        canvas.place(unit.cell, x, bottom)
        heads.append([box.moved(db.Vector(x, bottom)) for box in (unit.ports["1"][0], unit.ports["2"][0])])
    first = 1 if start_top else 0
    joins = []
    for n in range(segments - 1):
        end = 1 - first if n % 2 == 0 else first
        a, b = heads[n][end], heads[n + 1][end]
        join = db.Box(min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
        canvas.box("Metal1", join.left, join.bottom, join.right, join.top)
        joins.append(join)
    head = resistor_head(kind)
    extent = db.Box(left, bottom - head, left + (segments - 1) * pitch + width, bottom + length + head)
    if kind == "rsil":
        # one EXTBlock over the whole string, since the gaps between the segments' own are under EXTB.b
        canvas.box("EXTBlock", extent.left - rule("Rsil.e"), extent.bottom - rule("Rsil.e"),
                   extent.right + rule("Rsil.e"), extent.top + rule("Rsil.e"))
    return String(heads[0][first], heads[-1][1 - first if segments % 2 else first], joins, extent)


def string_gap():
    """Poly to poly between two rppd strings, so that their SalBlock, pSD and EXTBlock keep their spacings."""
    return 2 * resistor_margin() + max(rule("Sal.b"), rule("pSD.b"), rule("EXTB.b"))


# UNIT TAIL

@dataclasses.dataclass(frozen=True)
class TailSize:
    fingers: int
    finger_width: int      # nm
    length: int            # nm
    current: int           # uA, the design current of the whole tail
    source_length: int     # nm, of R_E


def ring(canvas, left, bottom, right, top):
    """A closed ptap1 ring between these outer Activ edges, with Metal1 over all of it. Its lower side lies on the
    row's substrate tie and takes the tie's contacts, so only the other three sides carry their own."""
    inset = rule("pSD.c1")
    canvas.box("pSD", left - inset, bottom - inset, right + inset, bottom + RING_WIDTH + inset)
    canvas.box("pSD", left - inset, top - RING_WIDTH - inset, right + inset, top + inset)
    canvas.box("pSD", left - inset, bottom - inset, left + RING_WIDTH + inset, top + inset)
    canvas.box("pSD", right - RING_WIDTH - inset, bottom - inset, right + inset, top + inset)
    sides = [db.Box(left, bottom, right, bottom + RING_WIDTH), db.Box(left, top - RING_WIDTH, right, top),
             db.Box(left, bottom + RING_WIDTH, left + RING_WIDTH, top - RING_WIDTH),
             db.Box(right - RING_WIDTH, bottom + RING_WIDTH, right, top - RING_WIDTH)]
    enclosed, size = rule("Cnt.c"), cut_size("Cont")
    for side in sides:
        canvas.box("Activ", side.left, side.bottom, side.right, side.top)
        canvas.box("Metal1", side.left, side.bottom, side.right, side.top)
    offset = (RING_WIDTH - size) // 2
    contact_row(canvas, left + enclosed, right - enclosed, top - RING_WIDTH + offset)

    # the side columns keep Cnt.b from the corner contacts of the top row and the tie
    for side in sides[2:]:
        for y in cut_line("Cont", side.bottom + rule("Cnt.b") - offset, side.top - rule("Cnt.b") + offset):
            canvas.box("Cont", side.left + offset, y, side.left + offset + size, y + size)


def source_resistor(size):
    """Width and length (nm) of a tail's R_E, the rppd that spans its fingers."""
    contact, enclosed, to_gate = cut_size("Cont"), rule("Cnt.c"), rule("Cnt.f")
    column = contact + 2 * to_gate
    end = enclosed + contact + to_gate
    return 2 * end + size.fingers * size.length + (size.fingers - 1) * column, size.source_length


def tail(layout, size, name):
    """Straight-gate NMOS fingers over their source resistor R_E, inside a ptap1 ring whose lower outer edge is y = 0.
    R_E lies between the ring's lower side and the fingers, so that every source column drops straight into it. The
    drains rise on Metal2 over the gate strap to a strap across the ring's top side."""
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

    # horizontal plan
    active_left = RING_WIDTH + rule("pSD.c1") + rule("EXTB.c") + salicide
    source_width, source_length = source_resistor(size)
    active_right = active_left + source_width
    ring_right = active_right + salicide + rule("EXTB.c") + rule("pSD.c1") + RING_WIDTH

    # vertical plan
    if head_contacts(source_width) < cuts_for(size.current, "Cont"):
        raise ValueError(f"{name}: R_E holds too few contacts across its head for {size.current} uA")
    head = resistor_head("rppd")
    resistor_bottom = RING_WIDTH + rule("pSD.c1") + rule("EXTB.c") + rule("Rppd.d") + head
    active_bottom = snap_up(resistor_bottom + source_length + head + rule("Rppd.b")
                            + max(rule("pSD.d"), rule("pSD.j")))
    active_top = active_bottom + width
    rows_of_contacts = cut_row(active_bottom + enclosed, active_top - enclosed, contact, cut_pitch("Cont"))
    column_top = rows_of_contacts[-1] + contact + rule("M1.c1")
    gate_contacts = max(column_top + rule("M1.b") + rule("M1.c1"), active_top + rule("Cnt.e"))
    gate_strap = gate_contacts - rule("M1.c1")
    strap_height = contact + 2 * rule("M1.c1")
    bar = (gate_contacts - rule("Cnt.d"), gate_contacts + contact + rule("Cnt.d"))
    ring_top = snap_up(max(gate_strap + strap_height + rule("M1.e") + RING_WIDTH,
                           active_top + rule("pSD.j") + rule("pSD.c1") + RING_WIDTH))
    ring(canvas, 0, 0, ring_right, ring_top)

    # R_E from the ring's lower side
    source = resistor(layout, "rppd", source_width, source_length, f"{name}_re")
    canvas.place(source.cell, active_left, resistor_bottom)
    low, high = (box.moved(db.Vector(active_left, resistor_bottom)) for box in (source.ports["1"][0], source.ports["2"][0]))
    canvas.box("Metal1", low.left, 0, low.right, low.top)

    # fingers and gate bar
    canvas.box("Activ", active_left, active_bottom, active_right, active_top)
    gates = [active_left + end + n * gate_pitch for n in range(fingers)]
    for x in gates:
        canvas.box("GatPoly", x, active_bottom - rule("Gat.c"), x + length, bar[1])
        canvas.text("HeatTrans", "nmos", x + length // 2, (active_bottom + active_top) // 2)
    # the bar runs on to the ring's left side, where the gate is tapped clear of the drain strap
    tap = RING_WIDTH + rule("M1.e")
    canvas.box("GatPoly", RING_WIDTH + rule("Gat.d"), bar[0], gates[-1] + length, bar[1])
    contact_row(canvas, tap + rule("M1.c1"), gates[-1] + length - rule("Cnt.d"), gate_strap + rule("M1.c1"))
    canvas.box("Metal1", tap, gate_strap, gates[-1] + length, gate_strap + strap_height)

    # source and drain columns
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
            centre = top_via - (drain_vias - 1) * cut_pitch("Via1") // 2 + via // 2
            via_stack(canvas, middle, centre, "Metal1", "Metal2", columns=1, rows=drain_vias, wired=("Metal1", "Metal2"))
            canvas.box("Metal2", middle - lane // 2, top_via - (drain_vias - 1) * cut_pitch("Via1") - rule("Mn.c1"),
                       middle - lane // 2 + lane, ring_top)
        else:
            canvas.box("Metal1", middle - source_metal // 2, high.bottom, middle - source_metal // 2 + source_metal, column_top)

    strap_box = db.Box(drains[0] - lane // 2, ring_top - strap, drains[-1] - lane // 2 + lane, ring_top)
    canvas.box("Metal2", strap_box.left, strap_box.bottom, strap_box.right, strap_box.top)
    ports = {"G": [db.Box(tap, gate_strap, gates[-1] + length, gate_strap + strap_height)],
             "D": [strap_box], "S": [high], "VEE": [db.Box(0, 0, ring_right, RING_WIDTH)]}
    return Device(canvas.cell, db.Box(0, 0, ring_right, ring_top), ports)


# DECOUPLING CAPACITOR

def mos_capacitor(layout, width, length, height, name):
    """One NMOS finger of width (along y) by length, its gate the top plate and its source, drain and ring on VEE,
    inside a ptap1 ring of this outer height (nm)."""
    canvas = Canvas(layout, name)
    contact, enclosed, to_gate = cut_size("Cont"), rule("Cnt.c"), rule("Cnt.f")
    end = enclosed + contact + to_gate
    # n+ Activ keeps pSD.d from the ring's pSD, and the gate pSD.j
    clear = max(rule("pSD.c1") + rule("pSD.d"), rule("Act.b"))
    active_left = RING_WIDTH + max(clear, rule("pSD.c1") + rule("pSD.j") - end)
    active_right = active_left + 2 * end + length
    ring_right = active_right + (active_left - RING_WIDTH) + RING_WIDTH
    active_bottom = snap_up(RING_WIDTH + max(clear, rule("Gat.c") + rule("Gat.d"), rule("pSD.c1") + rule("pSD.j")))
    active_top = active_bottom + width
    gate_contacts = active_top + rule("Cnt.e")
    strap_height = contact + 2 * rule("M1.c1")
    gate_strap = gate_contacts - rule("M1.c1")
    if gate_strap + strap_height + rule("M1.e") + RING_WIDTH > height:
        raise ValueError(f"{name}: a {width} nm finger and its gate strap do not fit a {height} nm ring")
    ring(canvas, 0, 0, ring_right, height)

    canvas.box("Activ", active_left, active_bottom, active_right, active_top)
    gate = active_left + end
    canvas.box("GatPoly", gate, active_bottom - rule("Gat.c"), gate + length, gate_contacts + contact + rule("Cnt.d"))
    canvas.text("HeatTrans", "nmos", gate + length // 2, (active_bottom + active_top) // 2)
    contact_row(canvas, gate + rule("Cnt.d"), gate + length - rule("Cnt.d"), gate_contacts)
    strap = db.Box(gate, gate_strap, gate + length, gate_strap + strap_height)
    canvas.box("Metal1", strap.left, strap.bottom, strap.right, strap.top)

    # source and drain columns, each down to the ring's lower side
    rows_of_contacts = cut_row(active_bottom + enclosed, active_top - enclosed, contact, cut_pitch("Cont"))
    column_top = rows_of_contacts[-1] + contact + rule("M1.c1")
    for left in (active_left + enclosed, gate + length + to_gate):
        for y in rows_of_contacts:
            canvas.box("Cont", left, y, left + contact, y + contact)
        canvas.box("Metal1", left - rule("M1.c1"), 0, left + contact + rule("M1.c1"), column_top)
    ports = {"G": [strap], "VEE": [db.Box(0, 0, ring_right, RING_WIDTH)]}
    return Device(canvas.cell, db.Box(0, 0, ring_right, height), ports)


# HBT ROWS

@dataclasses.dataclass
class HbtRow:
    ports: list            # of each device, in the cell's coordinates
    box: db.Box            # outer pSD
    ties: list             # left x of each tie side's Activ band


def hbt_row(layout, canvas, nx, count, left, bottom):
    """count npn13G2 side by side on shared tie sides, the whole tie ring contacted and covered in Metal1. nx is one
    emitter count for all or a list with one for each."""
    counts = list(nx) if isinstance(nx, (list, tuple)) else [nx] * count
    if len(counts) != count:
        raise ValueError(f"{count} npn13G2 need {count} emitter counts, not {len(counts)}")
    devices = [npn13g2(layout, each) for each in counts]
    ports, lefts = [], []
    x = left
    for device in devices:
        canvas.place(device.cell, x, bottom)
        ports.append(moved(device.ports, x, bottom))
        lefts.append(x)
        x += device.width - device.shared
    right = lefts[-1] + devices[-1].width
    near, far = devices[0].tie
    band = far - near
    size, enclosed = cut_size("Cont"), rule("Cnt.c")
    top = bottom + devices[0].height
    for y in (bottom + near, top - far):
        strip = db.Box(left + near, y, right - near, y + band)
        canvas.box("Metal1", strip.left, strip.bottom, strip.right, strip.top)
        for cx in cut_row(strip.left + enclosed, strip.right - enclosed, size, cut_pitch("Cont")):
            canvas.box("Cont", cx, y + (band - size) // 2, cx + size, y + (band + size) // 2)
    ties = [x + near for x in lefts] + [right - far]
    for x in ties:
        strip = db.Box(x, bottom + far, x + band, top - far)
        canvas.box("Metal1", strip.left, strip.bottom, strip.right, strip.top)
        ys = cut_row(strip.bottom + rule("Cnt.b") - (band - size) // 2,
                     strip.top - rule("Cnt.b") + (band - size) // 2, size, cut_pitch("Cont"))
        for cy in ys:
            canvas.box("Cont", x + (band - size) // 2, cy, x + (band + size) // 2, cy + size)
    return HbtRow(ports, db.Box(left, bottom, right, top), ties)
