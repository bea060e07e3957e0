import os
import stat
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osvena import rule_pairs, rules  # noqa: E402
from osvena.rule_pairs import Case, PairError  # noqa: E402

RUN = ROOT / "build" / "rules"
DOC = ROOT / "doc" / "rules.rst"


# THE REAL TABLE AGAINST THE KIT'S DECK

@pytest.fixture(scope="module")
def checked():
    cores = len(os.sched_getaffinity(0))
    return rule_pairs.run(RUN, cores)


def test_every_row_passes_at_its_value_and_is_flagged_past_it(checked):
    _, placed, outcome = checked
    assert not outcome.problems, "\n".join(outcome.problems)
    assert len(outcome.flagged) + len(outcome.misses) == len(placed)


def test_document_is_the_last_run(checked):
    table, placed, outcome = checked
    text = rule_pairs.document(table, placed, outcome, rule_pairs.RUN_NAME)
    (RUN / "rules.rst").write_text(text)
    assert DOC.read_text() == text, "doc/rules.rst differs from this run's; `make rules-doc` writes it"


# STRUCTURES

def drawings(row, past):
    shapes = []
    for _, _, build in rule_pairs.variants(row):
        drawing = rule_pairs.Drawing()
        build(drawing, row.nm, past)
        shapes.append(drawing.shapes)
    return shapes


ARRAYS = {"Cnt.b1": 4, "V1.b1": 3, "Vn.b1": 3}    # rows of an array after its first, each moved one step more


@pytest.mark.parametrize("row", list(rules.load()), ids=lambda row: row.name)
def test_past_structure_differs_by_one_step(row):
    for at, past in zip(drawings(row, False), drawings(row, True)):
        changed = [layer for layer in set(at) | set(past)
                   if not (at.get(layer, db.Region()) ^ past.get(layer, db.Region())).is_empty()]
        assert changed, f"{row.name}: the past structure equals the one at the value"
        for layer in changed:
            difference = (at.get(layer, db.Region()) ^ past.get(layer, db.Region())).merged()
            pieces = [shape.polygon.bbox() for shape in difference.decompose_trapezoids(db.Polygon.TD_simple).each()]
            thickest = max(min(box.width(), box.height()) for box in pieces)
            assert thickest == rules.GRID_NM * ARRAYS.get(row.name, 1), f"{row.name}: {layer} moves by {thickest} nm"


def test_row_without_a_structure_fails(tmp_path):
    table = tmp_path / "rules.csv"
    table.write_text("rule,layers,kind,value,section\nZz.a,Activ,width,0.15,5.5 Activ\n")
    with pytest.raises(PairError, match="Zz.a has no paired structure"):
        rule_pairs.cases(rules.load(table))


# JUDGING, ON MADE-UP MARKERS

def two_cases():
    first, second = Case("M1.a", "", "M1.a"), Case("Mn.a", "Metal3", "M3.a")
    first.box, second.box = db.Box(0, 0, 20000, 20000), db.Box(20000, 0, 40000, 20000)
    return [first, second]


INSIDE, SECOND = db.Box(5000, 5000, 6000, 6000), db.Box(25000, 5000, 26000, 6000)


def test_both_flagged_pass():
    outcome = rule_pairs.judge(two_cases(), [], [("M1.a", INSIDE), ("M3.a", SECOND)], {})
    assert outcome.problems == [] and outcome.flagged == ["M1.a", "Mn.a (Metal3)"]


def test_unflagged_past_structure_fails():
    outcome = rule_pairs.judge(two_cases(), [], [("M1.a", INSIDE)], {})
    assert outcome.problems == ["Mn.a (Metal3): its past structure drew no M3.a marker in its box"]


def test_marker_of_another_rule_does_not_count():
    outcome = rule_pairs.judge(two_cases(), [], [("M1.a", INSIDE), ("M2.a", SECOND), ("M1.a", SECOND)], {})
    assert outcome.problems == ["Mn.a (Metal3): its past structure drew no M3.a marker in its box"]


def test_marker_must_lie_inside_the_box():
    edge = db.Box(19000, 5000, 20000, 6000)
    across = db.Box(19000, 5000, 20005, 6000)
    assert rule_pairs.judge(two_cases()[:1], [], [("M1.a", edge)], {}).problems == []
    assert rule_pairs.judge(two_cases()[:1], [], [("M1.a", across)], {}).problems


def test_sub_rule_counts_and_a_longer_name_does_not():
    case = Case("npnG2.d", "", "npnG2.d")
    assert case.matches("npnG2.d.N_Activ") and case.matches("npnG2.d")
    assert not case.matches("npnG2.d1") and not case.matches("npnG2")


def test_marker_at_the_value_fails():
    outcome = rule_pairs.judge(two_cases(), [("Cnt.b", SECOND)], [("M1.a", INSIDE), ("M3.a", SECOND)], {})
    assert outcome.problems == ["at the value: a Cnt.b marker in the box of Mn.a (Metal3)"]


def test_listed_miss_is_kept_and_a_flagged_one_fails():
    missed = rule_pairs.judge(two_cases(), [], [("M1.a", INSIDE)], {"Mn.a": "the deck is blind"})
    assert missed.problems == [] and missed.misses == {"Mn.a (Metal3)": "the deck is blind"}
    flagged = rule_pairs.judge(two_cases(), [], [("M1.a", INSIDE), ("M3.a", SECOND)], {"Mn.a": "the deck is blind"})
    assert flagged.problems == ["Mn.a (Metal3) is a listed miss, but its past structure drew a M3.a marker"]


def test_listed_miss_of_no_row_fails():
    outcome = rule_pairs.judge(two_cases(), [], [("M1.a", INSIDE), ("M3.a", SECOND)], {"Zz.a": "why"})
    assert outcome.problems == ["the listed miss Zz.a is no row of the rule table"]


def test_listed_misses_come_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("osvena:spec:buf_fmax  slow\nlibrary:rule_pair:Cnt.b1   the deck merges\n")
    assert rule_pairs.listed_misses(pending) == {"Cnt.b1": "the deck merges"}


# MARKER FILES AND THE DECK

def marker_file(path, category, box):
    database = rdb.ReportDatabase("case")
    found = database.create_category(category)
    cell = database.create_cell("top")
    item = database.create_item(cell.rdb_id(), found.rdb_id())
    item.add_value(db.DBox(*box))
    database.save(str(path))
    return path


def test_markers_are_read(tmp_path):
    path = marker_file(tmp_path / "case.lyrdb", "M1.b", (1.0, 2.0, 1.5, 2.5))
    assert rule_pairs.markers(path) == [("M1.b", db.Box(1000, 2000, 1500, 2500))]


def test_missing_marker_file_fails(tmp_path):
    with pytest.raises(PairError, match="missing"):
        rule_pairs.markers(tmp_path / "none.lyrdb")


def test_garbled_marker_file_fails(tmp_path):
    path = tmp_path / "garbled.lyrdb"
    path.write_text("<report-database><categories><category>")
    with pytest.raises(PairError, match="cannot read"):
        rule_pairs.markers(path)


def fake_kit(tmp_path, body):
    script = tmp_path / rule_pairs.DECK
    script.parent.mkdir(parents=True)
    script.write_text(body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return tmp_path


def test_missing_run_drc_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PairError, match="run_drc.py is missing"):
        rule_pairs.run_drc(tmp_path / "at.gds", tmp_path / "run", 1)


def test_deck_that_crashes_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "raise SystemExit(1)\n")))
    with pytest.raises(PairError, match="exits with 1"):
        rule_pairs.run_drc(tmp_path / "at.gds", tmp_path / "run", 1)


def test_deck_that_leaves_no_report_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, f"print('{rule_pairs.PASSED}')\n")))
    with pytest.raises(PairError, match="0 full marker databases"):
        rule_pairs.run_drc(tmp_path / "at.gds", tmp_path / "run", 1)
