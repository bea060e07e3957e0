#!/usr/bin/env python3
"""Transition frequency of the unit npn13G2 of osv_buf_1's pair, over collector current at VCE 0.6 V."""
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from osvena.spice import SpiceError, osdi_beside, read_wrdata, simulate, spiceinit  # noqa: E402

DEVICE = "xqr"                  # the pair's transistor on input A
TARGETS_MA = (0.25, 0.5, 1, 1.5, 2, 2.5, 3, 4)
EXTRAPOLATE_AT = 20e9           # Hz, on the -20 dB per decade slope of h21
UNIT_CURRENT = 1e-3
CURRENT_TOLERANCE = 0.01
COLLECTOR_EMITTER = 0.6


class FtError(Exception):
    pass


def device(netlist):
    """Model and parameters of the pair's transistor in the cell's netlist."""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == DEVICE:
            if len(words) < 6:
                raise FtError(f"{DEVICE} has too few fields: {line!r}")
            return " ".join(words[5:])
    raise FtError(f"the netlist has no {DEVICE}")


def deck(header, model):
    """The base is set for each collector current by a DC sweep, then an AC run gives h21 and the y-parameters with
    the collector held at AC ground."""
    targets = " ".join(f"{current:g}m" for current in TARGETS_MA)
    return "\n".join([
        "unit npn13G2 transition frequency",
        header,
        "vb b 0 dc 0.9 ac 1",
        f"vc c 0 dc {COLLECTOR_EMITTER}",
        f"xq c b 0 0 {model}",
        ".control",
        f"foreach target {targets}",
        "  dc vb 0.7 1.1 0.5m",
        "  let collector = -i(vc)",
        "  meas dc base when collector=$target",
        "  alter vb dc = $&base",
        "  op",
        "  let ic = -i(vc)",
        "  wrdata op_$target ic",
        "  ac dec 20 1g 100g",
        "  wrdata ac_$target real(i(vc)) imag(i(vc)) real(i(vb)) imag(i(vb))",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def point(folder, target):
    """Collector current, fT extrapolated from h21, and fT from gm over the input capacitance, at one bias."""
    current = read_wrdata(folder / f"op_{target}", 1, least=1)[0, 1]

    # A failed measure of the base leaves VB where the previous target set it, so the current is checked here.
    wanted = float(target.removesuffix("m")) * 1e-3
    if abs(current / wanted - 1) > CURRENT_TOLERANCE:
        raise FtError(f"op_{target}: the collector carries {current * 1e3:.4g} mA, more than "
                      f"{CURRENT_TOLERANCE:.0%} from its target")

    data = read_wrdata(folder / f"ac_{target}", 4)
    frequency = data[:, 0]
    collector = data[:, 1] + 1j * data[:, 2]
    base = data[:, 3] + 1j * data[:, 4]
    index = int(numpy.argmin(numpy.abs(frequency - EXTRAPOLATE_AT)))
    if abs(frequency[index] / EXTRAPOLATE_AT - 1) > 0.01:
        raise FtError(f"ac_{target} has no point at {EXTRAPOLATE_AT / 1e9:g} GHz")
    extrapolated = frequency[index] * abs(collector[index] / base[index])
    gm = -collector[0].real
    capacitance = -base[0].imag / (2 * math.pi * frequency[0])
    if capacitance <= 0:
        raise FtError(f"ac_{target}: the input capacitance is not positive")
    return current, extrapolated, gm / (2 * math.pi * capacitance)


def figures(points):
    """Figures from (current, fT, fT from gm) points: at the unit current and at the peak."""
    if not points:
        raise FtError("no bias point was run")
    unit = [entry for entry in points if abs(entry[0] / UNIT_CURRENT - 1) <= CURRENT_TOLERANCE]
    if len(unit) != 1:
        raise FtError(f"{len(unit)} bias points lie at {UNIT_CURRENT * 1e3:g} mA, expected 1")
    _, ft, ft_gm = unit[0]
    peak = max(points, key=lambda entry: entry[1])
    return {"ft_1ma_ghz": ft / 1e9, "ft_1ma_gm_ghz": ft_gm / 1e9, "ft_gap_pct": abs(ft_gm / ft - 1) * 100,
            "ft_peak_ghz": peak[1] / 1e9, "ic_peak_ma": peak[0] * 1e3}


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as missing:
        print(f"ft: {missing}", file=sys.stderr)
        return 2
    try:
        (folder / ".spiceinit").write_text(spiceinit(osdi_beside(header)))
        simulate(folder, "ft", deck(header, device(netlist)))
        results = figures([point(folder, f"{current:g}m") for current in TARGETS_MA])
    except (FtError, SpiceError) as error:
        print(f"ft: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
