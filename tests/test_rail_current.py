import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rail_current  # noqa: E402
from rail_current import RailCurrentError  # noqa: E402
import decks  # noqa: E402

CASES = ROOT / "tests" / "cases"
SHEETS = ROOT / "doc" / "datasheets"
LEFS = ROOT / "lef"
ROWS = {"osv_buf_1": "supply current, the unit tail's (mA)", "osv_bias_1": "supply current (mA)"}


def sheets(folder, **currents):
    """Datasheets that hold only the supply current row, as (typ, slow) per cell."""
    folder.mkdir(exist_ok=True)
    for cell, (typical, slow) in currents.items():
        rule = "=" * 38 + "  =====  ====="
        (folder / f"{cell}.rst").write_text(f"{rule}\n{'figure':38}  typ    slow\n{rule}\n"
                                            f"{ROWS[cell]:38}  {typical:.4f}  {slow:.4f}\n{rule}\n")
    return folder


def segments(case, folder, lefs=LEFS):
    """{(net, y, start, end): (current, [metals over])} of a case, rounded to the nm and to 0.1 uA."""
    return {(net, round(y, 3), round(start, 3), round(end, 3)): (round(current, 4), over)
            for net, y, start, end, kind, current, carried, over in rail_current.check(case, folder, lefs)}




# SHARES AND RATINGS

def test_worst_shares():
    share = rail_current.shares()
    assert share["Metal1"] == pytest.approx(0.3773, abs=1e-4)
    assert share["Metal5"] == pytest.approx(0.7871, abs=1e-4)


def test_typical_share():
    typical = {name: dict(rail, sheet=rail["sheet"][1:2]) for name, rail in rail_current.RAILS.items()}
    assert rail_current.shares(typical)["Metal1"] == pytest.approx(0.2857, abs=1e-4)


def test_shares_do_not_depend_on_the_order_of_the_spread():
    turned = {name: dict(rail, sheet=rail["sheet"][::-1]) for name, rail in rail_current.RAILS.items()}
    assert rail_current.shares(turned) == pytest.approx(rail_current.shares())


def test_ratings_at_125_c():
    assert rail_current.limits() == pytest.approx({"Metal1": 0.6, "Metal5": 2.4})


@pytest.mark.parametrize("width, holds", [(360, False), (365, True)])
def test_rating_holds_only_above_its_width(width, holds):
    rails = {"Metal1": dict(rail_current.RAILS["Metal1"], width=width)}
    if holds:
        assert rail_current.limits(rails)["Metal1"] == pytest.approx(0.1825)
    else:
        with pytest.raises(RailCurrentError, match="above 0.36 um"):
            rail_current.limits(rails)


# DATASHEETS

def test_committed_datasheets():
    assert rail_current.supply_current("osv_buf_1", SHEETS) == 1.052
    assert rail_current.supply_current("osv_bias_1", SHEETS) == 0.750
    assert rail_current.supply_current("osv_fill_4", SHEETS) == 0


@pytest.mark.parametrize("typical, slow", [(1.0, 1.2), (1.2, 1.0)])
def test_larger_corner_is_taken(tmp_path, typical, slow):
    folder = sheets(tmp_path, osv_buf_1=(typical, slow))
    assert rail_current.supply_current("osv_buf_1", folder) == 1.2


@pytest.mark.parametrize("row, complaint", [
    ("swing of Y (mV)    303.2  290.3", "0 supply current rows"),
    ("supply current (mA)    0.750  n/a", "cannot read"),
    ("supply current (mA)    -0.750  0.676", "cannot read"),
    ("supply current (mA)    0.750  0.676\nsupply current (mA)    0.750  0.676", "2 supply current rows"),
])
def test_garbled_datasheet_fails(tmp_path, row, complaint):
    (tmp_path / "osv_bias_1.rst").write_text(row + "\n")
    with pytest.raises(RailCurrentError, match=complaint):
        rail_current.supply_current("osv_bias_1", tmp_path)


def test_cell_taller_than_a_row_fails(tmp_path):
    (tmp_path / "osv_buf_1.lef").write_text("MACRO osv_buf_1\n  SIZE 20.64 BY 30.24 ;\nEND osv_buf_1\n")
    shutil.copy(LEFS / "osv_fill_4.lef", tmp_path)
    with pytest.raises(RailCurrentError, match="osv_buf_1 is 30.24 um high"):
        rail_current.check(CASES / "rail_limit.def", SHEETS, tmp_path)


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "osv_buf_1.lef").write_text("MACRO osv_buf_1\n  CLASS CORE ;\nEND osv_buf_1\n")
    with pytest.raises(RailCurrentError, match="0 SIZE lines"):
        rail_current.cell_size("osv_buf_1", tmp_path)


# LIMIT CASES

@pytest.mark.parametrize("current, over", [(1.588, 0), (1.592, 2)])
def test_joined_rail_limit(tmp_path, current, over):
    joined = rail_current.limits()["Metal1"] / rail_current.shares()["Metal1"]
    assert joined == pytest.approx(1.590, abs=1e-3)
    found = segments(CASES / "rail_limit.def", sheets(tmp_path, osv_buf_1=(1.0, current)))
    assert found[("VCC", 15.12, 0.96, 24.48)][0] == current
    assert found[("VEE", 0, 0, 23.52)][0] == current
    assert sum(1 for _, metals in found.values() if metals == ["Metal1"]) == over
    assert len(found) == 4


@pytest.mark.parametrize("case", ["rail_shared_below.def", "rail_shared_above.def"])
def test_shared_rail_sums_both_rows(tmp_path, case):
    found = segments(CASES / case, sheets(tmp_path, osv_bias_1=(1.0, 0.9), osv_buf_1=(0.7, 0.6)))
    assert found[("VCC", 15.12, 0.96, 65.28)] == (1.7, ["Metal1"])
    assert [key for key, (_, over) in found.items() if over] == [("VCC", 15.12, 0.96, 65.28)]
    assert found[("VCC", 15.12, 0, 0.96)] == (0, [])


def test_wide_cell_splits_between_straps(tmp_path):
    found = segments(CASES / "rail_wide.def", sheets(tmp_path, osv_bias_1=(0.6, 0.6336)))
    assert found == {
        ("VCC", 15.12, 0, 11.92): (0.1, []), ("VCC", 15.12, 11.92, 41.92): (0.3, []),
        ("VCC", 15.12, 41.92, 67.2): (0.2336, []), ("VEE", 0, 0, 21.92): (0.2, []),
        ("VEE", 0, 21.92, 67.2): (0.4336, []),
    }


def test_end_piece_carries_every_cell_beyond_the_last_strap(tmp_path):
    found = segments(CASES / "rail_end.def", sheets(tmp_path, osv_buf_1=(1.0, 0.9)))
    assert found[("VCC", 15.12, 22.56, 86.4)] == (3.0, ["Metal1"])
    assert found[("VCC", 15.12, 0.96, 22.56)] == (1.0, [])
    assert found[("VEE", 0, 12.24, 43.2)] == (1.5, [])
    assert found[("VEE", 0, 74.16, 86.4)] == (0.5, [])
    assert sum(1 for _, over in found.values() if over) == 1


@pytest.mark.parametrize("current, over", [(1.016, ["Metal1"]), (1.017, ["Metal1", "Metal5"])])
def test_metal5_limit(tmp_path, current, over):
    found = segments(CASES / "rail_end.def", sheets(tmp_path, osv_buf_1=(current, 0.9)))
    assert found[("VCC", 15.12, 22.56, 86.4)] == (round(3 * current, 4), over)


def test_main_reports_and_fails_on_a_violation(tmp_path, capsys):
    folder = sheets(tmp_path, osv_buf_1=(1.0, 0.9))
    assert rail_current.main([str(CASES / "rail_end.def"), "--sheets", str(folder)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8
    assert "3.000 mA" in lines[6] and lines[6].endswith("over on Metal1")
    assert lines[-1] == "rail current: 7 segments, 1 over their rating"


def test_main_passes_a_block_within_its_ratings(capsys):
    assert rail_current.main([str(CASES / "rail_limit.def")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "rail current: 4 segments, 0 over their rating"


# BAD INPUTS

def test_missing_def_fails(tmp_path, capsys):
    assert rail_current.main([str(tmp_path / "block.def")]) == 1
    assert "is missing" in capsys.readouterr().out


def test_garbled_component_fails():
    with pytest.raises(RailCurrentError, match=r"rail_garbled.def:12: cannot read '- u1 osv_buf_1"):
        rail_current.check(CASES / "rail_garbled.def", SHEETS, LEFS)


def test_cell_without_datasheet_fails():
    with pytest.raises(RailCurrentError, match="osv_none_1 has no datasheet"):
        rail_current.check(CASES / "rail_unknown.def", SHEETS, LEFS)


def test_block_without_straps_fails():
    with pytest.raises(RailCurrentError, match="VCC has no TopMetal1 strap"):
        rail_current.check(CASES / "rail_no_straps.def", SHEETS, LEFS)


def test_rail_without_strap_fails(tmp_path):
    path = decks.edited(tmp_path, "rail_shared_below.def", "( 22560 0 ) ( 22560 30240 )", "( 22560 0 ) ( 22560 30239 )")
    with pytest.raises(RailCurrentError, match="VEE rail at y 30.24 um from x 0 to 22.56 um has no strap"):
        rail_current.check(path, SHEETS, LEFS)


def test_strap_beside_a_rail_does_not_serve_it(tmp_path):
    path = decks.edited(tmp_path, "rail_shared_below.def", "( 22560 0 ) ( 22560 30240 )", "( 22570 0 ) ( 22570 30240 )")
    with pytest.raises(RailCurrentError, match="VEE rail at y 30.24 um"):
        rail_current.check(path, SHEETS, LEFS)


def test_missing_lef_fails(tmp_path):
    shutil.copy(LEFS / "osv_fill_4.lef", tmp_path)
    with pytest.raises(RailCurrentError, match="osv_buf_1 has no LEF"):
        rail_current.check(CASES / "rail_limit.def", SHEETS, tmp_path)


def test_rows_that_disagree_on_a_rail_fail(tmp_path):
    path = decks.edited(tmp_path, "rail_shared_below.def", "0 15120 FS DO", "0 15120 N DO")
    with pytest.raises(RailCurrentError, match="rows row_0 and row_1 put VCC and VEE on the rail at y 15.12 um"):
        rail_current.check(path, SHEETS, LEFS)


def test_cell_flipped_against_its_row_fails(tmp_path):
    path = decks.edited(tmp_path, "rail_limit.def", "PLACED ( 1920 0 ) N", "PLACED ( 1920 0 ) FS")
    with pytest.raises(RailCurrentError, match="u1 is in orientation FS on row row_0"):
        rail_current.check(path, SHEETS, LEFS)


@pytest.mark.parametrize("old, new, complaint", [
    ("PLACED ( 22560 0 )", "PLACED ( 22561 0 )", "fill_1 lies in no row"),
    ("PLACED ( 22560 0 )", "PLACED ( 22560 15120 )", "fill_1 lies in no row"),
    ("UNITS DISTANCE MICRONS 1000 ;\n", "", "no UNITS"),
    ("COMPONENTS 3", "COMPONENTS 4", "declares 4 entries and holds 3"),
    ("END COMPONENTS", "END SPECIALNETS", "inside COMPONENTS"),
    ("END SPECIALNETS\n", "", "'END DESIGN' inside SPECIALNETS"),
    ("END SPECIALNETS\n\nEND DESIGN\n", "", "SPECIALNETS has no END"),
    ("SPECIALNETS 2 ;", "NETS 2 ;", "no SPECIALNETS section"),
    ("ROW row_0 osv_cml 0 0 N", "ROW row_0 CoreSite 0 0 N", "site CoreSite"),
    ("ROW row_0 osv_cml 0 0 N", "ROW row_0 osv_cml 0 0 S", "orientation S"),
    ("DO 51 BY 1 STEP 480 0", "DO 51 BY 1 STEP", "cannot read 'ROW"),
    ("( 960 0 ) ( * 15120 )", "( 960 0 ) ( * top )", "cannot read 'top'"),
    ("( 960 0 ) ( * 15120 )", "( * 0 ) ( * 15120 )", "first point of a VCC wire"),
    ("( 960 0 ) ( * 15120 )", "( 960 0 ) ( 960 15120", "cannot read a point of VCC"),
    ("+ PLACED ( 1920 0 ) N", "+ UNPLACED", "needs one placement"),
])
def test_garbled_def_fails(tmp_path, old, new, complaint):
    with pytest.raises(RailCurrentError, match=complaint):
        rail_current.check(decks.edited(tmp_path, "rail_limit.def", old, new), SHEETS, LEFS)


def test_rectangles_and_vias_are_not_straps(tmp_path):
    path = decks.edited(tmp_path, "rail_limit.def", "NEW Metal1 1200 + SHAPE FOLLOWPIN ( 0 15120 ) ( 24480 15120 ) ;",
                  "NEW Metal1 1200 + SHAPE FOLLOWPIN ( 0 15120 ) ( 24480 15120 )\n"
                  "    NEW + RECT TopMetal1 ( 4000 0 ) ( 5800 15120 )\n"
                  "    NEW TopMetal1 0 + SHAPE STRIPE ( 12000 15120 ) via_M5_TM1 DO 2 BY 1 STEP 900 0 ;")
    assert ("VCC", 15.12, 0.96, 24.48) in segments(path, SHEETS)


def test_row_off_the_grid_fails(tmp_path):
    path = decks.edited(tmp_path, "rail_shared_below.def", "0 15120 FS DO", "0 15600 FS DO")
    with pytest.raises(RailCurrentError, match="row row_1 is off the grid"):
        rail_current.check(path, SHEETS, LEFS)
