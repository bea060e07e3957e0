import math
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "latch.sp"
CASES = ROOT / "tests" / "cases"
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]

VDD = 2.5
DEVICES = ("qfa", "qfb", "qca", "qcb", "qda", "qdb", "qha", "qhb")
PROBED = ("cs", "cs_n", "ea", "eb", "ta", "tb", "t", "s")
STEPPED = ("cs", "cs_n", "ta", "tb", "ea", "eb", "t")
SAMPLES = (480e-12, 980e-12, 1980e-12, 2480e-12, 2980e-12, 3480e-12, 3980e-12, 4980e-12, 5480e-12, 5980e-12,
           6480e-12)
CLOCK_EDGES = (1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9)    # s, CK falls first
SEARCH_STEP = 48 / 256       # GHz, 2 to 50 GHz after eight halvings
FIGURES = Counter({"vce_max_v": 8, "vce_min_v": 8, "vce_min_transient_v": 8, "vds_max_v": 1, "swing_mv": 4,
                   "delay_ps": 4, "supply_ma": 1, "fmax_ghz": 1})
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"(\w+) =(?: (.*))?")

# delay stand-in
DELAYS = {"data_delay": 15e-12, "clock_delay": 40e-12, "rise_delay": 10e-12, "fall_delay": 22e-12}
Q_LEVELS = (2.15, 2.45)      # V, low and high
Q_N_LEVELS = (2.16, 2.44)
LEVELS = {"ta": 1.0, "tb": 1.05, "ea": 1.45, "eb": 1.4, "t": 0.95, "s": 0.05}
FOLLOWER_SHIFT = {"cs": 0.9, "cs_n": 0.85}
SUPPLY_MA = 1.1
NET_OF = {"qfa": "cs", "qfb": "cs_n", "qca": "ta", "qcb": "tb", "qda": "ea", "qdb": "ea", "qha": "eb", "qhb": "eb"}


def bench_text():
    return BENCH.read_text()


def bench_figures():
    return set(re.findall(r"(?m)^\s*echo (\w+) = ", bench_text()))


def bench_message():
    return decks.message(BENCH)


# RUNNING THE BENCH

def bench_lines():
    return decks.lines(BENCH)


def simulate(folder, latch, params):
    deck = ["osv_latch_1 bench on stand-in cells", f".param vdd={VDD}"]
    deck += [f".param {name}={value!r}" for name, value in params.items()]
    deck += [(CASES / "buf_standin_bias.sp").read_text(), (CASES / "latch_standin_driver.sp").read_text(), latch,
             *bench_lines()]
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / "latch.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "latch.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / "latch.log").write_text(done.stdout + done.stderr)
    return done


def delay_params(steps=None, delays=None):
    params = dict(delays or DELAYS)
    for net in STEPPED:
        step, at, width = (steps or {}).get(net, (0, 3.2e-9, 40e-12))
        params |= {f"{net}_step": step, f"{net}_at": at, f"{net}_width": width}
    return params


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


def nets_at(time, steps, delays):
    clock_high = sum(time > edge for edge in CLOCK_EDGES) % 2 == 0
    q_high = sum(time > edge for edge in q_edges(delays)) % 2 == 1
    ck, ck_n = (VDD, VDD - 0.3) if clock_high else (VDD - 0.3, VDD)
    volts = {"vcc": VDD, "q": Q_LEVELS[q_high], "q_n": Q_N_LEVELS[not q_high], **LEVELS,
             "cs": ck - FOLLOWER_SHIFT["cs"], "cs_n": ck_n - FOLLOWER_SHIFT["cs_n"]}
    for net, (step, at, width) in steps.items():
        if abs(time - at) <= width / 2:
            volts[net] += step
    return volts


def vce(volts):
    return {"qfa": volts["vcc"] - volts["cs"], "qfb": volts["vcc"] - volts["cs_n"],
            "qca": volts["ea"] - volts["ta"], "qcb": volts["eb"] - volts["tb"],
            "qda": volts["q_n"] - volts["ea"], "qdb": volts["q"] - volts["ea"],
            "qha": volts["q_n"] - volts["eb"], "qhb": volts["q"] - volts["eb"]}


def sampled(steps=None, delays=None):
    return [vce(nets_at(time, steps or {}, delays or DELAYS)) for time in SAMPLES]


def skew_fmax(skew):
    """The source's edges take a fifth of the period and its flats three tenths. An output that follows the larger
    (or smaller) of two copies skewed by more than 0.3 T loses (skew - 0.3 T) / (0.4 T) of its swing, and Q_N with
    its 280 mV is the first to fall under 250 mV."""
    return (0.3 + 0.4 * (1 - 0.25 / 0.28)) / skew / 1e9


def expected(steps=None, delays=None):
    steps, delays = steps or {}, delays or DELAYS
    edges = {"cs": CLOCK_EDGES, "cs_n": CLOCK_EDGES, "ea": q_edges(delays), "eb": q_edges(delays)}
    for net, (step, at, width) in steps.items():
        for edge in edges.get(net, ()):
            assert abs(at - edge) > width / 2 + 15e-12, f"the step on {net} meets the edge at {edge}"

    # Every state of CK and Q is held at some sample and every step lies on one state, so the extremes are among
    # the samples and the steps' middles.
    settled = sampled(steps, delays)
    middles = [nets_at(at, steps, delays) for _, at, _ in steps.values()]
    visited = settled + [vce(volts) for volts in middles]
    tail = [LEVELS["t"] - LEVELS["s"]] + [volts["t"] - volts["s"] for volts in middles]
    data_rise, data_fall, clock_rise, clock_fall = q_edges(delays)
    return {
        "vce_max_v": [max(volts[device] for volts in visited) for device in DEVICES],
        "vce_min_v": [min(volts[device] for volts in settled) for device in DEVICES],
        "vce_min_transient_v": [min(volts[device] for volts in visited) for device in DEVICES],
        "vds_max_v": [max(tail)],
        # the stand-in holds its levels whatever D does, so its held swings equal its swings
        "swing_mv": [(Q_LEVELS[1] - Q_LEVELS[0]) * 1e3, (Q_N_LEVELS[1] - Q_N_LEVELS[0]) * 1e3] * 2,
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
    lambda text: text + "vce_min_v = 0.5\n",
    lambda text: text + "fmax search: an output swings under 250 mV at 2 GHz\n",
], ids=["letter", "cut_by_warning", "missing", "two_values", "extra", "fmax_and_message"])
def test_garbled_output_is_refused(good_run, garble):
    stdout = good_run.stdout
    figures(stdout)
    garbled = garble(stdout)
    assert garbled != stdout
    with pytest.raises(AssertionError):
        figures(garbled)


# LEAST SETTLED VCE

def lows(*lowest):
    """Steps that bring each device's VCE to its least at one sample, each on the device's emitter net. The data
    and hold pairs share one emitter net each, so a step there lowers both devices of the pair. The steps are 16 ps
    wide, so that a sample 9 ps off its time misses them."""
    steps = {}
    for device, time, least in lowest:
        assert NET_OF[device] not in steps
        steps[NET_OF[device]] = (vce(nets_at(time, {}, DELAYS))[device] - least, time, 16e-12)
    return steps


VCE_CASES = {
    "qfa_first_qcb_last": [("qfa", 480e-12, 0.5), ("qcb", 6480e-12, 0.25)],
    "qcb_first_qfa_last": [("qcb", 480e-12, 0.25), ("qfa", 6480e-12, 0.5)],
    "qdb_then_qha": [("qdb", 2980e-12, 0.4), ("qha", 5480e-12, 0.45)],
    "qhb_then_qda": [("qhb", 2980e-12, 0.45), ("qda", 5480e-12, 0.4)],
}


@pytest.mark.parametrize("lowest", VCE_CASES.values(), ids=VCE_CASES.keys())
def test_least_settled_vce_wherever_it_sits(tmp_path, lowest):
    steps = lows(*lowest)
    wanted = expected(steps)
    samples = sampled(steps)
    for device, time, least in lowest:
        values = [volts[device] for volts in samples]
        assert values.index(min(values)) == SAMPLES.index(time) and sorted(values)[1] > least + 0.01
        assert wanted["vce_min_v"][DEVICES.index(device)] == pytest.approx(least)

    found = accepted(run_delay(tmp_path, steps))
    for device, _, least in lowest:
        assert found["vce_min_v"][DEVICES.index(device)] == pytest.approx(least, abs=1e-6), device
    assert_figures(found, wanted)


def test_dips_between_samples_are_not_settled(tmp_path):
    # the ta dip ends 9 ps before the sample at 3.98 ns
    steps = {"cs_n": (0.75, 730e-12, 20e-12), "ta": (0.25, 3950e-12, 40e-12), "t": (0.3, 1500e-12, 20e-12)}
    wanted = expected(steps)
    assert wanted["vce_min_v"] == expected()["vce_min_v"]
    assert wanted["vce_min_transient_v"][1] == pytest.approx(0.4)
    assert wanted["vce_min_transient_v"][2] == pytest.approx(0.2)
    assert wanted["vds_max_v"] == [pytest.approx(1.2)]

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

    # The loop reuses peak, dip and sample, so a device after the first whose vector is missing is given values
    # left from the devices before it, and only the errors show the fault.
    assert re.search(rf'(?m)^Error: RHS ".*xdut\.{net}\b.*" invalid$', done.stderr)
    with pytest.raises(AssertionError):
        accepted(done)
