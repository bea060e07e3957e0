import re
from collections import Counter
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias.sp"
CASES = ROOT / "tests" / "cases"

VDD = 2.5
DEVICES = ("qd", "qn", "q1", "q4", "q5", "qc", "q6")
FIGURES = Counter({"tail_error_pct": 1, "supply_ma": 1, "vce_max_v": 7, "vbc_max_v": 7, "vds_max_v": 3,
                   "startup_vds_v": 2, "vbias_at_1v6_v": 1, "startup_us": 1, "starts": 1, "settle_ns": 1})
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
MEASURED = re.compile(r"\w+\s+=\s.*")

# base, collector and emitter of each HBT in the schematic
TERMINALS = {"qd": ("vcc", "vcc", "cn"), "qn": ("cn", "cn", "en"), "q1": ("cn", "c1", "e1"), "q4": ("c1", "c4", "p"),
             "q5": ("cn", "c5", "p"), "qc": ("vcc", "vcc", "c4"), "q6": ("c5", "x", "f")}
SET = ("cn", "c1", "c4", "c5", "x")    # stand-in nets whose levels and lifts each case sets

# Within 0.9 to 1.09 ms these lifts raise the VBC of q1, q4, q5 and q6 by 0.3 V, so that only a reading at the end
# of the run gives the settled values.
LIFTS = {"cn": 0.3, "c4": -0.3, "x": -0.3}


# RUNNING THE BENCH

def simulate(folder, levels, cell=None):
    deck = ["osv_bias_1 bench on stand-in cells", f".param vdd={VDD}"]
    deck += [f".param {net}_level={levels[net]!r} {net}_lift={LIFTS.get(net, 0)!r}" for net in SET]
    deck += [cell or (CASES / "bias_standin_cell.sp").read_text(), (CASES / "bias_standin_loads.sp").read_text(),
             *decks.lines(BENCH)]
    done = decks.ngspice(folder, "bias", deck)
    return done


def accepted(done):
    """The figures of a run that sign-off would take. Figures and measures such as tail_error_pct print the word
    error in their names, so only other lines count as trouble."""
    assert done.returncode == 0, f"ngspice exit {done.returncode}"
    assert "Doing analysis" in done.stdout, "no analysis ran"
    trouble = [line for line in decks.trouble(done.stdout, done.stderr) if not MEASURED.fullmatch(line)]
    assert not trouble, trouble[:3]
    found = decks.printed(done.stdout, FIGURES)
    for name, words in found.items():
        for word in words:
            assert NUMBER.fullmatch(word), f"{name} = {word!r}"
    assert Counter({name: len(words) for name, words in found.items()}) == FIGURES
    assert decks.message(BENCH) not in done.stdout.splitlines()
    return {name: [float(word) for word in words] for name, words in found.items()}


# STAND-IN BY HAND

def vbc_at(levels, lifted=False):
    volts = {"vcc": VDD} | {net: levels[net] + (LIFTS.get(net, 0) if lifted else 0) for net in SET}
    return [volts[TERMINALS[device][0]] - volts[TERMINALS[device][1]] for device in DEVICES]


# SETTLED VBC

# levels of the set nets at the end of the run, V
LEVELS = {
    "rising": {"cn": 1.6, "c1": 1.8, "c4": 1.7, "c5": 1.35, "x": 0.945},
    "falling": {"cn": 1.6, "c1": 1.195, "c4": 0.945, "c5": 1.5, "x": 1.7},
}


@pytest.mark.parametrize("order", LEVELS)
def test_settled_vbc_of_each_device(tmp_path, order):
    levels = LEVELS[order]
    wanted = vbc_at(levels)
    # qd, qn and qc have their bases on their collectors
    assert [wanted[DEVICES.index(device)] for device in ("qd", "qn", "qc")] == [0, 0, 0]
    inner = [wanted[DEVICES.index(device)] for device in ("q1", "q4", "q5", "q6")]
    assert inner == sorted(inner, reverse=order == "falling") and len(set(inner)) == 4
    assert max(inner) == pytest.approx(0.405)
    lifted = vbc_at(levels, lifted=True)
    assert all(high > low + 0.29 for high, low in zip(lifted, wanted) if low != 0)

    found = accepted(simulate(tmp_path, levels))
    assert found["vbc_max_v"] == pytest.approx(wanted, abs=1e-6)


# MISSING NETS

def without(net):
    cell, count = re.subn(rf"(?m)^(\w+) {net} VEE", rf"\1 {net}_moved VEE",
                          (CASES / "bias_standin_cell.sp").read_text())
    assert count == 1
    return cell


# c4 is the collector of q4 and the emitter of qc. The bench hangs a 1 nA leak on c5, which makes the net whether
# the cell has it or not.
@pytest.mark.parametrize("net", ["c4", pytest.param("c5", marks=pytest.mark.xfail(
    strict=True, reason="the bench's leak source on xbias.c5 makes the net, so a cell without it runs clean"))])
def test_missing_net_leaves_no_figure_from_another_device(tmp_path, net):
    done = simulate(tmp_path, LEVELS["rising"], without(net))
    with pytest.raises(AssertionError):
        accepted(done)
    assert re.search(rf'(?m)^Error: RHS ".*\bv\(xbias\.{net}\).*" invalid$', done.stderr)

    found = decks.printed(done.stdout, FIGURES)
    wanted = vbc_at(LEVELS["rising"])
    for index, device in enumerate(DEVICES):
        base, collector, emitter = TERMINALS[device]
        if net in (collector, emitter):
            assert found["vce_max_v"][index] == "", device
        if net in (base, collector):
            assert found["vbc_max_v"][index] == "", device
        else:
            assert float(found["vbc_max_v"][index]) == pytest.approx(wanted[index], abs=1e-6), device


def test_missing_source_leaves_no_figure_from_another_transistor(tmp_path):
    done = simulate(tmp_path, LEVELS["rising"], without("s2"))
    assert re.search(r'(?m)^Error: RHS ".*\bv\(xbias\.s2\).*" invalid$', done.stderr)
    with pytest.raises(AssertionError):
        accepted(done)
    found = decks.printed(done.stdout, FIGURES)
    assert found["vds_max_v"][1] == ""
