import functools
import importlib

import klayout.db as db
import pytest

from osvena import build, devices, lef, parameters, rules, template
from osvena.cells import fill
from osvena.cells.wiring import wire
from osvena.devices import TailSize
from osvena.geometry import Canvas
from osvena.layers import number
from osvena.lef import LefError, Pin

BUF = importlib.import_module("osvena.cells.buf")
BIAS = importlib.import_module("osvena.cells.bias")
TABLE = rules.load()
read_parameters = parameters.load
RAILS = (Pin("VCC", "INOUT", "POWER", ("Metal1", "Metal5")), Pin("VEE", "INOUT", "GROUND", ("Metal1", "Metal5")),
         Pin("VBIAS", "INPUT", "SIGNAL", ("Metal3",)))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def edited_csv(source, target, key_columns, values):
    """A copy of a table with the value of some rows replaced, each row named by its key columns."""
    lines = source.read_text().splitlines()
    column = lines[0].split(",").index("value")
    found = set()
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split(",")
        key = fields[0] if key_columns == 1 else tuple(fields[:key_columns])
        if key in values:
            fields[column] = str(values[key])
            lines[index] = ",".join(fields)
            found.add(key)
    assert found == set(values), f"{source.name} has no row for {set(values) - found}"
    target.write_text("\n".join(lines) + "\n")
    return target


def use_rules(monkeypatch, tmp_path, values):
    path = edited_csv(rules.RULES_CSV, tmp_path / "rules.csv", 1, values)
    monkeypatch.setattr(template, "_rules", rules.load(path))


def use_parameters(monkeypatch, tmp_path, values):
    path = edited_csv(parameters.PARAMETERS_CSV, tmp_path / "parameters.csv", 2, values)
    monkeypatch.setattr(parameters, "load", functools.partial(read_parameters, path))


def draw(module):
    return module.draw(new_layout())


def unit_tail(**changes):
    table = read_parameters()
    size = dict(fingers=table("unit_tail", "fingers"), finger_width=table.nm("unit_tail", "finger_width"),
                length=table.nm("unit_tail", "length"), current=round(table("unit_tail", "current") * 1000),
                source_length=table.nm("unit_tail", "source_length"))
    return TailSize(**(size | changes))


# RESISTORS

def test_unknown_resistor_kind_is_refused():
    with pytest.raises(ValueError, match="no generator for a rhigh resistor"):
        devices.resistor(new_layout(), "rhigh", 1000, 1000)


@pytest.mark.parametrize("kind, width_rule, length_rule", [("rsil", "Rsil.a", "Rsil.f"), ("rppd", "Rppd.a", "Rppd.e")])
def test_resistor_of_the_least_size_passes(kind, width_rule, length_rule):
    made = devices.resistor(new_layout(), kind, TABLE.nm(width_rule), TABLE.nm(length_rule))
    assert made.ports["1"] and made.ports["2"]


@pytest.mark.parametrize("kind, width_rule, length_rule", [("rsil", "Rsil.a", "Rsil.f"), ("rppd", "Rppd.a", "Rppd.e")])
@pytest.mark.parametrize("narrower, shorter", [(5, 0), (0, 5)])
def test_resistor_under_the_least_size_is_refused(kind, width_rule, length_rule, narrower, shorter):
    with pytest.raises(ValueError, match=f"a {kind} of .* is under the kit's least size"):
        devices.resistor(new_layout(), kind, TABLE.nm(width_rule) - narrower, TABLE.nm(length_rule) - shorter)


@pytest.mark.parametrize("segments", [0, -1])
def test_string_without_segments_is_refused(segments):
    layout = new_layout()
    with pytest.raises(ValueError, match="needs one segment at least"):
        devices.resistor_string(layout, Canvas(layout, "probe"), "rppd", 500, 1000, segments, 0, 0, "probe")


def test_string_of_one_segment_passes():
    layout = new_layout()
    string = devices.resistor_string(layout, Canvas(layout, "probe"), "rppd", 500, 1000, 1, 0, 0, "probe")
    assert string.joins == [] and string.first != string.last


# TAIL

def test_unit_tail_passes():
    made = devices.tail(new_layout(), unit_tail(), "probe")
    assert set(made.ports) == {"G", "D", "S", "VEE"}


def test_seven_fingers_do_not_carry_the_unit_current():
    with pytest.raises(ValueError, match="do not fit the .* nm gate pitch"):
        devices.tail(new_layout(), unit_tail(fingers=7), "probe")


def test_seven_fingers_fit_a_gate_just_long_enough():
    # Each inner column carries two fingers' current on Metal1, and two columns keep M1.e inside the gate pitch.
    size = unit_tail(fingers=7)
    column = template.width_for(2 * -(-size.current // size.fingers), "Metal1")
    length = column + TABLE.nm("M1.e") - TABLE.nm("Cnt.a") - 2 * TABLE.nm("Cnt.f")
    devices.tail(new_layout(), unit_tail(fingers=7, length=length), "probe")
    with pytest.raises(ValueError, match="gate pitch"):
        devices.tail(new_layout(), unit_tail(fingers=7, length=length - 5), "probe")


def test_source_resistor_short_of_contacts_is_refused(monkeypatch):
    # The kit's table and our ratings never reach this, so the contact rating is lowered until R_E's head falls short.
    size = unit_tail()
    held = devices.head_contacts(devices.source_resistor(size)[0])
    enough = -(-size.current // held)
    monkeypatch.setattr(template, "CONTACT_UA", enough)
    devices.tail(new_layout(), size, "probe")
    monkeypatch.setattr(template, "CONTACT_UA", enough - 1)
    with pytest.raises(ValueError, match="R_E holds too few contacts"):
        devices.tail(new_layout(), size, "probe")


# DECOUPLING CAPACITOR

def test_capacitor_ring_just_high_enough_passes():
    width, length = 4000, 12000
    tall = devices.mos_capacitor(new_layout(), width, length, 12000, "probe")
    least = tall.ports["G"][0].top + TABLE.nm("M1.e") + template.RING_WIDTH
    devices.mos_capacitor(new_layout(), width, length, least, "probe")
    with pytest.raises(ValueError, match="do not fit a .* nm ring"):
        devices.mos_capacitor(new_layout(), width, length, least - 5, "probe")


# HBT ROW

@pytest.mark.parametrize("nx, count", [([1, 8], 2), (1, 3), ([1, 1, 1], 3)])
def test_hbt_row_with_one_count_each_passes(nx, count):
    layout = new_layout()
    row = devices.hbt_row(layout, Canvas(layout, "probe"), nx, count, 0, 0)
    assert len(row.ports) == count and len(row.ties) == count + 1


@pytest.mark.parametrize("nx, count", [([1, 1], 3), ([1, 1, 1], 2), ([], 1)])
def test_hbt_row_with_the_wrong_number_of_counts_is_refused(nx, count):
    layout = new_layout()
    with pytest.raises(ValueError, match=f"{count} npn13G2 need {count} emitter counts"):
        devices.hbt_row(layout, Canvas(layout, "probe"), nx, count, 0, 0)


# TEMPLATE

@pytest.mark.parametrize("lower, upper", [("Metal3", "Metal2"), ("Metal2", "Metal2"), ("Metal5", "Metal1")])
def test_stack_that_does_not_run_upwards_is_refused(lower, upper):
    with pytest.raises(ValueError, match="runs upwards"):
        template.via_plan(lower, upper)


def test_stack_of_one_level_passes():
    plan = template.via_plan("Metal2", "Metal3")
    assert [layer for layer, _ in plan] == ["Via2", "Metal2", "Metal3"]


@pytest.mark.parametrize("x", [0, 1920, -480, 2400])
def test_rail_stack_on_or_outside_a_side_is_refused(x):
    with pytest.raises(ValueError, match="lies on or outside the sides"):
        template.rails(Canvas(new_layout(), "probe"), 1920, stacks=(x,))


def test_rail_stacks_one_step_inside_the_sides_pass():
    template.rails(Canvas(new_layout(), "probe"), 1920, stacks=(5, 1915))


def test_substrate_tie_with_room_for_one_contact_passes():
    least = 2 * template.tie_inset() + 2 * TABLE.nm("Cnt.c") + TABLE.nm("Cnt.a")
    canvas = Canvas(new_layout(), "probe")
    template.substrate_tie(canvas, least)
    assert canvas.shapes_of("Cont").count() == 1
    with pytest.raises(ValueError, match="no room for a substrate contact"):
        template.substrate_tie(Canvas(new_layout(), "probe"), least - 5)


# WIRES

@pytest.mark.parametrize("end", [(1000, 0), (0, 1000), (0, 0)])
def test_straight_wire_passes(end):
    canvas = Canvas(new_layout(), "probe")
    wire(canvas, "Metal2", (0, 0), end, 200)
    assert canvas.shapes_of("Metal2").count() == 1


def test_diagonal_wire_is_refused():
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        wire(Canvas(new_layout(), "probe"), "Metal2", (0, 0), (1000, 5), 200)


# BUFFER

def least_head(current):
    """The narrowest rppd whose head holds the contacts for this current."""
    contacts = template.cuts_for(current, "Cont")
    pitch = TABLE.nm("Cnt.a") + TABLE.nm("Cnt.b")
    return (contacts - 1) * pitch + TABLE.nm("Cnt.a") + 2 * TABLE.nm("Cnt.d")


@pytest.mark.parametrize("key, complaint", [("rd_width", "R_D of"), ("load_width", "a load of")])
def test_buffer_resistor_just_wide_enough_passes(key, complaint, monkeypatch, tmp_path):
    least = least_head(round(read_parameters()("unit_tail", "current") * 1000))
    use_parameters(monkeypatch, tmp_path, {("osv_buf_1", key): least / 1000})
    assert draw(BUF).name == "osv_buf_1"
    use_parameters(monkeypatch, tmp_path, {("osv_buf_1", key): (least - 5) / 1000})
    with pytest.raises(ValueError, match=f"{complaint} {least - 5} nm holds too few contacts"):
        draw(BUF)


@pytest.mark.parametrize("space, refused", [(0.53, False), (0.535, True)])
def test_input_tracks_clear_of_the_emitter_bar(space, refused, monkeypatch, tmp_path):
    # Only a wider Mn.e reaches this. At 0.535 um the lower input track moves up one track, and the upper track's via
    # comes within Mn.e of the emitter bar.
    use_rules(monkeypatch, tmp_path, {"Mn.e": space})
    if refused:
        with pytest.raises(ValueError, match="the input tracks reach the emitter bar"):
            draw(BUF)
    else:
        draw(BUF)


# BIAS CELL

def tail_rings():
    """Left and right outer Activ edges of each replica tail, from left to right (M3, M2, M1)."""
    layout = new_layout()
    cell = BIAS.draw(layout).cell
    replica = layout.cell("osv_bias_1_replica")
    activ = replica.bbox_per_layer(layout.layer(*number("Activ")))
    lefts = sorted(each.trans.disp.x for each in cell.each_inst() if each.cell_index == replica.cell_index())
    return [(left + activ.left, left + activ.right) for left in lefts]


def test_r1_filling_the_room_between_its_tails_passes(monkeypatch, tmp_path):
    (_, m2_right), (m1_left, _) = tail_rings()[1:]
    beside = TABLE.nm("pSD.c1") + TABLE.nm("EXTB.c") + max(TABLE.nm(name) for name in ("Rppd.d", "Sal.c", "Rppd.b"))
    room = m1_left - m2_right - 2 * beside
    use_parameters(monkeypatch, tmp_path, {("osv_bias_1", "ptat_width"): room / 1000})
    draw(BIAS)
    use_parameters(monkeypatch, tmp_path, {("osv_bias_1", "ptat_width"): (room + 5) / 1000})
    with pytest.raises(ValueError, match="R1 does not fit between the tails M2 and M1"):
        draw(BIAS)


@pytest.mark.parametrize("length, refused", [(0.16, False), (0.155, True)])
def test_f_lands_clear_of_r_a(length, refused, monkeypatch, tmp_path):
    # R_A cannot be made short enough with the kit's Rppd.e, so the least length is lowered with it. At 0.16 um R_A's
    # upper join stands exactly M1.b above F's landing.
    use_rules(monkeypatch, tmp_path, {"Rppd.e": length})
    use_parameters(monkeypatch, tmp_path, {("osv_bias_1", "divider_top_length"): length})
    if refused:
        with pytest.raises(ValueError, match="F's landing on R_A reaches the string's upper join"):
            draw(BIAS)
    else:
        draw(BIAS)


@pytest.mark.parametrize("key, complaint", [("follower_collector", "R_X needs two segments"),
                                            ("divider_top", "R_A needs two segments")])
def test_tapped_string_of_one_segment_is_refused(key, complaint, monkeypatch, tmp_path):
    use_parameters(monkeypatch, tmp_path, {("osv_bias_1", f"{key}_segments"): 2})
    draw(BIAS)
    use_parameters(monkeypatch, tmp_path, {("osv_bias_1", f"{key}_segments"): 1})
    with pytest.raises(ValueError, match=complaint):
        draw(BIAS)


def test_string_without_segments_in_a_cell_is_refused(monkeypatch, tmp_path):
    use_parameters(monkeypatch, tmp_path, {("osv_bias_1", "clamp_segments"): 0})
    with pytest.raises(ValueError, match="osv_bias_1_clamp: a resistor string needs one segment at least"):
        draw(BIAS)


# BUILD

def filler_with_metal(layout, bottom):
    cell = fill(layout, 4)
    cell.cell.shapes(layout.layer(*number("Metal2"))).insert(db.Box(300, bottom, 500, bottom + 500))
    return [cell]


def test_build_writes_a_clean_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "drawn", lambda layout: filler_with_metal(layout, template.rail_keepout()))
    assert build.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "osv_fill_4.gds").is_file()
    assert (tmp_path / "lef" / "osv_fill_4.lef").read_text().count("MACRO osv_fill_4") == 1


def test_build_stops_at_inner_metal_in_the_keep_out(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "drawn", lambda layout: filler_with_metal(layout, template.rail_keepout() - 5))
    with pytest.raises(SystemExit, match="osv_fill_4: inner metal in the rails' keep-out"):
        build.main(["--out", str(tmp_path)])
    assert not (tmp_path / "gds" / "osv_fill_4.gds").exists()


# CANVAS

@pytest.mark.parametrize("box", [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100), (0, 100, 100, 0)])
def test_empty_box_is_refused(box):
    with pytest.raises(ValueError, match="empty Metal1 box"):
        Canvas(new_layout(), "probe").box("Metal1", *box)


def test_box_of_one_grid_step_passes():
    canvas = Canvas(new_layout(), "probe")
    canvas.box("Metal1", 0, 0, 5, 5)
    assert canvas.shapes_of("Metal1").area() == 25


# LEF

def rail_cell(layout):
    canvas = Canvas(layout, "osv_probe_1")
    template.rails(canvas, 1440)
    return canvas


def test_rail_cell_writes():
    layout = new_layout()
    assert lef.macro(layout, rail_cell(layout).cell, RAILS).startswith("MACRO osv_probe_1")


def test_slanted_metal_is_refused():
    layout = new_layout()
    canvas = rail_cell(layout)
    canvas.polygon("Metal2", [(300, 4000), (800, 4000), (300, 4500)])
    with pytest.raises(LefError, match="Metal2 has a shape that is not made of rectangles"):
        lef.macro(layout, canvas.cell, RAILS)


@pytest.mark.parametrize("extra", ["second box", "outline", "text"])
def test_boundary_that_is_not_one_box_is_refused(extra):
    layout = new_layout()
    canvas = rail_cell(layout)
    boundary = canvas.cell.shapes(canvas.layer("prBoundary"))
    if extra == "second box":
        canvas.box("prBoundary", 0, 0, 1440, template.ROW_HEIGHT)
    elif extra == "outline":
        boundary.clear()
        canvas.polygon("prBoundary", [(0, 0), (1440, 0), (1440, 7000), (960, 7000), (960, template.ROW_HEIGHT),
                                      (0, template.ROW_HEIGHT)])
    else:
        boundary.clear()
        canvas.text("prBoundary", "osv_probe_1", 720, 7560)
    with pytest.raises(LefError, match="its prBoundary must be a single box"):
        lef.macro(layout, canvas.cell, RAILS)


def test_pin_without_layers_is_refused():
    layout = new_layout()
    with pytest.raises(LefError, match="port VBIAS needs a tuple of metal layers"):
        lef.macro(layout, rail_cell(layout).cell, RAILS[:2] + (Pin("VBIAS", "INPUT", "SIGNAL", ()),))
