import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pin_access  # noqa: E402
from pin_access import PinAccessError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SITE = ROOT / "lef" / "osvena_site.lef"
CELL_LEFS = sorted(path for path in (ROOT / "lef").glob("osv_*.lef") if path != SITE)
FOUR = ["R0", "MY", "MX", "R180"]


def fake_openroad(tmp_path, output, code=0):
    """An executable that prints output and exits with code, in place of OpenROAD."""
    path = tmp_path / "openroad"
    path.write_text(f"#!/bin/sh\ncat <<'LOG'\n{output}\nLOG\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def verdicts(lef, openroad="openroad"):
    return {(pin, orientation): (found, problem) for _, pin, orientation, found, problem in
            pin_access.check([lef], SITE, openroad)}


def log(*sections):
    """A run's log with one PLACED line and one set of statistics for each (orientation, points, pins) given."""
    return "\n".join(f"PLACED u {orientation}\n#stdCellValidViaAp = {points}\n#stdCellPinCnt = {pins}\n"
                     f"#stdCellPinNoAp = 0" for orientation, points, pins in sections)


# THE LIBRARY

def test_every_signal_pin_of_every_row_cell_has_two_points():
    rows = pin_access.check(CELL_LEFS, SITE)
    checked = [row for row in rows if row[2] != "-"]
    assert {cell for cell, *_ in checked} >= {"osv_buf_1", "osv_bias_1"}
    assert all(cell.startswith("osv_fill_") for cell, _, orientation, *_ in rows if orientation == "-")
    orientations = {}
    for cell, pin, orientation, *_ in checked:
        orientations.setdefault((cell, pin), []).append(orientation)
    assert all(placed == FOUR for placed in orientations.values()), orientations
    failed = [row for row in checked if row[4] or row[3] < pin_access.LEAST]
    assert not failed, failed


# LIMIT CASES

def test_two_points_pass():
    assert verdicts(CASES / "pin_access_two.lef") == {("A", orientation): (2, "") for orientation in FOUR}


def test_one_point_fails():
    assert verdicts(CASES / "pin_access_one.lef") == {
        ("A", orientation): (1, "1 access points, where 2 are needed") for orientation in FOUR}


def test_pin_under_its_own_obstruction_fails():
    found = verdicts(CASES / "pin_access_covered.lef")
    assert list(found) == [("A", orientation) for orientation in FOUR]
    assert [count for count, _ in found.values()] == [0, 0, 0, 0]
    assert all(problem for _, problem in found.values())


def test_main_fails_on_a_covered_pin(capsys):
    assert pin_access.main([str(CASES / "pin_access_covered.lef")]) == 1
    assert "0 of 4" in capsys.readouterr().out


# A is 0.205 um wide, an odd number of grid steps, and lies between a Metal2 track and a half track, so its only
# points are on its centre, which pin_access rounds down in die coordinates. The via's 0.21 um pad then overhangs A
# by 5 nm on the die's left, which is the cell's right when it is mirrored in x. A Metal2 obstruction at the minimum
# spacing of 0.21 um on one side of A lets the via through only when the overhang is on the other side.
@pytest.mark.parametrize("lef, clear", [("pin_access_snap_r0.lef", {"R0", "MX"}),
                                        ("pin_access_snap_my.lef", {"MY", "R180"})])
def test_mirror_in_x_changes_the_points(lef, clear):
    found = verdicts(CASES / lef)
    assert {orientation: count for (_, orientation), (count, _) in found.items()} == {
        orientation: 2 if orientation in clear else 0 for orientation in FOUR}
    assert {orientation for (_, orientation), (_, problem) in found.items() if not problem} == clear


def test_symmetry_y_alone_checks_two_orientations():
    assert verdicts(CASES / "pin_access_two_y.lef") == {("A", "R0"): (2, ""), ("A", "MY"): (2, "")}


def test_missing_symmetry_fails():
    with pytest.raises(PinAccessError, match="0 SYMMETRY lines"):
        pin_access.check([CASES / "pin_access_no_symmetry.lef"], SITE)


# BAD INPUTS AND TOOLS

def test_missing_openroad_fails():
    with pytest.raises(PinAccessError, match="not on this machine"):
        pin_access.check([CASES / "pin_access_two.lef"], SITE, "no-such-openroad")


def test_openroad_error_fails(tmp_path):
    openroad = fake_openroad(tmp_path, "PLACED u R0\n[ERROR DRT-0073] No access point for u/A.\n#stdCellValidViaAp = 4")
    found = verdicts(CASES / "pin_access_two.lef", openroad)
    assert list(found) == [("A", orientation) for orientation in FOUR]
    assert all(count is None and "DRT-0073" in problem for count, problem in found.values())


def test_openroad_exit_code_fails(tmp_path):
    openroad = fake_openroad(tmp_path, log(*[(orientation, 4, 1) for orientation in FOUR]), code=3)
    found = verdicts(CASES / "pin_access_two.lef", openroad)
    assert all(count is None and "exits with 3" in problem for count, problem in found.values())


def test_cell_left_in_its_row_orientation_fails(tmp_path):
    openroad = fake_openroad(tmp_path, log(("R0", 4, 1), ("R0", 4, 1), ("MX", 4, 1), ("MX", 4, 1)))
    found = verdicts(CASES / "pin_access_two.lef", openroad)
    assert all(count is None and "placed u R0, u R0, u MX, u MX, where u R0, u MY, u MX, u R180" in problem
               for count, problem in found.values())


@pytest.mark.parametrize("points", [(3, 1, 2, 0), (0, 2, 1, 3)])
def test_points_go_to_their_own_orientation(points):
    assert pin_access.parse(log(*[(orientation, count, 1) for orientation, count in zip(FOUR, points)]),
                            FOUR) == dict(zip(FOUR, points))


@pytest.mark.parametrize("text, complaint", [
    ("pin access done", "placed nothing, where u R0 was asked"),
    ("PLACED u R0\npin access done", "log of R0 has 0 lines of #stdCellValidViaAp"),
    ("PLACED u R0\n#stdCellValidViaAp = 4\n#stdCellValidViaAp = 4\n#stdCellPinCnt = 1\n#stdCellPinNoAp = 0",
     "2 lines"),
    ("PLACED u R0\n#stdCellValidViaAp = many\n#stdCellPinCnt = 1\n#stdCellPinNoAp = 0",
     "0 lines of #stdCellValidViaAp"),
    (log(("R0", 4, 0)), "looked at 0 pins in R0"),
    (log(("R0", 4, 1)).replace("PLACED u R0", "PLACED u"), "placed u, where u R0 was asked"),
    ("#stdCellValidViaAp = 4\n#stdCellPinCnt = 1\n#stdCellPinNoAp = 0\nPLACED u R0", "log of R0 has 0 lines"),
])
def test_garbled_log_fails(text, complaint):
    with pytest.raises(PinAccessError, match=complaint):
        pin_access.parse(text, ["R0"])


@pytest.mark.parametrize("text, complaint", [
    (log(("R0", 4, 1)), "placed u R0, where u R0, u MY was asked"),
    (log(("R0", 4, 1), ("MY", 4, 1), ("MY", 4, 1)), "placed u R0, u MY, u MY, where u R0, u MY was asked"),
    (log(("MY", 4, 1), ("R0", 4, 1)), "placed u MY, u R0, where u R0, u MY was asked"),
    (log(("R0", 4, 1), ("MY", 4, 1)).replace("#stdCellPinCnt = 1", "", 1) + "\n#stdCellPinCnt = 1",
     "log of R0 has 0 lines of #stdCellPinCnt"),
])
def test_log_that_misses_an_orientation_fails(text, complaint):
    with pytest.raises(PinAccessError, match=complaint):
        pin_access.parse(text, ["R0", "MY"])


def test_pin_without_a_point_counts_zero():
    assert pin_access.parse("PLACED u MX\n#stdCellValidViaAp = 4\n#stdCellPinCnt = 1\n#stdCellPinNoAp = 1",
                            ["MX"]) == {"MX": 0}


def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="missing"):
        pin_access.check([tmp_path / "osv_none_1.lef"], SITE)


def test_missing_site_fails(tmp_path):
    with pytest.raises(PinAccessError, match="site LEF"):
        pin_access.check([CASES / "pin_access_two.lef"], tmp_path / "site.lef")


@pytest.mark.parametrize("symmetry, orientations", [
    ("X Y", FOUR),
    ("Y X", FOUR),
    ("X Y R90", FOUR),
    ("Y", ["R0", "MY"]),
    ("X", ["R0", "MX"]),
    ("R90", ["R0"]),
])
def test_symmetry_gives_the_orientations(tmp_path, symmetry, orientations):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO a\nSYMMETRY {symmetry} ;\nPIN A\nUSE SIGNAL ;\nEND A\nEND a\n")
    assert pin_access.read_macro(path) == ("a", ["A"], False, orientations)


@pytest.mark.parametrize("text, complaint", [
    ("VERSION 5.8 ;\nEND LIBRARY\n", "0 macros"),
    ("MACRO a\nSYMMETRY X Y ;\nPIN A\nUSE SIGNAL\nEND A\nEND a\n", "cannot read"),
    ("MACRO a\nSYMMETRY X Y ;\nPIN VCC\nUSE POWER ;\nEND VCC\nEND a\n", "no signal pin"),
    ("MACRO a\nPIN A\nUSE SIGNAL ;\nEND A\nEND a\n", "0 SYMMETRY lines"),
    ("MACRO a\nSYMMETRY X ;\nSYMMETRY Y ;\nPIN A\nUSE SIGNAL ;\nEND A\nEND a\n", "2 SYMMETRY lines"),
    ("MACRO a\nSYMMETRY X Y\nPIN A\nUSE SIGNAL ;\nEND A\nEND a\n", "cannot read 'SYMMETRY X Y'"),
    ("MACRO a\nSYMMETRY X Y;\nPIN A\nUSE SIGNAL ;\nEND A\nEND a\n", "cannot read"),
    ("MACRO a\nSYMMETRY ;\nPIN A\nUSE SIGNAL ;\nEND A\nEND a\n", "cannot read"),
    ("MACRO a\nSYMMETRY X Z ;\nPIN A\nUSE SIGNAL ;\nEND A\nEND a\n", "cannot read"),
    ("MACRO a\nSYMMETRY Y Y ;\nPIN A\nUSE SIGNAL ;\nEND A\nEND a\n", "cannot read"),
])
def test_garbled_lef_fails(tmp_path, text, complaint):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(PinAccessError, match=complaint):
        pin_access.read_macro(path)
