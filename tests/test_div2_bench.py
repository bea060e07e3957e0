import math
import re
from collections import Counter
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "div2.sp"
CASES = ROOT / "tests" / "cases"

VDD = 2.5
HEADROOM_VDD = 2.625         # V, where the bench leaves the division out
HALVES = ("xmaster", "xslave")
DEVICES = ("qfa", "qfb", "qca", "qcb", "qda", "qdb", "qha", "qhb")
ORDER = tuple((device, half) for half in HALVES for device in DEVICES)
PROBED = ("cs", "cs_n", "ea", "eb", "t", "s")
STEPPED = ("cs", "cs_n", "ea", "eb", "t")
CELL_STEPPED = ("q", "q_n", "qm", "qm_n")
LIFTED = {"ck": "y", "ck_n": "y_n"}    # the driver's outputs, each lifted only while it is high
SAMPLES = tuple((480 + 500 * index) * 1e-12 for index in range(13))
RISES = tuple((500 + 1000 * index) * 1e-12 for index in range(7))     # s, CK's edges in the main run
FALLS = tuple((1000 + 1000 * index) * 1e-12 for index in range(6))
SWING_TIMES = (5.48e-9, 6.48e-9)     # s, where the bench reads Q and Q_N
SEARCH_FLOOR, SEARCH_CEILING = 5, 65                                    # GHz
SEARCH_STEP = (SEARCH_CEILING - SEARCH_FLOOR) / 64                      # after six halvings
STRETCH_FMAX = 60            # GHz, div2_fmax_stretch in signoff/osvena.limits.toml
FIGURES = Counter({"vce_max_v": 16, "vbc_max_v": 16, "vce_min_transient_v": 16, "vds_max_v": 2, "swing_mv": 2,
                   "delay_ps": 2, "supply_ma": 1, "divides": 2, "fmax_ghz": 1})
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"(\w+) =(?: (.*))?")

# count stand-in
SWINGS = (0.3, 0.28)         # V, Q and Q_N
DELAYS = {"rise_delay": 12e-12, "fall_delay": 21e-12}
QM_LEVELS = (-0.36, -0.04)   # V from VCC, low and high
QM_N_LEVELS = (-0.33, -0.07)
LEVELS = {"ea": 1.45, "eb": 1.4, "t": 0.95, "s": 0.05}
LIFT = {"xmaster": 0, "xslave": 0.02}                                   # on every level but s
SUPPLY_MA = 1.1
NEVER = 1000                 # a count of clock edges that no run reaches

# base, collector and emitter of each HBT of a latch in the schematic, by port or inner net, and the divider's net
# on each port of each half
TERMINALS = {"qfa": ("ck", "vcc", "cs"), "qfb": ("ck_n", "vcc", "cs_n"), "qca": ("cs", "ea", "t"),
             "qcb": ("cs_n", "eb", "t"), "qda": ("d", "q_n", "ea"), "qdb": ("d_n", "q", "ea"),
             "qha": ("q", "q_n", "eb"), "qhb": ("q_n", "q", "eb")}
PORTS = {"xmaster": {"d": "q_n", "d_n": "q", "ck": "ck_n", "ck_n": "ck", "q": "qm", "q_n": "qm_n"},
         "xslave": {"d": "qm", "d_n": "qm_n", "ck": "ck", "ck_n": "ck_n", "q": "q", "q_n": "q_n"}}


def bench_text():
    return BENCH.read_text()


def bench_message():
    return decks.message(BENCH)


def standin(name):
    return (CASES / f"div2_standin_{name}.sp").read_text()


# RUNNING THE BENCH

def bench_lines():
    return decks.lines(BENCH)


def simulate(folder, divider, params, vdd=VDD, lines=None):
    deck = ["osv_div2_1 bench on stand-in cells", f".param vdd={vdd}"]
    deck += [f".param {name}={value!r}" for name, value in (step_params(LIFTED) | params).items()]
    deck += [standin("driver"), standin("latch"), divider, *(lines or bench_lines())]
    done = decks.ngspice(folder, "div2", deck)
    return done


def step_params(keys, steps=None):
    """Steps are keyed by (half, net) inside a latch, by the net on the divider's own nets, and by CK or CK_N on
    the driver's outputs."""
    params = {}
    for key in keys:
        step, at, width = (steps or {}).get(key, (0, 3.2e-9, 40e-12))
        prefix = f"{key[0][1:]}_{key[1]}" if isinstance(key, tuple) else LIFTED.get(key, key)
        params |= {f"{prefix}_step": step, f"{prefix}_at": at, f"{prefix}_width": width}
    return params


def count_params(steps=None, delays=None, swings=SWINGS, skip=NEVER, late_from=NEVER, late_modulus=2, wobble=0):
    params = {"swing": swings[0], "swing_n": swings[1], **(delays or DELAYS), "skip": skip, "late_from": late_from,
              "late_modulus": late_modulus, "wobble": wobble}
    keys = [(half, net) for half in HALVES for net in STEPPED] + list(CELL_STEPPED) + list(LIFTED)
    return params | step_params(keys, steps)


def run_count(folder, vdd=VDD, **options):
    return simulate(folder, standin("count"), count_params(**options), vdd)


def run_pole(folder, pole, vdd=VDD, swings=(0.3, 0.3)):
    return simulate(folder, standin("pole"), pole_params(pole, swings), vdd)


def pole_params(pole, swings=(0.3, 0.3)):
    return {"pole": pole, "swing": swings[0], "swing_n": swings[1]}


# PRINTED FIGURES

def printed(stdout):
    return decks.printed(stdout, FIGURES)


def figures(stdout, search="fmax"):
    """The echoed figures as numbers. search "fmax" wants both division checks and fmax_ghz, "refused" the checks
    and the search's message, and None no division at all."""
    found = printed(stdout)
    for name, words in found.items():
        for word in words:
            assert NUMBER.fullmatch(word), f"{name} = {word!r}"
    for word in found.get("divides", []):
        assert word in ("0", "1"), f"divides = {word}"
    counts = Counter({name: len(words) for name, words in found.items()})
    wanted = FIGURES.copy()
    if search != "fmax":
        del wanted["fmax_ghz"]
    if search is None:
        del wanted["divides"]
    assert counts == wanted
    message = stdout.splitlines().count(bench_message())
    assert message == (1 if search == "refused" else 0), f"the fmax message is printed {message} times"
    return {name: [float(word) for word in words] for name, words in found.items()}


def accepted(done, search="fmax"):
    """The figures of a run that sign-off would take. ngspice goes on past errors in a control block and exits 0,
    so its output is searched as well."""
    assert done.returncode == 0, f"ngspice exit {done.returncode}"
    assert "Doing analysis" in done.stdout, "no analysis ran"
    found = decks.trouble(done.stdout, done.stderr)
    assert not found, found[:3]
    return figures(done.stdout, search)


# COUNT STAND-IN BY HAND

def nets_at(time, steps=None, vdd=VDD, swings=SWINGS):
    """The outputs and probed nets at a time of the main run, away from the edges, in volts above VEE. Q follows
    the count of rising edges of CK and QM the count of falling ones."""
    rises = sum(time > edge for edge in RISES)
    falls = sum(time > edge for edge in FALLS)
    clock_high = rises > falls
    q_high = rises % 2 == 1
    qm_high = falls % 2 == 0
    moved = {key: step for key, (step, at, width) in (steps or {}).items() if abs(time - at) <= width / 2}
    swing, swing_n = swings
    volts = {"vcc": vdd, "q": vdd - 0.05 - swing * (not q_high), "q_n": vdd - 0.06 - swing_n * q_high,
             "qm": vdd + QM_LEVELS[qm_high], "qm_n": vdd + QM_N_LEVELS[not qm_high]}
    volts["ck"], volts["ck_n"] = (vdd, vdd - 0.3) if clock_high else (vdd - 0.3, vdd)
    high = "ck" if clock_high else "ck_n"
    volts[high] += moved.get(high, 0)

    # the followers take the lifted clock
    for half in HALVES:
        volts[half, "cs"] = volts[PORTS[half]["ck"]] - 0.9
        volts[half, "cs_n"] = volts[PORTS[half]["ck_n"]] - 0.85
        for net, level in LEVELS.items():
            volts[half, net] = level + (LIFT[half] if net != "s" else 0)
    for key, step in moved.items():
        if key not in LIFTED:
            volts[key] += step
    return volts


def terminals(device, half):
    return [(half, net) if net in PROBED else PORTS[half].get(net, net) for net in TERMINALS[device]]


def vce(volts):
    found = {}
    for device, half in ORDER:
        _, collector, emitter = terminals(device, half)
        found[device, half] = volts[collector] - volts[emitter]
    return found


def vbc(volts):
    found = {}
    for device, half in ORDER:
        base, collector, _ = terminals(device, half)
        found[device, half] = volts[base] - volts[collector]
    return found


def sampled(steps=None, vdd=VDD):
    return [nets_at(time, steps, vdd) for time in SAMPLES]


def assert_steps_clear(steps, delays, vdd):
    """Each step lies on one settled state of CK, QM and Q, which move from 10 ps before each edge of CK, Q's slower
    edge being over well within 25 ps, and two steps share their span or keep apart. The division runs would
    repeat every step from time 0, so steps go with the headroom supply, which leaves them out. A step on Q or Q_N
    also keeps the sign of Q - Q_N and misses the times at which the bench reads the swing."""
    assert not steps or vdd == HEADROOM_VDD
    spans = {key: (at - width / 2 - 1e-12, at + width / 2 + 1e-12) for key, (_, at, width) in steps.items()}
    for key, (start, end) in spans.items():
        still = isinstance(key, tuple) and key[1] == "t"    # the tail stands still at the edges
        for edge in RISES + FALLS:
            before = end < edge - 10e-12
            after = start > edge + 25e-12 + max(delays.values())
            assert before or after or still, f"the step on {key} meets the edge at {edge}"
        for other, span in spans.items():
            assert span == (start, end) or span[1] < start or span[0] > end, f"the steps on {key} and {other} overlap"
        if key in ("q", "q_n"):
            assert all(end < time or start > time for time in SWING_TIMES), f"the step on {key} meets a swing"
            at = steps[key][1]
            stepped, plain = nets_at(at, steps, vdd), nets_at(at, vdd=vdd)
            assert (stepped["q"] > stepped["q_n"]) == (plain["q"] > plain["q_n"]), f"the step on {key} flips Q"


def expected(steps=None, vdd=VDD, delays=None, swings=SWINGS):
    steps, delays = steps or {}, delays or DELAYS
    assert_steps_clear(steps, delays, vdd)

    # Every state of CK, QM and Q is held at some sample and every step lies on one state, so the extremes of VCE
    # are among the samples and the steps' middles. VBC counts at the samples alone.
    settled = [nets_at(time, steps, vdd, swings) for time in SAMPLES]
    middles = [nets_at(at, steps, vdd, swings) for _, at, _ in steps.values()]
    visited = [vce(volts) for volts in settled + middles]
    return {
        "vce_max_v": [max(values[key] for values in visited) for key in ORDER],
        "vbc_max_v": [max(vbc(volts)[key] for volts in settled) for key in ORDER],
        "vce_min_transient_v": [min(values[key] for values in visited) for key in ORDER],
        "vds_max_v": [max(volts[half, "t"] - volts[half, "s"] for volts in settled + middles) for half in HALVES],
        "swing_mv": [swings[0] * 1e3, swings[1] * 1e3],
        "delay_ps": [delays["rise_delay"] * 1e12, delays["fall_delay"] * 1e12],
        "supply_ma": [SUPPLY_MA],
    }


def assert_figures(found, wanted):
    for name, values in wanted.items():
        # The stand-in's edges are linear ramps, so levels and crossings come out exact and the mean current nearly
        # so. The search prints its frequencies to six digits.
        tolerance = {"delay_ps": 0.1, "supply_ma": 1e-4, "fmax_ghz": 1e-3}.get(name, 1e-6)
        assert found[name] == pytest.approx(values, abs=tolerance), name


# GOOD RUN

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return run_count(tmp_path_factory.mktemp("div2_good"))


def test_good_run_prints_every_figure(good_run):
    assert set(re.findall(r"(?m)^\s*echo (\w+) = ", bench_text())) == set(FIGURES)
    wanted = expected()

    # The stand-in divides at every frequency of the search, so fmax is the search's last point under its ceiling.
    wanted |= {"divides": [1, 1], "fmax_ghz": [SEARCH_CEILING - SEARCH_STEP]}
    assert_figures(accepted(good_run), wanted)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("swing_mv = 280", "swing_mv = 2B0", 1),
    lambda text: text.replace("supply_ma = ", "supply_ma = \nWarning: ", 1),
    lambda text: text.replace("vds_max_v = 0.92\n", "", 1),
    lambda text: text.replace("divides = 1\n", "divides = 0.5\n", 1),
    lambda text: text.replace("divides = 1\n", "", 1),
    lambda text: text + "delay_ps = 12\n",
    lambda text: text + "fmax search: the divider does not divide at 5 GHz\n",
], ids=["letter", "cut_by_warning", "missing", "half_divides", "one_check", "extra", "fmax_and_message"])
def test_garbled_output_is_refused(good_run, garble):
    stdout = good_run.stdout
    figures(stdout)
    garbled = garble(stdout)
    assert garbled != stdout
    with pytest.raises(AssertionError):
        figures(garbled)


# DIVISION RULE

def grid(index):
    return SEARCH_FLOOR + index * SEARCH_STEP


def pole_for(fmax, swing=0.3):
    """A square wave through one pole swings swing * tanh(T / (2 pole)) at a clock period T, so 300 mV swings
    250 mV while T exceeds 2.398 poles."""
    return 1 / (2 * fmax * 1e9 * math.atanh(0.25 / swing))


# The bench steps at a fiftieth of the period and misses the sharp peaks of the stand-in's output, so its swing
# reads about 1.2 mV low near 20 GHz and fmax about 1% low. Each hand value lies halfway between two points of the
# search's last grid, so the bench must land on the lower point.
@pytest.mark.parametrize("index,divides", [(4, [0, 0]), (15, [1, 0]), (19, [1, 1])],
                         ids=["under_10_ghz", "under_20_ghz", "over_20_ghz"])
def test_fmax_of_one_pole(tmp_path, index, divides):
    hand = grid(index + 0.5)
    assert divides == [int(hand > 10), int(hand > 20)]
    found = accepted(run_pole(tmp_path, pole_for(hand)))
    assert found["divides"] == divides
    (fmax,) = found["fmax_ghz"]
    assert hand - SEARCH_STEP < fmax <= hand
    assert fmax == pytest.approx(grid(index), abs=1e-3)


# At 5 GHz the smaller swing is 252.2 mV by hand for a hand fmax of 5.1 GHz and 247.7 mV for 4.9 GHz. The bench
# reads each about 1.2 mV low.
@pytest.mark.parametrize("swings,hand,search", [
    ((0.3, 0.32), 5.1, "fmax"),
    ((0.3, 0.32), 4.9, "refused"),
    ((0.32, 0.3), 4.9, "refused"),
], ids=["just_inside", "q_short", "q_n_short"])
def test_fmax_floor_at_5_ghz(tmp_path, swings, hand, search):
    pole = pole_for(hand, min(swings))
    swing = min(swings) * math.tanh(1 / (2 * SEARCH_FLOOR * 1e9 * pole))
    assert (swing > 0.25) == (search == "fmax") and abs(swing - 0.25) < 0.003

    found = accepted(run_pole(tmp_path, pole, swings=swings), search=search)
    assert found["divides"] == [0, 0]
    if search == "fmax":
        assert found["fmax_ghz"] == [pytest.approx(SEARCH_FLOOR, abs=1e-3)]


# From the count of 8 on, Q's rising edges cross alternately wobble counts later and earlier. The division runs'
# clock edges take a fifth of the period and the count ramps through the middle half of each, so a crossing moves
# by wobble * T / 10, and the output periods come out short and long in turn by wobble / 10 of their 2 T. The first
# period judged is the short one and the second the long one, so a rule that judged one side alone would still
# refuse 2.1%.
@pytest.mark.parametrize("wobble,divides", [(0.21, 0), (0.19, 1)], ids=["just_past", "just_inside"])
def test_period_limit_at_2_percent(tmp_path, wobble, divides):
    found = accepted(run_count(tmp_path, wobble=wobble), search="fmax" if divides else "refused")
    assert found["divides"] == [divides, divides]
    if divides:
        assert found["fmax_ghz"] == [pytest.approx(SEARCH_CEILING - SEARCH_STEP, abs=1e-3)]
    assert_figures(found, expected())


@pytest.mark.parametrize("skip", [9, 16], ids=["first_period", "last_period"])
def test_one_wrong_output_period_is_refused(tmp_path, skip):
    # The rising edges of CK are counted from 0. The division runs settle for 8 clock periods and then check the
    # output periods between Q's rising edges at clock edges 8, 10, 12, 14 and 16. Losing the toggle of edge 9 or
    # 16 stretches the first or the last of them to three clock periods. The main run has seven edges and never
    # reaches the lost one.
    found = accepted(run_count(tmp_path, skip=skip), search="refused")
    assert found["divides"] == [0, 0]
    assert_figures(found, expected())


# Past the main run's seven edges, Q is high for two clock periods in three from the count of 8 on, or it rises at
# edge 14 and stays high. Either leaves four rising edges after the settling, short of the five that four periods
# take.
@pytest.mark.parametrize("late_modulus,late_from", [(3, 8), (NEVER, 14)], ids=["by_three", "stops"])
def test_wrong_division_is_refused(tmp_path, late_modulus, late_from):
    found = accepted(run_count(tmp_path, late_from=late_from, late_modulus=late_modulus), search="refused")
    assert found["divides"] == [0, 0]
    assert_figures(found, expected())


def test_divider_that_never_toggles_is_refused(tmp_path):
    done = simulate(tmp_path, standin("stuck"), {})
    assert decks.failed_measures(done.stdout, done.stderr) == {"q_rise", "q_fall"}
    found = printed(done.stdout)
    assert found["delay_ps"] == ["", ""] and found["swing_mv"] == ["0", "0"]
    assert found["divides"] == ["0", "0"] and "fmax_ghz" not in found
    assert done.stdout.splitlines().count(bench_message()) == 1
    with pytest.raises(AssertionError):
        accepted(done, search="refused")


@pytest.mark.parametrize("swings,search", [
    ((0.253, 0.253), "fmax"),
    ((0.247, 0.28), "refused"),
    ((0.3, 0.247), "refused"),
], ids=["just_inside", "q_short", "q_n_short"])
def test_swing_limit_at_250_mv(tmp_path, swings, search):
    found = accepted(run_count(tmp_path, swings=swings), search=search)
    assert found["swing_mv"] == pytest.approx([swings[0] * 1e3, swings[1] * 1e3], abs=1e-6)
    if search == "fmax":
        assert found["divides"] == [1, 1]
        assert found["fmax_ghz"] == [pytest.approx(SEARCH_CEILING - SEARCH_STEP, abs=1e-3)]
    else:
        assert found["divides"] == [0, 0]


def test_standin_divides_at_the_search_ceiling(tmp_path):
    """The good run's divider passes the bench's rule at 60 GHz, in a copy of the bench whose 10 GHz check is moved
    there and whose search is left out."""
    lines = bench_lines()
    for old, new in (("set frequency = 10", f"set frequency = {SEARCH_CEILING}"), ("let runs = 9", "let runs = 1")):
        assert sum(line.strip() == old for line in lines) == 1, f"the bench no longer holds {old!r}"
        lines = [line.replace(old, new) if line.strip() == old else line for line in lines]
    done = simulate(tmp_path, standin("count"), count_params(), lines=lines)
    assert not decks.trouble(done.stdout, done.stderr)
    assert printed(done.stdout)["divides"] == ["1"]


def test_divider_at_the_ceiling_meets_the_stretch_row(good_run):
    (fmax,) = accepted(good_run)["fmax_ghz"]
    assert fmax >= STRETCH_FMAX


# LARGEST SETTLED VBC

# the net that each device's VBC is set on, and the sign of the step that raises it
RAISED_BY = {("qfa", "xmaster"): ("ck_n", 1), ("qfb", "xmaster"): ("ck", 1), ("qda", "xmaster"): ("qm_n", -1),
             ("qdb", "xmaster"): ("qm", -1), ("qha", "xmaster"): ("qm", 1), ("qhb", "xmaster"): ("qm_n", 1),
             ("qfa", "xslave"): ("ck", 1), ("qfb", "xslave"): ("ck_n", 1), ("qda", "xslave"): ("q_n", -1),
             ("qdb", "xslave"): ("q", -1), ("qha", "xslave"): ("q", 1), ("qhb", "xslave"): ("q_n", 1)}
RAISED_BY |= {(device, half): ((half, net), 1) for half in HALVES for device, net in (("qca", "cs"), ("qcb", "cs_n"))}


def highs(*largest):
    """Steps that bring each device's VBC to its largest at one sample. A lift of CK or CK_N moves both halves'
    followers with it, and a step on Q, Q_N, QM or QM_N moves every device whose base or collector it is. The steps
    are 16 ps wide, so that a sample 9 ps off its time misses them."""
    steps = {}
    for device, half, sample, value in largest:
        net, sign = RAISED_BY[device, half]
        assert net not in steps
        time = SAMPLES[sample]
        steps[net] = (sign * (value - vbc(nets_at(time, vdd=HEADROOM_VDD))[device, half]), time, 16e-12)
    return steps


# The third figure of each case is the index of the sample. The clock pairs take the first and the last sample in
# both orders, and the master's data pair two middle ones in both orders. A lift of CK_N moves the master's qca
# and the slave's qcb as well, and a lift of CK the master's qcb and the slave's qca, so each goes with cases that
# leave those devices alone.
VBC_CASES = {
    "master_first_higher": [("qca", "xmaster", 0, 0.405), ("qcb", "xslave", 12, 0.38), ("qha", "xmaster", 5, 0.37),
                            ("qdb", "xslave", 7, 0.36), ("qfa", "xslave", 3, 0.39)],
    "master_last_higher": [("qcb", "xslave", 0, 0.38), ("qca", "xmaster", 12, 0.405), ("qhb", "xslave", 8, 0.35),
                           ("qfb", "xmaster", 9, 0.37)],
    "qda_early_higher": [("qda", "xmaster", 4, 0.39), ("qdb", "xmaster", 6, 0.37), ("qfb", "xslave", 8, 0.36),
                         ("qca", "xslave", 9, 0.385)],
    "qda_late_higher": [("qdb", "xmaster", 2, 0.37), ("qda", "xmaster", 8, 0.39), ("qha", "xslave", 1, 0.36),
                        ("qcb", "xmaster", 11, 0.395)],
}


# The runs are at the headroom supply, which leaves the division out and holds every figure of the main run.
@pytest.mark.parametrize("largest", VBC_CASES.values(), ids=VBC_CASES.keys())
def test_largest_settled_vbc_wherever_it_sits(tmp_path, largest):
    steps = highs(*largest)
    wanted = expected(steps, vdd=HEADROOM_VDD)
    samples = [vbc(volts) for volts in sampled(steps, vdd=HEADROOM_VDD)]
    assert len({value for *_, value in largest}) == len(largest)
    for device, half, sample, value in largest:
        values = [volts[device, half] for volts in samples]
        assert values.index(max(values)) == sample and sorted(values)[-2] < value - 0.01, (device, half)
        assert wanted["vbc_max_v"][ORDER.index((device, half))] == pytest.approx(value)

    found = accepted(run_count(tmp_path, vdd=HEADROOM_VDD, steps=steps), search=None)
    for device, half, _, value in largest:
        assert found["vbc_max_v"][ORDER.index((device, half))] == pytest.approx(value, abs=1e-6), (device, half)
    assert_figures(found, wanted)


def test_lifts_between_samples_are_not_settled(tmp_path):
    # The t step and the lift of CK end 9 ps before the samples at 3.98 and 4.98 ns.
    steps = {("xmaster", "cs_n"): (0.75, 730e-12, 20e-12), "qm_n": (-0.4, 2200e-12, 20e-12),
             ("xslave", "t"): (0.25, 3950e-12, 40e-12), "ck": (0.5, 4950e-12, 40e-12),
             ("xmaster", "eb"): (0.5, 5230e-12, 30e-12)}
    wanted = expected(steps, vdd=HEADROOM_VDD)
    assert wanted["vbc_max_v"] == expected(vdd=HEADROOM_VDD)["vbc_max_v"]
    middles = [vbc(nets_at(at, steps, HEADROOM_VDD)) for _, at, _ in steps.values()]
    for key in [("qcb", "xmaster"), ("qha", "xmaster"), ("qda", "xmaster"), ("qfb", "xmaster"), ("qfa", "xslave")]:
        lifted = max(values[key] for values in middles)
        assert lifted > 0.45 and wanted["vbc_max_v"][ORDER.index(key)] < 0.4, key
    lows = [wanted["vce_min_transient_v"][ORDER.index(key)] for key in
            [("qfb", "xmaster"), ("qca", "xslave"), ("qcb", "xslave")]]
    assert lows == pytest.approx([0.1, 0.25, 0.2])
    assert wanted["vds_max_v"] == [pytest.approx(0.9), pytest.approx(1.17)]

    assert_figures(accepted(run_count(tmp_path, vdd=HEADROOM_VDD, steps=steps), search=None), wanted)


# HEADROOM SUPPLY

def test_headroom_supply_leaves_the_division_out(tmp_path, good_run):
    found = accepted(run_count(tmp_path, vdd=HEADROOM_VDD), search=None)
    assert_figures(found, expected(vdd=HEADROOM_VDD))
    assert {"divides", "fmax_ghz"} <= figures(good_run.stdout).keys()


# MISSING NETS

def without(half, net, divider):
    """A divider stand-in with one probed net renamed, and the bench's name of the vector that goes missing."""
    def moved(text, name):
        changed, count = re.subn(rf"(?m)^(\w+) {name} VEE", rf"\1 {name}_moved VEE", text)
        assert count == 1, f"the stand-in has {count} drivers of {name}"
        return changed

    if half is None:
        return moved(divider, net.upper()), f"xdut.{net}"
    latch = moved(standin("latch"), net).replace("div2_standin_latch", "div2_standin_moved")
    divider, count = re.subn(rf"(?m)^({half} .*) div2_standin_latch\b", r"\1 div2_standin_moved", divider)
    assert count == 1
    return latch + divider, f"xdut.{half}.{net}"


MISSING = [(half, net) for half in HALVES for net in PROBED] + [(None, "qm"), (None, "qm_n")]


# The division reads only Q and Q_N, so these runs are at the headroom supply, which leaves it out.
@pytest.mark.parametrize("half,net", MISSING, ids=[f"{half or 'xdut'}.{net}" for half, net in MISSING])
def test_missing_probed_net_voids_the_run(tmp_path, half, net):
    divider, vector = without(half, net, standin("count"))
    done = simulate(tmp_path, divider, count_params(), vdd=HEADROOM_VDD)
    assert re.search(rf'(?m)^Error: RHS ".*\bv\({re.escape(vector)}\).*" invalid$', done.stderr)
    with pytest.raises(AssertionError):
        accepted(done, search=None)

    # Every device that reads the missing net prints that figure empty, and every other prints its own.
    found, wanted = printed(done.stdout), expected(vdd=HEADROOM_VDD)
    gone = net if half is None else (half, net)
    for index, (device, other) in enumerate(ORDER):
        base, collector, emitter = terminals(device, other)
        for name, nets in (("vce_max_v", (collector, emitter)), ("vce_min_transient_v", (collector, emitter)),
                           ("vbc_max_v", (base, collector))):
            word = found[name][index]
            if gone in nets:
                assert word == "", (name, device, other)
            else:
                assert float(word) == pytest.approx(wanted[name][index], abs=1e-6), (name, device, other)
    for index, other in enumerate(HALVES):
        word = found["vds_max_v"][index]
        if gone in ((other, "t"), (other, "s")):
            assert word == "", other
        else:
            assert float(word) == pytest.approx(wanted["vds_max_v"][index], abs=1e-6), other


def test_missing_tail_net_leaves_no_figure_from_the_other_half(tmp_path):
    divider, _ = without("xslave", "t", standin("pole"))
    done = simulate(tmp_path, divider, pole_params(pole_for(20)), vdd=HEADROOM_VDD)
    assert "Error: measure  tail_peak" in done.stderr
    assert printed(done.stdout)["vds_max_v"] == ["0.9", ""]
