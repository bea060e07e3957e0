import math
import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from char.characterise import corners, header
from char.verilog import parse
from osvena.spice import OSDI, spiceinit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "kit_toggle.sp"
CASES = ROOT / "tests" / "cases"
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
STDCELL = PDK / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
FIGURE = re.compile(r"(kit_\w+|div2_fmax_ghz|fmax_ratio) =(?: (.*))?")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SECTION = re.compile(r"\* [A-Z][A-Z ]*")
MESSAGE = "kit fmax search: sg13g2_dfrbp_1 does not divide at 1 GHz"
OURS = "kit_toggle_ours_standin.sp"   # our cells, which the deck also holds, as quick stand-ins
STANDIN_INIT = "set num_threads=1\n"


# THE BENCH'S OWN SETTINGS

def bench_text():
    return BENCH.read_text()


def kit_section():
    """The deck from the kit flop's search on, where its own settings lie."""
    text = bench_text()
    start = text.find("* KIT FLOP'S FMAX AND CLOCK TO Q")
    assert start >= 0, "the bench has no section of the kit flop's search"
    return text[start:]


def stated(pattern):
    match = re.search(pattern, kit_section() if pattern.startswith("^set") else bench_text(), re.M)
    assert match, f"the bench no longer states {pattern!r}"
    return float(match[1])


def search_points():
    """The floor and the ceiling of the search (GHz), and its step after four halvings."""
    floor, ceiling = stated(r"^set low = ([\d.]+)$"), stated(r"^set high = ([\d.]+)$")
    return floor, ceiling, (ceiling - floor) / 16


def floor_edge():
    """Seconds from 0 to 100% of the clock's edges at the floor: a fifth of the period, or the cap if shorter."""
    floor, _, _ = search_points()
    return min(1e-9 / floor / 5, stated(r"if edge gt ([\d.]+)p$") * 1e-12)


def q_load():
    return stated(r"^ckit_q kit_q 0 ([\d.]+)f\b") * 1e-15


# RUNNING THE BENCH

def ngspice(folder, name, deck, init):
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exit {done.returncode}, see {log}"
    assert "No. of Data Rows" in done.stdout, f"no analysis ran, see {log}"
    trouble = [line for line in log.read_text().splitlines() if re.search(r"(?i)error|failed|warning", line)]
    assert not trouble, f"{trouble[:3]}, see {log}"
    return done.stdout


def body():
    # Sign-off drops the first line as the title, and so must we.
    lines = bench_text().splitlines()
    return lines[0], lines[1:]


def run_kit(folder, corner):
    """The bench as sign-off runs it: the corner's models, temperature and vdd, then the kit's standard cells."""
    title, lines = body()
    deck = [f"{title} at {corner}", header(corners()[corner], PDK),
            f".include {STDCELL / 'spice' / 'sg13g2_stdcell.spice'}", (CASES / OURS).read_text(), *lines]
    return ngspice(folder, "kit_toggle", "\n".join(deck) + "\n", spiceinit(PDK / OSDI))


def run_standin(folder, standin, **params):
    title, lines = body()
    deck = [f"{title} on a stand-in", ".param vdd=2.5", *(f".param {name}={value}" for name, value in params.items()),
            (CASES / standin).read_text(), (CASES / OURS).read_text(), *lines]
    return ngspice(folder, "kit_toggle", "\n".join(deck) + "\n", STANDIN_INIT)


def figures(stdout):
    """The echoed figures as numbers, and how often the search's message is printed."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            assert match[2] and NUMBER.fullmatch(match[2]), f"{match[1]} = {match[2]!r}"
            found.setdefault(match[1], []).append(float(match[2]))
    return found, stdout.splitlines().count(MESSAGE)


# KIT FLOP AT TYP

@pytest.fixture(scope="module")
def typ_run(tmp_path_factory):
    return run_kit(tmp_path_factory.mktemp("kit_toggle_typ"), "typ")


def test_typ_run_prints_its_figures(typ_run):
    found, messages = figures(typ_run)
    floor, ceiling, _ = search_points()
    assert messages == 0
    assert sorted(found) == ["div2_fmax_ghz", "fmax_ratio", "kit_clk_to_q_ps", "kit_fmax_ghz"]
    (fmax,) = found["kit_fmax_ghz"]
    assert floor < fmax < ceiling
    rise, fall = found["kit_clk_to_q_ps"]
    assert 0 < rise < 1e3 / floor and 0 < fall < 1e3 / floor


def test_ratio_is_ours_over_the_kit_flops(typ_run):
    """Our stand-in divider swings 250 mV up to 30.0 GHz by hand (one pole of 13.9 ps), and our search of 5 to 65 GHz
    in six halvings ends within one step of 60/64 GHz under that."""
    found, _ = figures(typ_run)
    (ours,), (kit,), (ratio,) = found["div2_fmax_ghz"], found["kit_fmax_ghz"], found["fmax_ratio"]
    hand = 1 / (2.398 * 13.9e-12) / 1e9
    assert hand * 0.99 - 60 / 64 < ours <= hand
    assert ratio == pytest.approx(ours / kit, rel=1e-4)


# LIBERTY

def cell_group(text, name):
    """The text of one cell's group in a Liberty file, from its cell statement to its closing brace."""
    start = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text)
    assert start, f"the Liberty has no cell {name}"
    depth = 0
    for mark in re.finditer(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', text[start.end() - 1:], re.S):
        if mark[0] == "{":
            depth += 1
        elif mark[0] == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():start.end() - 1 + mark.end()]
    raise AssertionError(f"the group of {name} is not closed")


def liberty_setting(text, name):
    match = re.search(rf"(?m)^\s*{name}\s*:\s*([\d.]+)\s*;", text)
    assert match, f"the Liberty states no {name}"
    return float(match[1])


def numbers(argument):
    return [float(word) for word in argument.split(",")]


def interpolate(table, slew, load):
    """A table of the Liberty read between its points, index_1 being the input slew and index_2 the load."""
    slews = numbers(table.attributes["index_1"][0])
    loads = numbers(table.attributes["index_2"][0])
    values = numpy.array([numbers(row) for row in table.attributes["values"]])
    assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1], "the bench lies outside the table"
    along_load = [numpy.interp(load, loads, row) for row in values]
    return float(numpy.interp(slew, slews, along_load))


def liberty_clock_to_q(path, slew, load):
    """CLK to Q of sg13g2_dfrbp_1, rise and fall in ps, at a slew (ns) and a load (pF)."""
    text = path.read_text()
    assert re.search(r'(?m)^\s*time_unit\s*:\s*"1ns"\s*;', text), "the Liberty's time unit is not 1 ns"
    assert re.search(r"capacitive_load_unit\s*\(1,\s*pf\)", text), "the Liberty's load unit is not 1 pF"
    library = parse(f"library (cut) {{\n{cell_group(text, 'sg13g2_dfrbp_1')}\n}}\n")
    (cell,) = library.children("cell")
    (pin,) = [pin for pin in cell.children("pin") if pin.args == ["Q"]]
    (arc,) = [timing for timing in pin.children("timing") if timing.attributes.get("related_pin") == "CLK"
              and timing.attributes.get("timing_type") == "rising_edge"]
    return [interpolate(arc.children(kind)[0], slew, load) * 1e3 for kind in ("cell_rise", "cell_fall")]


def test_clock_to_q_against_liberty(typ_run):
    """The bench's clock-to-Q at the floor must match the typ Liberty's CLK to Q arcs of sg13g2_dfrbp_1, read at the
    bench's clock slew and Q load."""
    text = LIBERTY.read_text()
    for name in ("input_threshold_pct_rise", "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert liberty_setting(text, name) == 50, name
    upper, lower = (liberty_setting(text, f"slew_{end}_threshold_pct_rise") for end in ("upper", "lower"))
    slew = floor_edge() * (upper - lower) / 100 * 1e9
    rise, fall = liberty_clock_to_q(LIBERTY, slew, q_load() * 1e12)
    found, _ = figures(typ_run)
    bench_rise, bench_fall = found["kit_clk_to_q_ps"]

    # The kit's SPICE netlist is the schematic, without the wiring that the Liberty was characterised with, and it
    # reads about 7% faster. 15% still fails a factor of 2. Q rises about 19 ps later than it falls in both, so a
    # swapped pair fails the difference check.
    assert bench_rise == pytest.approx(rise, rel=0.15)
    assert bench_fall == pytest.approx(fall, rel=0.15)
    assert abs((bench_rise - bench_fall) - (rise - fall)) < abs(rise - fall) / 2


# STAND-IN FLOPS

def test_search_and_delays_of_a_stand_in(tmp_path):
    """A stand-in whose Q follows its state through one pole of tau swings above 90% of the supply while the clock
    period T exceeds tau * ln 9, and crosses 50% tau * ln 2 after the clock."""
    tau = 100e-12
    found, messages = figures(run_standin(tmp_path, "kit_toggle_standin.sp", pole=tau))
    assert messages == 0
    assert found["kit_clk_to_q_ps"] == pytest.approx([tau * math.log(2) * 1e12] * 2, abs=3)

    # The bench samples Q's peaks at a fiftieth of the period, so a search point within 4% under the hand value
    # can fail (3.5% in this case).
    _, _, step = search_points()
    hand = 1 / (tau * math.log(9)) / 1e9
    (fmax,) = found["kit_fmax_ghz"]
    assert hand * 0.96 - step < fmax <= hand


def test_stuck_stand_in_prints_the_message(tmp_path):
    found, messages = figures(run_standin(tmp_path, "kit_toggle_stuck.sp"))
    assert sorted(found) == ["div2_fmax_ghz"]
    assert messages == 1


# DIVISION CHECK

CLOCK = 1e-9
SETTLE = 8e-9
STOP = SETTLE + 11 * CLOCK
FIRST_RISE = 0.3e-9
OUTPUT_EDGE = 50e-12
CHECKED = (4, 5, 6, 7)      # the four output periods that the check reads


def division_check():
    lines = bench_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "* DIVISION CHECK"]
    assert len(starts) == 1, "the bench holds no single division check"
    end = next(index for index in range(starts[0] + 1, len(lines)) if SECTION.fullmatch(lines[index].strip()))
    return lines[starts[0]:end]


def made_up_output(low, high, periods=None, peaks=None, troughs=None):
    """A pwl output of even duty whose rises start at FIRST_RISE and come 2 CLOCK apart, except where periods (keyed
    by output period) says otherwise. peaks and troughs replace its levels likewise."""
    periods, peaks, troughs = periods or {}, peaks or {}, troughs or {}
    points, rise, cycle = [(0, low)], FIRST_RISE, 0
    while rise < STOP:
        length = periods.get(cycle, 2 * CLOCK)
        top, bottom = peaks.get(cycle, high), troughs.get(cycle, low)
        fall = rise + length / 2
        points += [(rise - OUTPUT_EDGE / 2, points[-1][1]), (rise + OUTPUT_EDGE / 2, top),
                   (fall - OUTPUT_EDGE / 2, top), (fall + OUTPUT_EDGE / 2, bottom)]
        rise, cycle = rise + length, cycle + 1
    return points


def check_deck(points, low, high):
    words = [f"{time:.6g} {level:.6g}" for time, level in points]
    rows = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "\n".join([
        "division check on a made-up output",
        f"vout out 0 pwl({rows[0]}",
        *(f"+ {row}" for row in rows[1:]),
        "+ )",
        ".control",
        f"tran {CLOCK / 100:.3g} {STOP:.4g} 0 {CLOCK / 100:.3g}",
        f"let period = {CLOCK:.3g}",
        f"let settle = {SETTLE:.3g}",
        "set output = v(out)",
        f"let low_level = {low}",
        f"let high_level = {high}",
        *division_check(),
        "echo divides = $&divides",
        ".endc",
        ".end",
    ]) + "\n"


SWING = 1.2
CML_LOW, CML_HIGH = 2.25, 2.5
DIVISION_CASES = {
    "divides": (0, SWING, {}, True),
    "divides_at_cml_levels": (CML_LOW, CML_HIGH, {}, True),
    "settles_late": (0, SWING, {"periods": {1: 3 * CLOCK, 2: CLOCK}}, True),
    "period_off_by_1_percent": (0, SWING, {"periods": {CHECKED[1]: 2.02 * CLOCK}}, True),
    "period_off_by_3_percent": (0, SWING, {"periods": {CHECKED[1]: 2.06 * CLOCK}}, False),
    "first_period_long": (0, SWING, {"periods": {CHECKED[0]: 2.4 * CLOCK}}, False),
    "last_period_short": (0, SWING, {"periods": {CHECKED[-1]: 1.6 * CLOCK}}, False),
    "follows_the_clock": (0, SWING, {"periods": {cycle: CLOCK for cycle in range(40)}}, False),
    "peak_short_once": (0, SWING, {"peaks": {CHECKED[0]: 0.88 * SWING}}, False),
    "trough_short_once": (0, SWING, {"troughs": {CHECKED[-1]: 0.12 * SWING}}, False),
    "cml_peak_short_once": (CML_LOW, CML_HIGH, {"peaks": {CHECKED[1]: CML_LOW + 0.88 * (CML_HIGH - CML_LOW)}}, False),
    "peaks_just_over_90_percent": (0, SWING, {"peaks": {cycle: 0.92 * SWING for cycle in CHECKED}}, True),
    "never_toggles_low": (0, SWING, "low", False),
    "never_toggles_high": (0, SWING, "high", False),
}


@pytest.mark.parametrize("case", DIVISION_CASES.values(), ids=DIVISION_CASES.keys())
def test_division_check(tmp_path, case):
    low, high, shape, divides = case
    if shape in ("low", "high"):
        level = low if shape == "low" else high
        points = [(0, level), (STOP, level)]
    else:
        points = made_up_output(low, high, **shape)
    stdout = ngspice(tmp_path, "division", check_deck(points, low, high), STANDIN_INIT)
    verdicts = re.findall(r"(?m)^divides = (\S+)$", stdout)
    assert verdicts == ["1" if divides else "0"]
