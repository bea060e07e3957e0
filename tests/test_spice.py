import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from osvena import spice  # noqa: E402
from osvena.spice import SpiceError  # noqa: E402


def test_columns_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e3 2.0 1e3 -0.5\n 2e3 1.0 2e3 -1.0\n\n 4e3 0.5 4e3 -1.5\n")
    assert spice.read_wrdata(path, 2).tolist() == [[1e3, 2.0, -0.5], [2e3, 1.0, -1.0], [4e3, 0.5, -1.5]]


def test_one_row_read_where_allowed(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 2.5 1.8e-3\n")
    assert spice.read_wrdata(path, 1, least=1).tolist() == [[2.5, 1.8e-3]]
    with pytest.raises(SpiceError, match="1 rows"):
        spice.read_wrdata(path, 1)


def test_columns_missing_fails(tmp_path):
    with pytest.raises(SpiceError, match="not written"):
        spice.read_wrdata(tmp_path / "ac.txt", 2)


def test_columns_garbled_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e3 2.0 1e3 -0.5\n 2e3 nan? 2e3 -1.0\n 4e3 0.5 4e3 -1.5\n")
    with pytest.raises(SpiceError, match="unparsed"):
        spice.read_wrdata(path, 2)


def test_columns_short_row_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e3 2.0 1e3 -0.5\n 2e3 1.0 2e3\n 4e3 0.5 4e3 -1.5\n")
    with pytest.raises(SpiceError, match="3 columns"):
        spice.read_wrdata(path, 2)


def test_spiceinit_loads_the_models_beside_the_header(tmp_path):
    (tmp_path / "osdi").mkdir()
    (tmp_path / "models").mkdir()
    (tmp_path / "osdi" / "psp103.osdi").write_text("")
    header = f"* typ\n.lib {tmp_path / 'models' / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n"
    lines = spice.spiceinit(spice.osdi_beside(header)).splitlines()
    assert f"osdi {tmp_path / 'osdi' / 'psp103.osdi'}" in lines
    assert "set num_threads=1" in lines


def test_spiceinit_without_models_fails(tmp_path):
    with pytest.raises(SpiceError, match="no model library"):
        spice.osdi_beside("* typ\n.temp 25\n")
    with pytest.raises(SpiceError, match="no compiled models"):
        spice.spiceinit(tmp_path / "osdi")


def test_failing_deck_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(SpiceError):
        spice.simulate(tmp_path, "broken", "broken deck\nxnothing a b nosuchmodel\n.end\n")


def measure_deck(tmp_path, target):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return (CASES / "spice_measure.sp").read_text().replace("{target}", target)


def test_measure_within_the_sweep_passes(tmp_path):
    spice.simulate(tmp_path, "reached", measure_deck(tmp_path, "0.9m"))
    assert "level" in (tmp_path / "reached.log").read_text()


# ngspice prints a measure's failure on standard error and goes on with the deck
def test_measure_past_the_sweep_fails(tmp_path):
    with pytest.raises(SpiceError, match="out of interval"):
        spice.simulate(tmp_path, "missed", measure_deck(tmp_path, "1.1m"))


def ngspice_printing(monkeypatch, stdout, stderr):
    def run(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout, stderr)
    monkeypatch.setattr(spice, "subprocess", SimpleNamespace(run=run))


@pytest.mark.parametrize("stdout, stderr", [
    ("Circuit: ft\n", "\nError: no such vector collector\n"),
    ("Circuit: ft\n  ERROR: unknown subckt standin_npn\n", ""),
    ("No. of Data Rows : 801\n meas dc base when collector=4m failed!\n", ""),
])
def test_error_on_either_stream_fails(tmp_path, monkeypatch, stdout, stderr):
    ngspice_printing(monkeypatch, stdout, stderr)
    with pytest.raises(SpiceError, match="ngspice reported"):
        spice.simulate(tmp_path, "ft", "ft\n.end\n")


def test_warnings_and_figures_pass(tmp_path, monkeypatch):
    ngspice_printing(monkeypatch, "base                =  9.000000e-01\nmeasured_error = 0.1\n",
                     "Warning: vb: no DC value, transient time 0 value used\n")
    spice.simulate(tmp_path, "ft", "ft\n.end\n")
