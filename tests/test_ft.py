import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ft  # noqa: E402
from ft import FtError  # noqa: E402
import decks  # noqa: E402
from osvena.spice import SpiceError  # noqa: E402


def write_point(folder, target, current, h21_at_20g, gm, capacitance, frequencies=(1e9, 10e9, 20e9)):
    """Files of one bias point as the deck writes them: the collector current, and an AC run whose h21 falls as 1/f
    through h21_at_20g at 20 GHz, with gm and the input capacitance read at its first point."""
    (folder / f"op_{target}").write_text(f" 0 {current}\n")
    rows = []
    for frequency in frequencies:
        base = complex(0, -2 * math.pi * frequency * capacitance)    # i(vb), into the source's + node
        collector = -gm if frequency == frequencies[0] else -h21_at_20g * 20e9 / frequency * abs(base)
        rows.append(f" {frequency} {collector} {frequency} 0 {frequency} {base.real} {frequency} {base.imag}")
    (folder / f"ac_{target}").write_text("\n".join(rows) + "\n")


def test_point_gives_both_computations(tmp_path):
    write_point(tmp_path, "1m", 1e-3, 14.6, 0.0385, 20.9e-15)
    current, extrapolated, from_gm = ft.point(tmp_path, "1m")
    assert current == 1e-3
    assert extrapolated == pytest.approx(292e9)
    assert from_gm == pytest.approx(0.0385 / (2 * math.pi * 20.9e-15))


def test_point_without_20_ghz_fails(tmp_path):
    write_point(tmp_path, "1m", 1e-3, 14.6, 0.0385, 20.9e-15)
    write_point(tmp_path, "1m", 1e-3, 14.6, 0.0385, 20.9e-15, frequencies=(1e9, 10e9, 30e9))
    with pytest.raises(FtError, match="no point at 20 GHz"):
        ft.point(tmp_path, "1m")


def test_point_with_a_negative_capacitance_fails(tmp_path):
    write_point(tmp_path, "1m", 1e-3, 14.6, 0.0385, -20.9e-15)
    with pytest.raises(FtError, match="not positive"):
        ft.point(tmp_path, "1m")


@pytest.mark.parametrize("current", [1.0099e-3, 0.9901e-3])
def test_point_just_inside_its_target_passes(tmp_path, current):
    write_point(tmp_path, "1m", current, 14.6, 0.0385, 20.9e-15)
    assert ft.point(tmp_path, "1m")[0] == current


@pytest.mark.parametrize("current", [1.0101e-3, 0.9899e-3])
def test_point_just_past_its_target_fails(tmp_path, current):
    write_point(tmp_path, "1m", current, 14.6, 0.0385, 20.9e-15)
    with pytest.raises(FtError, match="1% from its target"):
        ft.point(tmp_path, "1m")


def test_point_left_at_the_previous_base_fails(tmp_path):
    """A failed measure of the base at 4 mA leaves VB where 3 mA set it, and the run goes on."""
    write_point(tmp_path, "4m", 3e-3, 13.1, 0.115, 60e-15)
    with pytest.raises(FtError, match="op_4m: the collector carries 3 mA"):
        ft.point(tmp_path, "4m")


def test_missing_or_garbled_point_fails(tmp_path):
    with pytest.raises(SpiceError, match="not written"):
        ft.point(tmp_path, "1m")
    write_point(tmp_path, "1m", 1e-3, 14.6, 0.0385, 20.9e-15)
    (tmp_path / "op_1m").write_text(" 0 one\n")
    with pytest.raises(SpiceError, match="unparsed"):
        ft.point(tmp_path, "1m")


@pytest.mark.parametrize("points", [
    [(0.5e-3, 240e9, 240e9), (1e-3, 292e9, 293e9), (2e-3, 319e9, 320e9), (3e-3, 300e9, 301e9)],
    [(3e-3, 300e9, 301e9), (2e-3, 319e9, 320e9), (1e-3, 292e9, 293e9), (0.5e-3, 240e9, 240e9)],
])
def test_figures_pick_the_peak_in_either_order(points):
    found = ft.figures(points)
    assert found["ft_peak_ghz"] == pytest.approx(319) and found["ic_peak_ma"] == pytest.approx(2)
    assert found["ft_1ma_ghz"] == pytest.approx(292)
    assert found["ft_gap_pct"] == pytest.approx(100 / 292)


def test_unit_current_just_inside_and_past_its_tolerance():
    assert ft.figures([(1.0099e-3, 292e9, 292e9)])["ft_1ma_ghz"] == pytest.approx(292)
    with pytest.raises(FtError, match="0 bias points"):
        ft.figures([(1.0101e-3, 292e9, 292e9)])


def test_figures_without_points_fail():
    with pytest.raises(FtError, match="no bias point"):
        ft.figures([])
    with pytest.raises(FtError, match="2 bias points"):
        ft.figures([(1e-3, 292e9, 292e9), (1.001e-3, 293e9, 293e9)])


def test_device_read_from_the_netlist():
    netlist = ".subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS\nXQL Y A_N e VEE npn13g2 nx=1\nXQR Y_N A e VEE npn13g2 nx=1\n.ends\n"
    assert ft.device(netlist) == "npn13g2 nx=1"
    with pytest.raises(FtError, match="no xqr"):
        ft.device(netlist.replace("XQR", "XQ2"))
    with pytest.raises(FtError, match="too few"):
        ft.device(netlist.replace("XQR Y_N A e VEE npn13g2 nx=1", "XQR Y_N A e VEE"))


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert ft.main() == 2


def stand_in(tmp_path, monkeypatch, targets):
    """Runs of the bench on the stand-in npn, under the kit's compiled models."""
    library = decks.stand_in_models(tmp_path, CASES / "ft_standin_models.lib")
    (tmp_path / "header.spice").write_text(f"* stand-in npn\n.lib {library} typ\n")
    (tmp_path / "cells.spice").write_text(".subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS\n"
                                          "XQR Y_N A e VEE standin_npn\n.ends\n")
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(ft, "TARGETS_MA", targets)


def test_stand_in_npn_against_its_gm_and_capacitance(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, (1, 2.5))
    assert ft.main() == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    by_hand = 10e-3 / (2 * math.pi * 20e-15) / 1e9
    assert float(found["ft_1ma_gm_ghz"]) == pytest.approx(by_hand, rel=1e-3)
    assert float(found["ft_1ma_ghz"]) == pytest.approx(by_hand, rel=0.01)


# The sweep of the base stops at 1.1 V, where the stand-in carries 3 mA.
def test_target_past_the_sweep_fails(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, (1, 2, 4))
    assert ft.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("ft: ")
