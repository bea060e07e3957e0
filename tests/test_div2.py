import importlib
from pathlib import Path

import klayout.db as db
import pytest

from osvena import template
from osvena.cells import latch
from osvena.cells.wiring import Cell, rail_pins, signal_pins
from osvena.geometry import Canvas
from osvena.layers import CUTS, METALS, number
from osvena.template import ROW_HEIGHT, SITE_WIDTH, TRACK

DIV2 = importlib.import_module("osvena.cells.div2")
CDL = Path(__file__).resolve().parent.parent / "cdl"
INPUTS, OUTPUTS = ["D", "D_N", "CK", "CK_N"], ["Q", "Q_N"]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def made_up_latch(layout, sites=20, covered=(), name="osv_made_up_1"):
    """A cell with the latch's ports and none of its devices: the rails, and a Metal2 stub for each signal port on
    every other track from the fourth. Each layer in covered gets a sheet of another net between the rails'
    keep-outs."""
    canvas = Canvas(layout, name)
    width = sites * SITE_WIDTH
    stacks = template.rail_stack_tracks(width)
    template.rails(canvas, width, stacks=stacks)
    half = template.least_width("Metal2") // 2
    for index, port in enumerate(INPUTS + OUTPUTS):
        x = template.track_x(4 + 2 * index)
        canvas.box("Metal2", x - half, 6000, x + half, 9000)
        canvas.text("Metal2.text", port, x, 7500)
    keep = template.rail_keepout()
    for layer in covered:
        canvas.box(layer, 0, keep, width, ROW_HEIGHT - keep)
    return Cell(name, canvas.cell, width, signal_pins(INPUTS, OUTPUTS) + rail_pins(), stacks)


def schematic_nets():
    """{(instance, latch port): net} from the divider's schematic, in the latch schematic's port order."""
    order = next(line.split()[2:] for line in (CDL / "osv_latch_1.cdl").read_text().splitlines()
                 if line.lower().startswith(".subckt osv_latch_1"))
    nets = {}
    for line in (CDL / "osv_div2_1.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            assert fields[-1] == "osv_latch_1" and len(fields) == len(order) + 2, line
            nets.update({(fields[0], port): net for port, net in zip(order, fields[1:-1])})
    return nets


def instance_pins(layout, divider):
    """{(instance, latch port): net} of the netlist that KLayout extracts from the divider's metals, the cuts between
    them and the labels."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, divider.cell, []))
    below = None
    for metal in METALS:
        wires = extractor.make_layer(layout.layer(*number(metal)), metal)
        extractor.connect(wires)
        extractor.connect(wires, extractor.make_text_layer(layout.layer(*number(f"{metal}.text")), f"{metal}.text"))
        if below is not None:
            cut = extractor.make_layer(layout.layer(*number(CUTS[metal])), CUTS[metal])
            extractor.connect(cut)
            extractor.connect(below, cut)
            extractor.connect(cut, wires)
        below = wires
    extractor.extract_netlist()

    names = {(placed.trans.disp.x, placed.trans.is_mirror()): placed.property(DIV2.INSTANCE_NAME)
             for placed in divider.cell.each_inst()}
    pins = {}
    for instance in extractor.netlist().circuit_by_name(divider.name).each_subcircuit():
        name = names[round(instance.trans.disp.x / layout.dbu), instance.trans.is_mirror()]
        for pin in instance.circuit_ref().each_pin():
            pins[name, pin.name()] = instance.net_for_pin(pin.id()).expanded_name()
    return pins


@pytest.fixture(scope="module")
def divider():
    layout = new_layout()
    return layout, DIV2.draw(layout)


# THE DRAWN DIVIDER

def test_every_connection_of_the_schematic_is_drawn(divider):
    layout, cell = divider
    assert instance_pins(layout, cell) == schematic_nets()


def test_two_latches_abut_on_whole_sites(divider):
    layout, cell = divider
    places = sorted((placed.bbox().left, placed.property(DIV2.INSTANCE_NAME), placed.trans.is_mirror())
                    for placed in cell.cell.each_inst())
    width = latch(new_layout()).width
    assert places == [(0, "XMASTER", True), (width, "XSLAVE", False)]
    assert cell.width == 2 * width and cell.width % SITE_WIDTH == 0


@pytest.mark.parametrize("layer, low, high", [
    ("Metal1", *template.vee_band()), ("Metal1", *template.vcc_band()), ("Metal3", *template.vbias_band()),
    ("Metal5", -template.RAIL_METAL5 // 2, template.RAIL_METAL5 // 2),
    ("Metal5", ROW_HEIGHT - template.RAIL_METAL5 // 2, ROW_HEIGHT + template.RAIL_METAL5 // 2)])
def test_rails_run_unbroken(divider, layer, low, high):
    layout, cell = divider
    drawn = db.Region(cell.cell.begin_shapes_rec(layout.layer(*number(layer))))
    assert (db.Region(db.Box(0, low, cell.width, high)) - drawn).is_empty()


def test_new_metal_keeps_out_of_the_rails(divider):
    layout, cell = divider
    assert template.inner_metal_near_rails(cell.cell, layout, cell.stacks) == []


# MADE-UP LATCHES

def test_made_up_latch_is_joined_as_the_schematic_says():
    layout = new_layout()
    cell = DIV2.assemble(layout, made_up_latch(layout), name="osv_made_up_2")
    assert instance_pins(layout, cell) == schematic_nets()


@pytest.mark.parametrize("covered, complaint", [
    (("Metal3",), "no via stack fits on"),
    (("Metal4",), "no via stack fits on"),
    (("Metal5",), "no Metal5 track joins"),
])
def test_latch_whose_pins_cannot_be_reached_is_refused(covered, complaint):
    layout = new_layout()
    with pytest.raises(ValueError, match=f"osv_made_up_2: {complaint}"):
        DIV2.assemble(layout, made_up_latch(layout, covered=covered), name="osv_made_up_2")


def test_latch_off_the_site_grid_is_refused():
    layout = new_layout()
    made_up = made_up_latch(layout)
    made_up.width += TRACK // 2
    with pytest.raises(ValueError, match="no whole number of sites"):
        DIV2.assemble(layout, made_up, name="osv_made_up_2")


def test_latch_without_a_port_is_refused():
    layout = new_layout()
    made_up = made_up_latch(layout)
    made_up.pins = [pin for pin in made_up.pins if pin.name != "D_N"]
    with pytest.raises(ValueError, match="where XMASTER needs"):
        DIV2.assemble(layout, made_up, name="osv_made_up_2")


def test_feedback_drawn_uncrossed_differs_from_the_schematic(monkeypatch):
    uncrossed = dict(DIV2.INSTANCES, XMASTER=dict(DIV2.INSTANCES["XMASTER"], D="Q", D_N="Q_N"))
    monkeypatch.setattr(DIV2, "INSTANCES", uncrossed)
    layout = new_layout()
    found = instance_pins(layout, DIV2.assemble(layout, made_up_latch(layout), name="osv_made_up_2"))
    wanted = schematic_nets()
    assert {key for key in wanted if found[key] != wanted[key]} == {("XMASTER", "D"), ("XMASTER", "D_N")}
