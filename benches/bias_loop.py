#!/usr/bin/env python3
"""Loop gain of osv_bias_1's regulation loop, broken between the follower's emitter F and the divider."""
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from osvena.spice import SpiceError, osdi_beside, read_wrdata, simulate, spiceinit  # noqa: E402

CELL = "osv_bias_1"
BREAK = ("f", "fm")
LOADS = (0, 32)
STEP_V = 2e-3
STEP_AT = 20e-9
STEP_STOP = 220e-9


class LoopError(Exception):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(netlist):
    """Move the divider's end of the rppd between F and FM onto a new net and drive it from F."""
    lines = logical_lines(netlist)
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) > 3 and "rppd" in (w.lower() for w in words):
            if {words[1].lower(), words[2].lower()} == set(BREAK):
                found.append(index)
    if len(found) != 1:
        raise LoopError(f"{CELL} has {len(found)} rppd between {BREAK[0]} and {BREAK[1]}, expected exactly 1")
    index = found[0]
    words = lines[index].split()
    end = 1 if words[1].lower() == BREAK[0] else 2
    words[end] = "loop_fb"
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"vloop loop_fb f dc 0 ac 1 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 10e-12:g} {STEP_V:g})")
    return "\n".join(lines) + "\n"


def load_lines(count):
    lines = []
    for number in range(count):
        lines.append(f"xload{number} vcc an y{number} yn{number} vcc 0 vbias osv_buf_1")
    return lines


def deck(header, netlist, buffer, loads, analysis):
    parts = [
        f"{CELL} loop, {loads} buffer loads",
        header,
        netlist,
        buffer,
        ".option noinit",
        "vcc vcc 0 {vdd}",
        "vinn vcc an 0.3",
        f"xbias vcc 0 vbias {CELL}",
        *load_lines(loads),
        ".control",
        *analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


AC = [
    "ac dec 40 1k 20g",
    "let loop = -v(xbias.f) / v(xbias.loop_fb)",
    "wrdata {out} real(loop) imag(loop)",
]
TRAN = [
    f"tran 2p {STEP_STOP:g} 0 5p",
    "wrdata {out} v(xbias.f)",
]


# ANALYSIS

def margin(frequency, loop):
    """Least phase margin over the 0 dB crossings of the loop gain, and the frequency of that crossing."""
    magnitude = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if abs(phase[0]) > 30:
        raise LoopError(f"loop gain has {phase[0]:.0f} degrees at {frequency[0]:g} Hz, so the feedback is not negative")
    if magnitude[0] <= 0:
        raise LoopError(f"loop gain is {magnitude[0]:.1f} dB at {frequency[0]:g} Hz")
    crossings = numpy.nonzero((magnitude[:-1] > 0) != (magnitude[1:] > 0))[0]
    if not len(crossings):
        raise LoopError(f"loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    least = None
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        pm = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if least is None or pm < least[0]:
            least = (pm, at)
    return least


def response(time, value, start):
    """Times after the step and the response scaled so that it runs from 0 before the step to 1 at the end."""
    before = value[time < start]
    later = time > start
    if not len(before) or numpy.count_nonzero(later) < 3:
        raise LoopError("the step response does not span the step")
    step = value[later][-1] - before[-1]
    if abs(step) < 1e-9:
        raise LoopError("the step response does not move")
    return time[later], (value[later] - before[-1]) / step


def overshoot(time, value, start):
    """Overshoot of a step response past its final value, as a fraction of the step."""
    _, scaled = response(time, value, start)
    return max(0.0, float(numpy.max(scaled)) - 1)


def rise_time(time, value, start):
    """Time from 10% to 90% of the step, at the first crossing of each."""
    later, scaled = response(time, value, start)
    return later[numpy.argmax(scaled >= 0.9)] - later[numpy.argmax(scaled >= 0.1)]


def margin_of_damping(zeta):
    """Phase margin of the two-pole loop whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def predicted_overshoot(pm):
    """Overshoot of the closed two-pole loop with phase margin pm, found by bisection on the damping."""
    if pm <= 0:
        raise LoopError(f"a phase margin of {pm:.1f} degrees has no step response")
    if pm >= margin_of_damping(1):
        return 0.0
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if margin_of_damping(middle) < pm:
            low = middle
        else:
            high = middle
    zeta = (low + high) / 2
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# RUN

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        buffer = Path("cdl/osv_buf_1.cdl").read_text()
    except (KeyError, OSError) as missing:
        print(f"bias_loop: {missing}", file=sys.stderr)
        return 2
    try:
        (folder / ".spiceinit").write_text(spiceinit(osdi_beside(header)))
        broken = break_loop(netlist)
        for loads in LOADS:
            name = f"ac_{loads}"
            analysis = [line.replace("{out}", f"{name}.txt") for line in AC]
            simulate(folder, name, deck(header, broken, buffer, loads, analysis))
            rows = read_wrdata(folder / f"{name}.txt", 2)
            pm, ugf = margin(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
            suffix = "" if loads == 0 else f"_{loads}"
            print(f"pm{suffix}_deg = {pm:.2f}")
            print(f"ugf{suffix}_mhz = {ugf / 1e6:.1f}")
            if loads == 0:
                unloaded, unloaded_ugf = pm, ugf

        analysis = [line.replace("{out}", "step.txt") for line in TRAN]
        simulate(folder, "step", deck(header, broken, buffer, 0, analysis))
        rows = read_wrdata(folder / "step.txt", 1)
        fraction = overshoot(rows[:, 0], rows[:, 1], STEP_AT)
        predicted = predicted_overshoot(unloaded)
        ugf_step = 0.35 / rise_time(rows[:, 0], rows[:, 1], STEP_AT)
        print(f"ugf_step_mhz = {ugf_step / 1e6:.1f}")
        print(f"ugf_gap_pct = {100 * abs(ugf_step / unloaded_ugf - 1):.2f}")
        print(f"overshoot_pct = {100 * fraction:.3f}")
        print(f"overshoot_predicted_pct = {100 * predicted:.3f}")
        print(f"overshoot_gap_pct = {100 * abs(fraction - predicted):.3f}")
    except (LoopError, SpiceError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
