import collections
import math
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import characterise, div2, latch, liberty, verilog  # noqa: E402
from char.measure import MeasureError, charge, crossing, edge, settled  # noqa: E402
from char.verilog import LibertyError  # noqa: E402

LIB = ROOT / "lib"
CASES = ROOT / "tests" / "cases"


# WAVEFORMS

def ramp(start, stop, low, high, step=1e-13, before=0.0, after=100e-12):
    """A straight ramp from low to high between start and stop, sampled every step."""
    time = numpy.arange(before, stop + after, step)
    value = numpy.interp(time, [start, stop], [low, high])
    return time, value


def test_crossing_interpolates():
    time, value = ramp(10e-12, 30e-12, 2.2, 2.5)
    assert crossing(time, value, 2.35, 0, True) == pytest.approx(20e-12, abs=1e-16)


def test_crossing_in_the_wrong_direction_fails():
    time, value = ramp(10e-12, 30e-12, 2.2, 2.5)
    with pytest.raises(MeasureError, match="never falls"):
        crossing(time, value, 2.35, 0, False)


def test_crossing_before_the_window_is_not_taken():
    time, value = ramp(10e-12, 30e-12, 2.2, 2.5)
    with pytest.raises(MeasureError, match="never rises"):
        crossing(time, value, 2.35, 25e-12, True)


def test_settled_outside_the_run_fails():
    time, value = ramp(10e-12, 30e-12, 2.2, 2.5)
    with pytest.raises(MeasureError, match="outside"):
        settled(time, value, 1e-9)


def test_edge_of_a_delayed_slower_ramp():
    time, stimulus = ramp(100e-12, 120e-12, 2.2, 2.5)
    _, response = ramp(105e-12, 145e-12, 2.3, 2.45)
    delay, transition = edge(time, stimulus, response, 50e-12, (2.2, 2.5), (2.3, 2.45), True, True, (50, 50, 20, 80))
    assert delay == pytest.approx(15e-12, abs=1e-15)
    assert transition == pytest.approx(24e-12, abs=1e-15)


def test_edge_falling_measures_upper_to_lower():
    time, stimulus = ramp(100e-12, 120e-12, 2.5, 2.2)
    _, response = ramp(110e-12, 130e-12, 2.45, 2.3)
    delay, transition = edge(time, stimulus, response, 50e-12, (2.2, 2.5), (2.3, 2.45), False, False,
                             (50, 50, 20, 80))
    assert delay == pytest.approx(10e-12, abs=1e-15)
    assert transition == pytest.approx(12e-12, abs=1e-15)


def test_edge_without_swing_fails():
    time, stimulus = ramp(100e-12, 120e-12, 2.2, 2.5)
    with pytest.raises(MeasureError, match="no swing"):
        edge(time, stimulus, stimulus, 50e-12, (2.2, 2.5), (2.4, 2.4), True, True, (50, 50, 20, 80))


def test_charge_of_a_capacitor_with_a_current_step():
    """A 10 fF capacitor charged by 0.3 V over 20 ps, with 5 uA more DC after the edge than before."""
    step = 1e-14
    time = numpy.arange(0, 400e-12, step)
    charging = numpy.where((time >= 100e-12) & (time < 120e-12), 10e-15 * 0.3 / 20e-12, 0.0)
    current = 1e-6 + numpy.where(time >= 110e-12, 5e-6, 0.0) + charging
    assert charge(time, current, 100e-12, 110e-12, 390e-12) == pytest.approx(3e-15, rel=1e-3)


def test_charge_window_without_samples_fails():
    time = numpy.array([0.0, 1e-9])
    with pytest.raises(MeasureError, match="fewer than two"):
        charge(time, numpy.zeros(2), 0.2e-9, 0.3e-9, 0.4e-9)


# LIBERTY

def small_library():
    corner = {"name": "typ", "process": "tt", "vdd": 2.5, "temp": 25}
    tables = {kind: ("delay_2x2", [[base + row * 0.001 + column * 0.002 for column in range(2)] for row in range(2)])
              for kind, base in (("cell_rise", 0.005), ("rise_transition", 0.01), ("cell_fall", 0.006),
                                 ("fall_transition", 0.011))}
    arc = {"related_pin": "A", "sense": "positive_unate", "tables": tables}
    cell = {"name": "osv_buf_1", "area": 312.0768, "leakage": {"A & !A_N": 2.6e6, "!A & A_N": 2.7e6},
            "pins": [{"name": "A", "direction": "input", "capacitance": 0.0088},
                     {"name": "VBIAS", "direction": "input", "capacitance": 0.158},
                     {"name": "Y", "direction": "output", "function": "A", "timing": [arc]}]}
    templates = {"delay_2x2": (("input_net_transition", (0.005, 0.04)), ("total_output_net_capacitance", (0.005, 0.05))),
                 "constraint_2x2": (("constrained_pin_transition", (0.005, 0.04)),
                                    ("related_pin_transition", (0.005, 0.04)))}
    return {"name": "osvena_typ", "corner": corner, "thresholds": (50, 50, 20, 80), "templates": templates,
            "cells": [cell]}


def small_latch(setup=((0.008, 0.009), (0.010, 0.011)), setup_fall=None):
    """A latch of the same shape as osv_latch_1: D to Q, CK's rise to Q, and setup and hold against CK's fall."""
    delays = {kind: ("delay_2x2", [[base + row * 0.001 + column * 0.002 for column in range(2)] for row in range(2)])
              for kind, base in (("cell_rise", 0.012), ("rise_transition", 0.02), ("cell_fall", 0.011),
                                 ("fall_transition", 0.019))}
    clocked = {kind: ("delay_2x2", [[value + 0.004 for value in row] for row in data])
               for kind, (_, data) in delays.items()}
    hold = [[-0.007, -0.006], [-0.005, -0.004]]
    checks = [{"related_pin": "CK", "type": "setup_falling",
               "tables": {"rise_constraint": ("constraint_2x2", [list(row) for row in setup]),
                          "fall_constraint": ("constraint_2x2", [list(row) for row in setup_fall or setup])}},
              {"related_pin": "CK", "type": "hold_falling",
               "tables": {"rise_constraint": ("constraint_2x2", hold), "fall_constraint": ("constraint_2x2", hold)}}]
    return {"name": "osv_latch_1", "area": 834.6,
            "groups": [{"head": "latch (IQ, IQN)", "attributes": {"data_in": "D", "enable": "CK"}}],
            "pins": [{"name": "D", "direction": "input", "capacitance": 0.008, "timing": checks},
                     {"name": "D_N", "direction": "input", "capacitance": 0.008},
                     {"name": "CK", "direction": "input", "clock": True, "capacitance": 0.002},
                     {"name": "CK_N", "direction": "input", "capacitance": 0.002},
                     {"name": "VBIAS", "direction": "input", "capacitance": 0.158},
                     {"name": "Q", "direction": "output", "function": "IQ",
                      "timing": [{"related_pin": "D", "sense": "positive_unate", "tables": delays},
                                 {"related_pin": "CK", "sense": "non_unate", "type": "rising_edge", "tables": clocked}]},
                     {"name": "Q_N", "direction": "output", "function": "IQN",
                      "timing": [{"related_pin": "D_N", "sense": "positive_unate", "tables": delays},
                                 {"related_pin": "CK", "sense": "non_unate", "type": "rising_edge",
                                  "tables": clocked}]}]}


def one_cell(cell):
    library = small_library()
    library["cells"] = [cell]
    return verilog.parse(liberty.write(library)).children("cell")[0]


def cell_of(library, name):
    return next(cell for cell in library.children("cell") if cell.args == [name])


def pin_of(cell, name):
    return next(pin for pin in cell.children("pin") if pin.args == [name])


def test_written_library_reads_back():
    parsed = verilog.parse(liberty.write(small_library()))
    cell = parsed.children("cell")[0]
    assert cell.args == ["osv_buf_1"]
    assert cell.attributes["cell_leakage_power"] == "2.65e+06"
    timing = next(pin for pin in cell.children("pin") if pin.args == ["Y"]).children("timing")[0]
    rise = next(group for group in timing.groups if group.kind == "cell_rise")
    assert verilog.table_value(rise, 1, 1) == pytest.approx(0.008)


def test_verilog_takes_the_middle_point_of_the_tables():
    parsed = verilog.parse(liberty.write(small_library()))
    text = verilog.module(parsed.children("cell")[0], "osvena_typ.lib", 1, 1)
    assert "(A => Y) = (8.00, 9.00);" in text
    assert "input  wire VBIAS" in text and text.index("wire Y") < text.index("wire VCC") < text.index("wire VBIAS")
    assert "generated by char/verilog.py from osvena_typ.lib" in text.splitlines()[0]


def test_latch_model_holds_while_the_enable_is_low():
    text = verilog.module(one_cell(small_latch()), "osvena_typ.lib", 1, 1)
    assert "    reg IQ;\n    wire IQN = ~IQ;" in text
    assert "    always @*\n        if (CK)\n            IQ = D;" in text
    assert "assign Q = IQ;" in text and "assign Q_N = IQN;" in text


def test_latch_model_takes_its_arcs_and_checks_at_the_middle_point():
    text = verilog.module(one_cell(small_latch()), "osvena_typ.lib", 1, 1)
    assert "(D => Q) = (15.00, 14.00);" in text
    assert "(posedge CK => (Q : D)) = (19.00, 18.00);" in text
    assert "(posedge CK => (Q_N : D)) = (19.00, 18.00);" in text
    assert "$hold(negedge CK, D, -4.00);" in text


@pytest.mark.parametrize("rise, fall", [(0.011, 0.012), (0.012, 0.011)])
def test_latch_setup_is_the_larger_of_its_two_tables(rise, fall):
    setup = ((0.008, 0.009), (0.010, rise))
    setup_fall = ((0.008, 0.009), (0.010, fall))
    text = verilog.module(one_cell(small_latch(setup, setup_fall)), "osvena_typ.lib", 1, 1)
    assert "$setup(D, negedge CK, 12.00);" in text


def test_constraint_without_a_table_is_not_written():
    latch = small_latch()
    del latch["pins"][0]["timing"][0]["tables"]["rise_constraint"]
    with pytest.raises(ValueError, match="lacks rise_constraint"):
        one_cell(latch)


def small_divider(group=None):
    """A divider of the same shape as osv_div2_1: CK's rise toggles Q and Q_N."""
    delays = {kind: ("delay_2x2", [[base + row * 0.001 + column * 0.002 for column in range(2)] for row in range(2)])
              for kind, base in (("cell_rise", 0.016), ("rise_transition", 0.02), ("cell_fall", 0.017),
                                 ("fall_transition", 0.021))}
    arc = {"related_pin": "CK", "sense": "non_unate", "type": "rising_edge", "tables": delays}
    return {"name": "osv_div2_1", "area": 1700.0,
            "groups": [group or {"head": "ff (IQ, IQN)", "attributes": {"clocked_on": "CK", "next_state": "IQN"}}],
            "pins": [{"name": "CK", "direction": "input", "clock": True, "capacitance": 0.002},
                     {"name": "CK_N", "direction": "input", "capacitance": 0.002},
                     {"name": "VBIAS", "direction": "input", "capacitance": 0.316},
                     {"name": "Q", "direction": "output", "function": "IQ", "timing": [arc]},
                     {"name": "Q_N", "direction": "output", "function": "IQN", "timing": [arc]}]}


def test_divider_model_toggles_at_the_rising_clock_from_zero():
    text = verilog.module(one_cell(small_divider()), "osvena_typ.lib", 1, 1)
    assert "    initial IQ = 1'b0;" in text
    assert "    always @(posedge CK)\n        IQ <= IQN;" in text
    assert "(posedge CK => (Q : IQN)) = (19.00, 20.00);" in text
    assert "$setup" not in text


def test_divider_without_next_state_fails():
    divider = small_divider({"head": "ff (IQ, IQN)", "attributes": {"clocked_on": "CK"}})
    with pytest.raises(LibertyError, match="ff group lacks next_state"):
        verilog.module(one_cell(divider), "osvena_typ.lib", 1, 1)


def test_divider_clocked_on_an_expression_fails():
    divider = small_divider({"head": "ff (IQ, IQN)", "attributes": {"clocked_on": "CK & CK_N", "next_state": "IQN"}})
    with pytest.raises(LibertyError, match="no single pin"):
        verilog.module(one_cell(divider), "osvena_typ.lib", 1, 1)


def test_latch_without_data_in_fails():
    latch = small_latch()
    del latch["groups"][0]["attributes"]["data_in"]
    with pytest.raises(LibertyError, match="data_in"):
        verilog.module(one_cell(latch), "osvena_typ.lib", 1, 1)


def test_check_without_a_table_fails():
    library = small_library()
    library["cells"] = [small_latch()]
    text = liberty.write(library).replace("fall_constraint", "fall_limit")
    with pytest.raises(LibertyError, match="setup_falling lacks \\['fall_constraint'\\]"):
        verilog.checks(verilog.parse(text).children("cell")[0], 1, 1)


def test_unknown_timing_type_fails():
    latch = small_latch()
    latch["pins"][5]["timing"][1]["type"] = "three_state_enable"
    with pytest.raises(LibertyError, match="three_state_enable has no Verilog form"):
        verilog.delays(one_cell(latch), 1, 1)


@pytest.mark.parametrize("text, complaint", [
    ("library (x) { cell (a) { area : 1; }", "expected '}'"),
    ("library (x) { cell (a) { area 1; } }", "expected '\\('"),
    ("cell (a) { area : 1; }", "no library group"),
    ("library (x) { } }", "text follows"),
    ("library (x) { a : 1 ; ? }", "unexpected"),
])
def test_garbled_liberty_fails(text, complaint):
    with pytest.raises(LibertyError, match=complaint):
        verilog.parse(text)


def test_arc_without_a_table_fails():
    library = small_library()
    del library["cells"][0]["pins"][2]["timing"][0]["tables"]["cell_fall"]
    with pytest.raises(ValueError, match="the arc from A lacks cell_fall"):
        liberty.write(library)
    text = liberty.write(small_library()).replace("cell_fall", "cell_fell")
    cell = verilog.parse(text).children("cell")[0]
    with pytest.raises(LibertyError, match="lacks"):
        verilog.delays(cell, 0, 0)


def test_garbled_liberty_file_fails_the_generator(tmp_path, capsys):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) { cell (a) {")
    assert verilog.main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert "expected '}', got 'the end'" in capsys.readouterr().err


def test_missing_liberty_file_fails_the_generator(tmp_path):
    assert verilog.main([str(tmp_path / "none.lib"), "--out", str(tmp_path / "out")]) == 1


def wide_library():
    """A buffer whose delay tables have three slews by five loads, every entry different."""
    library = small_library()
    slews, loads = (0.005, 0.015, 0.04), (0.005, 0.01, 0.02, 0.035, 0.05)
    library["templates"] = {"delay_3x5": (("input_net_transition", slews), ("total_output_net_capacitance", loads))}
    tables = {kind: ("delay_3x5", [[base + row * 0.001 + column * 0.0002 for column in range(len(loads))]
                                   for row in range(len(slews))])
              for kind, base in (("cell_rise", 0.005), ("rise_transition", 0.01), ("cell_fall", 0.006),
                                 ("fall_transition", 0.011))}
    library["cells"][0]["pins"][2]["timing"][0]["tables"] = tables
    return library


def generate(tmp_path, text):
    path = tmp_path / "osvena_typ.lib"
    path.write_text(text)
    return verilog.main([str(path), "--out", str(tmp_path / "out")])


def test_generator_reads_the_middle_slew_and_load(tmp_path):
    assert generate(tmp_path, liberty.write(wide_library())) == 0
    assert "(A => Y) = (6.40, 7.40);" in (tmp_path / "out" / "osv_buf_1.v").read_text()


@pytest.mark.parametrize("old, new, complaint", [
    ('index_1 ("0.005, 0.015, 0.04");', "", "delay_3x5 has no index_1"),
    ('index_2 ("0.005, 0.01, 0.02, 0.035, 0.05");', "", "delay_3x5 has no index_2"),
    ('index_1 ("0.005, 0.015, 0.04")', 'index_1 ("0.005, 0.015 0.04")', "index_1 .* is not one quoted list"),
    ('index_1 ("0.005, 0.015, 0.04")', 'index_1 ("0.005, nan, 0.04")', "index_1 .* is not one quoted list"),
    ('index_1 ("0.005, 0.015, 0.04")', "index_1 (0.005, 0.015, 0.04)", "index_1 .* is not one quoted list"),
    ('index_2 ("0.005, 0.01, 0.02, 0.035, 0.05")', 'index_2 ("")', "index_2 .* is not one quoted list"),
    ('index_2 ("0.005, 0.01, 0.02, 0.035, 0.05");', "index_2 : 0.02;", "index_2 .* is not one quoted list"),
])
def test_missing_or_garbled_index_fails_the_generator(tmp_path, capsys, old, new, complaint):
    text = liberty.write(wide_library())
    assert old in text
    assert generate(tmp_path, text.replace(old, new)) == 1
    assert re.search(complaint, capsys.readouterr().err)
    assert not (tmp_path / "out" / "osv_buf_1.v").exists()


@pytest.mark.parametrize("loads, status", [(5, 0), (3, 1)])
def test_templates_with_another_middle_fail_the_generator(tmp_path, capsys, loads, status):
    # Every table is read at one point, so a second template must share the first one's middle.
    library = wide_library()
    library["templates"]["constraint_3x3"] = (("constrained_pin_transition", (0.005, 0.015, 0.04)),
                                              ("related_pin_transition", (0.005, 0.01, 0.02, 0.035, 0.05)[:loads]))
    assert generate(tmp_path, liberty.write(library)) == status
    assert ("different middle points" in capsys.readouterr().err) == bool(status)


# CHARACTERISATION

def test_ramp_spans_the_slew_thresholds():
    assert characterise.full_ramp(0.015) == pytest.approx(25e-12)


def test_corners_come_from_the_limits():
    corners = characterise.corners()
    assert corners["typ"]["vdd"] == 2.5 and corners["typ"]["hbt"] == "typ"
    assert corners["slow"]["process"] == "ss" and corners["slow"]["res"] == "wcs" and corners["slow"]["temp"] == 125


def test_corner_without_a_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(characterise.CharacteriseError, match="no 'vdd'"):
        characterise.corners(path)


def test_header_names_each_model_section(tmp_path):
    corner = characterise.corners()["slow"]
    models = tmp_path / characterise.MODELS
    models.mkdir(parents=True)
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"):
        (models / name).write_text("")
    text = characterise.header(corner, tmp_path)
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"):
        assert f" {section}\n" in text
    assert ".temp 125" in text and ".param vdd=2.375" in text
    (models / "cornerHBT.lib").unlink()
    with pytest.raises(characterise.CharacteriseError, match="cornerHBT.lib"):
        characterise.header(corner, tmp_path)


def test_vbias_capacitance_against_a_hand_figure():
    """Sign-off does not simulate the VBIAS pin's capacitance, so it is held against the tail's gate in saturation:
    two thirds of W L Cox plus the two overlaps W lov Cox, with the kit's oxide (toxo 2.2404 nm, relative
    permittivity 3.9) and overlap (lov 29.4 nm less 9 nm after layout) for 26.5 by 0.5 um. That is about 153 fF.
    The buffer and the latch have the same unit tail, and the divider's VBIAS drives the tails of its two latches,
    about 306 fF. The 30% tolerance keeps half or twice a figure out."""
    cox = 3.9 * 8.854e-12 / 2.2404e-9                       # F per m2
    width, length, overlap = 26.5e-6, 0.5e-6, 29.423e-9 - 9e-9
    hand = (2 / 3 * width * length + 2 * width * overlap) * cox * 1e12   # pF
    assert hand == pytest.approx(0.153, abs=0.002)
    tails = {"osv_buf_1": 1, "osv_latch_1": 1, "osv_div2_1": 2}
    for name in ("typ", "slow"):
        library = verilog.parse((LIB / f"osvena_{name}.lib").read_text())
        for cell, count in tails.items():
            pin = pin_of(cell_of(library, cell), "VBIAS")
            assert float(pin.attributes["capacitance"]) == pytest.approx(count * hand, rel=0.3), (name, cell)


# CHARACTERISED LIBRARY

SUPPLIES = {"osv_buf_1": {("supply", "A"): 1.0501e-3, ("supply", "!A"): 1.0507e-3},
            "osv_latch_1": {("supply", "CK & D"): 1.5563e-3, ("supply", "CK & !D"): 1.5561e-3,
                            ("supply", "clock_!CK & D"): 1.5569e-3, ("supply", "clock_!CK & !D"): 1.5566e-3},
            "osv_div2_1": {("supply", "CK"): 3.1172e-3, ("supply", "!CK"): 3.1165e-3}}
LEAKAGE = {"osv_buf_1": {"A & !A_N": ("supply", "A"), "!A & A_N": ("supply", "!A")},
           "osv_latch_1": {"CK & D & !D_N": ("supply", "CK & D"), "CK & !D & D_N": ("supply", "CK & !D"),
                           "!CK & D & !D_N": ("supply", "clock_!CK & D"),
                           "!CK & !D & D_N": ("supply", "clock_!CK & !D")},
           "osv_div2_1": {"CK & !CK_N": ("supply", "CK"), "!CK & CK_N": ("supply", "!CK")}}
BOUND_BASES = {("setup", True): 4e-12, ("setup", False): 14e-12, ("hold", True): 24e-12, ("hold", False): 34e-12}
VBIAS_CAPACITANCE = 0.1585e-12


def grid(cell):
    """Figures at each slew and load in which every delay, transition and capacitance is 10 + row + 3 column (ps or
    fF) and the supply currents are the cell's own."""
    points = {}
    for row in range(len(characterise.SLEWS_NS)):
        for column in range(len(characterise.LOADS_PF)):
            figures = collections.defaultdict(lambda value=(10 + row + 3 * column) * 1e-12: value)
            figures.update(SUPPLIES[cell])
            points[row, column] = figures
    return points


def bound(kind, rising, row, column):
    """A setup or hold boundary that differs at every point of every table."""
    return BOUND_BASES[kind, rising] + (row + 3 * column) * 1e-12


@pytest.fixture
def characterised(monkeypatch):
    monkeypatch.setattr(characterise, "cell_area", lambda name: 100.0)
    monkeypatch.setattr(characterise, "EXTRACTED", CASES / "fillers")
    corner = {"name": "typ", "process": "tt", "vdd": 2.5, "temp": 25}
    size = range(len(characterise.SLEWS_NS))
    bounds = {(kind, rising, row, column): bound(kind, rising, row, column)
              for kind, rising in BOUND_BASES for row in size for column in size}
    library = characterise.library(corner, grid("osv_buf_1"), grid("osv_latch_1"), grid("osv_div2_1"), bounds,
                                   VBIAS_CAPACITANCE, 0.75e-3)
    return verilog.parse(liberty.write(library))


def test_constraint_tables_place_the_d_slew_in_rows(characterised):
    template = next(group for group in characterised.children("lu_table_template")
                    if group.args == [characterise.CONSTRAINT_TEMPLATE])
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    timings = {timing.attributes["timing_type"]: timing
               for timing in pin_of(cell_of(characterised, "osv_latch_1"), "D").children("timing")}
    size = range(len(characterise.SLEWS_NS))
    for kind, rising in BOUND_BASES:
        table = next(group for group in timings[f"{kind}_falling"].groups
                     if group.kind == ("rise" if rising else "fall") + "_constraint")
        assert table.args == [characterise.CONSTRAINT_TEMPLATE]
        for row in size:
            for column in size:
                expected = latch.stated(bound(kind, rising, row, column)) * 1e9
                assert verilog.table_value(table, row, column) == pytest.approx(expected, rel=1e-5), \
                    (kind, rising, row, column)


def test_delay_tables_place_the_input_slew_in_rows(characterised):
    timing = pin_of(cell_of(characterised, "osv_buf_1"), "Y").children("timing")[0]
    table = next(group for group in timing.groups if group.kind == "cell_rise")
    for row in range(len(characterise.SLEWS_NS)):
        for column in range(len(characterise.LOADS_PF)):
            assert verilog.table_value(table, row, column) == pytest.approx((10 + row + 3 * column) * 1e-3)


def test_leakage_states_keep_their_labels(characterised):
    for name, states in LEAKAGE.items():
        written = {group.attributes["when"]: float(group.attributes["value"])
                   for group in cell_of(characterised, name).groups if group.kind == "leakage_power"}
        expected = {when: SUPPLIES[name][key] * 2.5 * 1e9 for when, key in states.items()}
        assert written == pytest.approx(expected, rel=1e-6), name


def test_divider_vbias_is_two_tails(characterised):
    for name, tails in (("osv_buf_1", 1), ("osv_latch_1", 1), ("osv_div2_1", 2)):
        capacitance = float(pin_of(cell_of(characterised, name), "VBIAS").attributes["capacitance"])
        assert capacitance == pytest.approx(tails * VBIAS_CAPACITANCE * 1e12, rel=1e-5), name


def test_constraints_are_searched_with_the_d_slew_in_rows(monkeypatch):
    monkeypatch.setattr(latch, "boundary", lambda corner, netlists, vbias, folder, name, kind, rising, data_ramp,
                        clock_ramp, load, allowed: (kind, rising, data_ramp, clock_ramp))
    slews = characterise.SLEWS_NS
    found = latch.constraints(None, "", 0.6, None, slews, lambda slew: slew * 1e-9, 0.005, 0.075, 1)
    assert len(found) == 4 * len(slews) ** 2
    for (kind, rising, row, column), value in found.items():
        assert value == (kind, rising, slews[row] * 1e-9, slews[column] * 1e-9)


# SUPPLY READINGS

def levels(time, points):
    return numpy.interp(time, [moment for moment, _ in points], [level for _, level in points])


def settling(time, target, constant=100e-12):
    """target approached with one time constant, as the supply current settles after each change of state."""
    value = numpy.empty_like(target)
    value[0] = target[0]
    for index in range(1, len(time)):
        share = 1 - math.exp(-(time[index] - time[index - 1]) / constant)
        value[index] = value[index - 1] + (target[index] - value[index - 1]) * share
    return value


@pytest.mark.parametrize("high, low", [(3.1172e-3, 3.1165e-3), (3.1165e-3, 3.1172e-3)])
def test_divider_supply_is_read_in_each_clock_state(high, low):
    vdd, ramp = 2.5, 25e-12
    first, _, second = div2.EDGES
    time = numpy.arange(0, div2.STOP + 0.5e-12, 1e-12)
    clock = latch.steps(vdd, False, [(start, ramp) for start in div2.EDGES])
    output = latch.steps(vdd, False, [(first + 15e-12, 20e-12), (second + 15e-12, 20e-12)])
    data = numpy.zeros((8, len(time)))
    data[div2.TIME] = time
    data[div2.CK], data[div2.CK_N] = levels(time, clock), levels(time, latch.complement(clock, vdd))
    data[div2.Q], data[div2.Q_N] = levels(time, output), levels(time, latch.complement(output, vdd))
    data[div2.I_VCC] = settling(time, numpy.where(data[div2.CK] > vdd - 0.15, high, low))
    found = div2.figures(data, vdd)
    assert found["supply", "CK"] == pytest.approx(high, abs=1e-10)
    assert found["supply", "!CK"] == pytest.approx(low, abs=1e-10)


@pytest.mark.parametrize("order", [(1.5563e-3, 1.5561e-3, 1.5569e-3, 1.5566e-3),
                                   (1.5566e-3, 1.5569e-3, 1.5561e-3, 1.5563e-3)])
def test_latch_supply_is_read_while_it_holds_each_value(order):
    # The four states draw different currents, each reached with a 100 ps time constant, so a reading in the wrong
    # state or too soon after an edge is off.
    vdd, ramp = 2.5, 25e-12
    fall, data_rise, rise, second_fall, data_fall, next_rise = latch.CLOCKED
    supplies = dict(zip(((True, True), (True, False), (False, True), (False, False)), order))
    time = numpy.arange(0, latch.CLOCKED_STOP + 0.5e-12, 1e-12)
    clock = latch.steps(vdd, True, [(fall, ramp), (rise, ramp), (second_fall, ramp), (next_rise, ramp)])
    stimulus = latch.steps(vdd, False, [(data_rise, ramp), (data_fall, ramp)])
    output = latch.steps(vdd, False, [(rise + 15e-12, 20e-12), (next_rise + 15e-12, 20e-12)])
    data = numpy.zeros((12, len(time)))
    data[latch.TIME] = time
    for index, complement, points in ((latch.CK, latch.CK_N, clock), (latch.D, latch.D_N, stimulus),
                                      (latch.Q, latch.Q_N, output)):
        data[index], data[complement] = levels(time, points), levels(time, latch.complement(points, vdd))
    states = zip(data[latch.CK] > vdd - 0.15, data[latch.D] > vdd - 0.15)
    data[latch.I_VCC] = settling(time, numpy.array([supplies[state] for state in states]))
    found = latch.clocked_figures(data, vdd)
    assert found["supply", "!CK & D"] == pytest.approx(supplies[False, True], abs=1e-10)
    assert found["supply", "!CK & !D"] == pytest.approx(supplies[False, False], abs=1e-10)


# LATCH SEARCHES

@pytest.mark.parametrize("threshold", [-7.3e-12, 12.6e-12])
def test_boundary_bisects_to_where_the_latch_starts_to_work(monkeypatch, threshold):
    monkeypatch.setattr(latch, "works", lambda *args: args[7] >= threshold)
    found = latch.boundary(None, "", 0.6, None, "setup", "setup", True, 8e-12, 8e-12, 0.02, 0.075)
    low, high = latch.SEARCH_RANGES["setup"]
    step = (high - low) / 2 ** latch.SEARCH_STEPS
    assert threshold <= found < threshold + step


@pytest.mark.parametrize("threshold, complaint", [(-30e-12, "still works"), (80e-12, "fails with")])
def test_boundary_outside_the_search_range_fails(monkeypatch, threshold, complaint):
    monkeypatch.setattr(latch, "works", lambda *args: args[7] >= threshold)
    monkeypatch.setattr(latch, "run_still", lambda *args: glitched(numpy.arange(0, 400e-12, 1e-12), 0.0))
    with pytest.raises(latch.LatchError, match=complaint):
        latch.boundary(None, "", 0.6, None, "hold", "hold", False, 8e-12, 8e-12, 0.02, 0.075)


@pytest.mark.parametrize("found, stated", [(8e-12, 8.8e-12), (-6e-12, -5.4e-12)])
def test_stated_constraint_lies_beyond_the_boundary(found, stated):
    assert latch.stated(found) == pytest.approx(stated)


@pytest.mark.parametrize("bump, stands", [(0.074, True), (0.076, False)])
def test_held_output_may_move_by_the_allowance(bump, stands):
    time = numpy.arange(0, 400e-12, 1e-12)
    data = numpy.zeros((12, len(time)))
    data[latch.TIME] = time
    data[latch.Q] = 2.5 - numpy.where((time > 200e-12) & (time < 220e-12), bump, 0.0)
    data[latch.Q_N] = 2.2
    assert latch.standing(data, 50e-12, 0.075) == stands
    data[latch.Q], data[latch.Q_N] = data[latch.Q_N].copy(), 2.2 + (2.5 - data[latch.Q])
    assert latch.standing(data, 50e-12, 0.075) == stands


def glitched(time, bump, width=20e-12):
    """Held outputs that the clock edge at 160 ps pushes by bump, Q up from its low and Q_N down from its high."""
    data = numpy.zeros((12, len(time)))
    data[latch.TIME] = time
    glitch = numpy.where((time > 160e-12) & (time < 160e-12 + width), bump, 0.0)
    data[latch.Q] = 2.2 + glitch
    data[latch.Q_N] = 2.5 - glitch
    return data


@pytest.mark.parametrize("bump, stands", [(0.074, True), (0.076, False)])
def test_hold_trial_is_judged_against_the_run_in_which_d_stays(bump, stands):
    # The clock's own 0.086 V glitch lies in both runs and counts for nothing; a further bump from D counts in
    # either output. The run in which D stays has its own time points, as ngspice chooses them.
    time = numpy.arange(0, 400e-12, 1e-12)
    still = glitched(numpy.arange(0, 401e-12, 0.7e-12), 0.086)
    trial = glitched(time, 0.086)
    assert latch.standing(trial, 50e-12, 0.075, still)
    assert not latch.standing(trial, 50e-12, 0.075)
    for output, sign in ((latch.Q, 1), (latch.Q_N, -1)):
        moved = trial.copy()
        moved[output] = moved[output] + sign * numpy.where((time > 250e-12) & (time < 270e-12), bump, 0.0)
        assert latch.standing(moved, 50e-12, 0.075, still) == stands


def test_run_in_which_d_stays_must_span_the_trial():
    time = numpy.arange(0, 400e-12, 1e-12)
    with pytest.raises(latch.LatchError, match="does not span"):
        latch.standing(glitched(time, 0.0), 50e-12, 0.075, glitched(numpy.arange(0, 300e-12, 1e-12), 0.0))


@pytest.mark.parametrize("text, expected", [("vdd", 2.5), ("vdd - 0.2", 2.3), ("vdd+0.1", 2.6), ("0.9", 0.9)])
def test_levels_of_the_configuration(text, expected):
    assert characterise.level(text, 2.5) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["vcc - 0.2", "vdd * 2", ""])
def test_garbled_level_fails(text):
    with pytest.raises(characterise.CharacteriseError, match="neither a number"):
        characterise.level(text, 2.5)


def test_held_allowance_is_half_the_gap_of_the_output_levels(tmp_path):
    assert characterise.held_allowance("osv_latch_1", "Q", 2.5) == pytest.approx(0.075)
    path = tmp_path / "config.toml"
    path.write_text('[[cell]]\nname = "osv_latch_1"\nlevels = {Q = ["vdd - 0.05", "vdd - 0.2"]}\n')
    with pytest.raises(characterise.CharacteriseError, match="at or below its highest 0"):
        characterise.held_allowance("osv_latch_1", "Q", 2.5, path)
    with pytest.raises(characterise.CharacteriseError, match="gives no levels"):
        characterise.held_allowance("osv_latch_1", "Q_N", 2.5, path)


def test_d_n_checks_are_those_of_d_with_the_edges_exchanged(characterised):
    latch_cell = cell_of(characterised, "osv_latch_1")
    checks = {pin: {timing.attributes["timing_type"]: timing for timing in pin_of(latch_cell, pin).children("timing")}
              for pin in ("D", "D_N")}
    assert set(checks["D_N"]) == {"setup_falling", "hold_falling"}
    for kind in checks["D_N"]:
        assert checks["D_N"][kind].attributes["related_pin"] == "CK"
        tables = {pin: {group.kind: group for group in checks[pin][kind].groups} for pin in ("D", "D_N")}
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            for row in range(len(characterise.SLEWS_NS)):
                for column in range(len(characterise.SLEWS_NS)):
                    assert verilog.table_value(tables["D_N"][f"{edge}_constraint"], row, column) == pytest.approx(
                        verilog.table_value(tables["D"][f"{other}_constraint"], row, column)), (kind, edge)
        assert verilog.table_value(tables["D_N"]["rise_constraint"], 0, 0) != pytest.approx(
            verilog.table_value(tables["D_N"]["fall_constraint"], 0, 0))


def test_signal_pins_carry_the_tables_ranges(characterised):
    for cell in characterised.children("cell"):
        for pin in cell.children("pin"):
            attributes = pin.attributes
            if pin.args == ["VBIAS"]:
                assert "max_transition" not in attributes
                continue
            assert float(attributes["max_transition"]) == characterise.SLEWS_NS[-1], (cell.args, pin.args)
            if attributes["direction"] == "output":
                assert float(attributes["max_capacitance"]) == characterise.LOADS_PF[-1], (cell.args, pin.args)
            else:
                assert "max_capacitance" not in attributes


def test_filler_vbias_is_an_input_with_the_rail_wiring(characterised):
    # the case netlists hold these sums of their wiring capacitors on VBIAS
    for name, femto in (("osv_fill_1", 0.07201), ("osv_fill_2", 0.11), ("osv_fill_4", 0.19329)):
        pin = pin_of(cell_of(characterised, name), "VBIAS")
        assert pin.attributes["direction"] == "input"
        assert float(pin.attributes["capacitance"]) == pytest.approx(femto * 1e-3, rel=1e-4), name
    drivers = [cell.args[0] for cell in characterised.children("cell") for pin in cell.children("pin")
               if pin.args == ["VBIAS"] and pin.attributes["direction"] != "input"]
    assert drivers == ["osv_bias_1"]


@pytest.mark.parametrize("text, complaint", [
    ("", "is empty"),
    (".subckt osv_fill_1 VCC VEE VBIAS\nCw0 VCC VEE 1e-16\n.ends\n", "carries no wiring capacitance"),
])
def test_filler_without_vbias_wiring_fails(tmp_path, monkeypatch, text, complaint):
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path)
    (tmp_path / "osv_fill_1.spice").write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=complaint):
        characterise.wiring("osv_fill_1", "VBIAS")


def test_missing_filler_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.wiring("osv_fill_1", "VBIAS")


@pytest.mark.parametrize("process, index", [("tt", "1"), ("ss", "2")])
def test_operating_conditions_name_the_process_corner(process, index):
    library = small_library()
    library["corner"] = library["corner"] | {"process": process}
    parsed = verilog.parse(liberty.write(library))
    conditions = next(iter(parsed.children("operating_conditions")))
    assert conditions.attributes["process"] == index and parsed.attributes["nom_process"] == index


def test_corner_without_a_process_index_fails():
    library = small_library()
    library["corner"] = library["corner"] | {"process": "nokit"}
    with pytest.raises(ValueError, match="no process index"):
        liberty.write(library)
