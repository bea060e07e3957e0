import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).resolve().parent / "pin_access.tcl"
LEAST = 2                    # access points that every signal pin needs
INSTANCE = "u"               # the cell's instance in the script's netlist
ORIENTATIONS = {"R0": set(), "MY": {"Y"}, "MX": {"X"}, "R180": {"X", "Y"}}   # the symmetry each one needs
SYMMETRIES = {"X", "Y", "R90"}
SIGNAL_USES = {"SIGNAL", "CLOCK", "ANALOG"}
STATISTICS = ("stdCellValidViaAp", "stdCellPinCnt", "stdCellPinNoAp")

Macro = namedtuple("Macro", "name pins spacer orientations")


class PinAccessError(Exception):
    pass


def tech_lef():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise PinAccessError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    path = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        raise PinAccessError(f"the kit's technology LEF {path} is missing")
    return path


def read_macro(path):
    """Name, signal pins, whether it is a spacer and row orientations of a LEF file that holds exactly one macro."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"the LEF {path} is missing")
    macros, pins, pin, spacer, symmetries = [], [], None, False, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macros.append(words[1])
        elif words[:1] == ["CLASS"] and not pin:
            spacer = words[1:3] == ["CORE", "SPACER"]
        elif words[:1] == ["SYMMETRY"] and not pin:
            axes = words[1:-1]
            if words[-1:] != [";"] or not axes or len(set(axes)) != len(axes) or not set(axes) <= SYMMETRIES:
                raise PinAccessError(f"{path}:{number}: cannot read '{line.strip()}'")
            symmetries.append(set(axes))
        elif words[:1] == ["PIN"] and len(words) == 2:
            pin = words[1]
        elif words[:1] == ["USE"] and pin:
            if len(words) != 3 or words[2] != ";":
                raise PinAccessError(f"{path}:{number}: cannot read '{line.strip()}'")
            if words[1] in SIGNAL_USES:
                pins.append(pin)
        elif words[:1] == ["END"] and pin and words[1:] == [pin]:
            pin = None
    if len(macros) != 1:
        raise PinAccessError(f"{path} holds {len(macros)} macros, where one is expected")
    if not pins:
        raise PinAccessError(f"{path}: {macros[0]} has no signal pin")
    if len(symmetries) != 1:
        raise PinAccessError(f"{path}: {macros[0]} has {len(symmetries)} SYMMETRY lines, where one is expected")
    orientations = [name for name, needs in ORIENTATIONS.items() if needs <= symmetries[0]]
    return Macro(macros[0], pins, spacer, orientations)


def points(text, orientation):
    """The access points that one pin_access call found for the one pin on a net."""
    figures = {}
    for name in STATISTICS:
        found = re.findall(rf"^#{name}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PinAccessError(f"the pin_access log of {orientation} has {len(found)} lines of #{name}, "
                                 f"where one is expected")
        figures[name] = int(found[0])
    if figures["stdCellPinCnt"] != 1:
        raise PinAccessError(f"pin_access looked at {figures['stdCellPinCnt']} pins in {orientation}, "
                             f"where one has a net")
    return 0 if figures["stdCellPinNoAp"] else figures["stdCellValidViaAp"]


def parse(text, orientations):
    """Access points of each orientation, from the log of a run that placed the cell in each of them in turn."""
    errors = [line for line in text.splitlines() if re.match(r"\s*(\[ERROR|Error:|ERROR:)", line)]
    if errors:
        raise PinAccessError(f"OpenROAD reports an error: {errors[0].strip()}")
    placed, sections = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PLACED"]:
            placed.append(" ".join(words[1:]))
            sections.append([])
        elif sections:
            sections[-1].append(line)
    asked = [f"{INSTANCE} {orientation}" for orientation in orientations]
    if placed != asked:
        raise PinAccessError(f"OpenROAD placed {', '.join(placed) or 'nothing'}, where {', '.join(asked)} was asked")
    return {orientation: points("\n".join(section), orientation)
            for orientation, section in zip(orientations, sections)}


def count(openroad, lef, site, cell, pin, orientations):
    """Via access points of one pin of one cell in each of the given orientations, from one OpenROAD run."""
    with tempfile.TemporaryDirectory(prefix="pin_access_") as folder:
        environment = dict(os.environ, TECH_LEF=str(tech_lef()), SITE_LEF=str(site), CELL_LEF=str(Path(lef).resolve()),
                           CELL=cell, PIN=pin, ORIENTS=" ".join(orientations))
        try:
            done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                  env=environment, capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise PinAccessError(f"OpenROAD ({openroad}) is not on this machine") from None
        except subprocess.TimeoutExpired:
            raise PinAccessError(f"OpenROAD took more than 300 s for {cell}/{pin}") from None
    log = done.stdout + done.stderr
    if done.returncode:
        last = next((line for line in reversed(log.splitlines()) if line.strip()), "no output")
        raise PinAccessError(f"OpenROAD exits with {done.returncode} for {cell}/{pin}: {last.strip()}")
    return parse(log, orientations)


def check(lefs, site, openroad="openroad"):
    """Rows of (cell, pin, orientation, access points or None, problem) for every signal pin of every LEF."""
    if shutil.which(openroad) is None:
        raise PinAccessError(f"OpenROAD ({openroad}) is not on this machine")
    if not Path(site).is_file():
        raise PinAccessError(f"the site LEF {site} is missing")
    site = Path(site).resolve()
    rows = []
    for lef in lefs:
        macro = read_macro(lef)
        if macro.spacer:
            # a filler is placed after the netlist and never routed to; abutment joins its VBIAS
            rows += [(macro.name, pin, "-", None, "") for pin in macro.pins]
            continue
        for pin in macro.pins:
            try:
                counts = count(openroad, lef, site, macro.name, pin, macro.orientations)
            except PinAccessError as error:
                rows += [(macro.name, pin, orientation, None, str(error)) for orientation in macro.orientations]
                continue
            for orientation, found in counts.items():
                problem = "" if found >= LEAST else f"{found} access points, where {LEAST} are needed"
                rows.append((macro.name, pin, orientation, found, problem))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count OpenROAD's via access points on every signal pin of row cells.")
    parser.add_argument("lefs", nargs="+", help="one LEF file per cell")
    parser.add_argument("--site", default=str(ROOT / "lef" / "osvena_site.lef"), help="the site's LEF")
    parser.add_argument("--openroad", default="openroad", help="the OpenROAD command")
    args = parser.parse_args(argv)
    try:
        rows = check(args.lefs, args.site, args.openroad)
    except PinAccessError as error:
        print(f"pin access: {error}")
        return 1
    failed = [row for row in rows if row[4]]
    for cell, pin, orientation, found, problem in rows:
        verdict = problem or ("ok" if found is not None else "not checked: a spacer, joined by abutment")
        print(f"{cell:14} {pin:6} {orientation:4} {'-' if found is None else found:>4}  {verdict}")
    checked = [row for row in rows if row[2] != "-"]
    print(f"pin access: {len(checked) - len(failed)} of {len(checked)} pins and orientations have at least {LEAST} "
          f"points; {len(rows) - len(checked)} spacer pins not checked")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
