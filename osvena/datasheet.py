import argparse
import csv
import re
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

from . import parameters
from .schematic import STRING_MODEL, STRINGS, CdlError, schematic, series, tail_kinds, thousandths, um

ROOT = Path(__file__).resolve().parent.parent
SHEETS = ROOT / "doc" / "datasheets"
LIMITS = ROOT / "signoff" / "osvena.limits.toml"
CONFIG = ROOT / "signoff" / "osvena.toml"
VALUES = ROOT / "build" / "signoff" / "osvena" / "spec" / "values.csv"
CELLS = ("osv_buf_1", "osv_bias_1", "osv_latch_1", "osv_div2_1")
NOTES = ROOT / "doc" / "notes"
LEFS = ROOT / "lef"
HEADING = "Parameters"

# rppd at the typical corner, from the kit's model: sheet resistance, width gain and end resistance of each head
RPPD_SHEET = Decimal(260)         # ohm per square
RPPD_WIDTH_GAIN = Decimal("0.006")  # um
RPPD_END = Decimal(35)            # ohm um

NAMES = {"load": "load", "rd": "R_D", "core_load": "R_C", "ptat": "R1", "clamp": "R_Q", "amp_load": "R_L",
         "follower_collector": "R_X", "divider_top": "R_A", "divider_bottom": "R_B", "isolation": "R_I",
         "follower": "R_F"}
TAIL_NAMES = {"unit_tail": ("unit tail", "tail current (sizing)", "R_E"),
              "replica_tail": ("replica tails", "replica tail current (sizing)", "R_E of a replica")}
WIDE_DEVICE = "XQN"               # the bandgap core's device of ptat_nx emitters
FOLLOWER_CURRENT = "follower current (sizing)"
LATCH = "osv_latch_1"             # a cell that others instantiate
TABLE_ONLY = {current for _, current, _ in TAIL_NAMES.values()} | {FOLLOWER_CURRENT}   # a schematic holds no current


class DatasheetError(Exception):
    pass


# STATED PARAMETERS

def rppd_ohm(width_nm, length_nm, segments):
    width, length = Decimal(width_nm) / 1000, Decimal(length_nm) / 1000
    return segments * (RPPD_SHEET * length / (width + RPPD_WIDTH_GAIN) + 2 * RPPD_END / width)


def string_text(width_nm, length_nm, segments):
    plural = "segment" if segments == 1 else "segments"
    ohm = rppd_ohm(width_nm, length_nm, segments).quantize(Decimal(1))
    return f"{segments} {plural} of {um(width_nm)} by {um(length_nm)} um, {ohm} ohm"


def tail_text(fingers, width_nm, length_nm, count=None):
    text = f"{fingers} fingers of {um(Decimal(width_nm) / fingers)} by {um(length_nm)} um"
    return text if count is None else f"{count} of {text}"


def supply_text(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise DatasheetError(f"{limits} names no corner")
    return ", ".join(f"{Decimal(str(corner['vdd'])).normalize():f} V ({corner['name']})" for corner in corners)


def from_table(cell, table):
    """The parameters that the datasheet of cell states, from the parameter table."""
    rows = [("supply", supply_text())]
    if "latches" in table.of(cell):
        rows.append(("latches", f"{table(cell, 'latches')} of {LATCH}"))
    if "nx" in table.of(cell):
        rows.append(("Nx", str(table(cell, "nx"))))
    if "ptat_nx" in table.of(cell):
        rows.append(("Nx of Q_N", str(table(cell, "ptat_nx"))))
    for kind, tail in tail_kinds(table, cell).items():
        count = table.of(cell).get(tail.counted, 0)
        if count == 0:
            continue
        name, current, source = TAIL_NAMES[kind]
        rows.append((name, tail_text(tail.fingers, tail.width, tail.length, None if kind == "unit_tail" else count)))
        rows.append((current, f"{Decimal(repr(table(kind, 'current'))).normalize():f} mA"))
        rows.append((source, string_text(*tail.source, 1)))
    for _, part, _, _ in STRINGS.get(cell, []):
        rows.append((NAMES[part], string_text(thousandths(table, cell, f"{part}_width"),
                                              thousandths(table, cell, f"{part}_length"),
                                              table(cell, f"{part}_segments"))))
    if "follower_current" in table.of(cell):
        rows.append((FOLLOWER_CURRENT, f"{Decimal(repr(table(cell, 'follower_current'))).normalize():f} mA"))
    if "decoupling_width" in table.of(cell):
        rows.append(("C_D", f"{um(thousandths(table, cell, 'decoupling_width'))} by "
                            f"{um(thousandths(table, cell, 'decoupling_length'))} um"))
    return dict(rows)


def from_schematic(cell, subckt, table):
    """The same parameters read from the schematic's devices, where it holds them."""
    found = {"supply": supply_text()}
    latches = [each for each in subckt.devices if each.model == LATCH]
    if latches:
        found["latches"] = f"{len(latches)} of {LATCH}"
    hbts = [each for each in subckt.devices if each.model == "npn13g2"]
    wide = [each for each in hbts if each.name == WIDE_DEVICE]
    counts = sorted({each.values.get("nx") for each in hbts if each not in wide})
    if len(counts) == 1:
        found["Nx"] = str(counts[0])
    if wide:
        found["Nx of Q_N"] = str(wide[0].values.get("nx"))
    tails = {}
    for each in subckt.devices:
        if each.model == "sg13_lv_nmos" and each.nodes[1] == "VBIAS" and not each.nodes[0] == each.nodes[2] == "VEE":
            tails.setdefault((each.values.get("w"), each.values.get("l"), each.values.get("ng")), []).append(each)
    for kind, tail in tail_kinds(table, cell).items():
        devices = tails.get((tail.width, tail.length, tail.fingers), [])
        if not devices:
            continue
        name, _, source = TAIL_NAMES[kind]
        found[name] = tail_text(tail.fingers, tail.width, tail.length, None if kind == "unit_tail" else len(devices))
        chains = series(subckt, STRING_MODEL, devices[0].nodes[2], "VEE")
        if len(chains) == 1 and len(chains[0]) == 1:
            found[source] = string_text(chains[0][0].values.get("w"), chains[0][0].values.get("l"), 1)
    readings = {}
    for _, part, start, end in STRINGS.get(cell, []):
        chains = series(subckt, STRING_MODEL, start, end)
        sizes = {(each.values.get("w"), each.values.get("l")) for each in chains[0]} if len(chains) == 1 else set()
        reading = string_text(*sizes.pop(), len(chains[0])) if len(sizes) == 1 else None
        readings.setdefault(NAMES[part], set()).add(reading)
    found.update({name: texts.pop() for name, texts in readings.items() if len(texts) == 1 and None not in texts})
    capacitors = [each for each in subckt.devices if each.model == "sg13_lv_nmos" and each.nodes[1] == "VBIAS"
                  and each.nodes[0] == each.nodes[2] == "VEE"]
    if len(capacitors) == 1:
        found["C_D"] = f"{um(capacitors[0].values.get('w'))} by {um(capacitors[0].values.get('l'))} um"
    return found


# CHECK

def stated(path):
    """The rows of the Parameters table of a datasheet, as (parameter, value) in their order."""
    if not path.is_file():
        raise DatasheetError(f"the datasheet {path} is missing")
    lines = path.read_text().splitlines()
    try:
        start = lines.index(HEADING)
    except ValueError:
        raise DatasheetError(f"{path.name} has no section {HEADING}") from None
    rules = [index for index in range(start, len(lines)) if re.fullmatch(r"=+( +=+)+", lines[index])]
    if len(rules) < 3:
        raise DatasheetError(f"{path.name}: the {HEADING} section holds no table")
    split = [match.start() for match in re.finditer(r" +", lines[rules[0]])][0]
    rows = []
    for line in lines[rules[1] + 1:rules[2]]:
        name, value = line[:split].strip(), line[split:].strip()
        if not name or not value:
            raise DatasheetError(f"{path.name}: the row {line!r} lacks its parameter or value")
        rows.append((name, value))
    return rows


def check(cell, directory=SHEETS, cdl=None, table=None):
    """Every way in which the datasheet of cell disagrees with the parameter table and the schematic."""
    table = table or parameters.load()
    subckt = schematic(cell) if cdl is None else schematic(cell, cdl)
    expected, drawn = from_table(cell, table), from_schematic(cell, subckt, table)
    rows = stated(Path(directory) / f"{cell}.rst")
    problems = []
    names = [name for name, _ in rows]
    for name in sorted({name for name in names if names.count(name) > 1}):
        problems.append(f"{cell}: the datasheet states {name} twice")
    for name, value in rows:
        if name not in expected:
            problems.append(f"{cell}: the datasheet states {name}, which the table does not give")
            continue
        if value != expected[name]:
            problems.append(f"{cell}: the datasheet gives {name} as {value}, the table as {expected[name]}")
        if name in drawn and value != drawn[name]:
            problems.append(f"{cell}: the datasheet gives {name} as {value}, the schematic as {drawn[name]}")
        if name not in drawn and name not in TABLE_ONLY:
            problems.append(f"{cell}: the schematic does not give {name} in one reading")
    for name in expected:
        if name not in names:
            problems.append(f"{cell}: the datasheet does not state {name}")
    return problems


# FIGURES

def spec_figures(paths=(LIMITS, CONFIG)):
    """The figure of every specification row, as {row: (bench, name)}."""
    found = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                bench, _, name = row.get("figure", "").partition(".")
                if name:
                    found[row["name"]] = (bench, name)
    return found


def read_values(path=VALUES):
    """Sign-off's figures of its last run, as {(row, where): [values in printed order]}. The rows and places come from
    its values.csv, which keeps each distinct value once, and the values from the logs of the runs beside it, which
    keep every printed value."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing; run make test first")
    figures = spec_figures()
    places = set()
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                float(record["value"])
                places.add((record["row"], record["where"]))
            except (KeyError, ValueError, TypeError):
                raise DatasheetError(f"{path}: unparsed record {record}") from None
    found = {}
    for row, where in places:
        if row not in figures:
            raise DatasheetError(f"{path}: the row {row} has no figure in the configuration")
        bench, name = figures[row]
        corner, *settings = where.split()
        folder = Path(path).parent / bench / "_".join([corner] + [part.replace("=", "_") for part in settings])
        logs = [folder / log for log in ("run.log", "command.log") if (folder / log).is_file()]
        if not logs:
            raise DatasheetError(f"{folder} holds no run.log or command.log for {row} at {where}")
        values = []
        for line in logs[0].read_text().splitlines():
            match = re.fullmatch(rf"{re.escape(name)} = (\S+)", line.strip())
            if match:
                try:
                    values.append(float(match[1]))
                except ValueError:
                    raise DatasheetError(f"{logs[0]}: unparsed figure {line.strip()!r}") from None
        found[row, where] = values
    return found


def figure(values, row, where, count=1):
    found = values.get((row, where))
    if found is None or len(found) != count:
        raise DatasheetError(f"sign-off's figures hold {0 if found is None else len(found)} values of {row} at "
                             f"{where}, expected {count}")
    return found


def table_text(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def figure_rows(values, entries):
    """Rows of (figure, typ, slow) from (label, row, where suffix, count, index, format) entries."""
    rows = [("figure", "typ", "slow")]
    for label, row, suffix, count, index, form in entries:
        rows.append((label, *(form.format(figure(values, row, f"{corner}{suffix}", count)[index])
                              for corner in ("typ", "slow"))))
    return rows


BUFFER_FIGURES = [
    ("swing of Y (mV)", "buf_swing", "", 2, 0, "{:.1f}"),
    ("swing of Y_N (mV)", "buf_swing", "", 2, 1, "{:.1f}"),
    ("swing of Y at -40 C (mV)", "buf_swing_temperature", " temp=-40", 2, 0, "{:.1f}"),
    ("swing of Y at 125 C (mV)", "buf_swing_temperature", " temp=125", 2, 0, "{:.1f}"),
    ("delay A to Y, rising (ps)", "buf_delay", "", 2, 0, "{:.2f}"),
    ("delay A to Y, falling (ps)", "buf_delay", "", 2, 1, "{:.2f}"),
    ("fmax (GHz)", "buf_fmax", "", 1, 0, "{:.1f}"),
    ("supply current, the unit tail's (mA)", "buf_supply", "", 1, 0, "{:.3f}"),
    ("largest VCE of QR at 2.625 V (V)", "buf_vce_max", " vdd=2.625", 2, 0, "{:.3f}"),
    ("largest VCE of QL at 2.625 V (V)", "buf_vce_max", " vdd=2.625", 2, 1, "{:.3f}"),
    ("largest settled VBC of QR (V)", "buf_vbc_max", "", 2, 0, "{:.3f}"),
    ("largest settled VBC of QL (V)", "buf_vbc_max", "", 2, 1, "{:.3f}"),
    ("largest VDS of the tail at 2.625 V (V)", "buf_vds_max", " vdd=2.625", 1, 0, "{:.3f}"),
]
BIAS_DEVICES = ("Q_D", "Q_N", "Q1", "Q4", "Q5", "Q_C", "Q6")
BIAS_FIGURES = [
    ("supply current (mA)", "bias_supply", "", 1, 0, "{:.3f}"),
    ("unit tail current against 1 mA (%)", "bias_tail_error", "", 1, 0, "{:+.2f}"),
    ("starts from the dead state", "bias_starts", "", 1, 0, "{:.0f}"),
    ("settling after a 10 ns ramp, a buffer and a two-level tail on VBIAS (ns)", "bias_settle", "", 1, 0, "{:.2f}"),
    ("phase margin, VBIAS unloaded (deg)", "bias_phase_margin", "", 1, 0, "{:.1f}"),
    ("phase margin, 32 buffers' tails (deg)", "bias_phase_margin_loaded", "", 1, 0, "{:.1f}"),
    *[(f"largest VCE of {name} at 2.625 V (V)", "bias_vce_max", " vdd=2.625", 7, index, "{:.3f}")
      for index, name in enumerate(BIAS_DEVICES)],
    *[(f"settled VBC of {name} (V)", "bias_vbc_max", "", 7, index, "{:.3f}") for index, name in enumerate(BIAS_DEVICES)],
    *[(f"largest VDS of M{index + 1} at 2.625 V (V)", "bias_vds_max", " vdd=2.625", 3, index, "{:.3f}")
      for index in range(3)],
    ("largest VDS of a buffer's tail during start-up (V)", "bias_startup_vds", " vdd=2.625", 2, 0, "{:.3f}"),
    ("largest VDS of a two-level tail during start-up (V)", "bias_startup_vds", " vdd=2.625", 2, 1, "{:.3f}"),
]
LATCH_DEVICES = ("QFA", "QFB", "QCA", "QCB", "QDA", "QDB", "QHA", "QHB")
LATCH_FIGURES = [
    ("swing of Q (mV)", "latch_swing", "", 4, 0, "{:.1f}"),
    ("swing of Q_N (mV)", "latch_swing", "", 4, 1, "{:.1f}"),
    ("swing of Q held with D against it (mV)", "latch_swing", "", 4, 2, "{:.1f}"),
    ("swing of Q_N held with D against it (mV)", "latch_swing", "", 4, 3, "{:.1f}"),
    ("delay D to Q, rising (ps)", "latch_delay", "", 4, 0, "{:.2f}"),
    ("delay D to Q, falling (ps)", "latch_delay", "", 4, 1, "{:.2f}"),
    ("delay CK to Q, rising (ps)", "latch_delay", "", 4, 2, "{:.2f}"),
    ("delay CK to Q, falling (ps)", "latch_delay", "", 4, 3, "{:.2f}"),
    ("fmax, transparent (GHz)", "latch_fmax", "", 1, 0, "{:.2f}"),
    ("supply current (mA)", "latch_supply", "", 1, 0, "{:.3f}"),
    *[(f"largest VCE of {name} at 2.625 V (V)", "latch_vce_max", " vdd=2.625", 8, index, "{:.3f}")
      for index, name in enumerate(LATCH_DEVICES)],
    *[(f"largest settled VBC of {name} (V)", "latch_vbc_max", "", 8, index, "{:.3f}")
      for index, name in enumerate(LATCH_DEVICES)],
    ("largest VDS of the tail at 2.625 V (V)", "latch_vds_max", " vdd=2.625", 1, 0, "{:.3f}"),
]
DIV2_DEVICES = [f"{name} of {half}" for half in ("XMASTER", "XSLAVE") for name in LATCH_DEVICES]
DIV2_FIGURES = [
    ("swing of Q (mV)", "div2_swing", "", 2, 0, "{:.1f}"),
    ("swing of Q_N (mV)", "div2_swing", "", 2, 1, "{:.1f}"),
    ("delay CK to Q, rising (ps)", "div2_delay", "", 2, 0, "{:.2f}"),
    ("delay CK to Q, falling (ps)", "div2_delay", "", 2, 1, "{:.2f}"),
    ("fmax (GHz)", "div2_fmax", "", 1, 0, "{:.2f}"),
    ("divides at 10 GHz (1 if it does)", "div2_divides", "", 2, 0, "{:.0f}"),
    ("divides at 20 GHz (1 if it does)", "div2_divides", "", 2, 1, "{:.0f}"),
    ("supply current (mA)", "div2_supply", "", 1, 0, "{:.3f}"),
    ("fmax of the kit's toggle flop (GHz)", "kit_toggle_fmax", "", 1, 0, "{:.3f}"),
    ("our fmax over the kit toggle flop's", "kit_toggle_ratio", "", 1, 0, "{:.1f}"),
    *[(f"largest VCE of {name} at 2.625 V (V)", "div2_vce_max", " vdd=2.625", 16, index, "{:.3f}")
      for index, name in enumerate(DIV2_DEVICES)],
    *[(f"largest settled VBC of {name} (V)", "div2_vbc_max", "", 16, index, "{:.3f}")
      for index, name in enumerate(DIV2_DEVICES)],
    *[(f"largest VDS of the tail of {half} at 2.625 V (V)", "div2_vds_max", " vdd=2.625", 2, index, "{:.3f}")
      for index, half in enumerate(("XMASTER", "XSLAVE"))],
]
ABOUT = {
    "osv_buf_1": ("Buffer", "A differential CML buffer: one npn13G2 pair on a unit tail, with rppd loads. Y follows A "
                  "and Y_N follows A_N.", BUFFER_FIGURES),
    "osv_bias_1": ("Bias reference", "The bias reference of a row segment. A bandgap core on one-fifth replica "
                   "tails regulates VBIAS, so that each unit tail's load drops a fixed fraction of a bandgap voltage.",
                   BIAS_FIGURES),
    "osv_latch_1": ("D-latch", "A CML D-latch, transparent while CK is high. Two followers QFA and QFB shift CK and "
                    "CK_N down one VBE onto the clock pair QCA and QCB, each pulled down by R_F. The clock pair, with "
                    "no emitter degeneration, steers the whole unit tail to the data pair QDA and QDB while CK is high "
                    "and to the cross-coupled hold pair QHA and QHB while it is low. Both upper pairs share the rppd "
                    "loads of Q and Q_N.", LATCH_FIGURES),
    "osv_div2_1": ("Divide-by-2", "A CML divide-by-2 of two osv_latch_1 cells. The master XMASTER is transparent while "
                   "CK is low and the slave XSLAVE while CK is high, and the slave's outputs return crossed to the "
                   "master's data inputs, so Q toggles at each rising edge of CK. The cell has no reset, and its "
                   "state after power-up is not defined: mismatch and the level at which the clock stands set it, so "
                   "the phase of a divider chain's outputs is not known. The Verilog model starts at Q low, the state "
                   "that sign-off forces. With CK and CK_N at one level the divider oscillates on its own, so a "
                   "stopped clock must stand at full CML levels, such as CK low.",
                   DIV2_FIGURES),
}
# paragraphs that follow a cell's figures
REMARKS = {
    "osv_bias_1": ["The VDS figures hold for VCC ramped over 1 ms from the dead state, as the start-up bench ramps it. "
                   "On the 10 ns ramp of the settling row a buffer's tail and the amplifier's tail M3 pass 1.32 V "
                   "while VBIAS rises, so the cells are rated for the slower ramp.",
                   "One osv_bias_1 serves at most 32 unit tails, the load of its loop-margin rows. Its settling time "
                   "grows with the load on VBIAS."],
}
# the sections of a cell's notes that its datasheet repeats: attempts on unmet rows, and the kit comparison
NOTES_SECTIONS = {"osv_latch_1": ("latch_fmax",), "osv_div2_1": ("div2_fmax", "Kit comparison")}


def write(cell, values, run, table=None):
    table = table or parameters.load()
    title, description, entries = ABOUT[cell]
    stated_rows = list(from_table(cell, table).items())
    heading = f"{cell}: {title}"
    parts = [
        f".. generated by python3 -m osvena.datasheet write from the parameter table and {run}; do not edit",
        "", heading, "=" * len(heading), "", description, "",
        HEADING, "-" * len(HEADING), "",
        table_text([("parameter", "value"), *stated_rows]), "",
        *(["Resistances are those of the kit's rppd model at the typical corner.", ""]
          if any(value.endswith(" ohm") for _, value in stated_rows) else []),
        "Figures", "-------", "",
        f"On the extracted cell, from {run}. The slow corner runs at 125 C. {size_text(cell)}", "",
        table_text(figure_rows(values, entries)), "",
        *power_text(values, entries),
        *[line for remark in REMARKS.get(cell, ()) for line in (remark, "")],
    ]
    for heading in NOTES_SECTIONS.get(cell, ()):
        parts += [notes_section(cell, heading), ""]
    return "\n".join(parts)


def power_text(values, entries, limits=LIMITS):
    """The power that the supply current row gives, times each corner's VCC, as a paragraph, or nothing."""
    rows = [entry for entry in entries if entry[0].startswith("supply current")]
    if not rows:
        return []
    _, row, suffix, count, index, _ = rows[0]
    with open(limits, "rb") as handle:
        supplies = {corner["name"]: corner["vdd"] for corner in tomllib.load(handle).get("corner", [])}
    powers = [f"{figure(values, row, f'{corner}{suffix}', count)[index] * supplies[corner]:.2f} mW ({corner})"
              for corner in ("typ", "slow")]
    return [f"The power, that current times VCC, is {powers[0]} and {powers[1]}.", ""]


def size_text(cell, directory=LEFS):
    """The cell's width and area from its committed LEF."""
    path = Path(directory) / f"{cell}.lef"
    match = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text() if path.is_file() else "", re.M)
    if not match:
        raise DatasheetError(f"{path} is missing or gives no SIZE")
    width, height = (Decimal(number) for number in match.groups())
    return f"The cell is {width.normalize():f} by {height.normalize():f} um, {(width * height).quantize(Decimal('0.1'))} um2."


def notes_section(cell, heading, directory=NOTES):
    """One section of a cell's notes, heading and body, as the notes give it."""
    path = Path(directory) / f"{cell}.rst"
    if not path.is_file():
        raise DatasheetError(f"the notes {path} are missing")
    lines = path.read_text().splitlines()
    for index in range(len(lines) - 1):
        if lines[index] == heading and set(lines[index + 1]) == {"-"}:
            end = next((later for later in range(index + 2, len(lines) - 1)
                        if lines[later] and set(lines[later + 1]) == {"-"}), len(lines))
            return "\n".join(lines[index:end]).rstrip()
    raise DatasheetError(f"{path} has no section {heading}")


# files that a run of make test does not read for its figures: the documents, the tests, the pending list and this
# writer
NOT_RUN = ("doc/", "tests/", "signoff/pending", "osvena/datasheet.py", "README.md")


def clean_commit(commit="HEAD"):
    """The short hash of commit, where no tracked file that feeds a run differs from it in the working tree."""
    changed = subprocess.run(["git", "diff", "--name-only", commit], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.splitlines()
    changed = [path for path in changed if not path.startswith(NOT_RUN)]
    if changed:
        raise DatasheetError(f"the working tree differs from {commit} in {len(changed)} files that a run reads "
                             f"({', '.join(changed[:3])}), so no run can be named")
    return subprocess.run(["git", "rev-parse", "--short", commit], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write or check the datasheets of the characterised cells.")
    parser.add_argument("action", choices=["write", "check"])
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--commit", default="HEAD", help="the commit at which make test ran (default: HEAD)")
    options = parser.parse_args(argv)
    try:
        if options.action == "write":
            values = read_values(options.values)
            run = f"`make test` at commit {clean_commit(options.commit)}"
            SHEETS.mkdir(parents=True, exist_ok=True)
            for cell in CELLS:
                (SHEETS / f"{cell}.rst").write_text(write(cell, values, run))
                print(f"wrote {SHEETS / cell}.rst")
            return 0
        problems = [problem for cell in CELLS for problem in check(cell)]
    except (DatasheetError, CdlError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(problem)
    print(f"datasheet check: {len(problems)} problems in {len(CELLS)} datasheets")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
