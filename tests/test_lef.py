import re

import klayout.db as db
import pytest

from osvena import lef, template
from osvena.geometry import Canvas
from osvena.lef import LefError, Pin

WIDTH = 1440

RAILS = (
    Pin("VCC", "INOUT", "POWER", ("Metal1", "Metal5")),
    Pin("VEE", "INOUT", "GROUND", ("Metal1", "Metal5")),
    Pin("VBIAS", "INPUT", "SIGNAL", ("Metal3",)),
)
PINS = (Pin("A", "INPUT", "SIGNAL", ("Metal2",)), Pin("Y", "OUTPUT", "SIGNAL", ("Metal2",))) + RAILS

PIN_A = db.Box(380, 4000, 580, 9000)
WIRE_A = db.Box(300, 4000, 760, 4400)    # Metal1 of net A, joined by the via
VIA_A = db.Box(385, 4105, 575, 4295)
PIN_Y = [(860, 3000), (1260, 3000), (1260, 3400), (1060, 3400), (1060, 9000), (860, 9000)]
INNER = db.Box(300, 10000, 1140, 10400)  # Metal1 of an unlabelled net


# DRAWING

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def row_cell(layout, name="osv_test_1", width=WIDTH):
    canvas = Canvas(layout, name)
    template.rails(canvas, width)
    return canvas


def buffer(layout, reverse=False):
    """A cell with a Metal2 input, a Metal2 output, an inner Metal1 wire and a via, in either drawing order."""
    canvas = row_cell(layout)
    steps = [
        lambda: canvas.box("Metal2", PIN_A.left, PIN_A.bottom, PIN_A.right, PIN_A.top),
        lambda: canvas.box("Metal1", WIRE_A.left, WIRE_A.bottom, WIRE_A.right, WIRE_A.top),
        lambda: canvas.box("Via1", VIA_A.left, VIA_A.bottom, VIA_A.right, VIA_A.top),
        lambda: canvas.polygon("Metal2", PIN_Y),
        lambda: canvas.box("Metal1", INNER.left, INNER.bottom, INNER.right, INNER.top),
        lambda: canvas.text("Metal2.text", "A", 480, 6000),
        lambda: canvas.text("Metal2.text", "Y", 960, 8000),
    ]
    for step in reversed(steps) if reverse else steps:
        step()
    return canvas


def metal(canvas, name):
    return canvas.shapes_of(name).merged()


# READING THE LEF BACK

def parse(text):
    """Pin names in order, {pin: {layer: Region}} and {layer: Region} of the OBS."""
    order, pins, obstruction = [], {}, {}
    section = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            order.append(words[1])
            section = pins.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            section = obstruction
        elif words[:1] == ["LAYER"]:
            layer = section.setdefault(words[1], db.Region())
        elif words[:1] == ["RECT"]:
            left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
            layer.insert(db.Box(left, bottom, right, top))
    return order, pins, obstruction


def same(first, second):
    return (first ^ second).is_empty()


# FORMATTING

@pytest.mark.parametrize("nm, text", [
    (0, "0"), (1000, "1"), (1500, "1.5"), (1050, "1.05"), (1005, "1.005"),
    (-105, "-0.105"), (-2000, "-2"), (15120, "15.12"),
])
def test_um(nm, text):
    assert lef.um(nm) == text


# A SMALL ROW CELL

def test_header_and_size():
    layout = new_layout()
    text = lef.macro(layout, buffer(layout).cell, PINS)
    assert text.splitlines()[:7] == [
        "MACRO osv_test_1",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN osv_test_1 0 0 ;",
        "  SIZE 1.44 BY 15.12 ;",
        "  SYMMETRY X Y ;",
        "  SITE osv_cml ;",
    ]
    assert text.endswith("END osv_test_1\n")


def test_pins_are_their_nets_metal():
    layout = new_layout()
    canvas = buffer(layout)
    order, pins, _ = parse(lef.macro(layout, canvas.cell, PINS))

    assert order == ["A", "Y", "VCC", "VEE", "VBIAS"]
    assert set(pins["A"]) == {"Metal2"} and same(pins["A"]["Metal2"], db.Region(PIN_A))
    y = db.Region(db.Polygon([db.Point(x, y) for x, y in PIN_Y]))
    assert set(pins["Y"]) == {"Metal2"} and same(pins["Y"]["Metal2"], y)

    low, high = template.vee_band()
    assert same(pins["VEE"]["Metal1"], db.Region(db.Box(0, low, WIDTH, high)))
    low, high = template.vcc_band()
    assert same(pins["VCC"]["Metal1"], db.Region(db.Box(0, low, WIDTH, high)))
    low, high = template.vbias_band()
    assert same(pins["VBIAS"]["Metal3"], db.Region(db.Box(0, low, WIDTH, high)))


def test_obstruction_holds_the_rest():
    layout = new_layout()
    canvas = buffer(layout)
    _, pins, obstruction = parse(lef.macro(layout, canvas.cell, PINS))

    # net A's Metal1 is not on A's pin layers, so it is an obstruction
    assert same(obstruction["Metal1"], db.Region(WIRE_A) + db.Region(INNER))
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        pinned = db.Region()
        for layers in pins.values():
            pinned += layers.get(name, db.Region())
        blocked = obstruction.get(name, db.Region())
        assert (pinned & blocked).is_empty(), name
        assert same(pinned + blocked, metal(canvas, name)), name


def test_shapes_are_rectangles_sorted_and_trimmed():
    layout = new_layout()
    text = lef.macro(layout, buffer(layout).cell, PINS)
    number = r"-?(0|[1-9]\d*)(\.\d{0,2}[1-9])?"
    blocks = re.split(r"\n\s*(?:LAYER|END)\b[^\n]*", text)
    rects = 0
    for block in blocks:
        boxes = []
        for line in block.splitlines():
            if line.strip().startswith("RECT"):
                words = line.split()
                assert words[-1] == ";"
                assert all(re.fullmatch(number, word) for word in words[1:5]), line
                boxes.append(tuple(float(word) for word in words[1:5]))
        assert boxes == sorted(boxes)
        rects += len(boxes)
    assert rects >= 8

    # the L-shaped output takes two rectangles
    _, pins, _ = parse(text)
    assert pins["Y"]["Metal2"].count() == 2


def test_pins_follow_the_given_order():
    layout = new_layout()
    order, _, _ = parse(lef.macro(layout, buffer(layout).cell, tuple(reversed(PINS))))
    assert order == ["VBIAS", "VEE", "VCC", "Y", "A"]


def test_supply_pins_abut():
    layout = new_layout()
    text = lef.macro(layout, buffer(layout).cell, PINS)
    for name in ("VCC", "VEE"):
        assert f"  PIN {name}\n    DIRECTION INOUT ;\n    USE {'POWER' if name == 'VCC' else 'GROUND'} ;\n" \
               "    SHAPE ABUTMENT ;\n" in text
    section = text.split("  PIN A\n")[1].split("  END A\n")[0]
    assert "SHAPE" not in section


def test_rebuild_is_identical():
    first, second = new_layout(), new_layout()
    one = lef.library([lef.macro(first, buffer(first).cell, PINS)], site=False)
    other = lef.library([lef.macro(second, buffer(second, reverse=True).cell, PINS)], site=False)
    assert one == other


def test_spacer():
    layout = new_layout()
    canvas = row_cell(layout, "osv_fill_2", 2 * template.SITE_WIDTH)
    text = lef.macro(layout, canvas.cell, RAILS, spacer=True)
    assert "  CLASS CORE SPACER ;\n" in text
    assert "  SIZE 0.96 BY 15.12 ;\n" in text


# NETS

def column(canvas, metal_box, via=True):
    """Metal1 and Metal2 over one another, joined by a Via1 if asked."""
    canvas.box("Metal1", *metal_box)
    canvas.box("Metal2", *metal_box)
    if via:
        left, bottom = metal_box[0] + 10, metal_box[1] + 10
        canvas.box("Via1", left, bottom, left + 190, bottom + 190)


def test_via_joins_two_metals():
    layout = new_layout()
    canvas = row_cell(layout)
    column(canvas, (380, 5000, 580, 6000))
    canvas.text("Metal2.text", "A", 480, 5500)
    _, pins, obstruction = parse(lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal1", "Metal2")),)))
    assert same(pins["A"]["Metal1"], db.Region(db.Box(380, 5000, 580, 6000)))
    assert same(obstruction["Metal1"], metal(canvas, "Metal1") - pins["A"]["Metal1"])


def test_without_via_two_nets():
    layout = new_layout()
    canvas = row_cell(layout)
    column(canvas, (380, 5000, 580, 6000), via=False)
    canvas.text("Metal2.text", "A", 480, 5500)
    with pytest.raises(LefError, match="port A has no Metal1"):
        lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal1", "Metal2")),))
    _, _, obstruction = parse(lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal2",)),)))
    assert not (obstruction["Metal1"] & db.Region(db.Box(380, 5000, 580, 6000))).is_empty()


def test_via_beside_metal_does_not_join():
    layout = new_layout()
    canvas = row_cell(layout)
    canvas.box("Metal2", 380, 5000, 580, 6000)
    canvas.box("Via1", 390, 5010, 580, 5200)
    canvas.box("Metal1", 580, 5000, 780, 6000)  # touches the via's edge only
    canvas.text("Metal2.text", "A", 480, 5500)
    with pytest.raises(LefError, match="port A has no Metal1"):
        lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal1", "Metal2")),))


def test_stack_reaches_top_metal():
    layout = new_layout()
    canvas = row_cell(layout)
    template.rail_stack(canvas, 720, 6600)
    for name in ("Metal1", "Metal5"):
        canvas.box(name, 520, 6000, 920, 7200)
    canvas.text("Metal1.text", "A", 720, 6600)
    _, pins, _ = parse(lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal5",)),)))
    assert same(pins["A"]["Metal5"], db.Region(db.Box(520, 6000, 920, 7200)))


def test_subcell_metal_is_traced():
    layout = new_layout()
    child = Canvas(layout, "child")
    column(child, (0, 0, 200, 1000))
    canvas = row_cell(layout)
    canvas.place(child.cell, 380, 5000)
    canvas.text("Metal2.text", "A", 480, 5500)
    _, pins, _ = parse(lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal1",)),)))
    assert same(pins["A"]["Metal1"], db.Region(db.Box(380, 5000, 580, 6000)))


def test_pieces_with_one_name_form_one_pin():
    layout = new_layout()
    canvas = row_cell(layout)
    canvas.box("Metal2", 380, 5000, 580, 6000)
    canvas.box("Metal2", 380, 8000, 580, 9000)
    canvas.text("Metal2.text", "A", 480, 5500)
    canvas.text("Metal2.text", "A", 480, 8500)
    _, pins, _ = parse(lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal2",)),)))
    assert pins["A"]["Metal2"].count() == 2


# LIBRARY AND SITE

def test_library():
    layout = new_layout()
    block = lef.macro(layout, buffer(layout).cell, PINS)
    text = lef.library([block])
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by osvena/lef.py from the drawn cell osv_test_1")
    assert lines[1:4] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert text.index("SITE osv_cml\n") < text.index("MACRO osv_test_1\n")
    assert text.endswith(block + "\nEND LIBRARY\n")
    assert "SITE osv_cml\n" not in lef.library([block], site=False)


def test_site():
    text = lef.site()
    assert text.startswith("# Generated by osvena/lef.py")
    assert "SITE osv_cml\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 15.12 ;\nEND osv_cml\n" in text
    assert "MACRO" not in text and text.endswith("END LIBRARY\n")


# INPUTS THAT MUST FAIL

def test_missing_label():
    layout = new_layout()
    canvas = buffer(layout)
    with pytest.raises(LefError, match="port B has no label"):
        lef.macro(layout, canvas.cell, PINS + (Pin("B", "INPUT", "SIGNAL", ("Metal2",)),))


def test_label_in_subcell_does_not_count():
    layout = new_layout()
    child = Canvas(layout, "child")
    child.box("Metal2", 0, 0, 200, 1000)
    child.text("Metal2.text", "A", 100, 500)
    canvas = row_cell(layout)
    canvas.place(child.cell, 380, 5000)
    with pytest.raises(LefError, match="port A has no label"):
        lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal2",)),))


def test_label_off_metal():
    layout = new_layout()
    canvas = row_cell(layout)
    canvas.box("Metal2", 380, 5000, 580, 6000)
    canvas.text("Metal2.text", "A", 581, 5500)
    with pytest.raises(LefError, match="label lies on no Metal2 at \\(0.581, 5.5\\)"):
        lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal2",)),))


def test_label_on_metal_edge():
    layout = new_layout()
    canvas = row_cell(layout)
    canvas.box("Metal2", 380, 5000, 580, 6000)
    canvas.text("Metal2.text", "A", 580, 5500)
    assert "  PIN A\n" in lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal2",)),))


def test_label_on_other_metal():
    layout = new_layout()
    canvas = row_cell(layout)
    canvas.box("Metal1", 380, 5000, 580, 6000)
    canvas.text("Metal2.text", "A", 480, 5500)
    with pytest.raises(LefError, match="label lies on no Metal2"):
        lef.macro(layout, canvas.cell, (Pin("A", "INPUT", "SIGNAL", ("Metal1",)),))


def test_stray_label_off_metal():
    layout = new_layout()
    canvas = buffer(layout)
    canvas.text("Metal4.text", "n1", 700, 12000)
    with pytest.raises(LefError, match="label lies on no Metal4"):
        lef.macro(layout, canvas.cell, PINS)


def test_pin_layer_without_metal():
    layout = new_layout()
    canvas = buffer(layout)
    pins = (Pin("A", "INPUT", "SIGNAL", ("Metal2", "Metal3")),) + PINS[1:]
    with pytest.raises(LefError, match="port A has no Metal3 on its net"):
        lef.macro(layout, canvas.cell, pins)


def test_missing_boundary():
    layout = new_layout()
    canvas = buffer(layout)
    canvas.cell.shapes(canvas.layer("prBoundary")).clear()
    with pytest.raises(LefError, match="no prBoundary box"):
        lef.macro(layout, canvas.cell, PINS)


def test_boundary_off_the_site():
    layout = new_layout()
    canvas = buffer(layout)
    canvas.cell.shapes(canvas.layer("prBoundary")).clear()
    canvas.box("prBoundary", 0, 0, WIDTH + 5, template.ROW_HEIGHT)
    with pytest.raises(LefError, match="does not fit whole osv_cml sites"):
        lef.macro(layout, canvas.cell, PINS)
    canvas.cell.shapes(canvas.layer("prBoundary")).clear()
    canvas.box("prBoundary", 0, 0, WIDTH, template.ROW_HEIGHT - 5)
    with pytest.raises(LefError, match="does not fit whole osv_cml sites"):
        lef.macro(layout, canvas.cell, PINS)


def test_boundary_off_the_origin():
    layout = new_layout()
    canvas = buffer(layout)
    canvas.cell.shapes(canvas.layer("prBoundary")).clear()
    canvas.box("prBoundary", 5, 0, WIDTH + 5, template.ROW_HEIGHT)
    with pytest.raises(LefError, match="not at the origin"):
        lef.macro(layout, canvas.cell, PINS)


def test_shorted_ports():
    layout = new_layout()
    canvas = buffer(layout)
    canvas.box("Metal2", 580, 5000, 860, 5200)
    with pytest.raises(LefError, match="ports A and Y are one net"):
        lef.macro(layout, canvas.cell, PINS)


def test_layout_unit():
    layout = new_layout()
    canvas = buffer(layout)
    layout.dbu = 0.005
    with pytest.raises(LefError, match="not 1 nm"):
        lef.macro(layout, canvas.cell, PINS)


@pytest.mark.parametrize("pin, message", [
    (Pin("B", "IN", "SIGNAL", ("Metal2",)), "direction 'IN'"),
    (Pin("B", "INPUT", "SUPPLY", ("Metal2",)), "use 'SUPPLY'"),
    (Pin("B", "INPUT", "SIGNAL", "Metal2"), "tuple of metal layers"),
    (Pin("B", "INPUT", "SIGNAL", ("Metal6",)), "'Metal6'"),
    (Pin("VCC", "INOUT", "POWER", ("Metal1",)), "VCC is listed twice"),
])
def test_garbled_pins(pin, message):
    layout = new_layout()
    canvas = buffer(layout)
    with pytest.raises(LefError, match=message):
        lef.macro(layout, canvas.cell, PINS + (pin,))


def test_garbled_macro():
    with pytest.raises(LefError, match="not a MACRO block"):
        lef.library(["PIN A\n"])
