import klayout.db as db

from . import rules as rule_table
from .geometry import cut_row, snap, snap_up
from .layers import CUTS, METALS, number
from .rules import GRID_NM

SITE = "osv_cml"
SITE_WIDTH = 480       # the Metal2 track pitch of the technology LEF
ROW_HEIGHT = 15120     # 4 CoreSite heights
TRACK = SITE_WIDTH     # Metal2 pin tracks, from the cell's left edge
ACROSS_PITCH = 420     # Metal1, Metal3 and Metal5 tracks of the technology LEF, 36 to a row

RAIL_METAL1 = 1200     # width, centred on the cell's edge
RAIL_METAL5 = 2400
VBIAS_CENTRE = 2520
VBIAS_WIDTH = 500
RING_WIDTH = 600       # a guard ring's Activ, one contact row

_rules = None


def rules():
    global _rules
    if _rules is None:
        _rules = rule_table.load()
    return _rules


def rule(name):
    return rules().nm(name)


# CUTS

def cut_size(cut):
    return rules().nm({"Cont": "Cnt.a", "Via1": "V1.a"}.get(cut, "Vn.a"))


def cut_pitch(cut, wide=False):
    """Centre to centre of two cuts, at the spacing of a large array if wide."""
    if wide:
        space = {"Cont": "Cnt.b1", "Via1": "V1.b1"}.get(cut, "Vn.b1")
    else:
        space = {"Cont": "Cnt.b", "Via1": "V1.b"}.get(cut, "Vn.b")
    return cut_size(cut) + rules().nm(space)


# Cnt.b1 applies to arrays of more than 4 rows and 4 columns, V1.b1 and Vn.b1 to more than 3
ARRAY_LIMIT = {"Cont": 4, "Via1": 3, "Via2": 3, "Via3": 3, "Via4": 3}


def cut_line(cut, start, end):
    return cut_row(start, end, cut_size(cut), cut_pitch(cut))


ENCLOSURES = {  # side and endcap rules of a metal around the cut below or above it
    ("Metal1", "Cont"): ("M1.c", "M1.c1"),
    ("Metal1", "Via1"): ("V1.c", "V1.c1"),
    ("Metal2", "Via1"): ("Mn.c", "Mn.c1"), ("Metal2", "Via2"): ("Vn.c", "Vn.c1"),
    ("Metal3", "Via2"): ("Mn.c", "Mn.c1"), ("Metal3", "Via3"): ("Vn.c", "Vn.c1"),
    ("Metal4", "Via3"): ("Mn.c", "Mn.c1"), ("Metal4", "Via4"): ("Vn.c", "Vn.c1"),
    ("Metal5", "Via4"): ("Mn.c", "Mn.c1"),
}


def enclosure(metal, cut, end=False):
    return rules().nm(ENCLOSURES[metal, cut][end])


def least_width(metal):
    return rules().nm("M1.a" if metal == "Metal1" else "Mn.a")


def least_area(metal):
    return rules().nm("M1.d" if metal == "Metal1" else "Mn.d")


# VIA STACKS

LEVELS = [(low, CUTS[high], high) for low, high in zip(METALS, METALS[1:])]


def via_plan(lower, upper, current=0, columns=None, rows=None, along="y", wired=(), pads=None):
    """The (layer, box) shapes of a via stack centred at the origin, from metal lower up to metal upper.

    Each level holds enough cuts for current (uA) in at most four columns, or exactly columns by rows. A pad takes the
    endcap enclosure at both ends of its direction (along, "x" or "y" or one of them per metal) and the side enclosure
    across it. A pad is lengthened to the least area unless its metal is in wired, because the caller's wire then
    completes it. Only the metals in pads get a pad (all by default)."""
    if METALS.index(lower) >= METALS.index(upper):
        raise ValueError(f"a via stack runs upwards, not from {lower} to {upper}")
    shapes = []
    for low, cut, high in LEVELS[METALS.index(lower):METALS.index(upper)]:
        count = cuts_for(current, cut) if current else (columns or 1) * (rows or 1)
        across = columns or min(count, 4)
        down = rows or -(-count // across)
        size = cut_size(cut)
        wide = across > ARRAY_LIMIT[cut] and down > ARRAY_LIMIT[cut]
        pitch_x, pitch_y = cut_pitch(cut), cut_pitch(cut, wide)
        left = snap(-((across - 1) * pitch_x + size) // 2)
        bottom = snap(-((down - 1) * pitch_y + size) // 2)
        for column in range(across):
            for row in range(down):
                x, y = left + column * pitch_x, bottom + row * pitch_y
                shapes.append((cut, db.Box(x, y, x + size, y + size)))
        cuts = db.Box(left, bottom, left + (across - 1) * pitch_x + size, bottom + (down - 1) * pitch_y + size)
        for metal in (low, high):
            if pads is not None and metal not in pads:
                continue
            direction = along.get(metal, "y") if isinstance(along, dict) else along
            side, cap = enclosure(metal, cut), enclosure(metal, cut, True)
            pad = cuts.enlarged(side, cap) if direction == "y" else cuts.enlarged(cap, side)
            short = pad.width() if direction == "y" else pad.height()
            if short < least_width(metal):
                grow = snap_up((least_width(metal) - short + 1) // 2)
                pad = pad.enlarged(grow, 0) if direction == "y" else pad.enlarged(0, grow)
            if metal not in wired and pad.area() < least_area(metal):
                short = pad.width() if direction == "y" else pad.height()
                grow = snap_up(max(0, -(-least_area(metal) // short) - pad.area() // short) // 2)
                pad = pad.enlarged(0, grow) if direction == "y" else pad.enlarged(grow, 0)
            shapes.append((metal, pad))
    return shapes


def via_stack(canvas, x, y, lower, upper, **options):
    """Draw via_plan's stack at (x, y) snapped to the grid, and return the last pad drawn on each metal."""
    x, y = snap(x), snap(y)
    pads = {}
    for layer, box in via_plan(lower, upper, **options):
        box = box.moved(db.Vector(x, y))
        canvas.box(layer, box.left, box.bottom, box.right, box.top)
        if layer in METALS:
            pads[layer] = box
    return pads


def via_reach(lower, upper, **options):
    reach = db.Box()
    for _, box in via_plan(lower, upper, **options):
        reach += box
    return reach


# BANDS

def vee_band():
    return -RAIL_METAL1 // 2, RAIL_METAL1 // 2


def vcc_band():
    return ROW_HEIGHT - RAIL_METAL1 // 2, ROW_HEIGHT + RAIL_METAL1 // 2


def vbias_band():
    return VBIAS_CENTRE - VBIAS_WIDTH // 2, VBIAS_CENTRE + VBIAS_WIDTH // 2


def tie_band():
    # The flipped row's tie lies as far below the edge, so the two stay Act.b apart.
    bottom = snap_up(rules().nm("Act.b") // 2)
    return bottom, bottom + cut_size("Cont") + 2 * rules().nm("Cnt.c")


def track_x(index):
    return index * TRACK


STACK_INSET = 2        # tracks from a cell's side to its outermost rail stack


def rail_stack_tracks(width):
    sites = width // SITE_WIDTH
    tracks = {STACK_INSET, sites // 2, sites - STACK_INSET}
    return [track_x(n) for n in sorted(tracks) if STACK_INSET <= n <= sites - STACK_INSET]


def across_track(y):
    """The lowest Metal3 track at or above y."""
    return -(-y // ACROSS_PITCH) * ACROSS_PITCH


# RAILS

def rail_stack_rows():
    """How many vias of each level a rail stack holds across the rail band."""
    low, high = vee_band()
    cap = max(enclosure(metal, cut, True) for metal, cut in ENCLOSURES if cut != "Cont")
    return len(cut_row(low + cap, high - cap, cut_size("Via1"), cut_pitch("Via1")))


def rail_stack(canvas, x, middle):
    via_stack(canvas, x, middle, "Metal1", "Metal5", columns=1, rows=rail_stack_rows(), pads=METALS[1:-1])


def rail_keepout():
    """How far inner Metal2 to Metal4 stays from a cell's top and bottom edges, because a flipped neighbour row's rail
    stacks may stand anywhere along the shared rail."""
    reach = via_reach("Metal1", "Metal5", columns=1, rows=rail_stack_rows(), pads=METALS[1:-1])
    return reach.top + rules().nm("Mn.b")


def inner_metal_near_rails(cell, layout, stacks):
    """Pieces of Metal2 to Metal4 within the rail keep-out that belong to no rail stack of this cell."""
    keep = rail_keepout()
    bands = db.Region([db.Box(-10**6, -10**6, 10**6, keep), db.Box(-10**6, ROW_HEIGHT - keep, 10**6, 10**6)])
    reach = via_reach("Metal1", "Metal5", columns=1, rows=rail_stack_rows(), pads=METALS[1:-1])
    columns = db.Region([db.Box(x + reach.left, -10**6, x + reach.right, 10**6) for x in stacks])
    found = []
    for metal in ("Metal2", "Metal3", "Metal4"):
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*number(metal)))).merged()
        found += [(metal, piece.bbox()) for piece in ((shapes & bands) - columns).each()]
    return found


def tie_inset():
    """How far the tie's Activ stops short of the cell's sides, for pSD.c1 at a row's end and Act.b between abutted
    cells."""
    return snap_up(max(rules().nm("pSD.c1"), (rules().nm("Act.b") + 1) // 2))


def rails(canvas, width, stacks=(), tie=True):
    """The rails, the VBIAS rail, the substrate tie and the boundary of a row cell of this width (nm), with a rail
    stack on both rails at each x in stacks."""
    for name, (bottom, top) in (("VEE", vee_band()), ("VCC", vcc_band())):
        canvas.box("Metal1", 0, bottom, width, top)
        middle = (bottom + top) // 2
        canvas.box("Metal5", 0, middle - RAIL_METAL5 // 2, width, middle + RAIL_METAL5 // 2)
        for x in stacks:
            if not 0 < x < width:
                raise ValueError(f"a rail stack at {x} nm lies on or outside the sides of a {width} nm cell")
            rail_stack(canvas, x, middle)
        canvas.text("Metal1.text", name, width // 2, middle)
        canvas.text("Metal5.text", name, width // 2, middle)
    low, high = vbias_band()
    canvas.box("Metal3", 0, low, width, high)
    canvas.text("Metal3.text", "VBIAS", width // 2, (low + high) // 2)
    if tie:
        substrate_tie(canvas, width)
    canvas.box("prBoundary", 0, 0, width, ROW_HEIGHT)


def substrate_tie(canvas, width):
    low, high = tie_band()
    inset, size, enclosed = tie_inset(), cut_size("Cont"), rules().nm("Cnt.c")
    columns = cut_line("Cont", inset + enclosed, width - inset - enclosed)
    if not columns:
        raise ValueError(f"a {width} nm cell has no room for a substrate contact")
    canvas.box("Activ", inset, low, width - inset, high)
    canvas.box("pSD", 0, 0, width, high + rules().nm("pSD.c1"))
    for x in columns:
        canvas.box("Cont", x, low + enclosed, x + size, low + enclosed + size)


# CURRENT RATINGS
# The process specification's figures for 11 years at 105 C (section Maximum Current Densities), halved for 125 C.
# A narrow line has a fixed rating, and a wider one is rated per um of width.

CONTACT_UA = 150
VIA_UA = 200
METAL1_NARROW_UA, METAL1_NARROW_NM, METAL1_UA_PER_UM = 180, 360, 500
METALN_NARROW_UA, METALN_NARROW_NM, METALN_UA_PER_UM = 300, 300, 1000


def cuts_for(current_ua, cut):
    each = CONTACT_UA if cut == "Cont" else VIA_UA
    return max(1, -(-current_ua // each))


def width_for(current_ua, metal):
    """The least width (nm) of a wire of this metal for this current, on the grid."""
    if metal == "Metal1":
        narrow, narrow_width, per_um = METAL1_NARROW_UA, METAL1_NARROW_NM, METAL1_UA_PER_UM
    else:
        narrow, narrow_width, per_um = METALN_NARROW_UA, METALN_NARROW_NM, METALN_UA_PER_UM
    if current_ua <= narrow:
        return least_width(metal)
    return max(narrow_width + GRID_NM, snap_up(-(-current_ua * 1000 // per_um)))


def side_margin():
    """How far implant and resistor layers stay from a cell's left and right sides, so that abutted cells keep their
    spacings."""
    return snap_up(max(rules().nm(name) for name in ("pSD.b", "EXTB.b", "Sal.b")) // 2)
