import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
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
