from osvena.spice import read_wrdata

from .latch import INPUT_SWING, clock_edges, complement, steps, wave
from .measure import charge, settled

VECTORS = "v(ck) v(ck_n) v(q) v(q_n) i(vck) i(vckn) i(vccdut)"
TIME, CK, CK_N, Q, Q_N, I_CK, I_CK_N, I_VCC = range(8)

# CK rises (Q rises from the start state), falls, and rises again (Q falls). The internal nodes of the latch that
# holds settle slowly on its small current, so each edge comes 2 ns after the last, as sign-off's own runs place them.
EDGES = (300e-12, 2300e-12, 4300e-12)
STOP = 6300e-12
STEP = 1e-12

# the state that sign-off forces with start: Q low. CK starts low, so the master is transparent and takes Q_N from
# the slave that holds.
START = {"q": "low", "q_n": "high"}


def deck(corner, netlists, vbias, clock_ramp, load, output):
    """A transient of the divider from Q low, with VBIAS held at the bias cell's own value."""
    vdd = corner["vdd"]
    clock = steps(vdd, False, [(start, clock_ramp) for start in EDGES])
    levels = {"low": vdd - INPUT_SWING, "high": vdd}
    start = " ".join(f"v({net})={levels[level]:.6g}" for net, level in START.items())
    return "\n".join([
        f"osv_div2_1 at {corner['name']}, clock ramp {clock_ramp * 1e12:.3g} ps, load {load} pF",
        netlists,
        "vcc vcc 0 {vdd}",
        "vccdut vcc vccdut 0",
        f"vbias vbias 0 {vbias:.6g}",
        f"vck ck 0 {wave(clock)}",
        f"vckn ck_n 0 {wave(complement(clock, vdd))}",
        "xdut ck ck_n q q_n vccdut 0 vbias osv_div2_1",
        f"cq q 0 {load}p",
        f"cqn q_n 0 {load}p",
        f".ic {start}",
        ".control",
        f"tran {STEP:.3g} {STOP:.4g} 0 {STEP:.3g}",
        f"wrdata {output} {VECTORS}",
        ".endc",
        ".end",
    ]) + "\n"


def read(folder, name):
    return read_wrdata(folder / f"{name}.txt", 7).T


def figures(data, vdd):
    """CK to Q and to Q_N at each of the two toggles, the clock inputs' charges and the supply in both clock
    states."""
    time = data[TIME]
    first, fall, second = EDGES
    found = clock_edges(time, data[CK], {"Q": data[Q], "Q_N": data[Q_N]}, ((first, fall), (second, STOP)), vdd)
    for pin, current in (("CK", I_CK), ("CK_N", I_CK_N)):
        charges = [abs(charge(time, data[current], start, start + 5e-12, start + 150e-12)) for start in (first, fall)]
        found[pin, "capacitance"] = sum(charges) / len(charges) / INPUT_SWING
    found["supply", "CK"] = settled(time, data[I_VCC], fall - 5e-12)
    found["supply", "!CK"] = settled(time, data[I_VCC], first - 5e-12)
    return found
