import collections
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from osvena import build, rules, template
from osvena.geometry import Canvas, cut_row
from osvena.layers import number

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load()
CUT_RULES = {"Cont": "Cnt", "Via1": "V1", "Via2": "Vn", "Via3": "Vn", "Via4": "Vn"}  # with .a, .b and .b1
JOINS = {"Cont": (("Activ", "GatPoly"), ("Metal1",)), "Via1": (("Metal1",), ("Metal2",)),
         "Via2": (("Metal2",), ("Metal3",)), "Via3": (("Metal3",), ("Metal4",)), "Via4": (("Metal4",), ("Metal5",))}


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


@pytest.mark.parametrize("cut", sorted(CUT_RULES))
@pytest.mark.parametrize("wide", [False, True])
def test_cut_pitch_is_the_table_width_plus_space(cut, wide):
    prefix = CUT_RULES[cut]
    space = TABLE.nm(f"{prefix}.b1" if wide else f"{prefix}.b")
    assert template.cut_size(cut) == TABLE.nm(f"{prefix}.a")
    assert template.cut_pitch(cut, wide) == TABLE.nm(f"{prefix}.a") + space


# DRAWN CUT ROWS

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def flat(layout, cell, names, skip=None):
    region = db.Region()
    for name in names:
        shapes = cell.begin_shapes_rec(layout.layer(*number(name)))
        if skip:
            shapes.unselect_cells(skip)
        region += db.Region(shapes)
    return region


def pitch_misses(layout, cell, cut, table):
    """Neighbouring cuts of one straight row whose centres do not stand at the table's pitch, and how many pairs were
    measured.

    Two cuts in one line are neighbours in a row when the conductors below and above cover the whole gap between
    them and no other cut comes within the table's space of that gap. The rows of a full array of more than
    ARRAY_LIMIT columns and rows stand at the wide spacing, as via_plan draws them. Where a column ends at a crossing
    row's corner cut, the two need only keep at least the pitch. The npn13G2 cells are skipped, because their
    emitter vias come from the kit's device table."""
    prefix = CUT_RULES[cut]
    size, space = table.nm(f"{prefix}.a"), table.nm(f"{prefix}.b")
    pitch, wide = size + space, size + table.nm(f"{prefix}.b1")
    below, above = (flat(layout, cell, names).merged() for names in JOINS[cut])
    cuts = flat(layout, cell, (cut,), skip="osv_npn13g2_*")
    boxes = sorted({piece.bbox() for piece in cuts.each()}, key=lambda box: (box.left, box.bottom))

    # neighbours
    lines = collections.defaultdict(list)
    for box in boxes:
        lines["x", box.bottom, box.top].append(box)
        lines["y", box.left, box.right].append(box)
    pairs = []
    for (axis, *_), line in lines.items():
        start = (lambda box: box.left) if axis == "x" else (lambda box: box.bottom)
        line.sort(key=start)
        for first, second in zip(line, line[1:]):
            if axis == "x":
                gap, near = db.Box(first.right, first.bottom, second.left, first.top), db.Vector(0, space)
            else:
                gap, near = db.Box(first.left, first.top, first.right, second.bottom), db.Vector(space, 0)
            span = db.Region(first + second)
            crowded = cuts.overlapping(db.Region(gap.enlarged(near)))
            if (span - below).is_empty() and (span - above).is_empty() and crowded.is_empty():
                pairs.append((axis, first, second, start(second) - start(first)))

    # arrays
    parent = {box: box for box in boxes}

    def root(box):
        while parent[box] != box:
            box = parent[box]
        return box

    for _, first, second, _ in pairs:
        parent[root(first)] = root(second)
    groups = collections.defaultdict(list)
    for box in boxes:
        groups[root(box)].append(box)
    large = set()
    for key, group in groups.items():
        columns, rows = {box.left for box in group}, {box.bottom for box in group}
        if len(group) == len(columns) * len(rows) and min(len(columns), len(rows)) > template.ARRAY_LIMIT[cut]:
            large.add(key)

    def expected(axis, box):
        return wide if axis == "y" and root(box) in large else pitch

    in_row = {"x": set(), "y": set()}
    for axis, first, second, distance in pairs:
        if distance == expected(axis, first):
            in_row[axis] |= {first, second}
    misses = []
    for axis, first, second, distance in pairs:
        across = in_row["y" if axis == "x" else "x"]
        corner = distance > expected(axis, first) and (first in across) != (second in across)
        if distance != expected(axis, first) and not corner:
            misses.append(f"{cut} at {first.left}, {first.bottom}: {distance} nm to the next along {axis}, where the "
                          f"table gives {expected(axis, first)}")
    return misses, len(pairs)


def drawn_misses(table):
    layout = new_layout()
    misses, measured = [], collections.Counter()
    for cell in build.drawn(layout):
        for cut in CUT_RULES:
            found, pairs = pitch_misses(layout, cell.cell, cut, table)
            misses += [f"{cell.name}: {miss}" for miss in found]
            measured[cut] += pairs
    return misses, measured


def test_drawn_cut_rows_keep_the_table_pitch():
    misses, measured = drawn_misses(TABLE)
    assert not misses, "\n".join(misses[:20])
    assert all(measured[cut] for cut in CUT_RULES), measured


def smaller(tmp_path, names):
    """The rule table with these spacings one grid step smaller."""
    lines = rules.RULES_CSV.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] in names:
            fields[3] = f"{float(fields[3]) - rules.GRID_NM / 1000:.3f}"
            lines[index] = ",".join(fields)
    path = tmp_path / "rules.csv"
    path.write_text("\n".join(lines) + "\n")
    return rules.load(path)


def test_a_spacing_one_step_smaller_moves_the_drawn_cuts_closer(monkeypatch, tmp_path):
    table = smaller(tmp_path, {"Cnt.b", "V1.b", "Vn.b"})
    assert all(table.nm(name) == TABLE.nm(name) - rules.GRID_NM for name in ("Cnt.b", "V1.b", "Vn.b"))
    monkeypatch.setattr(template, "_rules", table)
    misses, measured = drawn_misses(table)
    assert not misses, "\n".join(misses[:20])
    assert all(measured[cut] for cut in CUT_RULES), measured


def table_pitch(cut, wide=False):
    prefix = CUT_RULES[cut]
    return TABLE.nm(f"{prefix}.a") + TABLE.nm(f"{prefix}.b1" if wide else f"{prefix}.b")


def cut_grid(cut, columns, rows, pitch_x, pitch_y):
    """A cell with one grid of cuts on plain conductors below and above."""
    layout = new_layout()
    canvas = Canvas(layout, "probe")
    size = TABLE.nm(f"{CUT_RULES[cut]}.a")
    for column in range(columns):
        for row in range(rows):
            x, y = column * pitch_x, row * pitch_y
            canvas.box(cut, x, y, x + size, y + size)
    for layers in JOINS[cut]:
        canvas.box(layers[0], -500, -500, columns * pitch_x + 500, rows * pitch_y + 500)
    return layout, canvas.cell


@pytest.mark.parametrize("cut", ["Cont", "Via3"])
@pytest.mark.parametrize("change, missed", [(0, False), (5, True), (-5, True)])
def test_row_off_the_pitch_is_found(cut, change, missed):
    layout, cell = cut_grid(cut, 5, 1, table_pitch(cut) + change, 1)
    misses, measured = pitch_misses(layout, cell, cut, TABLE)
    assert measured == 4 and bool(misses) == missed


def test_row_at_twice_the_pitch_is_found():
    layout, cell = cut_grid("Cont", 3, 1, 2 * table_pitch("Cont"), 1)
    assert len(pitch_misses(layout, cell, "Cont", TABLE)[0]) == 2


def test_cuts_on_separate_metal_are_not_a_row():
    layout, cell = cut_grid("Via1", 2, 1, 5 * table_pitch("Via1"), 1)
    cell.shapes(layout.layer(*number("Metal2"))).clear()
    for left in (0, 5 * table_pitch("Via1")):
        cell.shapes(layout.layer(*number("Metal2"))).insert(db.Box(left - 100, -100, left + 300, 300))
    assert pitch_misses(layout, cell, "Via1", TABLE) == ([], 0)


def test_large_array_needs_the_wide_spacing_between_rows():
    pitch = table_pitch("Via1")
    layout, cell = cut_grid("Via1", 4, 4, pitch, pitch)
    assert len(pitch_misses(layout, cell, "Via1", TABLE)[0]) == 12
    layout, cell = cut_grid("Via1", 4, 4, pitch, table_pitch("Via1", wide=True))
    assert pitch_misses(layout, cell, "Via1", TABLE) == ([], 24)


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
    # a full array of at most four columns, with no whole row to spare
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
    assert {b - a for a, b in zip(ys, ys[1:])} == {table_pitch("Via1", wide)}
    assert {b - a for a, b in zip(xs, xs[1:])} == {table_pitch("Via1")}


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


# RAIL KEEP-OUT

def cell_with(metal, box, stacks=()):
    layout = new_layout()
    canvas = Canvas(layout, "probe")
    template.rails(canvas, 1920, stacks=stacks)
    if box:
        canvas.box(metal, *box)
    return layout, canvas.cell


def near_rails(metal, box, stacks=(960,)):
    layout, cell = cell_with(metal, box, stacks)
    return [found for found, _ in template.inner_metal_near_rails(cell, layout, stacks)]


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4"])
@pytest.mark.parametrize("inside, found", [(0, False), (5, True)])
def test_metal_at_the_bottom_keep_out(metal, inside, found):
    keep = template.rail_keepout()
    assert near_rails(metal, (300, keep - inside, 500, keep + 500)) == ([metal] if found else [])


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4"])
@pytest.mark.parametrize("inside, found", [(0, False), (5, True)])
def test_metal_at_the_top_keep_out(metal, inside, found):
    top = template.ROW_HEIGHT - template.rail_keepout()
    assert near_rails(metal, (300, top - 500, 500, top + inside)) == ([metal] if found else [])


def stack_column(x=960):
    reach = template.via_reach("Metal1", "Metal5", columns=1, rows=template.rail_stack_rows(),
                               pads=template.METALS[1:-1])
    return x + reach.left, x + reach.right


@pytest.mark.parametrize("left, right, found", [(0, 0, False), (-5, 0, True), (0, 5, True)])
def test_metal_at_the_edge_of_a_stack_column(left, right, found):
    low, high = stack_column()
    assert near_rails("Metal3", (low + left, 100, high + right, 500)) == (["Metal3"] if found else [])


def test_metal_beside_a_stack_column_is_found():
    _, high = stack_column()
    assert near_rails("Metal2", (high, 100, high + 200, 500)) == ["Metal2"]


def test_own_rail_stacks_pass_in_their_columns_only():
    layout, cell = cell_with(None, None, stacks=(960,))
    assert template.inner_metal_near_rails(cell, layout, [960]) == []
    assert sorted({metal for metal, _ in template.inner_metal_near_rails(cell, layout, [])}) == [
        "Metal2", "Metal3", "Metal4"]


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
