import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).resolve().parent / "pin_access.tcl"
LEAST = 2                    # access points that every signal pin needs
ROWS = {0: "R0", 1: "MX"}    # the floorplan's two rows, one of each orientation
SIGNAL_USES = {"SIGNAL", "CLOCK", "ANALOG"}
RUNS_ALLOWED = 1             # OpenROAD runs per pin and row; a failed run is not repeated
STATISTICS = ("stdCellValidViaAp", "stdCellPinCnt", "stdCellPinNoAp")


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


def signal_pins(path):
    """(macro, [signal pin names], whether it is a spacer) of a LEF file that holds exactly one macro."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"the LEF {path} is missing")
    macros, pins, pin, spacer = [], [], None, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macros.append(words[1])
        elif words[:1] == ["CLASS"] and not pin:
            spacer = words[1:3] == ["CORE", "SPACER"]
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
    return macros[0], pins, spacer


def parse(text):
    """The access points that pin_access found for the one pin on a net, from its log."""
    errors = [line for line in text.splitlines() if re.match(r"\s*(\[ERROR|Error:|ERROR:)", line)]
    if errors:
        raise PinAccessError(f"OpenROAD reports an error: {errors[0].strip()}")
    figures = {}
    for name in STATISTICS:
        found = re.findall(rf"^#{name}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PinAccessError(f"the pin_access log has {len(found)} lines of #{name}, where one is expected")
        figures[name] = int(found[0])
    if figures["stdCellPinCnt"] != 1:
        raise PinAccessError(f"pin_access looked at {figures['stdCellPinCnt']} pins, where one has a net")
    return 0 if figures["stdCellPinNoAp"] else figures["stdCellValidViaAp"]


def count(openroad, lef, site, cell, pin, row):
    """Via access points of one pin of one cell placed on the given row."""
    with tempfile.TemporaryDirectory(prefix="pin_access_") as folder:
        environment = dict(os.environ, TECH_LEF=str(tech_lef()), SITE_LEF=str(site), CELL_LEF=str(Path(lef).resolve()),
                           CELL=cell, PIN=pin, ROW=str(row))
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
    return parse(log)


def check(lefs, site, openroad="openroad"):
    """Rows of (cell, pin, orientation, access points or None, problem) for every signal pin of every LEF."""
    if shutil.which(openroad) is None:
        raise PinAccessError(f"OpenROAD ({openroad}) is not on this machine")
    if not Path(site).is_file():
        raise PinAccessError(f"the site LEF {site} is missing")
    site = Path(site).resolve()
    rows = []
    for lef in lefs:
        cell, pins, spacer = signal_pins(lef)
        if spacer:
            # a filler is placed after the netlist and never routed to; abutment joins its VBIAS
            rows += [(cell, pin, "-", None, "") for pin in pins]
            continue
        for pin in pins:
            for row, orientation in ROWS.items():
                try:
                    found = count(openroad, lef, site, cell, pin, row)
                except PinAccessError as error:
                    rows.append((cell, pin, orientation, None, str(error)))
                    continue
                problem = "" if found >= LEAST else f"{found} access points, where {LEAST} are needed"
                rows.append((cell, pin, orientation, found, problem))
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
        print(f"{cell:14} {pin:6} {orientation:3} {'-' if found is None else found:>4}  {verdict}")
    checked = [row for row in rows if row[2] != "-"]
    print(f"pin access: {len(checked) - len(failed)} of {len(checked)} pins and orientations have at least {LEAST} "
          f"points; {len(rows) - len(checked)} spacer pins not checked")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
