import math
import re
from collections import Counter
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "latch.sp"
CASES = ROOT / "tests" / "cases"

VDD = 2.5
DEVICES = ("qfa", "qfb", "qca", "qcb", "qda", "qdb", "qha", "qhb")
PROBED = ("cs", "cs_n", "ea", "eb", "t", "s")
STEPPED = ("cs", "cs_n", "ea", "eb", "t", "q", "q_n")
LIFTED = ("y", "y_n")        # the drivers' outputs, each lifted only while it is high
SAMPLES = (480e-12, 980e-12, 1980e-12, 2480e-12, 2980e-12, 3480e-12, 3980e-12, 4980e-12, 5480e-12, 5980e-12,
           6480e-12)
CLOCK_EDGES = (1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9)    # s, CK falls first
DATA_EDGES = (0.5e-9, 2.5e-9, 3.5e-9, 5.5e-9)           # s, D rises first
SWING_TIMES = (2.48e-9, 3.48e-9, 3.98e-9, 5.98e-9)      # s, where the bench reads Q and Q_N
SEARCH_STEP = 48 / 256       # GHz, 2 to 50 GHz after eight halvings
FIGURES = Counter({"vce_max_v": 8, "vbc_max_v": 8, "vce_min_transient_v": 8, "vds_max_v": 1, "swing_mv": 4,
                   "delay_ps": 4, "supply_ma": 1, "fmax_ghz": 1})
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"(\w+) =(?: (.*))?")

# delay stand-in
DELAYS = {"data_delay": 15e-12, "clock_delay": 40e-12, "rise_delay": 10e-12, "fall_delay": 22e-12}
Q_LEVELS = (2.15, 2.45)      # V, low and high
Q_N_LEVELS = (2.16, 2.44)
DROOP = 0.1                  # of the swing, toward D while Q is held against it
LEVELS = {"ea": 1.45, "eb": 1.4, "t": 0.95, "s": 0.05}
FOLLOWER_SHIFT = {"cs": 0.9, "cs_n": 0.85}
SUPPLY_MA = 1.1

# base, collector and emitter of each HBT in the schematic, on the nets of the bench and the stand-in
TERMINALS = {"qfa": ("ck", "vcc", "cs"), "qfb": ("ck_n", "vcc", "cs_n"), "qca": ("cs", "ea", "t"),
             "qcb": ("cs_n", "eb", "t"), "qda": ("d", "q_n", "ea"), "qdb": ("d_n", "q", "ea"),
             "qha": ("q", "q_n", "eb"), "qhb": ("q_n", "q", "eb")}


def bench_text():
    return BENCH.read_text()


def bench_figures():
    return set(re.findall(r"(?m)^\s*echo (\w+) = ", bench_text()))


def bench_message():
    return decks.message(BENCH)


# RUNNING THE BENCH

def bench_lines():
    return decks.lines(BENCH)


def simulate(folder, latch, params, vdd=VDD):
    deck = ["osv_latch_1 bench on stand-in cells", f".param vdd={vdd}"]
    deck += [f".param {name}={value!r}" for name, value in (step_params(LIFTED) | params).items()]
    deck += [(CASES / "buf_standin_bias.sp").read_text(), (CASES / "latch_standin_driver.sp").read_text(), latch,
             *bench_lines()]
    done = decks.ngspice(folder, "latch", deck)
    return done


def step_params(nets, steps=None):
    params = {}
    for net in nets:
        step, at, width = (steps or {}).get(net, (0, 3.2e-9, 40e-12))
        params |= {f"{net}_step": step, f"{net}_at": at, f"{net}_width": width}
    return params


def delay_params(steps=None, delays=None):
    return dict(delays or DELAYS) | {"droop": DROOP} | step_params(STEPPED + LIFTED, steps)


def run_delay(folder, steps=None, delays=None):
    return simulate(folder, (CASES / "latch_standin_delay.sp").read_text(), delay_params(steps, delays))


def run_pole(folder, pole, swing, swing_n):
    return simulate(folder, (CASES / "latch_standin_pole.sp").read_text(),
                    {"pole": pole, "swing": swing, "swing_n": swing_n})


def assert_clean(stdout, stderr):
    found = decks.trouble(stdout, stderr)
    assert not found, found[:3]


# PRINTED FIGURES

def printed(stdout):
    return decks.printed(stdout, FIGURES)


def figures(stdout, fmax=True):
    """The echoed figures as numbers. fmax True wants fmax_ghz, False the search's message, None either."""
    found = printed(stdout)
    for name, words in found.items():
        for word in words:
            assert NUMBER.fullmatch(word), f"{name} = {word!r}"
    counts = Counter({name: len(words) for name, words in found.items()})
    wanted = FIGURES.copy()
    message = stdout.splitlines().count(bench_message())
    if fmax is None:
        fmax = "fmax_ghz" in counts
    if not fmax:
        del wanted["fmax_ghz"]
    assert counts == wanted
    assert message == (0 if fmax else 1), f"the fmax message is printed {message} times"
    return {name: [float(word) for word in words] for name, words in found.items()}


def accepted(done, fmax=True):
    """The figures of a run that sign-off would take. ngspice goes on past errors in a control block and exits 0,
    so its output is searched as well."""
    assert done.returncode == 0, f"ngspice exit {done.returncode}"
    assert "Doing analysis" in done.stdout, "no analysis ran"
    assert_clean(done.stdout, done.stderr)
    return figures(done.stdout, fmax)


# DELAY STAND-IN BY HAND

def q_edges(delays):
    """D to Q rising and falling, then CK to Q rising and falling, at the stand-in's output."""
    data, clock = delays["data_delay"], delays["clock_delay"]
    rise, fall = delays["rise_delay"], delays["fall_delay"]
    return 0.5e-9 + data + rise, 2.5e-9 + data + fall, 4e-9 + clock + rise, 6e-9 + clock + fall


def droop_edges(delays):
    """Where a held Q moves toward D, which rises at 3.5 ns and falls at 5.5 ns while CK is low."""
    data = delays["data_delay"]
    return 3.5e-9 + data + delays["rise_delay"], 5.5e-9 + data + delays["fall_delay"]


def nets_at(time, steps, delays):
    clock_high = sum(time > edge for edge in CLOCK_EDGES) % 2 == 0
    data_high = sum(time > edge for edge in DATA_EDGES) % 2 == 1
    q_high = sum(time > edge for edge in q_edges(delays)) % 2 == 1
    moved = {net: step for net, (step, at, width) in steps.items() if abs(time - at) <= width / 2}
    state = float(q_high)
    if not clock_high and data_high != q_high:
        state += DROOP if data_high else -DROOP
    volts = {"vcc": VDD, "q": Q_LEVELS[0] + (Q_LEVELS[1] - Q_LEVELS[0]) * state,
             "q_n": Q_N_LEVELS[1] - (Q_N_LEVELS[1] - Q_N_LEVELS[0]) * state, **LEVELS}
    for net, high in (("ck", clock_high), ("d", data_high)):
        volts[net], volts[f"{net}_n"] = (VDD, VDD - 0.3) if high else (VDD - 0.3, VDD)
        volts[net if high else f"{net}_n"] += moved.get("y" if high else "y_n", 0)
    volts["cs"] = volts["ck"] - FOLLOWER_SHIFT["cs"]
    volts["cs_n"] = volts["ck_n"] - FOLLOWER_SHIFT["cs_n"]
    for net in STEPPED:
        volts[net] += moved.get(net, 0)
    return volts


def vce(volts):
    return {device: volts[collector] - volts[emitter] for device, (_, collector, emitter) in TERMINALS.items()}


def vbc(volts):
    return {device: volts[base] - volts[collector] for device, (base, collector, _) in TERMINALS.items()}


def sampled(steps=None, delays=None):
    return [nets_at(time, steps or {}, delays or DELAYS) for time in SAMPLES]


def skew_fmax(skew):
    """The source's edges take a fifth of the period and its flats three tenths. An output that follows the larger
    (or smaller) of two copies skewed by more than 0.3 T loses (skew - 0.3 T) / (0.4 T) of its swing, and Q_N with
    its 280 mV is the first to fall under 250 mV."""
    return (0.3 + 0.4 * (1 - 0.25 / 0.28)) / skew / 1e9


def search_windows(delays):
    """The spans over which the fmax search reads Q, in the runs that it takes when it meets the hand value."""
    hand = skew_fmax(abs(delays["fall_delay"] - delays["rise_delay"]))
    low, high, frequency = 2, 50, 2
    windows = []
    for run in range(9):
        period = 1e-9 / frequency
        windows.append((200e-12 + 10 * period, 200e-12 + 12 * period))
        if run:
            low, high = (frequency, high) if frequency <= hand else (low, frequency)
        frequency = (low + high) / 2
    return windows


def assert_steps_clear(steps, delays):
    """Each step lies on one state of the nets that it moves, clear of the 20 ps ramps of their edges, and two steps
    share their span or keep apart. The fmax search repeats every step from time 0 with D a square wave, so a step
    that can reach Q, and a lift of D (which would sharpen D's edges), keeps out of the search's windows. A step on
    Q or Q_N also keeps the sign of Q - Q_N and misses the times at which the bench reads the swing."""
    edges = {"cs": CLOCK_EDGES, "cs_n": CLOCK_EDGES, "y": CLOCK_EDGES + DATA_EDGES, "y_n": CLOCK_EDGES + DATA_EDGES,
             "ea": q_edges(delays), "eb": q_edges(delays), "q": q_edges(delays) + droop_edges(delays),
             "q_n": q_edges(delays) + droop_edges(delays)}
    spans = {net: (at - width / 2 - 1e-12, at + width / 2 + 1e-12) for net, (_, at, width) in steps.items()}
    for net, (start, end) in spans.items():
        for edge in edges.get(net, ()):
            assert end < edge - 10e-12 or start > edge + 10e-12, f"the step on {net} meets the edge at {edge}"
        for other, span in spans.items():
            assert span == (start, end) or span[1] < start or span[0] > end, f"the steps on {net} and {other} overlap"
        if net not in ("q", "q_n", "y", "y_n"):
            continue
        for opening, closing in search_windows(delays):
            assert end < opening or start > closing, f"the step on {net} meets the fmax window at {opening}"
        if net in ("q", "q_n"):
            assert all(end < time or start > time for time in SWING_TIMES), f"the step on {net} meets a swing"
            at = steps[net][1]
            stepped, plain = nets_at(at, steps, delays), nets_at(at, {}, delays)
            assert (stepped["q"] > stepped["q_n"]) == (plain["q"] > plain["q_n"]), f"the step on {net} flips Q"


def expected(steps=None, delays=None):
    steps, delays = steps or {}, delays or DELAYS
    assert_steps_clear(steps, delays)

    # Every state of CK and Q is held at some sample and every step lies on one state, so the extremes of VCE are
    # among the samples and the steps' middles. VBC counts at the samples alone.
    settled = sampled(steps, delays)
    middles = [nets_at(at, steps, delays) for _, at, _ in steps.values()]
    visited = [vce(volts) for volts in settled + middles]
    data_rise, data_fall, clock_rise, clock_fall = q_edges(delays)
    high, low, held_low, held_high = [nets_at(time, steps, delays) for time in SWING_TIMES]
    return {
        "vce_max_v": [max(values[device] for values in visited) for device in DEVICES],
        "vbc_max_v": [max(vbc(volts)[device] for volts in settled) for device in DEVICES],
        "vce_min_transient_v": [min(values[device] for values in visited) for device in DEVICES],
        "vds_max_v": [max(volts["t"] - volts["s"] for volts in settled + middles)],
        "swing_mv": [(high["q"] - low["q"]) * 1e3, (low["q_n"] - high["q_n"]) * 1e3,
                     (held_high["q"] - held_low["q"]) * 1e3, (held_low["q_n"] - held_high["q_n"]) * 1e3],
        "delay_ps": [(data_rise - 0.5e-9) * 1e12, (data_fall - 2.5e-9) * 1e12, (clock_rise - 4e-9) * 1e12,
                     (clock_fall - 6e-9) * 1e12],
        "supply_ma": [SUPPLY_MA],
        "fmax_ghz": [skew_fmax(abs(delays["fall_delay"] - delays["rise_delay"]))],
    }


def assert_figures(found, wanted):
    for name, values in wanted.items():
        if name == "fmax_ghz":
            # The eroded flat is a kink between two ramps that rarely falls on a time point, so the bench reads
            # the swing up to 7 mV low, and fmax up to 3% under the search point below the hand value.
            (fmax,), (hand,) = found[name], values
            assert hand * 0.97 - SEARCH_STEP < fmax <= hand, name
            continue
        # The stand-in's edges are linear ramps, so levels and crossings come out exact and the mean current
        # nearly so.
        tolerance = {"delay_ps": 0.1, "supply_ma": 1e-4}.get(name, 1e-6)
        assert found[name] == pytest.approx(values, abs=tolerance), name


# GOOD RUN

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return run_delay(tmp_path_factory.mktemp("latch_good"))


def test_good_run_prints_every_figure(good_run):
    assert bench_figures() == set(FIGURES)
    assert_figures(accepted(good_run), expected())


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("swing_mv = 280", "swing_mv = 2B0", 1),
    lambda text: text.replace("supply_ma = ", "supply_ma = \nWarning: ", 1),
    lambda text: text.replace("vds_max_v = 0.9\n", "", 1),
    lambda text: text.replace("delay_ps = ", "delay_ps = 1.2 ", 1),
    lambda text: text + "vbc_max_v = 0.3\n",
    lambda text: text + "fmax search: an output swings under 250 mV at 2 GHz\n",
], ids=["letter", "cut_by_warning", "missing", "two_values", "extra", "fmax_and_message"])
def test_garbled_output_is_refused(good_run, garble):
    stdout = good_run.stdout
    figures(stdout)
    garbled = garble(stdout)
    assert garbled != stdout
    with pytest.raises(AssertionError):
        figures(garbled)


# SWING

def test_held_swings_are_read_while_held(good_run):
    # Q is held low with D high at 3.98 ns and held high with D low at 5.98 ns, so the stand-in's droop of a tenth
    # takes 60 mV off Q's 300 mV and 56 mV off Q_N's 280 mV.
    assert DROOP == 0.1 and Q_LEVELS == (2.15, 2.45) and Q_N_LEVELS == (2.16, 2.44)
    wanted = [300, 280, 240, 224]
    assert expected()["swing_mv"] == pytest.approx(wanted)
    assert accepted(good_run)["swing_mv"] == pytest.approx(wanted, abs=1e-6)

    # read at 5.48 ns, where nothing is held, the held high levels would give 270 and 252 mV
    free, held_low = nets_at(5.48e-9, {}, DELAYS), nets_at(3.98e-9, {}, DELAYS)
    misread = [(free["q"] - held_low["q"]) * 1e3, (held_low["q_n"] - free["q_n"]) * 1e3]
    assert misread == pytest.approx([270, 252])


# LARGEST SETTLED VBC

# the net that each device's VBC is set on, and the sign of the step that raises it
RAISED_BY = {"qfa": ("y", 1), "qfb": ("y_n", 1), "qca": ("cs", 1), "qcb": ("cs_n", 1), "qda": ("q_n", -1),
             "qdb": ("q", -1), "qha": ("q", 1), "qhb": ("q_n", 1)}


def highs(*largest):
    """Steps that bring each device's VBC to its largest at one sample. A lift of CK or CK_N also lifts D or D_N
    where that is high, and a step on Q or Q_N moves both devices whose base or collector it is. The steps are 16 ps
    wide, so that a sample 9 ps off its time misses them."""
    steps = {}
    for device, sample, value in largest:
        net, sign = RAISED_BY[device]
        assert net not in steps
        time = SAMPLES[sample]
        steps[net] = (sign * (value - vbc(nets_at(time, {}, DELAYS))[device]), time, 16e-12)
    return steps


# The third figure of each case is the index of the sample. The clock pair takes the first and the last sample in
# both orders, and the data pair two middle ones in both orders. A lift of CK or CK_N moves the clock pair's bases as
# well, so it goes with cases of the other pair. Q, Q_N and the drivers' lifts keep off the first sample, which
# lies in the window of the fmax search's 38 GHz run.
VBC_CASES = {
    "qca_first_higher": [("qca", 0, 0.405), ("qcb", 10, 0.33), ("qha", 1, 0.36)],
    "qca_last_higher": [("qcb", 0, 0.33), ("qca", 10, 0.405), ("qhb", 10, 0.36)],
    "qda_early_higher": [("qda", 1, 0.39), ("qdb", 4, 0.37), ("qfb", 6, 0.38)],
    "qda_late_higher": [("qdb", 4, 0.37), ("qda", 7, 0.39), ("qfb", 2, 0.36), ("qfa", 10, 0.38)],
}


@pytest.mark.parametrize("largest", VBC_CASES.values(), ids=VBC_CASES.keys())
def test_largest_settled_vbc_wherever_it_sits(tmp_path, largest):
    steps = highs(*largest)
    wanted = expected(steps)
    samples = [vbc(volts) for volts in sampled(steps)]
    assert len({value for _, _, value in largest}) == len(largest)
    for device, sample, value in largest:
        values = [volts[device] for volts in samples]
        assert values.index(max(values)) == sample and sorted(values)[-2] < value - 0.01, device
        assert wanted["vbc_max_v"][DEVICES.index(device)] == pytest.approx(value)

    found = accepted(run_delay(tmp_path, steps))
    for device, _, value in largest:
        assert found["vbc_max_v"][DEVICES.index(device)] == pytest.approx(value, abs=1e-6), device
    assert_figures(found, wanted)


def test_lifts_between_samples_are_not_settled(tmp_path):
    # The t step and the lift of CK and D end 9 ps before the samples at 3.98 and 4.98 ns.
    steps = {"cs_n": (0.75, 730e-12, 20e-12), "q_n": (-0.4, 1500e-12, 20e-12), "t": (0.25, 3950e-12, 40e-12),
             "y": (0.5, 4950e-12, 40e-12)}
    wanted = expected(steps)
    assert wanted["vbc_max_v"] == expected()["vbc_max_v"]
    lifted = [max(vbc(nets_at(at, steps, DELAYS))[device] for _, at, _ in steps.values()) for device in DEVICES]
    for device in ("qfa", "qcb", "qda", "qha"):
        index = DEVICES.index(device)
        assert lifted[index] > 0.45 and wanted["vbc_max_v"][index] < 0.35, device
    assert wanted["vce_min_transient_v"][1:4] == pytest.approx([0.4, 0.25, 0.2])
    assert wanted["vds_max_v"] == [pytest.approx(1.15)]

    assert_figures(accepted(run_delay(tmp_path, steps)), wanted)


# DELAYS

@pytest.mark.parametrize("delays", [
    DELAYS,
    {"data_delay": 45e-12, "clock_delay": 12e-12, "rise_delay": 30e-12, "fall_delay": 8e-12},
], ids=["clock_path_slower_rise_first", "data_path_slower_fall_first"])
def test_each_delay_has_its_own_path_and_edge(tmp_path, delays):
    wanted = expected(delays=delays)["delay_ps"]
    assert len(set(wanted)) == 4
    assert accepted(run_delay(tmp_path, delays=delays))["delay_ps"] == pytest.approx(wanted, abs=0.1)


# FMAX

def grid(index):
    return 2 + index * SEARCH_STEP


def pole_for(fmax, swing):
    """One pole after a hard switch swings swing * tanh(1 / (4 f pole)) peak to peak at a square wave of f."""
    return 1 / (4 * fmax * 1e9 * math.atanh(0.25 / swing))


# The bench steps at a fiftieth of the period and the stand-in switches inside one step, so the swing and fmax read
# a little low. Each crossing lies halfway between two points of the search's last grid and under 4 GHz, where half
# a grid step is more than 2%, so the bench must land on the lower point.
@pytest.mark.parametrize("swing,swing_n,index", [(0.3, 0.32, 4), (0.33, 0.29, 9)], ids=["q_slower", "q_n_slower"])
def test_fmax_of_one_pole(tmp_path, swing, swing_n, index):
    hand = grid(index + 0.5)
    pole = pole_for(hand, min(swing, swing_n))
    (fmax,) = accepted(run_pole(tmp_path, pole, swing, swing_n))["fmax_ghz"]
    assert hand - SEARCH_STEP < fmax <= hand
    assert fmax == pytest.approx(grid(index), abs=1e-6)


@pytest.mark.parametrize("swing,swing_n,hand,fmax", [
    (0.3, 0.32, 2.08, 2),
    (0.3, 0.32, 1.92, None),
    (0.32, 0.3, 1.92, None),
], ids=["just_inside", "q_short", "q_n_short"])
def test_fmax_floor_at_2_ghz(tmp_path, swing, swing_n, hand, fmax):
    done = run_pole(tmp_path, pole_for(hand, min(swing, swing_n)), swing, swing_n)
    found = accepted(done, fmax=fmax is not None)
    if fmax is None:
        assert "fmax_ghz" not in found
        assert done.stdout.splitlines().count("fmax search: an output swings under 250 mV at 2 GHz") == 1
    else:
        assert found["fmax_ghz"] == [pytest.approx(fmax, abs=1e-6)]


# MISSING NETS

@pytest.mark.parametrize("net", PROBED)
def test_missing_probed_net_voids_the_run(tmp_path, net):
    standin = (CASES / "latch_standin_delay.sp").read_text()
    moved, count = re.subn(rf"(?m)^(\w+) {net} VEE", rf"\1 {net}_moved VEE", standin)
    assert count == 1
    done = simulate(tmp_path, moved, delay_params())
    assert re.search(rf'(?m)^Error: RHS ".*xdut\.{net}\b.*" invalid$', done.stderr)
    with pytest.raises(AssertionError):
        accepted(done)

    # Every device that reads the missing net prints that figure empty, and every other prints its own.
    found, wanted = printed(done.stdout), expected()
    for index, device in enumerate(DEVICES):
        base, collector, emitter = TERMINALS[device]
        for name, nets in (("vce_max_v", (collector, emitter)), ("vce_min_transient_v", (collector, emitter)),
                           ("vbc_max_v", (base, collector))):
            word = found[name][index]
            if net in nets:
                assert word == "", (name, device)
            else:
                assert float(word) == pytest.approx(wanted[name][index], abs=1e-6), (name, device)
    (tail,) = found["vds_max_v"]
    assert tail == "" if net in ("t", "s") else float(tail) == pytest.approx(wanted["vds_max_v"][0])


# THE HIGHEST SUPPLY

def test_highest_supply_leaves_the_fmax_search_out(tmp_path):
    # The runs at 2.625 V judge headroom only. The supply current must not take the name that the search's test
    # reads the supply from, or those runs search again.
    done = simulate(tmp_path, (CASES / "latch_standin_pole.sp").read_text(),
                    {"pole": pole_for(grid(4.5), 0.3), "swing": 0.3, "swing_n": 0.32}, vdd=2.625)
    assert done.returncode == 0 and "Doing analysis" in done.stdout
    assert_clean(done.stdout, done.stderr)
    found = printed(done.stdout)
    assert "fmax_ghz" not in found and found["supply_ma"]
    assert done.stdout.splitlines().count(bench_message()) == 0
