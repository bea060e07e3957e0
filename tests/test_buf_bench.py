import math
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "buf.sp"
CASES = ROOT / "tests" / "cases"
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]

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


def run(folder, standin, **params):
    deck = ["osv_buf_1 bench on stand-in cells", ".param vdd=2.5"]
    deck += [f".param {name}={value}" for name, value in params.items()]
    deck += [(CASES / "buf_standin_bias.sp").read_text(), (CASES / standin).read_text(), *bench_lines()]
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / "buf.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "buf.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / "buf.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exit {done.returncode}, see {folder / 'buf.log'}"
    assert "Doing analysis" in done.stdout, f"no analysis ran, see {folder / 'buf.log'}"
    return done.stdout, done.stderr


def run_pole(folder, swing, pole, y=None, y_n=None):
    params = {"swing": swing, "pole": pole}
    for bit in range(BITS):
        params[f"shift_y{bit}"] = (y or {}).get(bit, 0)
        params[f"shift_y_n{bit}"] = (y_n or {}).get(bit, 0)
    return run(folder, "buf_standin_pole.sp", **params)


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


def expected(swing, pole, y=None, y_n=None):
    """The figures that the pole stand-in gives, from its levels alone. The collector steps at mid-bit, so before
    it every output already holds its new bit's level with the last bit's step."""
    y, y_n = y or {}, y_n or {}
    assert not {8, 9} & (y.keys() | y_n.keys()), "steps in bits 8 and 9 would move the measured edges"
    for bit in range(BITS):
        assert abs(y.get(bit, 0) - y_n.get(bit, 0)) <= swing - 0.05, f"bit {bit} would flip the outputs"

    def reached(swing, shifts, data):
        settled = levels(swing, shifts, data)
        early = [HIGH - swing * (1 - data(bit)) + shifts.get(bit - 1, 0) for bit in range(1, BITS)]
        return settled, settled + early

    y_settled, y_all = reached(swing, y, y_high)
    y_n_settled, y_n_all = reached(swing, y_n, y_n_high)
    return {
        "swing_mv": [(y_settled[9] - y_settled[10]) * 1e3, (y_n_settled[10] - y_n_settled[9]) * 1e3],
        "vce_max_v": [max(y_n_all) - EMITTER, max(y_all) - EMITTER],
        "vce_min_v": [min(y_n_settled) - EMITTER, min(y_settled) - EMITTER],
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


# LEAST SETTLED VCE

def vce_case(qr_bit, qr_least, ql_bit, ql_least):
    """Steps on the collectors that set the qr sample of qr_bit and the ql sample of ql_bit. vce_qr is read on
    y_n and vce_ql on y."""
    y_step = ql_least + EMITTER - levels(0.3, {}, y_high)[ql_bit]
    y_n_step = qr_least + EMITTER - levels(0.3, {}, y_n_high)[qr_bit]
    return {ql_bit: y_step}, {qr_bit: y_n_step}


# At any bit vce_qr - vce_ql = v(y_n) - v(y), which is positive in the even bits (0 and 10 among them). So when
# the qr sample of the first or last bit is the least, the ql least is lower still.
VCE_CASES = {
    "ql_first_ql_lower": (5, 0.60, 0, 0.55),
    "ql_first_qr_lower": (5, 0.55, 0, 0.60),
    "both_first": (0, 0.62, 0, 0.45),
    "qr_middle_qr_lower": (5, 0.55, 2, 0.60),
    "qr_middle_ql_lower": (5, 0.60, 2, 0.55),
    "both_middle": (5, 0.45, 5, 0.62),
    "ql_last_ql_lower": (5, 0.60, 10, 0.55),
    "ql_last_qr_lower": (5, 0.55, 10, 0.60),
    "both_last": (10, 0.62, 10, 0.45),
}


@pytest.mark.parametrize("case", VCE_CASES.values(), ids=VCE_CASES.keys())
def test_least_settled_vce_wherever_it_sits(tmp_path, case):
    qr_bit, qr_least, ql_bit, ql_least = case
    y, y_n = vce_case(*case)
    wanted = expected(0.3, 5e-12, y, y_n)
    qr_samples = [level - EMITTER for level in levels(0.3, y_n, y_n_high)]
    ql_samples = [level - EMITTER for level in levels(0.3, y, y_high)]
    assert qr_samples.index(min(qr_samples)) == qr_bit and sorted(qr_samples)[1] > qr_least + 0.01
    assert ql_samples.index(min(ql_samples)) == ql_bit and sorted(ql_samples)[1] > ql_least + 0.01
    assert wanted["vce_min_v"] == pytest.approx([qr_least, ql_least])

    stdout, stderr = run_pole(tmp_path, 0.3, 5e-12, y, y_n)
    assert_clean(stdout, stderr)
    found = figures(stdout, fmax=None)
    assert found["vce_min_v"] == pytest.approx([qr_least, ql_least], abs=1e-6)
    assert_figures(found, wanted)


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
    assert rest == {"swing_mv": ["0", "0"], "vce_max_v": ["0.7", "1"], "vce_min_v": ["0.7", "1"],
                    "vce_min_transient_v": ["0.7", "1"], "vds_max_v": ["0.9"], "supply_ma": ["1"]}
    assert stdout.splitlines().count(bench_message()) == 1
