import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from osvena import template
from osvena.geometry import Canvas, cut_row

ROOT = Path(__file__).resolve().parent.parent


# CUT ROWS

def test_cuts_stand_at_exactly_the_pitch_and_centred():
    rows = cut_row(0, 1000, 160, 340)
    assert [b - a for a, b in zip(rows, rows[1:])] == [340] * (len(rows) - 1)
    left, right = rows[0], 1000 - (rows[-1] + 160)
    assert abs(left - right) <= 5 and left % 5 == 0


def test_one_more_cut_needs_the_whole_pitch():
    assert len(cut_row(0, 160 + 2 * 340, 160, 340)) == 3
    assert len(cut_row(0, 160 + 2 * 340 - 5, 160, 340)) == 2


def test_no_room_gives_no_cut():
    assert cut_row(0, 155, 160, 340) == []


def test_a_smaller_spacing_moves_the_cuts_closer():
    # R9: a rule one grid step smaller must change the drawn spacing
    assert cut_row(0, 2000, 160, 335)[1] - cut_row(0, 2000, 160, 335)[0] == 335


# CURRENT RATINGS

@pytest.mark.parametrize("current, cut, count", [(150, "Cont", 1), (151, "Cont", 2), (1200, "Cont", 8),
                                                 (200, "Via1", 1), (201, "Via2", 2), (1200, "Via4", 6)])
def test_cuts_for_current(current, cut, count):
    assert template.cuts_for(current, cut) == count


@pytest.mark.parametrize("current, metal, width", [(180, "Metal1", 160), (181, "Metal1", 365), (1200, "Metal1", 2400),
                                                   (300, "Metal2", 200), (301, "Metal3", 305), (1200, "Metal4", 1200)])
def test_width_for_current(current, metal, width):
    assert template.width_for(current, metal) == width


# VIA STACKS

def cuts(plan, layer):
    return [box for name, box in plan if name == layer]


def pads(plan, layer):
    return [box for name, box in plan if name == layer]


@pytest.mark.parametrize("current, count", [(200, 1), (201, 2), (240, 2), (1200, 6)])
def test_stack_holds_enough_cuts_for_its_current(current, count):
    # a full array of at most four columns: no whole row to spare
    plan = template.via_plan("Metal1", "Metal4", current=current)
    for cut in ("Via1", "Via2", "Via3"):
        found = len(cuts(plan, cut))
        assert count <= found < count + min(count, 4)
    assert not cuts(plan, "Via4")


@pytest.mark.parametrize("columns, rows, wide", [(4, 4, True), (3, 4, False), (4, 3, False)])
def test_large_array_takes_the_wider_spacing(columns, rows, wide):
    plan = template.via_plan("Metal1", "Metal2", columns=columns, rows=rows)
    ys = sorted({box.bottom for box in cuts(plan, "Via1")})
    xs = sorted({box.left for box in cuts(plan, "Via1")})
    space = template.rule("V1.b1" if wide else "V1.b")
    assert {b - a for a, b in zip(ys, ys[1:])} == {template.cut_size("Via1") + space}
    assert {b - a for a, b in zip(xs, xs[1:])} == {template.cut_pitch("Via1")}


def test_pad_takes_the_endcap_along_its_direction():
    plan = template.via_plan("Metal2", "Metal3", along={"Metal2": "y", "Metal3": "x"}, wired=("Metal2", "Metal3"))
    cut, = cuts(plan, "Via2")
    lower, = pads(plan, "Metal2")
    upper, = pads(plan, "Metal3")
    assert lower == cut.enlarged(template.rule("Vn.c"), template.rule("Vn.c1"))
    assert upper == cut.enlarged(template.rule("Mn.c1"), template.rule("Mn.c"))


def test_lone_pad_reaches_the_least_area_and_a_wired_one_does_not_grow():
    lone = pads(template.via_plan("Metal2", "Metal3"), "Metal3")[0]
    wired = pads(template.via_plan("Metal2", "Metal3", wired=("Metal3",)), "Metal3")[0]
    assert lone.area() >= template.least_area("Metal3") > wired.area()
    assert lone.width() == wired.width() and lone.height() > wired.height()


def test_stack_must_run_upwards():
    with pytest.raises(ValueError):
        template.via_plan("Metal3", "Metal2")


# RAIL KEEP-OUT

def cell_with(metal, box, stacks=()):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "probe")
    template.rails(canvas, 1920, stacks=stacks)
    canvas.box(metal, *box)
    return layout, canvas.cell


def test_metal_just_outside_the_keep_out_passes():
    keep = template.rail_keepout()
    layout, cell = cell_with("Metal2", (700, keep, 900, keep + 500), stacks=(960,))
    assert template.inner_metal_near_rails(cell, layout, [960]) == []


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4"])
def test_metal_just_inside_the_keep_out_fails(metal):
    keep = template.rail_keepout()
    layout, cell = cell_with(metal, (300, keep - 5, 500, keep + 500), stacks=(960,))
    assert [found for found, _ in template.inner_metal_near_rails(cell, layout, [960])] == [metal]


def test_metal_near_the_top_edge_fails():
    keep = template.rail_keepout()
    top = template.ROW_HEIGHT - keep
    layout, cell = cell_with("Metal3", (300, top - 500, 500, top + 5), stacks=(960,))
    assert len(template.inner_metal_near_rails(cell, layout, [960])) == 1


def test_a_rail_stack_is_not_an_intrusion():
    layout, cell = cell_with("Metal1", (300, 3000, 500, 3500), stacks=(960,))
    assert template.inner_metal_near_rails(cell, layout, [960]) == []


def test_stack_outside_the_cell_is_refused():
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError):
        template.rails(Canvas(layout, "probe"), 960, stacks=(0,))


# STAGE TIMER

def stage(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "stage.py"), *arguments], capture_output=True, text=True)


def test_stage_reports_time_and_passes_the_exit_code():
    done = stage("probe", sys.executable, "-c", "raise SystemExit(3)")
    assert done.returncode == 3
    assert done.stdout.startswith("stage probe: ") and "exit 3" in done.stdout


def test_stage_without_a_command_fails():
    assert stage("probe").returncode == 2


def test_stage_with_a_missing_tool_fails():
    done = stage("probe", "no-such-tool-here")
    assert done.returncode == 127 and "exit 127" in done.stdout
