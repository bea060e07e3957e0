import math
import operator
import re
from collections import Counter
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "buf.sp"
CASES = ROOT / "tests" / "cases"

BITS = 11
HIGH = 2.45                  # V, stand-in output with its side off
EMITTER = 1.45               # V, stand-in net e
TAIL_VDS = 0.9               # V, stand-in nets d and s
SUPPLY_MA = 1.0              # stand-in current from VCC to VEE
SEARCH_STEP = 190 / 256      # GHz, 10 to 200 GHz after eight halvings
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"(\w+) =(?: (.*))?")


def bench_text():
    return BENCH.read_text()


def bench_figures():
    return Counter(re.findall(r"(?m)^\s*echo (\w+) = ", bench_text()))


def bench_message():
    return decks.message(BENCH)


# RUNNING THE BENCH

def bench_lines():
    return decks.lines(BENCH)


def run(folder, standin, vdd=2.5, **params):
    deck = ["osv_buf_1 bench on stand-in cells", f".param vdd={vdd}"]
    deck += [f".param {name}={value}" for name, value in params.items()]
    deck += [(CASES / "buf_standin_bias.sp").read_text(), (CASES / standin).read_text(), *bench_lines()]
    done = decks.ngspice(folder, "buf", deck)
    assert done.returncode == 0, f"ngspice exit {done.returncode}, see {folder / 'buf.log'}"
    assert "Doing analysis" in done.stdout, f"no analysis ran, see {folder / 'buf.log'}"
    return done.stdout, done.stderr


def run_pole(folder, swing, pole, y=None, y_n=None, vdd=2.5):
    params = {"swing": swing, "pole": pole}
    for bit in range(BITS):
        params[f"shift_y{bit}"] = (y or {}).get(bit, 0)
        params[f"shift_y_n{bit}"] = (y_n or {}).get(bit, 0)
    return run(folder, "buf_standin_pole.sp", vdd, **params)


def assert_clean(stdout, stderr):
    trouble = [line for line in (stdout + stderr).splitlines() if re.search(r"(?i)error|failed|warning", line)]
    assert not trouble, trouble[:3]


# PRINTED FIGURES

def printed(stdout):
    return decks.printed(stdout, bench_figures())


def figures(stdout, fmax=True):
    """The echoed figures as numbers. fmax True wants fmax_ghz, False the search's message, None either."""
    found = printed(stdout)
    for name, words in found.items():
        for word in words:
            assert NUMBER.fullmatch(word), f"{name} = {word!r}"
    counts = Counter({name: len(words) for name, words in found.items()})
    wanted = bench_figures()
    message = stdout.splitlines().count(bench_message())
    if fmax is None:
        fmax = "fmax_ghz" in counts
    if not fmax:
        del wanted["fmax_ghz"]
    assert counts == wanted
    assert message == (0 if fmax else 1), f"the fmax message is printed {message} times"
    return {name: [float(word) for word in words] for name, words in found.items()}


# STAND-IN WAVEFORMS

def levels(swing, shifts, data):
    """Settled level of one output in each bit. data is 1 in the bits where that output is high."""
    return [HIGH - swing * (1 - data(bit)) + shifts.get(bit, 0) for bit in range(BITS)]


def y_high(bit):
    return bit % 2    # the source starts low, so y is low in the even bits


def y_n_high(bit):
    return 1 - bit % 2


def bases(swing):
    """Settled levels of a and a_n in each bit. The driver takes no steps, so they are the plain levels of y and
    y_n."""
    return levels(swing, {}, y_high), levels(swing, {}, y_n_high)


def expected(swing, pole, y=None, y_n=None):
    """The figures that the pole stand-in gives, from its levels alone. The collector steps at mid-bit, so before
    it every output already holds its new bit's level with the last bit's step."""
    y, y_n = y or {}, y_n or {}
    assert not {8, 9} & (y.keys() | y_n.keys()), "steps in bits 8 and 9 would move the measured edges"

    def reached(swing, shifts, data):
        settled = levels(swing, shifts, data)
        early = [HIGH - swing * (1 - data(bit)) + shifts.get(bit - 1, 0) for bit in range(1, BITS)]
        return settled, settled + early

    y_settled, y_all = reached(swing, y, y_high)
    y_n_settled, y_n_all = reached(swing, y_n, y_n_high)
    a, a_n = bases(swing)
    return {
        "swing_mv": [(y_settled[9] - y_settled[10]) * 1e3, (y_n_settled[10] - y_n_settled[9]) * 1e3],
        "vce_max_v": [max(y_n_all) - EMITTER, max(y_all) - EMITTER],
        "vbc_max_v": [max(map(operator.sub, a, y_n_settled)), max(map(operator.sub, a_n, y_settled))],
        "vce_min_transient_v": [min(y_n_all) - EMITTER, min(y_all) - EMITTER],
        "vds_max_v": [TAIL_VDS],
        "supply_ma": [SUPPLY_MA],
        "delay_ps": [pole * math.log(2) * 1e12] * 2,
    }


def assert_figures(found, wanted):
    for name, values in wanted.items():
        # Each stage switches at the first time point past its input's crossing, so a delay is good to one step
        # of the bench's main run (0.5 ps).
        tolerance = 0.5 if name == "delay_ps" else 1e-6
        assert found[name] == pytest.approx(values, abs=tolerance), name


def hand_fmax(swing, pole):
    """One pole after a hard switch swings swing * tanh(1 / (4 f pole)) peak to peak at a square wave of f."""
    return 1 / (4 * pole * math.atanh(0.25 / swing)) / 1e9


# GOOD RUN

@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return run_pole(tmp_path_factory.mktemp("buf_good"), 0.3, 5e-12)


def test_good_run_prints_every_figure(good_run):
    stdout, stderr = good_run
    assert_clean(stdout, stderr)
    found = figures(stdout)
    assert_figures(found, expected(0.3, 5e-12))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("swing_mv = 300", "swing_mv = 3O0", 1),
    lambda text: text.replace("supply_ma = ", "supply_ma = \nWarning: ", 1),
    lambda text: text.replace("vds_max_v = 0.9\n", "", 1),
    lambda text: text.replace("delay_ps = ", "delay_ps = 1.2 ", 1),
    lambda text: text + "fmax_ghz = 10\n",
], ids=["letter", "cut_by_warning", "missing", "two_values", "extra"])
def test_garbled_output_is_refused(good_run, garble):
    stdout, _ = good_run
    figures(stdout)
    garbled = garble(stdout)
    assert garbled != stdout
    with pytest.raises(AssertionError):
        figures(garbled)


# LARGEST SETTLED VBC

def vbc_case(qr_bit, qr_largest, ql_bit, ql_largest):
    """Steps on the collectors that set the qr sample of qr_bit and the ql sample of ql_bit. QR reads a on its
    base and y_n on its collector, QL a_n and y."""
    a, a_n = bases(0.3)
    y_step = a_n[ql_bit] - ql_largest - levels(0.3, {}, y_high)[ql_bit]
    y_n_step = a[qr_bit] - qr_largest - levels(0.3, {}, y_n_high)[qr_bit]
    return {ql_bit: y_step}, {qr_bit: y_n_step}


# QR's base is high in the odd bits and QL's in the even ones (0 and 10 among them), so a peak where a device's base
# is low takes a collector step of over 600 mV. Each pair of cases swaps the larger value between the devices.
VBC_CASES = {
    "qr_first_ql_last_qr_larger": (0, 0.405, 10, 0.36),
    "qr_first_ql_last_ql_larger": (0, 0.36, 10, 0.405),
    "ql_first_qr_last_ql_larger": (10, 0.36, 0, 0.405),
    "ql_first_qr_last_qr_larger": (10, 0.405, 0, 0.36),
    "qr_middle_first_qr_larger": (3, 0.39, 6, 0.35),
    "ql_middle_first_ql_larger": (6, 0.35, 3, 0.39),
    "both_first": (0, 0.37, 0, 0.38),
    "both_last": (10, 0.38, 10, 0.37),
}


@pytest.mark.parametrize("case", VBC_CASES.values(), ids=VBC_CASES.keys())
def test_largest_settled_vbc_wherever_it_sits(tmp_path, case):
    qr_bit, qr_largest, ql_bit, ql_largest = case
    y, y_n = vbc_case(*case)
    wanted = expected(0.3, 5e-12, y, y_n)
    a, a_n = bases(0.3)
    qr_samples = list(map(operator.sub, a, levels(0.3, y_n, y_n_high)))
    ql_samples = list(map(operator.sub, a_n, levels(0.3, y, y_high)))
    assert qr_samples.index(max(qr_samples)) == qr_bit and sorted(qr_samples)[-2] < qr_largest - 0.01
    assert ql_samples.index(max(ql_samples)) == ql_bit and sorted(ql_samples)[-2] < ql_largest - 0.01
    assert wanted["vbc_max_v"] == pytest.approx([qr_largest, ql_largest])

    stdout, stderr = run_pole(tmp_path, 0.3, 5e-12, y, y_n)
    assert_clean(stdout, stderr)
    found = figures(stdout, fmax=None)
    assert found["vbc_max_v"] == pytest.approx([qr_largest, ql_largest], abs=1e-6)
    assert_figures(found, wanted)


def test_lifts_between_samples_are_not_settled(tmp_path):
    # A collector step holds from mid-bit to mid-bit, so just after the edge of bit 5 y_n is already low and still
    # 200 mV down, and QR's VBC stands at 0.5 V until the middle of the bit, between two samples. The step on y
    # does the same to QL after the edge of bit 8.
    y, y_n = {7: -0.15}, {4: -0.2}
    wanted = expected(0.3, 5e-12, y, y_n)
    assert wanted["vbc_max_v"] == expected(0.3, 5e-12)["vbc_max_v"] == pytest.approx([0.3, 0.3])
    a, a_n = bases(0.3)
    assert a[5] - (levels(0.3, {}, y_n_high)[5] + y_n[4]) == pytest.approx(0.5)
    assert a_n[8] - (levels(0.3, {}, y_high)[8] + y[7]) == pytest.approx(0.45)

    stdout, stderr = run_pole(tmp_path, 0.3, 5e-12, y, y_n)
    assert_clean(stdout, stderr)
    assert_figures(figures(stdout, fmax=None), wanted)


# FMAX

@pytest.mark.parametrize("swing,swing_n,fmax", [
    (0.249, 0.249, None),
    (0.251, 0.251, 200 - SEARCH_STEP),
    (0.251, 0.249, None),
    (0.249, 0.251, None),
])
def test_fmax_threshold_at_250_mv(tmp_path, swing, swing_n, fmax):
    stdout, stderr = run(tmp_path, "buf_standin_switch.sp", swing=swing, swing_n=swing_n)
    assert_clean(stdout, stderr)
    found = figures(stdout, fmax=fmax is not None)
    assert found["swing_mv"] == pytest.approx([swing * 1e3, swing_n * 1e3], abs=1e-6)
    if fmax is not None:
        assert found["fmax_ghz"] == [pytest.approx(fmax, abs=1e-3)]


@pytest.mark.parametrize("swing,pole", [(0.3, 5e-12), (0.4, 3e-12)])
def test_fmax_of_one_pole(tmp_path, swing, pole):
    stdout, stderr = run_pole(tmp_path, swing, pole)
    assert_clean(stdout, stderr)
    (fmax,) = figures(stdout)["fmax_ghz"]
    # The bench steps at a hundredth of the period and the stand-in switches inside one step, so its swing reads
    # up to 3 mV low. That can put fmax 3% under the search point below the hand value.
    hand = hand_fmax(swing, pole)
    assert 10 < hand < 200
    assert hand * 0.97 - SEARCH_STEP < fmax <= hand


# FAILED MEASURES

def test_outputs_that_never_cross_void_the_run(tmp_path):
    stdout, stderr = run(tmp_path, "buf_standin_stuck.sp")
    failed = decks.failed_measures(stdout, stderr)
    assert failed == {"rise_delay", "fall_delay"}

    # ngspice goes on past errors in a control block and exits 0, so the failure shows only in its output.
    for name in failed:
        assert len(re.findall(rf"(?<![\w.]){name}\b", bench_text())) > 1, f"nothing in the bench uses {name}"
        assert re.search(rf'(?m)^Error: RHS "{name} .*" invalid$', stderr)
    assert re.findall(r"(?m)^Error: &(\w+): no such variable\.$", stderr) == ["rise_ps", "fall_ps"]
    assert printed(stdout)["delay_ps"] == ["", ""]
    with pytest.raises(AssertionError, match="delay_ps"):
        figures(stdout, fmax=False)

    # the figures that do not rest on the delays
    rest = {name: words for name, words in printed(stdout).items() if name != "delay_ps"}
    assert rest == {"swing_mv": ["0", "0"], "vce_max_v": ["0.7", "1"], "vbc_max_v": ["0.3", "-0.3"],
                    "vce_min_transient_v": ["0.7", "1"], "vds_max_v": ["0.9"], "supply_ma": ["1"]}
    assert stdout.splitlines().count(bench_message()) == 1


def test_samples_past_a_stopped_run_void_it(tmp_path):
    # The largest of the samples taken before the stop is printed as a number, so only the errors void the run.
    stdout, stderr = run(tmp_path, "buf_standin_cut.sp")
    assert "Timestep too small; time = 1.1e-09" in stderr
    failed = decks.failed_measures(stdout, stderr)
    assert {"qr_sample", "ql_sample"} <= failed
    for name in ("qr_sample", "ql_sample"):
        assert len(re.findall(rf"(?m)^Error: measure\s+{name}\s+find\(AT\) : out of interval$", stderr)) == 6
    with pytest.raises(AssertionError):
        assert_clean(stdout, stderr)


# THE HIGHEST SUPPLY

def test_highest_supply_leaves_the_fmax_search_out(tmp_path):
    # The runs at 2.625 V judge headroom only. The supply current must not take the name that the search's test
    # reads the supply from, or those runs search again.
    stdout, stderr = run_pole(tmp_path, 0.3, 5e-12, vdd=2.625)
    assert_clean(stdout, stderr)
    found = printed(stdout)
    assert "fmax_ghz" not in found and found["supply_ma"]
    assert stdout.splitlines().count(bench_message()) == 0
