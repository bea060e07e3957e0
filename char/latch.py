from concurrent.futures import ThreadPoolExecutor

import numpy

from osvena.spice import read_wrdata, simulate

from .measure import charge, edge, settled

INPUT_SWING = 0.3
THRESHOLDS = (50, 50, 20, 80)
STEP = 0.2e-12                   # largest time step of the delay runs
TRIAL_STEP = 0.5e-12             # and of the setup and hold trials
SEARCH_STEPS = 7                 # bisections of each setup and hold search, after its two bracket runs
# A slow D edge must not begin before the falling clock's own disturbance of a held output has passed, so a hold
# can run longer than a setup.
SEARCH_RANGES = {"setup": (-25e-12, 35e-12), "hold": (-25e-12, 75e-12)}
MARGIN = 0.1                     # a stated setup or hold lies this share of its size beyond the boundary found
CLOCK_FALL = 150e-12             # CK's fall in a setup or hold trial
QUIET = 50e-12                   # before any edge of a trial, as the search range and the slowest ramp allow
SETTLE = 250e-12                 # from that fall to the check of the stored value
VECTORS = "v(d) v(d_n) v(ck) v(ck_n) v(q) v(q_n) i(vd) i(vdn) i(vck) i(vckn) i(vccdut)"
TIME, D, D_N, CK, CK_N, Q, Q_N, I_D, I_D_N, I_CK, I_CK_N, I_VCC = range(12)

# the clocked run: CK falls, D rises, CK rises, CK falls, D falls, CK rises
# D moves long before CK rises, because the emitters of the pair that is off settle slowly on their small current,
# and a clock edge must meet the held state settled, as a static start gives it.
CLOCKED = (100e-12, 150e-12, 2100e-12, 2300e-12, 2350e-12, 4300e-12)
CLOCKED_STOP = 4500e-12
CLOCKED_STEP = 1e-12
# the transparent run: D rises, then falls
TRANSPARENT = (300e-12, 700e-12)
TRANSPARENT_STOP = 1100e-12


class LatchError(Exception):
    pass


# DECKS

def wave(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def steps(vdd, start_high, edges):
    """Points of a waveform between the input levels that starts high or low and turns at each (start, ramp)."""
    low, high = vdd - INPUT_SWING, vdd
    level = high if start_high else low
    points = [(0, level)]
    for start, ramp in edges:
        points.append((start, level))
        level = low if level == high else high
        points.append((start + ramp, level))
    return points


def complement(points, vdd):
    low = vdd - INPUT_SWING
    return [(time, vdd if abs(level - low) < 1e-9 else low) for time, level in points]


def deck(corner, netlists, vbias, data, clock, load, stop, step, output):
    """A transient of the latch with D and CK given as points, VBIAS held at the bias cell's own value."""
    vdd = corner["vdd"]
    return "\n".join([
        f"osv_latch_1 at {corner['name']}, load {load} pF",
        netlists,
        "vcc vcc 0 {vdd}",
        "vccdut vcc vccdut 0",
        f"vbias vbias 0 {vbias:.6g}",
        f"vd d 0 {wave(data)}",
        f"vdn d_n 0 {wave(complement(data, vdd))}",
        f"vck ck 0 {wave(clock)}",
        f"vckn ck_n 0 {wave(complement(clock, vdd))}",
        "xdut d d_n ck ck_n q q_n vccdut 0 vbias osv_latch_1",
        f"cq q 0 {load}p",
        f"cqn q_n 0 {load}p",
        ".control",
        f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
        f"wrdata {output} {VECTORS}",
        ".endc",
        ".end",
    ]) + "\n"


def transparent_deck(corner, netlists, vbias, ramp, load, output):
    data = steps(corner["vdd"], False, [(TRANSPARENT[0], ramp), (TRANSPARENT[1], ramp)])
    return deck(corner, netlists, vbias, data, [(0, corner["vdd"])], load, TRANSPARENT_STOP, STEP, output)


def clocked_deck(corner, netlists, vbias, data_ramp, clock_ramp, load, output):
    fall, rise, next_rise = CLOCKED[0], CLOCKED[2], CLOCKED[5]
    data = steps(corner["vdd"], False, [(CLOCKED[1], data_ramp), (CLOCKED[4], data_ramp)])
    clock = steps(corner["vdd"], True, [(fall, clock_ramp), (rise, clock_ramp), (CLOCKED[3], clock_ramp),
                                        (next_rise, clock_ramp)])
    return deck(corner, netlists, vbias, data, clock, load, CLOCKED_STOP, CLOCKED_STEP, output)


def trial_deck(corner, netlists, vbias, kind, rising, offset, data_ramp, clock_ramp, load, output):
    """D's 50% crossing lies offset before CK's falling 50% crossing (setup) or after it (hold). For setup D moves to
    the new value, which the latch must store; for hold D leaves the stored value, which the latch must keep. With
    no offset D stays where it starts."""
    clock_middle = CLOCK_FALL + clock_ramp / 2
    starts_high = not rising
    edges = []
    if offset is not None:
        data_middle = clock_middle - offset if kind == "setup" else clock_middle + offset
        edges.append((data_middle - data_ramp / 2, data_ramp))
    data = steps(corner["vdd"], starts_high, edges)
    clock = steps(corner["vdd"], True, [(CLOCK_FALL, clock_ramp)])
    return deck(corner, netlists, vbias, data, clock, load, CLOCK_FALL + SETTLE + 20e-12, TRIAL_STEP, output)


# RUNS

def read(folder, name):
    return read_wrdata(folder / f"{name}.txt", 11).T


def stored_high(data, at):
    return settled(data[TIME], data[Q], at) > settled(data[TIME], data[Q_N], at)


def standing(data, start, allowed, still=None):
    """Whether Q and Q_N each stay within allowed volts, from start to the end, of where they stood at start, or of
    where the run still, in which D stays, puts them at each moment."""
    time = data[TIME]
    later = time >= start
    for index in (Q, Q_N):
        if still is None:
            expected = settled(time, data[index], start)
        else:
            if still[TIME][0] > start or still[TIME][-1] < time[-1]:
                raise LatchError("the run in which D stays does not span the trial")
            expected = numpy.interp(time[later], still[TIME], still[index])
        if max(abs(data[index][later] - expected)) > allowed:
            return False
    return True


def works(corner, netlists, vbias, folder, name, kind, rising, offset, data_ramp, clock_ramp, load, allowed,
          still=None):
    """Whether the latch does its job. Setup: a rising D must be stored, and a falling one too, SETTLE after CK
    falls. Hold: D leaves the stored value after CK falls, and neither output may move by more than allowed from
    the run still, in which D stays."""
    simulate(folder, name, trial_deck(corner, netlists, vbias, kind, rising, offset, data_ramp, clock_ramp, load,
                                      f"{name}.txt"))
    data = read(folder, name)
    if kind == "setup":
        return stored_high(data, CLOCK_FALL + SETTLE) == rising
    return standing(data, QUIET, allowed, still)


def run_still(corner, netlists, vbias, folder, name, rising, data_ramp, clock_ramp, load):
    """A hold trial's run in which D stays."""
    simulate(folder, name, trial_deck(corner, netlists, vbias, "hold", rising, None, data_ramp, clock_ramp, load,
                                      f"{name}.txt"))
    return read(folder, name)


def boundary(corner, netlists, vbias, folder, name, kind, rising, data_ramp, clock_ramp, load, allowed):
    """The least offset at which the latch still works, by bisection over a fixed count of runs.

    The falling clock itself moves a held output, because the hold pair's emitters must be pulled down before it
    takes the tail over from the data pair. A hold trial is therefore judged against a run in which D stays, as
    sign-off's arcs check judges it, and only what D adds counts."""
    still = None
    if kind == "hold":
        still = run_still(corner, netlists, vbias, folder, f"{name}_still", rising, data_ramp, clock_ramp, load)
    low, high = SEARCH_RANGES[kind]
    if works(corner, netlists, vbias, folder, f"{name}_low", kind, rising, low, data_ramp, clock_ramp, load, allowed,
             still):
        raise LatchError(f"{name}: the latch still works with {kind} {low * 1e12:g} ps, below the search range")
    if not works(corner, netlists, vbias, folder, f"{name}_high", kind, rising, high, data_ramp, clock_ramp, load,
                 allowed, still):
        raise LatchError(f"{name}: the latch fails with {kind} {high * 1e12:g} ps, above the search range")
    for step in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if works(corner, netlists, vbias, folder, f"{name}_{step}", kind, rising, middle, data_ramp, clock_ramp, load,
                 allowed, still):
            high = middle
        else:
            low = middle
    return high


def stated(found):
    """The constraint that the library states: the boundary found, moved outward by MARGIN of its size."""
    return found + MARGIN * abs(found)


def transparent_figures(data, vdd):
    """D to Q and D_N to Q_N, each edge, with the input charges and the supply in both states."""
    time = data[TIME]
    inputs = (vdd - INPUT_SWING, vdd)
    first, second = TRANSPARENT
    q_levels = (settled(time, data[Q], first - 5e-12), settled(time, data[Q], second - 5e-12))
    q_n_levels = (settled(time, data[Q_N], second - 5e-12), settled(time, data[Q_N], first - 5e-12))
    figures = {}
    for pin, output, stimulus, levels, rises_first in (("Q", Q, D, q_levels, True), ("Q_N", Q_N, D_N, q_n_levels, False)):
        for start, rising in ((first, rises_first), (second, not rises_first)):
            delay, transition = edge(time, data[stimulus], data[output], start - 1e-12, inputs, levels, rising, rising,
                                     THRESHOLDS)
            kind = "rise" if rising else "fall"
            figures[pin, f"cell_{kind}"] = delay
            figures[pin, f"{kind}_transition"] = transition
    window = second - first - 10e-12
    for pin, current in (("D", I_D), ("D_N", I_D_N)):
        charges = [abs(charge(time, data[current], start, start + 5e-12, start + window)) for start in (first, second)]
        figures[pin, "capacitance"] = sum(charges) / len(charges) / INPUT_SWING
    figures["supply", "CK & D"] = settled(time, data[I_VCC], second - 5e-12)
    figures["supply", "CK & !D"] = settled(time, data[I_VCC], first - 5e-12)
    return figures


def clock_edges(time, clock, outputs, edges, vdd):
    """CK to Q and to Q_N at two rises of CK, (start, end) each, where Q rises at the first. Each output edge runs
    from the level it held just before CK rose to the level it settles at before end, so that a held output, which
    the upper pair that is off pulls a little, is measured from where it stood."""
    inputs = (vdd - INPUT_SWING, vdd)
    figures = {}
    for pin, rises_first in (("Q", True), ("Q_N", False)):
        output = outputs[pin]
        for (start, end), rising in zip(edges, (rises_first, not rises_first)):
            levels = sorted((settled(time, output, start - 5e-12), settled(time, output, end - 5e-12)))
            delay, transition = edge(time, clock, output, start - 1e-12, inputs, tuple(levels), True, rising,
                                     THRESHOLDS)
            kind = "rise" if rising else "fall"
            figures[pin, f"cell_{kind}"] = delay
            figures[pin, f"{kind}_transition"] = transition
    return figures


def clocked_figures(data, vdd):
    """CK to Q and to Q_N for each edge from CK's rise, with the clock inputs' charges and the supply while holding."""
    time = data[TIME]
    fall, data_rise, rise, second_fall, data_fall, next_rise = CLOCKED
    figures = clock_edges(time, data[CK], {"Q": data[Q], "Q_N": data[Q_N]},
                          ((rise, second_fall), (next_rise, CLOCKED_STOP)), vdd)
    for pin, current in (("CK", I_CK), ("CK_N", I_CK_N)):
        charges = [abs(charge(time, data[current], start, start + 5e-12, start + 90e-12))
                   for start in (fall, rise)]
        figures[pin, "capacitance"] = sum(charges) / len(charges) / INPUT_SWING
    figures["supply", "!CK & D"] = settled(time, data[I_VCC], rise - 5e-12)
    figures["supply", "!CK & !D"] = settled(time, data[I_VCC], next_rise - 5e-12)
    return figures


def constraints(corner, netlists, vbias, folder, slews, ramp, load, allowed, workers):
    """Setup and hold against CK's fall, for each D edge, over D slew by CK slew. A held output may move by allowed
    volts."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for kind in ("setup", "hold"):
            for rising in (True, False):
                for row, data_slew in enumerate(slews):
                    for column, clock_slew in enumerate(slews):
                        name = f"{kind}_{'rise' if rising else 'fall'}_{row}_{column}"
                        jobs[kind, rising, row, column] = pool.submit(
                            boundary, corner, netlists, vbias, folder, name, kind, rising, ramp(data_slew),
                            ramp(clock_slew), load, allowed)
        return {key: future.result() for key, future in jobs.items()}
