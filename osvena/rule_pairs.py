import argparse
import dataclasses
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from . import rules as rule_table
from .geometry import cut_row
from .layers import LAYERS, number
from .npn import npn13g2
from .rules import GRID_NM

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
MISS_KEY = "library:rule_pair:"      # a pending row that lists a row whose past structure the kit's deck does not flag
SLOT = 20000                         # nm from one structure's origin to the next, each in its own box
COLUMNS = 12
LINE = 1000                          # length of the lines that width and space structures use
DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
REPORT = "*_full.lyrdb"
RUN_NAME = "the kit's run_drc.py with --no_density, as tests/test_rule_pairs.py runs it in `make test`"
PASSED = "KLayout DRC Check Passed"
VIOLATED = "KLayout DRC Check Failed: Violations were detected"


class PairError(Exception):
    pass


# DRAWING

class Drawing:
    """Shapes and texts of one structure, by layer, around its own origin."""

    def __init__(self):
        self.shapes = {}
        self.texts = []
        self.ptap_needed = True

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise PairError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        self.shapes.setdefault(layer, db.Region()).insert(db.Box(left, bottom, right, top))

    def region(self, layer, region):
        self.shapes.setdefault(layer, db.Region()).insert(region)

    def cut(self, layer, left, bottom, right, top):
        """Take a box out of what is drawn on a layer so far."""
        self.shapes[layer] = self.shapes.get(layer, db.Region()) - db.Region(db.Box(left, bottom, right, top))


@dataclasses.dataclass
class Case:
    rule: str
    variant: str          # the metal or via of a row that covers several, else ""
    expects: str          # the marker category of the row's own rule
    box: db.Box = None    # where it stands in both layouts, set when placed

    @property
    def name(self):
        return f"{self.rule} ({self.variant})" if self.variant else self.rule

    def matches(self, category):
        return category == self.expects or category.startswith(self.expects + ".")


def rule(name):
    return rule_table.load().nm(name)


def drawn(value, past):
    """The value drawn: at the rule, or one grid step short of it."""
    return value - GRID_NM if past else value


# CONTEXT

def ptap(d, x, y):
    """A contacted substrate tie with its lower left Activ corner at (x, y), generous on every side."""
    d.box("Activ", x, y, x + 600, y + 600)
    d.box("pSD", x - 100, y - 100, x + 700, y + 700)
    d.box("Cont", x + 220, y + 220, x + 380, y + 380)
    d.box("Metal1", x + 150, y + 150, x + 450, y + 450)


def contacted(d, x, y, size=None):
    """A square contact at (x, y) under a Metal1 pad of the least area."""
    size = size or rule("Cnt.a")
    d.box("Cont", x, y, x + size, y + size)
    d.box("Metal1", x - 50, y - 100, x + size + 50, y + size + 100)


def nfet(d, x, y, length=200, width=LINE, left=None, right=None, cap=None):
    """An NFET's Activ and GatPoly with its gate's lower left corner at (x, y). Returns the gate box."""
    left = rule("Act.c") if left is None else left
    right = rule("Act.c") if right is None else right
    cap = rule("Gat.c") if cap is None else cap
    d.box("Activ", x - left, y, x + length + right, y + width)
    d.box("GatPoly", x, y - cap, x + length, y + width + cap)
    return db.Box(x, y, x + length, y + width)


def head_contacts(d, left, right, y):
    """A row of contacts across a resistor head between left and right, with its Metal1."""
    size = rule("Cnt.a")
    columns = cut_row(left + rule("Cnt.d"), right - rule("Cnt.d"), size, size + rule("Cnt.b"))
    for x in columns:
        d.box("Cont", x, y, x + size, y + size)
    d.box("Metal1", min(columns[0] - 50, left), y - 50, max(columns[-1] + size + 50, right), y + size + 50)


def rsil(d, width=None, length=None, space=None, enclosure=None, shrink=0):
    """An rsil with its body from (0, 0): GatPoly, RES, EXTBlock and a contacted head at each end.

    enclosure is the EXTBlock's on the poly's left side; shrink takes RES in by that much on the left."""
    width = width or rule("Rsil.a")
    length = length or rule("Rsil.f")
    space = rule("Rsil.b") if space is None else space
    enclosure = rule("Rsil.e") if enclosure is None else enclosure
    head = space + rule("Cnt.a") + rule("Cnt.d")
    d.box("GatPoly", 0, -head, width, length + head)
    d.box("RES", shrink, 0, width, length)
    d.box("PolyRes", 0, 0, width, length)
    d.box("EXTBlock", -enclosure, -head - rule("Rsil.e"), width + rule("Rsil.e"), length + head + rule("Rsil.e"))
    head_contacts(d, 0, width, -head + rule("Cnt.d"))
    head_contacts(d, 0, width, length + space)


def rppd(d, width=None, length=None, space=None, implant=None, block=None, salicide=None):
    """An rppd with its body from (0, 0): GatPoly, SalBlock, pSD, EXTBlock and a contacted head at each end.

    implant is the pSD and block the EXTBlock enclosure of the poly on its left side and at its lower end, salicide
    the SalBlock's extension on its left side."""
    width = width or rule("Rppd.a")
    length = length or rule("Rppd.e")
    space = rule("Rppd.c") if space is None else space
    implant = rule("Rppd.b") if implant is None else implant
    block = rule("Rppd.d") if block is None else block
    salicide = rule("Sal.c") if salicide is None else salicide
    head = space + rule("Cnt.a") + rule("Cnt.d")
    wide = max(rule("Rppd.d"), rule("Sal.c"))
    d.box("GatPoly", 0, -head, width, length + head)
    d.box("PolyRes", 0, 0, width, length)
    d.box("SalBlock", -salicide, 0, width + rule("Sal.c"), length)
    d.box("pSD", -implant, -head - implant, width + rule("Rppd.b"), length + head + rule("Rppd.b"))
    d.box("EXTBlock", -max(block, salicide), -head - block, width + wide, length + head + rule("Rppd.d"))
    head_contacts(d, 0, width, -head + rule("Cnt.d"))
    head_contacts(d, 0, width, length + space)


def npn(d, x=0, y=0):
    """The npn13G2 of one emitter, with its recognition texts, its pSD's lower left corner at (x, y). Returns its
    TRANS box."""
    layout = db.Layout()
    layout.dbu = 0.001
    device = npn13g2(layout, 1)
    names = {value: name for name, value in LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names[info.layer, info.datatype]
        d.region(name, db.Region(device.cell.begin_shapes_rec(index)).moved(x, y))
        for shape in device.cell.each_shape(index):
            if shape.is_text():
                d.texts.append((name, shape.text.moved(db.Vector(x, y))))
    d.ptap_needed = False
    return d.shapes["TRANS"].bbox()


def line_pair(d, layer, width, space):
    length = max(LINE, 2 * width)
    d.box(layer, 0, 0, width, length)
    d.box(layer, width + space, 0, 2 * width + space, length)


def via_pads(d, cut, lower, upper, x, y, size, lower_side=None, upper_side=None):
    """A cut of this size at (x, y) with pads of both metals, each taking its endcap along y. lower_side and
    upper_side set a metal's enclosure on the cut's left side."""
    d.box(cut, x, y, x + size, y + size)
    for metal, side in ((lower, lower_side), (upper, upper_side)):
        left = 100 if side is None else side
        d.box(metal, x - left, y - 300, x + size + 100, y + size + 300)


# BUILDERS, BY ROW: each draws the structure at the rule's value, or one grid step past it

def activ_width(d, value, past):
    d.box("Activ", 0, 0, drawn(value, past), LINE)


def activ_space(d, value, past):
    line_pair(d, "Activ", 300, drawn(value, past))


def activ_extension(d, value, past):
    nfet(d, 0, 0, left=drawn(value, past))


def activ_area(d, value, past):
    d.box("Activ", 0, 0, 200, value // 200 - (GRID_NM if past else 0))


def activ_hole(d, value, past):
    hole = db.Box(0, 0, 300, value // 300 - (GRID_NM if past else 0))
    d.region("Activ", db.Region(hole.enlarged(300, 300)) - db.Region(hole))


def gatpoly_width(d, value, past):
    d.box("GatPoly", 0, 0, drawn(value, past), LINE)


def gate_length(d, value, past):
    nfet(d, 0, 0, length=drawn(value, past))


def gatpoly_space(d, value, past):
    line_pair(d, "GatPoly", 200, drawn(value, past))


def gatpoly_endcap(d, value, past):
    nfet(d, 0, 0, cap=drawn(value, past))


def gatpoly_to_activ(d, value, past):
    d.box("Activ", 0, 0, 300, LINE)
    d.box("GatPoly", 300 + drawn(value, past), 0, 500 + drawn(value, past), LINE)


def gatpoly_area(d, value, past):
    d.box("GatPoly", 0, 0, 200, value // 200 - (GRID_NM if past else 0))


def layer_width(layer):
    def build(d, value, past):
        d.box(layer, 0, 0, drawn(value, past), max(LINE, 2 * value))
    return build


def layer_space(layer, width):
    def build(d, value, past):
        line_pair(d, layer, width, drawn(value, past))
    return build


def layers_apart(first, second, width):
    """Two lines of different layers, this far apart."""
    def build(d, value, past):
        d.box(first, 0, 0, width, LINE)
        d.box(second, width + drawn(value, past), 0, 2 * width + drawn(value, past), LINE)
    return build


def psd_enclosure(d, value, past):
    d.box("Activ", 0, 0, 600, 600)
    d.box("pSD", -drawn(value, past), -100, 700, 700)
    contacted(d, 220, 220)


def psd_to_gate(d, value, past):
    gate = nfet(d, 0, 0)
    d.box("pSD", gate.left - 100, gate.top + drawn(value, past), gate.right + 100, gate.top + drawn(value, past) + 700)


def psd_area(d, value, past):
    d.box("pSD", 0, 0, 500, value // 500 - (GRID_NM if past else 0))


def psd_hole(d, value, past):
    hole = db.Box(0, 0, 500, value // 500 - (GRID_NM if past else 0))
    d.region("pSD", db.Region(hole.enlarged(400, 400)) - db.Region(hole))


def salblock_extension(d, value, past):
    rppd(d, salicide=drawn(value, past))


def salblock_to_gatpoly(d, value, past):
    rppd(d)
    left = -rule("Sal.c") - drawn(value, past)
    d.box("GatPoly", left - 200, 0, left, rule("Rppd.e"))


def salblock_to_cont(d, value, past):
    rppd(d, space=drawn(value, past))


def cont_width(d, value, past):
    size = drawn(value, past)
    d.box("Activ", 0, 0, 600, 600)
    d.box("pSD", -100, -100, 700, 700)
    contacted(d, 220, 220, size)


def cont_space(d, value, past):
    size, space = rule("Cnt.a"), drawn(value, past)
    d.box("Activ", 0, 0, 2 * size + space + 400, 600)
    d.box("pSD", -100, -100, 2 * size + space + 500, 700)
    for x in (200, 200 + size + space):
        d.box("Cont", x, 220, x + size, 220 + size)
    d.box("Metal1", 150, 120, 250 + 2 * size + space, 480)


def cont_array(d, value, past):
    size, across, down = rule("Cnt.a"), rule("Cnt.b"), drawn(value, past)
    count = 5
    extent_x, extent_y = count * size + (count - 1) * across, count * size + (count - 1) * down
    d.box("Activ", 0, 0, extent_x + 400, extent_y + 400)
    d.box("pSD", -100, -100, extent_x + 500, extent_y + 500)
    for column in range(count):
        for row in range(count):
            x, y = 200 + column * (size + across), 200 + row * (size + down)
            d.box("Cont", x, y, x + size, y + size)
    d.box("Metal1", 100, 100, extent_x + 300, extent_y + 300)


def activ_encloses_cont(d, value, past):
    d.box("Activ", 0, 0, 600, 600)
    d.box("pSD", -100, -100, 700, 700)
    contacted(d, drawn(value, past), 220)


def gatpoly_encloses_cont(d, value, past):
    d.box("GatPoly", 0, 0, 400, 500)
    contacted(d, drawn(value, past), 170)


def gatpoly_cont_to_activ(d, value, past):
    d.box("Activ", 0, 0, 300, LINE)
    x = 300 + drawn(value, past)
    d.box("GatPoly", x - rule("Cnt.d"), 300, x + rule("Cnt.a") + 200, 300 + rule("Cnt.a") + 2 * rule("Cnt.d") + 200)
    contacted(d, x, 300 + rule("Cnt.d") + 100)


def activ_cont_to_gate(d, value, past):
    size, space = rule("Cnt.a"), drawn(value, past)
    gate = nfet(d, 0, 0, left=rule("Cnt.c") + size + space)
    contacted(d, gate.left - space - size, (LINE - size) // 2)


def psd_overlaps_cont(d, value, past):
    # an abutted tie, since a contact wholly inside pSD keeps Cnt.c plus pSD.c1 from pSD's edge
    edge = 600
    d.box("Activ", 0, 0, 1100, 600)
    d.box("pSD", -100, -100, edge, 700)
    contacted(d, edge - drawn(value, past) - rule("Cnt.a"), 220)


def metal1_encloses_cont(d, value, past):
    size = rule("Cnt.a")
    d.box("Activ", 0, 0, 600, 600)
    d.box("pSD", -100, -100, 700, 700)
    d.box("Cont", 220, 220, 220 + size, 220 + size)
    d.box("Metal1", 220 - drawn(value, past), 120, 220 + size + 140, 320 + size)


def metal1_endcap(d, value, past):
    size, cap = rule("Cnt.a"), drawn(value, past)
    d.box("Activ", 0, 0, 600, 800)
    d.box("pSD", -100, -100, 700, 900)
    d.box("Cont", 220, 220, 220 + size, 220 + size)
    d.box("Metal1", 220 - cap, 220, 220 + size + cap, 220 + size + 300)


def metal_area(metal):
    def build(d, value, past):
        d.box(metal, 0, 0, 400, value // 400 - (GRID_NM if past else 0))
    return build


def wide_space(metal, wide, narrow):
    def build(d, value, past):
        space = drawn(value, past)
        d.box(metal, 0, 0, wide, 2 * LINE)
        d.box(metal, wide + space, 0, wide + space + narrow, 2 * LINE)
    return build


def upper_encloses_via(cut, lower, upper, size):
    """The upper metal's side enclosure of a via (Mn.c), and its endcap (Mn.c1)."""
    def side(d, value, past):
        via_pads(d, cut, lower, upper, 0, 0, size, upper_side=drawn(value, past))
    def endcap(d, value, past):
        cap = drawn(value, past)
        d.box(cut, 0, 0, size, size)
        d.box(lower, -100, -300, size + 100, size + 300)
        d.box(upper, -cap, -rule("Mn.c"), size + cap, size + 600)
    return side, endcap


def lower_encloses_via(cut, lower, upper, size, side_rule):
    """The lower metal's side enclosure of a via (V1.c, Vn.c), and its endcap (V1.c1, Vn.c1)."""
    def side(d, value, past):
        via_pads(d, cut, lower, upper, 0, 0, size, lower_side=drawn(value, past))
    def endcap(d, value, past):
        cap = drawn(value, past)
        d.box(cut, 0, 0, size, size)
        d.box(upper, -100, -300, size + 100, size + 300)
        d.box(lower, -cap, -rule(side_rule), size + cap, size + 600)
    return side, endcap


def via_width(cut, lower, upper):
    def build(d, value, past):
        via_pads(d, cut, lower, upper, 0, 0, drawn(value, past))
    return build


def via_space(cut, lower, upper, size):
    def build(d, value, past):
        space = drawn(value, past)
        d.box(cut, 0, 0, size, size)
        d.box(cut, size + space, 0, 2 * size + space, size)
        for metal in (lower, upper):
            d.box(metal, -100, -300, 2 * size + space + 100, size + 300)
    return build


def via_array(cut, lower, upper, size, space_rule):
    def build(d, value, past):
        count, across, down = 4, rule(space_rule), drawn(value, past)
        for column in range(count):
            for row in range(count):
                x, y = column * (size + across), row * (size + down)
                d.box(cut, x, y, x + size, y + size)
        extent = db.Box(0, 0, count * size + (count - 1) * across, count * size + (count - 1) * down)
        for metal in (lower, upper):
            pad = extent.enlarged(100, 100)
            d.box(metal, pad.left, pad.bottom, pad.right, pad.top)
    return build


def topvia(d, size, space=None, metal5=None, top=None):
    space = space or 0
    metal5 = 100 if metal5 is None else metal5
    d.box("TopVia1", 0, 0, size, size)
    right = size
    if space:
        d.box("TopVia1", size + space, 0, 2 * size + space, size)
        right = 2 * size + space
    d.box("Metal5", -metal5, -200, right + 200, size + 200)
    wide = rule("TM1.a")
    left = rule("TV1.d") if top is None else top
    bottom = -(wide - rule("TV1.a")) // 2
    d.box("TopMetal1", -left, bottom, max(right + rule("TV1.d"), wide - left), bottom + wide)


def topvia_width(d, value, past):
    topvia(d, drawn(value, past))


def topvia_space(d, value, past):
    topvia(d, rule("TV1.a"), space=drawn(value, past))


def topvia_metal5(d, value, past):
    topvia(d, rule("TV1.a"), metal5=drawn(value, past))


def topvia_topmetal(d, value, past):
    topvia(d, rule("TV1.a"), top=drawn(value, past))


def rsil_width(d, value, past):
    rsil(d, width=drawn(value, past))


def rsil_cont_space(d, value, past):
    rsil(d, space=drawn(value, past))


def rsil_res_extension(d, value, past):
    rsil(d, shrink=-drawn(value, past))


def rsil_psd_space(d, value, past):
    # the pSD reaches into a wider EXTBlock, because EXTB.c keeps a pSD outside it 0.31 um away
    rsil(d, enclosure=2 * rule("EXTB.c") + value)
    left = -drawn(value, past)
    d.box("pSD", left - 600, 0, left, rule("Rsil.f"))


def rsil_extblock(d, value, past):
    rsil(d, enclosure=drawn(value, past))


def rsil_length(d, value, past):
    rsil(d, length=drawn(value, past))


def rppd_width(d, value, past):
    rppd(d, width=drawn(value, past))


def rppd_implant(d, value, past):
    rppd(d, implant=drawn(value, past))


def rppd_cont_space(d, value, past):
    rppd(d, space=drawn(value, past))


def rppd_extblock(d, value, past):
    rppd(d, block=drawn(value, past))


def rppd_length(d, value, past):
    rppd(d, length=drawn(value, past))


def tie_implant(d, value, past):
    npn(d)
    if past:
        # the tie's pSD taken in at its left side, so that it encloses the tie's Activ by one grid step less
        d.cut("pSD", 0, 0, GRID_NM, d.shapes["pSD"].bbox().top)


def beside_trans(layer, width):
    def build(d, value, past):
        trans = npn(d)
        right = trans.left - drawn(value, past)
        d.box(layer, right - width, trans.bottom, right, trans.bottom + LINE)
        if layer == "Activ":
            ptap(d, right - width - 4000, trans.bottom)
    return build


def cont_beside_trans(d, value, past):
    trans = npn(d)
    size = rule("Cnt.a")
    right = trans.left - drawn(value, past)
    d.box("Cont", right - size, trans.center().y, right, trans.center().y + size)
    d.box("Metal1", right - size - 50, trans.center().y - 100, right + 50, trans.center().y + size + 100)


def emitter_length(d, value, past):
    trans = npn(d)
    if past:
        window = d.shapes["EmWind"].bbox()
        d.cut("EmWind", window.left, window.top - GRID_NM, window.right, window.top)
    return trans


BUILDERS = {
    "Act.a": activ_width, "Act.b": activ_space, "Act.c": activ_extension, "Act.d": activ_area, "Act.e": activ_hole,
    "Gat.a": gatpoly_width, "Gat.a1": gate_length, "Gat.b": gatpoly_space, "Gat.c": gatpoly_endcap,
    "Gat.d": gatpoly_to_activ, "Gat.e": gatpoly_area,
    "pSD.a": layer_width("pSD"), "pSD.b": layer_space("pSD", 500), "pSD.c1": psd_enclosure,
    "pSD.d": layers_apart("Activ", "pSD", 500), "pSD.j": psd_to_gate, "pSD.k": psd_area, "pSD.l": psd_hole,
    "pSD.m": rsil_psd_space, "pSD.n": rppd_implant,
    "nSDB.a": layer_width("nSD.block"), "nSDB.b": layer_space("nSD.block", 500),
    "nSDB.c": layers_apart("nSD.block", "pSD", 500),
    "EXTB.a": layer_width("EXTBlock"), "EXTB.b": layer_space("EXTBlock", 500),
    "EXTB.c": layers_apart("EXTBlock", "pSD", 500),
    "Sal.a": layer_width("SalBlock"), "Sal.b": layer_space("SalBlock", 500), "Sal.c": salblock_extension,
    "Sal.d": salblock_to_gatpoly, "Sal.e": salblock_to_cont,
    "Cnt.a": cont_width, "Cnt.b": cont_space, "Cnt.b1": cont_array, "Cnt.c": activ_encloses_cont,
    "Cnt.d": gatpoly_encloses_cont, "Cnt.e": gatpoly_cont_to_activ, "Cnt.f": activ_cont_to_gate,
    "Cnt.g2": psd_overlaps_cont,
    "M1.a": layer_width("Metal1"), "M1.b": layer_space("Metal1", 160), "M1.c": metal1_encloses_cont,
    "M1.c1": metal1_endcap, "M1.d": metal_area("Metal1"), "M1.e": wide_space("Metal1", 310, 160),
    "V1.a": via_width("Via1", "Metal1", "Metal2"), "V1.b": via_space("Via1", "Metal1", "Metal2", 190),
    "V1.b1": via_array("Via1", "Metal1", "Metal2", 190, "V1.b"),
    "TV1.a": topvia_width, "TV1.b": topvia_space, "TV1.c": topvia_metal5, "TV1.d": topvia_topmetal,
    "TM1.a": layer_width("TopMetal1"), "TM1.b": layer_space("TopMetal1", 1640),
    "Rsil.a": rsil_width, "Rsil.b": rsil_cont_space, "Rsil.c": rsil_res_extension, "Rsil.d": rsil_psd_space,
    "Rsil.e": rsil_extblock, "Rsil.f": rsil_length,
    "Rppd.a": rppd_width, "Rppd.b": rppd_implant, "Rppd.c": rppd_cont_space, "Rppd.d": rppd_extblock,
    "Rppd.e": rppd_length,
    "npnG2.c": tie_implant, "npnG2.d": beside_trans("Activ", 300), "npnG2.d1": beside_trans("GatPoly", 200),
    "npnG2.d2": beside_trans("SalBlock", 420), "npnG2.e": cont_beside_trans, "npn13G2.a": emitter_length,
}
BUILDERS["V1.c"], BUILDERS["V1.c1"] = lower_encloses_via("Via1", "Metal1", "Metal2", 190, "V1.c")

# rows that cover Metal2 to Metal5 or Via2 to Via4 get a structure on each
METAL_ROWS = {"Mn.a": lambda metal: layer_width(metal), "Mn.b": lambda metal: layer_space(metal, 200),
              "Mn.d": lambda metal: metal_area(metal), "Mn.e": lambda metal: wide_space(metal, 400, 200)}
ENCLOSED_ROWS = ("Mn.c", "Mn.c1")
VIA_ROWS = ("Vn.a", "Vn.b", "Vn.b1", "Vn.c", "Vn.c1")


def variants(row):
    """(variant, expected category, builder) of each structure a row takes."""
    name = row.name
    if name in METAL_ROWS:
        return [(metal, f"M{metal[-1]}.{name[3:]}", METAL_ROWS[name](metal))
                for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
    if name in ENCLOSED_ROWS:
        found = []
        for n in range(2, 6):
            side, endcap = upper_encloses_via(f"Via{n - 1}", f"Metal{n - 1}", f"Metal{n}", 190)
            found.append((f"Metal{n}", f"M{n}.{name[3:]}", side if name == "Mn.c" else endcap))
        return found
    if name in VIA_ROWS:
        found = []
        for n in range(2, 5):
            cut, lower, upper = f"Via{n}", f"Metal{n}", f"Metal{n + 1}"
            side, endcap = lower_encloses_via(cut, lower, upper, 190, "Vn.c")
            builders = {"Vn.a": via_width(cut, lower, upper), "Vn.b": via_space(cut, lower, upper, 190),
                        "Vn.b1": via_array(cut, lower, upper, 190, "Vn.b"), "Vn.c": side, "Vn.c1": endcap}
            found.append((cut, f"V{n}.{name[3:]}", builders[name]))
        return found
    if name not in BUILDERS:
        raise PairError(f"the rule table's row {name} has no paired structure")
    return [("", name, BUILDERS[name])]


# LAYOUTS

def cases(table):
    """Every structure of every row, each with its box."""
    found = []
    for row in table:
        for variant, expects, _ in variants(row):
            found.append(Case(row.name, variant, expects))
    for index, case in enumerate(found):
        x, y = (index % COLUMNS) * SLOT, (index // COLUMNS) * SLOT
        case.box = db.Box(x, y, x + SLOT, y + SLOT)
    return found


def layout(table, past):
    """The layout of all structures at the value, or all one grid step past it."""
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell("past" if past else "at")
    placed = cases(table)
    index = 0
    for row in table:
        for _, _, build in variants(row):
            case = placed[index]
            index += 1
            drawing = Drawing()
            build(drawing, row.nm, past)
            if drawing.ptap_needed:
                ptap(drawing, SLOT // 2 + 3000, SLOT // 2 + 3000)
            origin = db.Vector(case.box.left + SLOT // 4, case.box.bottom + SLOT // 4)
            for layer, region in drawing.shapes.items():
                top.shapes(target.layer(*number(layer))).insert(region.moved(origin))
            for layer, text in drawing.texts:
                top.shapes(target.layer(*number(layer))).insert(text.moved(origin))
    return target, placed


# THE KIT'S DRC

def run_drc(gds, folder, cores):
    """Run the kit's run_drc.py on one layout; the path of its marker database."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise PairError("PDK_ROOT is not set, so the kit's run_drc.py cannot be found")
    script = Path(kit) / DECK
    if not script.is_file():
        raise PairError(f"the kit's {script} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(REPORT):
        old.unlink()
    command = [sys.executable, str(script), f"--path={gds}", f"--run_dir={folder}", f"--mp={cores}", "--no_density"]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run_drc.out").write_text(log)
    # run_drc.py exits with 1 when it finds violations, and says so
    finished = done.returncode == 0 and PASSED in log or done.returncode == 1 and VIOLATED in log
    if not finished:
        raise PairError(f"run_drc.py exits with {done.returncode} on {gds} (see {folder / 'run_drc.out'})")
    reports = sorted(folder.glob(REPORT))
    if len(reports) != 1:
        raise PairError(f"run_drc.py left {len(reports)} full marker databases in {folder}, where one is expected")
    return reports[0]


def markers(report):
    """[(category, box in nm)] of a marker database."""
    import klayout.rdb as rdb

    report = Path(report)
    if not report.is_file():
        raise PairError(f"the marker database {report} is missing")
    database = rdb.ReportDatabase("pairs")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise PairError(f"cannot read the marker database {report}: {error}") from None
    found = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id()).name()
        box = db.DBox()
        for value in item.each_value():
            if value.is_box():
                box += value.box()
            elif value.is_polygon():
                box += value.polygon().bbox()
            elif value.is_edge():
                box += value.edge().bbox()
            elif value.is_edge_pair():
                box += value.edge_pair().bbox()
            elif value.is_path():
                box += value.path().bbox()
        if box.empty():
            raise PairError(f"{report}: a {category} marker has no shape")
        found.append((category, box.to_itype(0.001)))
    return found


def listed_misses(path=PENDING):
    """{row: reason} of the pending rows that list a row whose past structure the deck does not flag."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(MISS_KEY):
            key, _, reason = line.partition(" ")
            found[key[len(MISS_KEY):]] = reason.strip()
    return found


@dataclasses.dataclass
class Outcome:
    problems: list        # what fails the test
    flagged: list         # cases whose past structure drew a marker of their own rule
    misses: dict          # case name: reason, for each listed miss


def judge(placed, at_markers, past_markers, misses):
    """Every marker in the layout at the value is a problem; every past structure needs a marker of its own rule in
    its own box, unless its row is a listed miss, and a listed miss that is flagged is a problem too."""
    problems, flagged, missed = [], [], {}
    for category, box in at_markers:
        owner = next((case.name for case in placed if case.box.overlaps(box)), "no structure")
        problems.append(f"at the value: a {category} marker in the box of {owner}")
    rows = {case.rule for case in placed}
    for name in misses:
        if name not in rows:
            problems.append(f"the listed miss {name} is no row of the rule table")
    for case in placed:
        own = any(case.matches(category) and case.box.contains(box.p1) and case.box.contains(box.p2)
                  for category, box in past_markers)
        if own and case.rule in misses:
            problems.append(f"{case.name} is a listed miss, but its past structure drew a {case.expects} marker")
        elif own:
            flagged.append(case.name)
        elif case.rule in misses:
            missed[case.name] = misses[case.rule]
        else:
            problems.append(f"{case.name}: its past structure drew no {case.expects} marker in its box")
    return Outcome(problems, flagged, missed)


# REPORT

def document(table, placed, outcome, run):
    """doc/rules.rst, from the table and the last run's outcome."""
    by_rule = {}
    for case in placed:
        by_rule.setdefault(case.rule, []).append(case)
    lines = [
        "Rule table",
        "==========",
        "",
        f"Generated by osvena/rule_pairs.py from rules/sg13g2_rules.csv and {run}. Rebuild it rather than edit it.",
        "",
        "Each row was drawn once at its value and once a grid step (5 nm) past it, each structure in its own box. "
        f"The check found {len(outcome.problems)} problems. Of {len(placed)} structures past the values, "
        f"{len(outcome.flagged)} drew a marker of their own rule and {len(outcome.misses)} are listed misses, which "
        "signoff/pending keeps with their reasons.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - rule",
        "     - layers",
        "     - kind",
        "     - value (um or um2)",
        "     - section of the layout rules",
        "     - one grid step past",
    ]
    for row in table:
        results = []
        for case in by_rule[row.name]:
            if case.name in outcome.misses:
                results.append(f"{case.variant or 'missed'}: listed miss, {outcome.misses[case.name]}")
            elif case.name in outcome.flagged:
                results.append(f"{case.variant}: flagged" if case.variant else "flagged")
            else:
                results.append(f"{case.variant}: not flagged" if case.variant else "not flagged")
        lines += [f"   * - {row.name}", f"     - {' / '.join(row.layers)}", f"     - {row.kind}",
                  f"     - {row.value:g}", f"     - {row.section}", f"     - {'; '.join(results)}"]
    return "\n".join(lines) + "\n"


def run(out, cores, table=None):
    """Both layouts drawn into out and checked, side by side, each on half the cores."""
    table = table or rule_table.load()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    layouts = {}
    for past in (False, True):
        target, placed = layout(table, past)
        name = "past" if past else "at"
        target.write(str(out / f"{name}.gds"))
        layouts[name] = out / f"{name}.gds"
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_drc, gds, out / name, max(1, cores // 2)) for name, gds in layouts.items()}
        reports = {name: future.result() for name, future in futures.items()}
    outcome = judge(placed, markers(reports["at"]), markers(reports["past"]), listed_misses())
    return table, placed, outcome


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw every rule at its value and a grid step past it, and run the "
                                                 "kit's DRC on both layouts.")
    parser.add_argument("--out", default=str(ROOT / "build" / "rules"), help="run folder")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)), help="cores for run_drc.py")
    args = parser.parse_args(argv)
    try:
        table, placed, outcome = run(args.out, args.cores)
    except PairError as error:
        print(f"rule pairs: {error}")
        return 1
    text = document(table, placed, outcome, RUN_NAME)
    (Path(args.out) / "rules.rst").write_text(text)
    for problem in outcome.problems:
        print(f"rule pairs: {problem}")
    print(f"rule pairs: {len(outcome.flagged)} of {len(placed)} past structures flagged, "
          f"{len(outcome.misses)} listed misses, {len(outcome.problems)} problems")
    return 1 if outcome.problems else 0


if __name__ == "__main__":
    sys.exit(main())
