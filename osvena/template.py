import klayout.db as db

from . import rules as rule_table
from .geometry import cut_row, snap_up
from .layers import number

SITE = "osv_cml"
SITE_WIDTH = 480       # the Metal2 track pitch of the technology LEF
ROW_HEIGHT = 15120     # 4 CoreSite heights, 36 Metal1 tracks
TRACK = SITE_WIDTH     # Metal2 pin tracks, from the cell's left edge

RAIL_METAL1 = 1200     # width, centred on the cell's edge
RAIL_METAL5 = 2400
VBIAS_CENTRE = 2520
VBIAS_WIDTH = 500

_rules = None


def rules():
    global _rules
    if _rules is None:
        _rules = rule_table.load()
    return _rules


# CUTS

def cut_size(cut):
    return rules().nm({"Cont": "Cnt.a", "Via1": "V1.a"}.get(cut, "Vn.a"))


def cut_pitch(cut):
    space = {"Cont": "Cnt.b", "Via1": "V1.b"}.get(cut, "Vn.b")
    return cut_size(cut) + rules().nm(space)


def cut_line(cut, start, end):
    """Lower edges of a single row of cuts between start and end at the table's minimum pitch, centred."""
    return cut_row(start, end, cut_size(cut), cut_pitch(cut))


ENCLOSURES = {  # metal and the cut below or above it: (side rule, endcap rule)
    ("Metal1", "Cont"): ("M1.c", "M1.c1"),
    ("Metal1", "Via1"): ("V1.c", "V1.c1"),
    ("Metal2", "Via1"): ("Mn.c", "Mn.c1"), ("Metal2", "Via2"): ("Vn.c", "Vn.c1"),
    ("Metal3", "Via2"): ("Mn.c", "Mn.c1"), ("Metal3", "Via3"): ("Vn.c", "Vn.c1"),
    ("Metal4", "Via3"): ("Mn.c", "Mn.c1"), ("Metal4", "Via4"): ("Vn.c", "Vn.c1"),
    ("Metal5", "Via4"): ("Mn.c", "Mn.c1"),
}


def enclosure(metal, cut, end=False):
    """Metal enclosure of a cut: the side value, or the endcap value."""
    return rules().nm(ENCLOSURES[metal, cut][end])


# BANDS

def vee_band():
    return -RAIL_METAL1 // 2, RAIL_METAL1 // 2


def vcc_band():
    return ROW_HEIGHT - RAIL_METAL1 // 2, ROW_HEIGHT + RAIL_METAL1 // 2


def vbias_band():
    return VBIAS_CENTRE - VBIAS_WIDTH // 2, VBIAS_CENTRE + VBIAS_WIDTH // 2


def tie_band():
    """The substrate tie's Activ under the VEE rail, in the cell's half of the rail."""
    # The mirrored row's strip lies as far below the edge, so the two stay Act.b apart.
    bottom = snap_up(rules().nm("Act.b") // 2)
    return bottom, bottom + cut_size("Cont") + 2 * rules().nm("Cnt.c")


def track_x(index):
    """Centre of the index-th Metal2 pin track from the cell's left edge."""
    return index * TRACK


# DRAWING

def stack_rows(cut, bottom, top):
    """Lower edges of the vias of a rail stack level across a rail band."""
    cap = max(enclosure(upper, cut, True) for upper in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
              if (upper, cut) in ENCLOSURES)
    return cut_row(bottom + cap, top - cap, cut_size(cut), cut_pitch(cut)), cap


def rail_stack(canvas, x, bottom, top):
    """A column of vias from Metal1 to Metal5 centred on x, across a rail band."""
    for lower, cut, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"),
                              ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5")):
        size = cut_size(cut)
        side = max(enclosure(upper, cut), enclosure(lower, cut))
        rows, cap = stack_rows(cut, bottom, top)
        left = x - size // 2
        for y in rows:
            canvas.box(cut, left, y, left + size, y + size)
        for metal in (lower, upper):
            if metal not in ("Metal1", "Metal5"):
                width = max(size + 2 * side, rules().nm("Mn.a"))
                canvas.box(metal, x - width // 2, rows[0] - cap, x - width // 2 + width, rows[-1] + size + cap)


def rail_keepout():
    """How far a cell's inner Metal2 to Metal4 must stay from its top and bottom edges, because a flipped neighbour
    row's rail stacks may stand anywhere along the shared rail."""
    low, high = vee_band()
    reach = 0
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        rows, cap = stack_rows(cut, low, high)
        reach = max(reach, rows[-1] + cut_size(cut) + cap)
    return reach + rules().nm("Mn.b")


def inner_metal_near_rails(cell, layout, stacks):
    """Pieces of Metal2 to Metal4 within the rail keep-out that belong to no rail stack of this cell."""
    keep = rail_keepout()
    bands = db.Region([db.Box(-10**6, -10**6, 10**6, keep), db.Box(-10**6, ROW_HEIGHT - keep, 10**6, 10**6)])
    width = max(cut_size(cut) + 2 * rules().nm("Mn.c") for cut in ("Via1", "Via2", "Via3", "Via4"))
    columns = db.Region([db.Box(x - width, -10**6, x + width, 10**6) for x in stacks])
    found = []
    for metal in ("Metal2", "Metal3", "Metal4"):
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*number(metal)))).merged()
        found += [(metal, piece.bbox()) for piece in ((shapes & bands) - columns).each()]
    return found


def tie_inset():
    """How far the tie's Activ stops short of the cell's sides: pSD.c1 at a row's end, Act.b between abutted cells."""
    return snap_up(max(rules().nm("pSD.c1"), (rules().nm("Act.b") + 1) // 2))


def rails(canvas, width, stacks=(), tie=True):
    """The rails, the VBIAS rail, the substrate tie and the boundary of a row cell of this width (nm).

    stacks are the x centres of the Metal1 to Metal5 via columns on both rails, on interior pin tracks."""
    for name, (bottom, top) in (("VEE", vee_band()), ("VCC", vcc_band())):
        canvas.box("Metal1", 0, bottom, width, top)
        middle = (bottom + top) // 2
        canvas.box("Metal5", 0, middle - RAIL_METAL5 // 2, width, middle + RAIL_METAL5 // 2)
        for x in stacks:
            if not 0 < x < width:
                raise ValueError(f"a rail stack at {x} nm lies on or outside the sides of a {width} nm cell")
            rail_stack(canvas, x, bottom, top)
        canvas.text("Metal1.text", name, width // 2, middle)
        canvas.text("Metal5.text", name, width // 2, middle)
    low, high = vbias_band()
    canvas.box("Metal3", 0, low, width, high)
    canvas.text("Metal3.text", "VBIAS", width // 2, (low + high) // 2)
    if tie:
        substrate_tie(canvas, width)
    canvas.box("prBoundary", 0, 0, width, ROW_HEIGHT)


def substrate_tie(canvas, width):
    """A contacted Activ strip in pSD under the VEE rail."""
    low, high = tie_band()
    inset, size, enclosed = tie_inset(), cut_size("Cont"), rules().nm("Cnt.c")
    columns = cut_line("Cont", inset + enclosed, width - inset - enclosed)
    if not columns:
        raise ValueError(f"a {width} nm cell has no room for a substrate contact")
    canvas.box("Activ", inset, low, width - inset, high)
    canvas.box("pSD", 0, 0, width, high + rules().nm("pSD.c1"))
    for x in columns:
        canvas.box("Cont", x, low + enclosed, x + size, low + enclosed + size)


def boundary(width):
    return db.Box(0, 0, width, ROW_HEIGHT)



# CURRENT RATINGS
# The process specification's figures for 11 years at 105 C (section Maximum Current Densities), halved for 125 C.
# A narrow line has a fixed rating; a wider one is rated per um of width.

CONTACT_UA = 150
VIA_UA = 200
METAL1_NARROW_UA, METAL1_NARROW_NM, METAL1_UA_PER_UM = 180, 360, 500
METALN_NARROW_UA, METALN_NARROW_NM, METALN_UA_PER_UM = 300, 300, 1000
RPPD_UA_PER_UM = 600


def cuts_for(current_ua, cut):
    """How many contacts or vias carry this current."""
    each = CONTACT_UA if cut == "Cont" else VIA_UA
    return max(1, -(-current_ua // each))


def width_for(current_ua, metal):
    """The least width in nm of a wire of this metal carrying this current, on the grid."""
    if metal == "Metal1":
        narrow, narrow_width, per_um, least = METAL1_NARROW_UA, METAL1_NARROW_NM, METAL1_UA_PER_UM, rules().nm("M1.a")
    else:
        narrow, narrow_width, per_um, least = METALN_NARROW_UA, METALN_NARROW_NM, METALN_UA_PER_UM, rules().nm("Mn.a")
    if current_ua <= narrow:
        return least
    return max(narrow_width + 5, snap_up(-(-current_ua * 1000 // per_um)))


def side_margin():
    """How far implant and resistor layers stay from a cell's left and right sides, so that abutted cells keep their
    spacings."""
    return snap_up(max(rules().nm(name) for name in ("pSD.b", "EXTB.b", "Sal.b")) // 2)
