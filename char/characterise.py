import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from osvena.spice import OSDI, SpiceError, read_wrdata, simulate, spiceinit

from . import div2, latch, liberty
from .measure import MeasureError, charge, edge, settled

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pair_balance  # noqa: E402
LIMITS = ROOT / "signoff" / "osvena.limits.toml"
CONFIG = ROOT / "signoff" / "osvena.toml"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"

SLEWS_NS = (0.005, 0.015, 0.04)       # 20% to 80% of the input swing
LOADS_PF = (0.005, 0.02, 0.05)
THRESHOLDS = (50, 50, 20, 80)         # input, output, slew lower and upper, in percent of each net's levels
INPUT_SWING = 0.3                     # inputs at the common levels, VCC - 0.3 V to VCC
FIRST_EDGE = 300e-12
SECOND_EDGE = 700e-12
STOP = 1100e-12
STEP = 0.2e-12
CAPACITANCE_FREQUENCY = 1e6
FILLERS = ("osv_fill_1", "osv_fill_2", "osv_fill_4")


class CharacteriseError(Exception):
    pass


# CORNERS AND MODELS

def level(text, vdd):
    """A level of the sign-off configuration: a number, vdd, or vdd plus or minus a number."""
    match = re.fullmatch(r"\s*(?:(vdd)\s*(?:([+-])\s*([0-9.]+))?|([0-9.]+))\s*", str(text))
    if not match:
        raise CharacteriseError(f"the level {text!r} is neither a number nor vdd plus or minus one")
    if match.group(4) is not None:
        return float(match.group(4))
    offset = float(match.group(3) or 0)
    return vdd - offset if match.group(2) == "-" else vdd + offset


def held_allowance(cell, pin, vdd, path=CONFIG):
    """Half the gap between an output's highest 0 and lowest 1 in the sign-off configuration, which a held output
    may move by when D changes after CK has fallen."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    entry = next((entry for entry in config.get("cell", []) if entry.get("name") == cell), None)
    if entry is None or pin not in entry.get("levels", {}):
        raise CharacteriseError(f"{path} gives no levels of {cell} pin {pin}")
    highest_zero, lowest_one = (level(text, vdd) for text in entry["levels"][pin])
    if lowest_one <= highest_zero:
        raise CharacteriseError(f"{path}: {cell} pin {pin} has its lowest 1 at or below its highest 0")
    return (lowest_one - highest_zero) / 2


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    found = {}
    for corner in limits.get("corner", []):
        try:
            found[corner["name"]] = {"name": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
                                     "temp": corner["temp"], "res": corner.get("res", "typ"),
                                     "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
        except KeyError as missing:
            raise CharacteriseError(f"{path}: a corner has no {missing}") from None
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def header(corner, kit_root):
    models = kit_root / MODELS
    mos = "mos_" + corner["process"]
    lines = [f"* {corner['name']}"]
    for library, section in (("cornerMOSlv.lib", mos), ("cornerMOShv.lib", mos), ("cornerRES.lib", f"res_{corner['res']}"),
                             ("cornerCAP.lib", f"cap_{corner['cap']}"), ("cornerHBT.lib", f"hbt_{corner['hbt']}"),
                             ("cornerDIO.lib", "dio_" + corner["process"])):
        if not (models / library).is_file():
            raise CharacteriseError(f"the kit has no {models / library}")
        lines.append(f".lib {models / library} {section}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}", ".option noinit"]
    return "\n".join(lines) + "\n"


# DECKS

def full_ramp(slew):
    """Seconds from 0% to 100% of a straight input ramp whose slew (ns) runs between the slew thresholds."""
    return slew * 1e-9 / ((THRESHOLDS[3] - THRESHOLDS[2]) / 100)


def buffer_deck(corner, netlists, slew, load, output):
    """A transient of the buffer on the extracted bias cell: A rises (A_N falls) at the first edge and falls at the
    second, both loaded with `load` pF."""
    ramp = full_ramp(slew)
    high, low = "{vdd}", f"{{vdd - {INPUT_SWING}}}"

    def wave(start, end):
        points = [(0, start), (FIRST_EDGE, start), (FIRST_EDGE + ramp, end), (SECOND_EDGE, end),
                  (SECOND_EDGE + ramp, start)]
        return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"

    return "\n".join([
        f"osv_buf_1 at {corner['name']}, slew {slew} ns, load {load} pF",
        netlists,
        "vcc vcc 0 {vdd}",
        "vccdut vcc vccdut 0",
        f"va a 0 {wave(low, high)}",
        f"van a_n 0 {wave(high, low)}",
        "xbias vcc 0 vbias osv_bias_1",
        "xdut a a_n y y_n vccdut 0 vbias osv_buf_1",
        f"cy y 0 {load}p",
        f"cyn y_n 0 {load}p",
        ".control",
        f"tran {STEP:.3g} {STOP:.4g} 0 {STEP:.3g}",
        f"wrdata {output} v(a) v(a_n) v(y) v(y_n) i(va) i(van) i(vccdut)",
        ".endc",
        ".end",
    ]) + "\n"


def vbias_deck(corner, netlists, output):
    """Small-signal admittance of the buffer's VBIAS pin, with VBIAS held at the bias cell's value."""
    return "\n".join([
        f"osv_buf_1 VBIAS pin at {corner['name']}",
        netlists,
        "vcc vcc 0 {vdd}",
        "va a 0 {vdd}",
        f"van a_n 0 {{vdd - {INPUT_SWING}}}",
        "vccbias vcc vccbias 0",
        "xbias vccbias 0 vref osv_bias_1",
        "ecopy vcopy 0 vref 0 1",
        "vac vcopy vbias dc 0 ac 1",
        "xdut a a_n y y_n vcc 0 vbias osv_buf_1",
        ".control",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        f"let capacitance = -imag(i(vac)) / (2 * pi * {CAPACITANCE_FREQUENCY:g})",
        f"wrdata {output} capacitance",
        "op",
        "let supply = i(vccbias)",
        "let level = v(vref)",
        f"wrdata {output}.op supply level",
        ".endc",
        ".end",
    ]) + "\n"


# MEASUREMENTS

def buffer_figures(data, vdd, ramp):
    """Delays, transitions, input charges and supply currents of one transient whose input edges take ramp s."""
    time, a, a_n, y, y_n, i_a, i_a_n, i_vcc = data
    inputs = (vdd - INPUT_SWING, vdd)
    before_first, before_second = FIRST_EDGE - 5e-12, SECOND_EDGE - 5e-12
    y_levels = (settled(time, y, before_first), settled(time, y, before_second))
    y_n_levels = (settled(time, y_n, before_second), settled(time, y_n, before_first))
    figures = {}
    for pin, output, stimulus, levels, rises_first in (("Y", y, a, y_levels, True),
                                                       ("Y_N", y_n, a_n, y_n_levels, False)):
        for start, rising in ((FIRST_EDGE, rises_first), (SECOND_EDGE, not rises_first)):
            delay, transition = edge(time, stimulus, output, start - 1e-12, inputs, levels, rising, rising,
                                     THRESHOLDS)
            kind = "rise" if rising else "fall"
            figures[pin, f"cell_{kind}"] = delay
            figures[pin, f"{kind}_transition"] = transition
    window = SECOND_EDGE - FIRST_EDGE - 10e-12
    for pin, current in (("A", i_a), ("A_N", i_a_n)):
        charges = [abs(charge(time, current, start, start + ramp / 2, start + window))
                   for start in (FIRST_EDGE, SECOND_EDGE)]
        figures[pin, "capacitance"] = sum(charges) / len(charges) / INPUT_SWING
    figures["supply", "A"] = settled(time, i_vcc, before_second)
    figures["supply", "!A"] = settled(time, i_vcc, before_first)
    return figures


# LIBRARY

def wiring(name, net):
    """The wiring capacitance (F) of one net of a cell, from the netlist that `signoff extract` writes."""
    path = EXTRACTED / f"{name}.spice"
    try:
        total = pair_balance.read(path).totals.get(net.lower())
    except pair_balance.PairBalanceError as error:
        raise CharacteriseError(str(error)) from None
    if not total:
        raise CharacteriseError(f"{path}: {net} carries no wiring capacitance")
    return float(total)


def cell_area(name):
    path = LEF / f"{name}.lef"
    try:
        text = path.read_text()
    except OSError:
        raise CharacteriseError(f"{path} is missing; run make gds first") from None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return float(words[1]) * float(words[3].rstrip(";"))
    raise CharacteriseError(f"{path} has no SIZE")


def run_corner(corner, kit_root, folder, workers):
    netlist_paths = [EXTRACTED / f"{cell}.spice" for cell in ("osv_buf_1", "osv_bias_1", "osv_latch_1", "osv_div2_1")]
    for path in netlist_paths:
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; run signoff extract first")
    netlists = header(corner, kit_root) + "".join(f".include {path}\n" for path in netlist_paths)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root / OSDI))

    # the bias cell's operating point first, since the latch runs hold VBIAS at its value
    simulate(folder, "vbias", vbias_deck(corner, netlists, "vbias.txt"))
    capacitance = read_wrdata(folder / "vbias.txt", 1, least=1)[0, 1]
    _, bias_supply, vbias = read_wrdata(folder / "vbias.txt.op", 2, least=1)[0]

    middle_ramp = full_ramp(SLEWS_NS[len(SLEWS_NS) // 2])
    jobs = {}
    for row, slew in enumerate(SLEWS_NS):
        for column, load in enumerate(LOADS_PF):
            jobs[f"tran_{row}_{column}"] = buffer_deck(corner, netlists, slew, load, f"tran_{row}_{column}.txt")
            jobs[f"latch_d_{row}_{column}"] = latch.transparent_deck(corner, netlists, vbias, full_ramp(slew), load,
                                                                     f"latch_d_{row}_{column}.txt")
            jobs[f"latch_ck_{row}_{column}"] = latch.clocked_deck(corner, netlists, vbias, middle_ramp,
                                                                  full_ramp(slew), load, f"latch_ck_{row}_{column}.txt")
            jobs[f"div2_{row}_{column}"] = div2.deck(corner, netlists, vbias, full_ramp(slew), load,
                                                     f"div2_{row}_{column}.txt")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(simulate, folder, name, text) for name, text in jobs.items()]:
            future.result()
    # Setup and hold are found at the lightest load, where a held output moves furthest, as sign-off's arcs check
    # simulates them.
    allowed = held_allowance("osv_latch_1", "Q", corner["vdd"])
    bounds = latch.constraints(corner, netlists, vbias, folder, SLEWS_NS, full_ramp, LOADS_PF[0], allowed, workers)

    grid, latch_grid, divider_grid = {}, {}, {}
    for row in range(len(SLEWS_NS)):
        for column in range(len(LOADS_PF)):
            data = read_wrdata(folder / f"tran_{row}_{column}.txt", 7).T
            grid[row, column] = buffer_figures(data, corner["vdd"], full_ramp(SLEWS_NS[row]))
            figures = latch.transparent_figures(latch.read(folder, f"latch_d_{row}_{column}"), corner["vdd"])
            figures.update({(pin, f"clock_{kind}"): value for (pin, kind), value in
                            latch.clocked_figures(latch.read(folder, f"latch_ck_{row}_{column}"), corner["vdd"]).items()})
            latch_grid[row, column] = figures
            divider_grid[row, column] = div2.figures(div2.read(folder, f"div2_{row}_{column}"), corner["vdd"])
    return grid, latch_grid, divider_grid, bounds, float(capacitance), float(bias_supply)


DELAY_TEMPLATE = f"delay_{len(SLEWS_NS)}x{len(LOADS_PF)}"
CONSTRAINT_TEMPLATE = f"constraint_{len(SLEWS_NS)}x{len(SLEWS_NS)}"


def library(corner, grid, latch_grid, divider_grid, bounds, vbias_capacitance, bias_supply):
    vdd = corner["vdd"]
    middle = (len(SLEWS_NS) // 2, len(LOADS_PF) // 2)

    def tables(source, pin, prefix=""):
        return {kind: (DELAY_TEMPLATE, [[source[row, column][pin, prefix + kind] * 1e9
                                         for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))])
                for kind in liberty.DELAY_TABLES}

    def constraint(kind, complement=False):
        """A setup or hold check of D, or of D_N, whose rising edge is D's falling one."""
        return {f"{edge}_constraint": (CONSTRAINT_TEMPLATE,
                                       [[latch.stated(bounds[kind, (edge == "rise") != complement, row, column]) * 1e9
                                         for column in range(len(SLEWS_NS))] for row in range(len(SLEWS_NS))])
                for edge in ("rise", "fall")}

    # the tables' ranges, beyond which a timer would extrapolate
    limits_in = {"max_transition": SLEWS_NS[-1]}
    limits_out = {"max_transition": SLEWS_NS[-1], "max_capacitance": LOADS_PF[-1]}

    centre = grid[middle]
    buffer = {
        "name": "osv_buf_1",
        "area": cell_area("osv_buf_1"),
        "leakage": {"A & !A_N": centre["supply", "A"] * vdd * 1e9, "!A & A_N": centre["supply", "!A"] * vdd * 1e9},
        "pins": [
            {"name": "A", "direction": "input", "capacitance": centre["A", "capacitance"] * 1e12} | limits_in,
            {"name": "A_N", "direction": "input", "capacitance": centre["A_N", "capacitance"] * 1e12} | limits_in,
            {"name": "VBIAS", "direction": "input", "capacitance": vbias_capacitance * 1e12},
            {"name": "Y", "direction": "output", "function": "A",
             "timing": [{"related_pin": "A", "sense": "positive_unate", "tables": tables(grid, "Y")}]} | limits_out,
            {"name": "Y_N", "direction": "output", "function": "A_N",
             "timing": [{"related_pin": "A_N", "sense": "positive_unate", "tables": tables(grid, "Y_N")}]}
            | limits_out,
        ],
    }
    latch_centre = latch_grid[middle]
    states = {"CK & D & !D_N": ("supply", "CK & D"), "CK & !D & D_N": ("supply", "CK & !D"),
              "!CK & D & !D_N": ("supply", "clock_!CK & D"), "!CK & !D & D_N": ("supply", "clock_!CK & !D")}
    checks = [{"related_pin": "CK", "type": f"{kind}_falling", "tables": constraint(kind)} for kind in ("setup", "hold")]
    # D_N moves with D, so a timer that sees it as a pin of its own gets D's checks with the edges exchanged
    checks_n = [{"related_pin": "CK", "type": f"{kind}_falling", "tables": constraint(kind, complement=True)}
                for kind in ("setup", "hold")]
    latch_cell = {
        "name": "osv_latch_1",
        "area": cell_area("osv_latch_1"),
        "leakage": {when: latch_centre[key] * vdd * 1e9 for when, key in states.items()},
        "groups": [{"head": "latch (IQ, IQN)", "attributes": {"data_in": "D", "enable": "CK"}}],
        "pins": [
            {"name": "D", "direction": "input", "capacitance": latch_centre["D", "capacitance"] * 1e12,
             "timing": checks} | limits_in,
            {"name": "D_N", "direction": "input", "capacitance": latch_centre["D_N", "capacitance"] * 1e12,
             "timing": checks_n} | limits_in,
            {"name": "CK", "direction": "input", "clock": True,
             "capacitance": latch_centre["CK", "clock_capacitance"] * 1e12} | limits_in,
            {"name": "CK_N", "direction": "input", "capacitance": latch_centre["CK_N", "clock_capacitance"] * 1e12}
            | limits_in,
            {"name": "VBIAS", "direction": "input", "capacitance": vbias_capacitance * 1e12},
            {"name": "Q", "direction": "output", "function": "IQ", "timing": [
                {"related_pin": "D", "sense": "positive_unate", "tables": tables(latch_grid, "Q")},
                {"related_pin": "CK", "sense": "non_unate", "type": "rising_edge",
                 "tables": tables(latch_grid, "Q", "clock_")}]} | limits_out,
            {"name": "Q_N", "direction": "output", "function": "IQN", "timing": [
                {"related_pin": "D_N", "sense": "positive_unate", "tables": tables(latch_grid, "Q_N")},
                {"related_pin": "CK", "sense": "non_unate", "type": "rising_edge",
                 "tables": tables(latch_grid, "Q_N", "clock_")}]} | limits_out,
        ],
    }
    divider_centre = divider_grid[middle]
    divider = {
        "name": "osv_div2_1",
        "area": cell_area("osv_div2_1"),
        "leakage": {when: divider_centre["supply", key] * vdd * 1e9 for when, key in (("CK & !CK_N", "CK"),
                                                                                     ("!CK & CK_N", "!CK"))},
        "groups": [{"head": "ff (IQ, IQN)", "attributes": {"clocked_on": "CK", "next_state": "IQN"}}],
        "pins": [
            {"name": "CK", "direction": "input", "clock": True,
             "capacitance": divider_centre["CK", "capacitance"] * 1e12} | limits_in,
            {"name": "CK_N", "direction": "input", "capacitance": divider_centre["CK_N", "capacitance"] * 1e12}
            | limits_in,
            # two unit tails, each with the buffer's gate
            {"name": "VBIAS", "direction": "input", "capacitance": 2 * vbias_capacitance * 1e12},
            {"name": "Q", "direction": "output", "function": "IQ", "timing": [
                {"related_pin": "CK", "sense": "non_unate", "type": "rising_edge",
                 "tables": tables(divider_grid, "Q")}]} | limits_out,
            {"name": "Q_N", "direction": "output", "function": "IQN", "timing": [
                {"related_pin": "CK", "sense": "non_unate", "type": "rising_edge",
                 "tables": tables(divider_grid, "Q_N")}]} | limits_out,
        ],
    }
    bias = {"name": "osv_bias_1", "area": cell_area("osv_bias_1"), "leakage": {"": bias_supply * vdd * 1e9},
            "pins": [{"name": "VBIAS", "direction": "output"}]}
    # A filler only carries the rail, so its VBIAS is an input with the rail's own wiring, and the bias cell stays
    # the net's one driver.
    fillers = [{"name": name, "area": cell_area(name), "attributes": {"dont_touch": "true"},
                "pins": [{"name": "VBIAS", "direction": "input", "capacitance": wiring(name, "VBIAS") * 1e12}]}
               for name in FILLERS]
    templates = {DELAY_TEMPLATE: (("input_net_transition", SLEWS_NS), ("total_output_net_capacitance", LOADS_PF)),
                 CONSTRAINT_TEMPLATE: (("constrained_pin_transition", SLEWS_NS), ("related_pin_transition", SLEWS_NS))}
    return {"name": f"osvena_{corner['name']}", "corner": corner, "thresholds": THRESHOLDS, "templates": templates,
            "cells": [buffer, bias, latch_cell, divider] + fillers}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the row cells into one Liberty file per corner.")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "char")
    # one ngspice run per core that this process may use, since more at once than cores only slows each run
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(argv)
    kit_root = os.environ.get("PDK_ROOT")
    try:
        if not kit_root:
            raise CharacteriseError("PDK_ROOT is not set")
        known = corners()
        names = options.corner or list(known)
        options.out.mkdir(parents=True, exist_ok=True)
        for name in names:
            if name not in known:
                raise CharacteriseError(f"no corner {name}; the limits name {', '.join(known)}")
            corner = known[name]
            grid, latch_grid, divider_grid, bounds, capacitance, bias_supply = run_corner(
                corner, Path(kit_root), options.runs / name, options.workers)
            text = liberty.write(library(corner, grid, latch_grid, divider_grid, bounds, capacitance, bias_supply))
            path = options.out / f"osvena_{name}.lib"
            path.write_text(text)
            print(f"wrote {path}")
    except (CharacteriseError, MeasureError, SpiceError, latch.LatchError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
