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


def fake_openroad(tmp_path, output, code=0):
    """An executable that prints output and exits with code, in place of OpenROAD."""
    path = tmp_path / "openroad"
    path.write_text(f"#!/bin/sh\ncat <<'LOG'\n{output}\nLOG\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def verdicts(lef, openroad="openroad"):
    return {(pin, orientation): (found, problem) for _, pin, orientation, found, problem in
            pin_access.check([lef], SITE, openroad)}


# THE LIBRARY

def test_every_signal_pin_of_every_row_cell_has_two_points():
    rows = pin_access.check(CELL_LEFS, SITE)
    checked = [row for row in rows if row[2] != "-"]
    assert {cell for cell, *_ in checked} >= {"osv_buf_1", "osv_bias_1"}
    assert all(cell.startswith("osv_fill_") for cell, _, orientation, *_ in rows if orientation == "-")
    failed = [row for row in checked if row[4] or row[3] < pin_access.LEAST]
    assert not failed, failed


# LIMIT CASES

def test_two_points_pass():
    assert verdicts(CASES / "pin_access_two.lef") == {("A", "R0"): (2, ""), ("A", "MX"): (2, "")}


def test_one_point_fails():
    found = verdicts(CASES / "pin_access_one.lef")
    assert found[("A", "R0")] == (1, "1 access points, where 2 are needed")
    assert found[("A", "MX")][0] == 1


def test_pin_under_its_own_obstruction_fails():
    found = verdicts(CASES / "pin_access_covered.lef")
    assert [count for count, _ in found.values()] == [0, 0]
    assert all(problem for _, problem in found.values())


def test_main_fails_on_a_covered_pin(capsys):
    assert pin_access.main([str(CASES / "pin_access_covered.lef")]) == 1
    assert "0 of 2" in capsys.readouterr().out


# BAD INPUTS AND TOOLS

def test_missing_openroad_fails():
    with pytest.raises(PinAccessError, match="not on this machine"):
        pin_access.check([CASES / "pin_access_two.lef"], SITE, "no-such-openroad")


def test_openroad_error_fails(tmp_path):
    openroad = fake_openroad(tmp_path, "[ERROR DRT-0073] No access point for u/A.\n#stdCellValidViaAp = 4")
    found = verdicts(CASES / "pin_access_two.lef", openroad)
    assert all(count is None and "DRT-0073" in problem for count, problem in found.values())


def test_openroad_exit_code_fails(tmp_path):
    openroad = fake_openroad(tmp_path, "#stdCellValidViaAp = 4\n#stdCellPinCnt = 1\n#stdCellPinNoAp = 0", code=3)
    found = verdicts(CASES / "pin_access_two.lef", openroad)
    assert all(count is None and "exits with 3" in problem for count, problem in found.values())


@pytest.mark.parametrize("log, complaint", [
    ("pin access done", "0 lines of #stdCellValidViaAp"),
    ("#stdCellValidViaAp = 4\n#stdCellValidViaAp = 4\n#stdCellPinCnt = 1\n#stdCellPinNoAp = 0", "2 lines"),
    ("#stdCellValidViaAp = many\n#stdCellPinCnt = 1\n#stdCellPinNoAp = 0", "0 lines of #stdCellValidViaAp"),
    ("#stdCellValidViaAp = 4\n#stdCellPinCnt = 0\n#stdCellPinNoAp = 0", "looked at 0 pins"),
])
def test_garbled_log_fails(log, complaint):
    with pytest.raises(PinAccessError, match=complaint):
        pin_access.parse(log)


def test_pin_without_a_point_counts_zero():
    assert pin_access.parse("#stdCellValidViaAp = 4\n#stdCellPinCnt = 1\n#stdCellPinNoAp = 1") == 0


def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="missing"):
        pin_access.check([tmp_path / "osv_none_1.lef"], SITE)


def test_missing_site_fails(tmp_path):
    with pytest.raises(PinAccessError, match="site LEF"):
        pin_access.check([CASES / "pin_access_two.lef"], tmp_path / "site.lef")


@pytest.mark.parametrize("text, complaint", [
    ("VERSION 5.8 ;\nEND LIBRARY\n", "0 macros"),
    ("MACRO a\nPIN A\nUSE SIGNAL\nEND A\nEND a\n", "cannot read"),
    ("MACRO a\nPIN VCC\nUSE POWER ;\nEND VCC\nEND a\n", "no signal pin"),
])
def test_garbled_lef_fails(tmp_path, text, complaint):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(PinAccessError, match=complaint):
        pin_access.signal_pins(path)
