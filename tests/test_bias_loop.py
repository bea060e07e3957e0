import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import bias_loop  # noqa: E402
from bias_loop import LoopError  # noqa: E402
import decks  # noqa: E402

NETLIST = """* extracted
.subckt osv_bias_1 VCC VEE VBIAS
X0 lm1 xm VEE rppd l=3.19u w=0.5u b=0
X5 {first} {second} VEE rppd l=2.26u
+ w=0.7u b=0
X6 fm vd VEE rppd l=2.26u w=0.7u b=0
.ends
.subckt other A B
X1 f fm A rppd l=1u w=1u b=0
.ends
"""


def two_pole(gain, first, second, frequency):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_margin(gain, first, second):
    """Phase margin of the two-pole loop, by bisection on its magnitude."""
    low, high = first, 1e13
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(gain, first, second, middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def loop_from(magnitude_db, phase_deg):
    return 10 ** (numpy.array(magnitude_db) / 20) * numpy.exp(1j * numpy.radians(phase_deg))


# BREAKING THE LOOP

@pytest.mark.parametrize("first,second", [("f", "fm"), ("FM", "F")])
def test_break_moves_the_divider_end_onto_the_source(first, second):
    broken = bias_loop.break_loop(NETLIST.format(first=first, second=second))
    lines = broken.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("X5"))
    assert "loop_fb" in lines[index].split()[1:3]
    assert {"f", "fm"} & {word.lower() for word in lines[index].split()[1:3]} == {"fm"}
    assert lines[index + 1].startswith("vloop loop_fb f dc 0 ac 1")
    assert "w=0.7u" in lines[index]
    assert "X1 f fm A rppd" in broken


def test_break_missing_fails():
    with pytest.raises(LoopError, match="0 rppd"):
        bias_loop.break_loop(NETLIST.format(first="f", second="vd"))


def test_break_twice_fails():
    doubled = NETLIST.format(first="f", second="fm").replace("X6 fm vd", "X6 fm f")
    with pytest.raises(LoopError, match="2 rppd"):
        bias_loop.break_loop(doubled)


# PHASE MARGIN

def test_margin_of_a_two_pole_loop():
    frequency = numpy.logspace(3, 11, 1200)
    loop = two_pole(100, 1e6, 2e8, frequency)
    pm, ugf = bias_loop.margin(frequency, loop)
    expected, at = exact_margin(100, 1e6, 2e8)
    assert pm == pytest.approx(expected, abs=0.2)
    assert ugf == pytest.approx(at, rel=0.01)


def test_margin_picks_the_least_crossing_in_either_order():
    frequency = [1, 2, 3, 4, 5]
    magnitude = [20, -20, 20, -20, -20]
    assert bias_loop.margin(frequency, loop_from(magnitude, [-10, -120, -120, -60, -60]))[0] == pytest.approx(60)
    assert bias_loop.margin(frequency, loop_from(magnitude, [-10, -60, -60, -120, -120]))[0] == pytest.approx(90)
    assert bias_loop.margin(frequency, loop_from(magnitude, [-10, -10, -10, -120, -120]))[0] == pytest.approx(115)


def test_margin_just_inside_the_sense_check():
    pm, _ = bias_loop.margin([1, 2], loop_from([10, -10], [29, -50]))
    assert pm == pytest.approx(169.5)


def test_margin_of_positive_feedback_fails():
    with pytest.raises(LoopError, match="not negative"):
        bias_loop.margin([1, 2], loop_from([10, -10], [31, -50]))
    with pytest.raises(LoopError, match="not negative"):
        bias_loop.margin([1, 2], loop_from([10, -10], [180, 100]))


def test_margin_without_gain_fails():
    with pytest.raises(LoopError, match="0.0 dB"):
        bias_loop.margin([1, 2], loop_from([0, -10], [0, -50]))


def test_margin_without_crossing_fails():
    with pytest.raises(LoopError, match="stays above"):
        bias_loop.margin([1, 2], loop_from([10, 1], [0, -50]))


# STEP RESPONSE

def second_order(zeta, time):
    omega = 2 * math.pi * 1e9
    damped = omega * math.sqrt(1 - zeta ** 2)
    decay = numpy.exp(-zeta * omega * time)
    return 1 - decay * (numpy.cos(damped * time) + zeta / math.sqrt(1 - zeta ** 2) * numpy.sin(damped * time))


def stepped(values, start=1e-9, step=1e-12):
    """A waveform at -3 V before start and -3 V minus values after it, so that the response falls."""
    count = int(round(start / step))
    time = numpy.concatenate([numpy.arange(count) * step, start + step + numpy.arange(len(values)) * step])
    value = numpy.concatenate([numpy.full(count, -3.0), -3.0 - numpy.asarray(values)])
    return time, value, start


def test_overshoot_of_a_falling_second_order_step():
    time, value, start = stepped(second_order(0.5, numpy.arange(20000) * 1e-12))
    assert bias_loop.overshoot(time, value, start) == pytest.approx(0.163, abs=0.002)


def test_overshoot_picks_the_greatest_peak_in_either_order():
    for shape, expected in (([0, 1.3, 0.9, 1.1, 1, 1], 0.3), ([0, 1.1, 0.9, 1.3, 1, 1], 0.3)):
        assert bias_loop.overshoot(*stepped(shape)) == pytest.approx(expected)


def test_overshoot_of_a_monotonic_step_is_zero():
    assert bias_loop.overshoot(*stepped([0, 0.5, 0.9, 1, 1])) == 0


def test_step_without_samples_before_it_fails():
    with pytest.raises(LoopError, match="span"):
        bias_loop.overshoot(numpy.array([1.0, 2.0, 3.0, 4.0]), numpy.array([0.0, 1.0, 1.0, 1.0]), 0.5)


def test_flat_step_fails():
    with pytest.raises(LoopError, match="does not move"):
        bias_loop.overshoot(*stepped([0, 0, 0, 0]))


def test_rise_time_of_one_pole():
    tau = 100e-12
    time, value, start = stepped(1 - numpy.exp(-numpy.arange(20000) * 1e-12 / tau))
    assert bias_loop.rise_time(time, value, start) == pytest.approx(tau * math.log(9), rel=0.01)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_predicted_overshoot_inverts_the_margin(zeta):
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert bias_loop.predicted_overshoot(bias_loop.margin_of_damping(zeta)) == pytest.approx(expected, rel=1e-6)


def test_predicted_overshoot_either_side_of_critical_damping():
    critical = bias_loop.margin_of_damping(1)
    assert critical == pytest.approx(76.35, abs=0.01)
    assert bias_loop.predicted_overshoot(critical - 0.5) > 0
    assert bias_loop.predicted_overshoot(critical + 0.01) == 0


def test_predicted_overshoot_of_no_margin_fails():
    with pytest.raises(LoopError):
        bias_loop.predicted_overshoot(0)


# RUNNING

def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bias_loop.main() == 2


def test_netlist_without_the_break_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "osdi").mkdir()
    (tmp_path / "osdi" / "psp103.osdi").write_text("")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path / 'models' / 'cornerMOSlv.lib'} mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.format(first="f", second="vd"))
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bias_loop.main() == 1
    assert "0 rppd" in capsys.readouterr().err


# BANDWIDTH FROM THE STEP

GAIN, POLE = 1000, 100e3        # one-pole loop gain and its pole, Hz


def bench_environment(monkeypatch, tmp_path, library, netlist):
    header = tmp_path / "header.spice"
    header.write_text(f"* stand-in\n.lib {library} typ\n.param vdd=2.5\n")
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def one_pole_run(folder, name, text):
    """Stands in for ngspice: the loop gain GAIN / (1 + s / POLE), and the falling step of its closed loop, whose
    pole lies at POLE * (1 + GAIN)."""
    folder = Path(folder)
    if name.startswith("ac_"):
        frequency = numpy.logspace(3, 10, 281)
        loop = GAIN / (1 + 1j * frequency / POLE)
        rows = [f"{at:.9e} {value.real:.9e} {at:.9e} {value.imag:.9e}" for at, value in zip(frequency, loop)]
    else:
        tau = 1 / (2 * math.pi * POLE * (1 + GAIN))
        time = numpy.concatenate([numpy.linspace(0, bias_loop.STEP_AT, 21),
                                  bias_loop.STEP_AT + numpy.arange(1, 20001) * 1e-12])
        after = numpy.clip(time - bias_loop.STEP_AT, 0, None)
        value = 1.2 - GAIN / (1 + GAIN) * bias_loop.STEP_V * (1 - numpy.exp(-after / tau))
        rows = [f"{at:.12e} {level:.12e}" for at, level in zip(time, value)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def test_bandwidth_of_a_one_pole_step(tmp_path, monkeypatch, capsys):
    """The step rises from 10% to 90% in tau ln 9 (3.49 ns), and the bandwidth of the closed loop is 1 / (2 pi tau),
    100.1 MHz. The bench takes 0.35 for ln 9 / (2 pi), which is 0.1% high."""
    (tmp_path / "osdi").mkdir()
    (tmp_path / "osdi" / "psp103.osdi").write_text("")
    bench_environment(monkeypatch, tmp_path, tmp_path / "models" / "cornerMOSlv.lib",
                      NETLIST.format(first="f", second="fm"))
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(bias_loop, "simulate", one_pole_run)
    assert bias_loop.main() == 0
    found = figures(capsys.readouterr().out)
    tau = 1 / (2 * math.pi * POLE * (1 + GAIN))
    assert found["ugf_step_mhz"] == pytest.approx(1 / (2 * math.pi * tau) / 1e6, rel=0.003)
    assert found["ugf_mhz"] == pytest.approx(POLE * math.sqrt(GAIN ** 2 - 1) / 1e6, rel=0.001)
    assert found["ugf_gap_pct"] < 0.3


def test_unity_gain_frequency_of_a_stand_in_loop(tmp_path, monkeypatch, capsys):
    """The stand-in cell's loop gain is 1000 / (1 + s / (2 pi 100 kHz)), run by ngspice through the bench. Its
    unity-gain frequency is 100 kHz * sqrt(1000^2 - 1) and its phase margin 180 - atan(1000) in degrees."""
    library = decks.stand_in_models(tmp_path, CASES / "bias_loop_standin_models.lib")
    (tmp_path / "cdl").mkdir()
    (tmp_path / "cdl" / "osv_buf_1.cdl").write_text((CASES / "bias_loop_standin_buffer.sp").read_text())
    bench_environment(monkeypatch, tmp_path, library, (CASES / "bias_loop_standin_cell.sp").read_text())
    monkeypatch.chdir(tmp_path)
    assert bias_loop.main() == 0
    found = figures(capsys.readouterr().out)
    ugf = 100e3 * math.sqrt(1000 ** 2 - 1) / 1e6
    assert ugf == pytest.approx(100.0, abs=0.05)
    assert found["ugf_step_mhz"] == pytest.approx(ugf, rel=0.01)
    assert found["ugf_mhz"] == found["ugf_32_mhz"] == pytest.approx(ugf, rel=0.002)
    assert found["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(1000)), abs=0.05)
