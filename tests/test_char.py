import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import characterise, latch, liberty, verilog  # noqa: E402
from char.measure import MeasureError, charge, crossing, edge, settled  # noqa: E402
from char.verilog import LibertyError  # noqa: E402

LIB = ROOT / "lib"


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
    corner = {"name": "typ", "vdd": 2.5, "temp": 25}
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


def test_committed_verilog_is_the_one_generated(tmp_path):
    assert verilog.main([str(LIB / "osvena_typ.lib"), "--out", str(tmp_path)]) == 0
    for cell in ("osv_buf_1", "osv_latch_1"):
        assert (tmp_path / f"{cell}.v").read_text() == (ROOT / "verilog" / f"{cell}.v").read_text(), cell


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
    The buffer and the latch have the same unit tail."""
    cox = 3.9 * 8.854e-12 / 2.2404e-9                       # F per m2
    width, length, overlap = 26.5e-6, 0.5e-6, 29.423e-9 - 9e-9
    hand = (2 / 3 * width * length + 2 * width * overlap) * cox * 1e12   # pF
    assert hand == pytest.approx(0.153, abs=0.002)
    for name in ("typ", "slow"):
        for cell in verilog.parse((LIB / f"osvena_{name}.lib").read_text()).children("cell"):
            if cell.args[0] in ("osv_buf_1", "osv_latch_1"):
                pin = next(pin for pin in cell.children("pin") if pin.args == ["VBIAS"])
                assert float(pin.attributes["capacitance"]) == pytest.approx(hand, rel=0.3), (name, cell.args[0])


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
