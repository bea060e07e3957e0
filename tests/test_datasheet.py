import os
import re
import shutil
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osvena import datasheet, parameters  # noqa: E402
from osvena.datasheet import DatasheetError  # noqa: E402
from osvena.spice import OSDI, read_wrdata, simulate, spiceinit  # noqa: E402

SHEETS = ROOT / "doc" / "datasheets"
LIMITS = ROOT / "signoff" / "osvena.limits.toml"


def copied(tmp_path, cell, old=None, new=None):
    """A copy of the committed datasheet of cell in tmp_path, with old replaced by new once."""
    text = (SHEETS / f"{cell}.rst").read_text()
    if old is not None:
        assert old in text, f"{old!r} is not in the datasheet of {cell}"
        text = text.replace(old, new, 1)
    (tmp_path / f"{cell}.rst").write_text(text)
    return tmp_path


def row(cell, name):
    return dict(datasheet.stated(SHEETS / f"{cell}.rst"))[name]


# COMMITTED DATASHEETS

@pytest.mark.parametrize("cell", datasheet.CELLS)
def test_committed_datasheet_agrees(cell):
    problems = datasheet.check(cell)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", datasheet.CELLS)
def test_stated_rows_are_the_tables(cell):
    assert dict(datasheet.stated(SHEETS / f"{cell}.rst")) == datasheet.from_table(cell, parameters.load())


# FAULTS

def test_tail_current_a_step_high_fails(tmp_path):
    value = row("osv_buf_1", "tail current (sizing)")
    current = Decimal(value.split()[0])
    directory = copied(tmp_path, "osv_buf_1", value, f"{current + Decimal('0.05')} mA")
    problems = datasheet.check("osv_buf_1", directory)
    assert problems == [f"osv_buf_1: the datasheet gives tail current (sizing) as {current + Decimal('0.05')} mA, "
                        f"the table as {value}"], problems


def test_load_an_ohm_low_fails(tmp_path):
    value = row("osv_buf_1", "load")
    ohm = int(value.split(", ")[1].split()[0])
    changed = value.replace(f"{ohm} ohm", f"{ohm - 1} ohm")
    problems = datasheet.check("osv_buf_1", copied(tmp_path, "osv_buf_1", value, changed))
    assert len(problems) == 2 and all(f"as {changed}" in problem for problem in problems), problems


def test_one_segment_more_fails(tmp_path):
    value = row("osv_bias_1", "R_I")
    segments = int(value.split()[0])
    changed = value.replace(f"{segments} segments", f"{segments + 1} segments", 1)
    problems = datasheet.check("osv_bias_1", copied(tmp_path, "osv_bias_1", value, changed))
    assert any("R_I" in problem for problem in problems), problems


def test_missing_row_fails(tmp_path):
    value = row("osv_buf_1", "R_D")
    text = (SHEETS / "osv_buf_1.rst").read_text()
    line = next(line for line in text.splitlines() if line.endswith(value) and line.startswith("R_D"))
    directory = copied(tmp_path, "osv_buf_1", line + "\n", "")
    assert datasheet.check("osv_buf_1", directory) == ["osv_buf_1: the datasheet does not state R_D"]


def test_unknown_and_repeated_rows_fail(tmp_path):
    value = row("osv_buf_1", "Nx")
    text = (SHEETS / "osv_buf_1.rst").read_text()
    line = next(line for line in text.splitlines() if line.startswith("Nx "))
    directory = copied(tmp_path, "osv_buf_1", line, f"{line}\n{line}\n{line.replace('Nx', 'Ny', 1)}")
    problems = datasheet.check("osv_buf_1", directory)
    assert "osv_buf_1: the datasheet states Nx twice" in problems
    assert "osv_buf_1: the datasheet states Ny, which the table does not give" in problems
    assert value == "1"


def test_schematic_that_differs_from_the_table_fails(tmp_path):
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    text = (ROOT / "cdl" / "osv_buf_1.cdl").read_text()
    (cdl / "osv_buf_1.cdl").write_text(text.replace("XRY VCC Y VEE rppd w=3u l=3.08u",
                                                    "XRY VCC Y VEE rppd w=3u l=3.085u"))
    problems = datasheet.check("osv_buf_1", cdl=cdl)
    assert problems == ["osv_buf_1: the schematic does not give load in one reading"], problems


def test_missing_or_garbled_datasheet_fails(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.check("osv_buf_1", tmp_path)
    directory = copied(tmp_path, "osv_buf_1", "\nParameters\n", "\nParameter list\n")
    with pytest.raises(DatasheetError, match="no section Parameters"):
        datasheet.check("osv_buf_1", directory)
    value = row("osv_buf_1", "R_D")
    directory = copied(tmp_path, "osv_buf_1", value, "")
    with pytest.raises(DatasheetError, match="lacks its parameter or value"):
        datasheet.check("osv_buf_1", directory)


# FIGURES

def test_figures_with_a_value_missing_fail():
    values = {("buf_swing", "typ"): [303.2]}
    with pytest.raises(DatasheetError, match="1 values of buf_swing at typ, expected 2"):
        datasheet.figure(values, "buf_swing", "typ", 2)
    with pytest.raises(DatasheetError, match="0 values of buf_fmax"):
        datasheet.figure(values, "buf_fmax", "typ")


def spec_run(tmp_path, log="swing_mv = 303.2\nswing_mv = 303.2\nfmax_ghz = 20.4\n"):
    """A values.csv that keeps each distinct value once, and the log of its run, which prints every value."""
    path = tmp_path / "values.csv"
    tmp_path.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\nbuf_swing,typ vdd=2.625,303.2,mV,layout\n")
    folder = tmp_path / "buf" / "typ_vdd_2.625"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    return path


def test_values_come_from_the_run_log_with_repeats(tmp_path):
    assert datasheet.read_values(spec_run(tmp_path)) == {("buf_swing", "typ vdd=2.625"): [303.2, 303.2]}


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_values(tmp_path / "values.csv")
    path = spec_run(tmp_path / "garbled_csv")
    path.write_text("row,where,value,unit,netlist\nbuf_swing,typ,high,mV,layout\n")
    with pytest.raises(DatasheetError, match="unparsed"):
        datasheet.read_values(path)
    with pytest.raises(DatasheetError, match="unparsed figure"):
        datasheet.read_values(spec_run(tmp_path / "garbled_log", "swing_mv = high\n"))
    path = spec_run(tmp_path / "no_log")
    (path.parent / "buf" / "typ_vdd_2.625" / "run.log").unlink()
    with pytest.raises(DatasheetError, match="no run.log or command.log"):
        datasheet.read_values(path)


def test_written_sheet_reads_back(tmp_path):
    values = {(row, where): [1.0] * count for _, row, suffix, count, _, _ in datasheet.BUFFER_FIGURES
              for where in (f"typ{suffix}", f"slow{suffix}")}
    (tmp_path / "osv_buf_1.rst").write_text(datasheet.write("osv_buf_1", values, "a test run"))
    assert datasheet.check("osv_buf_1", tmp_path) == []


def test_figure_rows_keep_each_corner_and_position():
    entries = [entry for entry in datasheet.BUFFER_FIGURES if entry[1] in ("buf_swing", "buf_fmax", "buf_vce_max")]
    values = {("buf_swing", "typ"): [301.04, 297.57], ("buf_swing", "slow"): [288.21, 290.66],
              ("buf_fmax", "typ"): [41.23], ("buf_fmax", "slow"): [44.61],
              ("buf_vce_max", "typ vdd=2.625"): [1.2014, 1.1871], ("buf_vce_max", "slow vdd=2.625"): [1.1762, 1.2153]}
    assert datasheet.figure_rows(values, entries) == [
        ("figure", "typ", "slow"),
        ("swing of Y (mV)", "301.0", "288.2"),
        ("swing of Y_N (mV)", "297.6", "290.7"),
        ("fmax (GHz)", "41.2", "44.6"),
        ("largest VCE of QR at 2.625 V (V)", "1.201", "1.176"),
        ("largest VCE of QL at 2.625 V (V)", "1.187", "1.215"),
    ]


# VCC is 2.5 V at typ and 2.375 V at slow.
@pytest.mark.parametrize("typ, slow, text", [
    (0.5, 0.8, "The power, that current times VCC, is 1.25 mW (typ) and 1.90 mW (slow)."),
    (1.2, 0.4, "The power, that current times VCC, is 3.00 mW (typ) and 0.95 mW (slow)."),
])
def test_power_is_the_supply_current_times_each_corners_vcc(typ, slow, text):
    values = {("bias_supply", "typ"): [typ], ("bias_supply", "slow"): [slow]}
    assert datasheet.power_text(values, datasheet.BIAS_FIGURES) == [text, ""]


@pytest.mark.parametrize("cell", datasheet.CELLS)
def test_committed_power_against_the_supply_current(cell):
    """The committed power line, against the committed supply current times each corner's VCC in the limits. The
    current is stated to 1 uA and the power to 10 uW, so the two agree within 0.5 uA times VCC plus 5 uW."""
    with open(LIMITS, "rb") as handle:
        supplies = {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}
    text = (SHEETS / f"{cell}.rst").read_text()
    line = next(line for line in text.splitlines() if line.startswith("supply current"))
    currents = dict(zip(("typ", "slow"), (float(word) for word in line.split()[-2:])))
    powers = re.findall(r"The power, that current times VCC, is (\d+\.\d\d) mW \(typ\) and (\d+\.\d\d) mW \(slow\)\.",
                        text)
    assert len(powers) == 1, f"the datasheet of {cell} gives {len(powers)} power lines"
    for corner, power in zip(("typ", "slow"), powers[0]):
        assert float(power) == pytest.approx(currents[corner] * supplies[corner],
                                             abs=0.5e-3 * supplies[corner] + 0.005), corner


# SECOND COMPUTATION

def test_rppd_formula_against_ngspice(tmp_path):
    """The datasheets' resistances come from the kit's sheet and end resistance; ngspice's rppd model at the typical
    corner and 25 C must give the same for the buffer's load and R_D within 2%."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    models = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert (models / "cornerRES.lib").is_file(), f"no kit models in {models}"
    (tmp_path / ".spiceinit").write_text(spiceinit(kit / OSDI))
    deck = "\n".join([
        "rppd check", f".lib {models / 'cornerRES.lib'} res_typ", ".temp 25",
        "v1 a 0 0.1", "xload a 0 0 rppd w=3u l=3.08u", "v2 b 0 0.1", "xrd b m 0 rppd w=2.7u l=3.1u",
        "xrd2 m 0 0 rppd w=2.7u l=3.1u",
        ".control", "op", "let load = 0.1 / -i(v1)", "let drain = 0.1 / -i(v2)", "wrdata rppd.txt load drain",
        ".endc", ".end"]) + "\n"
    simulate(tmp_path, "rppd", deck)
    _, load, drain = read_wrdata(tmp_path / "rppd.txt", 2, least=1)[0]
    assert float(datasheet.rppd_ohm(3000, 3080, 1)) == pytest.approx(load, rel=0.02)
    assert float(datasheet.rppd_ohm(2700, 3100, 2)) == pytest.approx(drain, rel=0.02)
    shutil.rmtree(tmp_path)


@pytest.mark.parametrize("cell, label", [("osv_buf_1", "supply current, the unit tail's (mA)"),
                                         ("osv_latch_1", "supply current (mA)")])
def test_liberty_leakage_against_the_bench_supply(cell, label):
    """Liberty's leakage of a cell comes from the characteriser's runs, its supply current in the datasheet from
    sign-off's bench; both are the current that the cell draws from VCC, so leakage over VCC must agree with it
    within 2%."""
    from char.verilog import parse
    text = (SHEETS / f"{cell}.rst").read_text()
    line = next(line for line in text.splitlines() if line.startswith(label))
    currents = [float(word) for word in line.split()[-2:]]
    for corner, vdd, current in (("typ", 2.5, currents[0]), ("slow", 2.375, currents[1])):
        library = parse((ROOT / "lib" / f"osvena_{corner}.lib").read_text())
        found = next(each for each in library.children("cell") if each.args == [cell])
        leakage = float(found.attributes["cell_leakage_power"]) * 1e-9
        assert leakage / vdd * 1e3 == pytest.approx(current, rel=0.02), corner


def test_notes_section_stops_at_the_next_heading(tmp_path):
    (tmp_path / "osv_latch_1.rst").write_text("osv_latch_1 notes\n=================\n\nlatch_fmax\n----------\n\nFirst.\n\n"
                                              "latch_vce_min\n-------------\n\nSecond.\n")
    assert datasheet.notes_section("osv_latch_1", "latch_fmax", tmp_path) == "latch_fmax\n----------\n\nFirst."
    assert datasheet.notes_section("osv_latch_1", "latch_vce_min", tmp_path).endswith("Second.")


def test_missing_notes_or_section_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="are missing"):
        datasheet.notes_section("osv_latch_1", "latch_fmax", tmp_path)
    (tmp_path / "osv_latch_1.rst").write_text("osv_latch_1 notes\n=================\n")
    with pytest.raises(datasheet.DatasheetError, match="no section latch_fmax"):
        datasheet.notes_section("osv_latch_1", "latch_fmax", tmp_path)


def test_run_is_named_only_on_a_tree_whose_run_inputs_match(tmp_path, monkeypatch):
    import subprocess

    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)

    for path, text in (("osvena/cells.py", "a\n"), ("doc/notes.rst", "b\n")):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    git("init", "-q")
    git("add", ".")
    git("-c", "user.name=osvena", "-c", "user.email=osvena@localhost", "commit", "-q", "-m", "run")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "doc" / "notes.rst").write_text("changed\n")
    assert len(datasheet.clean_commit()) >= 7
    (tmp_path / "osvena" / "cells.py").write_text("changed\n")
    with pytest.raises(DatasheetError, match="osvena/cells.py"):
        datasheet.clean_commit()
