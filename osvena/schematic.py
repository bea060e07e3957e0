import dataclasses
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import parameters
from .devices import TailSize, source_resistor

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cdl"

TERMINALS = {"npn13g2": 4, "sg13_lv_nmos": 4, "rsil": 3, "rppd": 3,  # C B E sub, D G S B, ends and sub
             "osv_latch_1": 9}                                          # a library cell inside a larger one
RESISTORS = {"rsil", "rppd"}
STRING_MODEL = "rppd"
SCALE = {"": Decimal(10) ** 9, "m": Decimal(10) ** 6, "u": Decimal(1000), "n": Decimal(1)}  # to nm

# label, prefix of its width, length and segments parameters, and the nets at its ends
STRINGS = {
    "osv_buf_1": [("load", "load", "VCC", "Y"), ("load", "load", "VCC", "Y_N"), ("R_D", "rd", "D", "E")],
    "osv_bias_1": [(part, part, start, end) for part, start, end in (
        ("core_load", "VCC", "C1"), ("ptat", "EN", "E1"), ("clamp", "C1", "CN"), ("amp_load", "XM", "C5"), ("follower_collector", "VCC", "X"),
        ("divider_top", "F", "VD"), ("divider_bottom", "VD", "VEE"), ("isolation", "VD", "VBIAS"))],
    "osv_latch_1": [("load", "load", "VCC", "Q"), ("load", "load", "VCC", "Q_N"), ("R_F", "follower", "CS", "VEE"),
                    ("R_F", "follower", "CS_N", "VEE")],
}

# kind of tail and the cell parameter that counts it
TAILS = {"unit_tail": "tails", "replica_tail": "replica_tails"}


class CdlError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict  # w and l in nm, counts as int


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    devices: list


@dataclasses.dataclass
class String:
    label: str
    model: str
    width: Decimal   # nm
    length: Decimal  # nm
    segments: int
    start: str
    end: str
    counts: str      # what gives the segments
    sizes: str = "the table"  # what gives the width and length


@dataclasses.dataclass
class Tail:
    kind: str
    width: Decimal   # nm, all fingers
    length: Decimal  # nm
    fingers: int
    source: tuple    # R_E width and length in nm
    counted: str


# PARSING

def quantity(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-z]?)", text)
    if not match or match.group(2) not in SCALE:
        raise CdlError(f"{where}: '{text}' is not a length")
    return Decimal(match.group(1)) * SCALE[match.group(2)]


def count(text, where):
    if not re.fullmatch(r"[0-9]+", text):
        raise CdlError(f"{where}: '{text}' is not a count")
    return int(text)


def parse(path):
    """The subcircuits of a CDL file, by name."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"the schematic {path} is missing")
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        text = text.split("$")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {text[1:]}")
        elif text and not text.startswith("*"):
            lines.append((number, text))
    cells, current = {}, None
    for number, text in lines:
        where = f"{path.name}:{number}"
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current or len(fields) < 2:
                raise CdlError(f"{where}: a .subckt {'inside ' + current.name if current else 'without a name'}")
            current = Subckt(fields[1], fields[2:], [])
        elif keyword == ".ends":
            if not current or fields[1:] not in ([], [current.name]):
                raise CdlError(f"{where}: '{text}' ends no open subcircuit")
            cells[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if not current:
                raise CdlError(f"{where}: {fields[0]} stands outside a subcircuit")
            current.devices.append(device(fields, where))
        else:
            raise CdlError(f"{where}: '{text}' is no line that this reader knows")
    if current:
        raise CdlError(f"{path.name}: {current.name} has no .ends")
    return cells


def device(fields, where):
    positional = [field for field in fields[1:] if "=" not in field]
    assignments = [field.split("=", 1) for field in fields[1:] if "=" in field]
    if not positional or fields.index(positional[-1]) != len(positional):
        raise CdlError(f"{where}: {fields[0]} needs its nodes and model before its values")
    model = positional[-1]
    nodes = positional[:-1]
    if model not in TERMINALS:
        raise CdlError(f"{where}: {fields[0]}: the model {model} is none of {', '.join(TERMINALS)}")
    if TERMINALS[model] != len(nodes):
        raise CdlError(f"{where}: {fields[0]} has {len(nodes)} nodes, where {model} has {TERMINALS[model]}")
    values = {}
    for key, text in assignments:
        key = key.lower()
        if key in values:
            raise CdlError(f"{where}: {fields[0]} gives {key} twice")
        values[key] = quantity(text.lower(), where) if key in ("w", "l") else count(text, where)
    return Device(fields[0], nodes, model, values)


def schematic(cell, directory=CDL):
    cells = parse(Path(directory) / f"{cell}.cdl")
    if cell not in cells:
        raise CdlError(f"{cell}.cdl has no subcircuit {cell}")
    return cells[cell]


# TABLE

def um(nm):
    return "?" if nm is None else f"{(Decimal(nm) / 1000).normalize():f}"


def thousandths(table, cell, name):
    """A table value in thousandths of its unit (nm for um, uA for mA), exactly as written."""
    try:
        return Decimal(repr(table(cell, name))) * 1000
    except InvalidOperation:
        raise CdlError(f"{table.source}: {cell} {name} is not a number") from None


def whole(table, cell, name, unit):
    value = thousandths(table, cell, name)
    if value != value.to_integral_value():
        raise CdlError(f"{table.source}: {cell} {name} is {value.normalize():f} {unit}, which is no whole number of {unit}")
    return int(value)


def tail_kinds(table, cell):
    """The tails that cell may hold, by kind: unit tails always, replica tails where the cell counts them."""
    kinds = [kind for kind, counted in TAILS.items() if kind == "unit_tail" or counted in table.of(cell)]
    finger_width, gate_length = whole(table, "unit_tail", "finger_width", "nm"), whole(table, "unit_tail", "length", "nm")
    found = {}
    for kind in kinds:
        fingers = table(kind, "fingers")
        size = TailSize(fingers, finger_width, gate_length, whole(table, kind, "current", "uA"),
                        whole(table, kind, "source_length", "nm"))
        found[kind] = Tail(kind, Decimal(fingers * finger_width), Decimal(gate_length), fingers,
                           tuple(map(Decimal, source_resistor(size))), TAILS[kind])
    return found


def decoupling_size(table, cell):
    """(w, l, ng) of the cell's decoupling capacitor, an NMOS with drain, source and body on VEE, or None."""
    if "decoupling_width" not in table.of(cell):
        return None
    return (thousandths(table, cell, "decoupling_width"), thousandths(table, cell, "decoupling_length"), 1)


def strings(table, cell):
    return [String(label, STRING_MODEL, thousandths(table, cell, f"{part}_width"),
                   thousandths(table, cell, f"{part}_length"), table(cell, f"{part}_segments"), start, end,
                   f"{part}_segments")
            for label, part, start, end in STRINGS[cell]]


# COMPARISON

def series(subckt, model, start, end):
    """The series strings of model from net start to net end, each a list of devices.

    A string runs only through nets that are no port and that join nothing but ends of model segments, so that a tap
    or a device hung on an inner net breaks it. Every path counts, and a segment in parallel with another makes two."""
    joined = {}
    for each in subckt.devices:
        for index, node in enumerate(each.nodes):
            joined.setdefault(node, []).append((each, index))

    def inner(net):
        return net not in subckt.ports and all(each.model == model and index < 2 for each, index in joined[net])

    segments = [each for each in subckt.devices if each.model == model]
    found = []

    def walk(net, chain, visited):
        for each in segments:
            if each in chain or net not in each.nodes[:2]:
                continue
            other = each.nodes[1] if each.nodes[0] == net else each.nodes[0]
            if other == end:
                found.append(chain + [each])
            elif other not in visited and inner(other):
                walk(other, chain + [each], visited | {other})

    walk(start, [], {start})
    return found


def describe(resistor):
    return f"{resistor.name} {resistor.model} w={um(resistor.values.get('w'))} l={um(resistor.values.get('l'))} um"


def segments_text(number):
    return f"{number} segment{'' if number == 1 else 's'}"


def string_differences(subckt, string, used):
    where = f"{subckt.name}: {string.label} from {string.start} to {string.end}"
    chains = series(subckt, string.model, string.start, string.end)
    if not chains:
        others = [found for model in sorted(RESISTORS - {string.model})
                  for found in series(subckt, model, string.start, string.end)]
        used.update(each.name for found in others for each in found)
        instead = "; ".join(", ".join(map(describe, found)) for found in others)
        return [f"{where}: no {string.model} string" + (f", but {instead}" if instead else "")]
    if len(chains) > 1:
        used.update(each.name for found in chains for each in found)
        return [f"{where}: {len(chains)} {string.model} strings in parallel, where one is expected"]
    problems = []
    if len(chains[0]) != string.segments:
        problems.append(f"{where}: {segments_text(len(chains[0]))}, where {string.counts} is {string.segments}")
    for each in chains[0]:
        used.add(each.name)
        size = each.values.get("w"), each.values.get("l")
        if size != (string.width, string.length):
            problems.append(f"{where}: {each.name} is w={um(size[0])} l={um(size[1])} um, "
                            f"where {string.sizes} gives w={um(string.width)} l={um(string.length)} um")
    return problems


def differences(cell, subckt, table):
    """Every way in which the schematic of cell differs from the parameter table."""
    problems, used = [], set()

    # HBTs
    # every HBT takes the cell's nx, but for the one wide device of a bandgap core (ptat_nx)
    nx, wide = table(cell, "nx"), table.of(cell).get("ptat_nx")
    hbts = [each for each in subckt.devices if each.model == "npn13g2"]
    if not hbts:
        problems.append(f"{cell}: no npn13g2")
    if wide is not None:
        found = [each.name for each in hbts if each.values.get("nx") == wide]
        if len(found) != 1:
            problems.append(f"{cell}: {len(found)} npn13g2 with nx={wide}, where ptat_nx asks for one")
    for each in hbts:
        if each.values.get("nx") not in (nx, wide):
            problems.append(f"{cell}: {each.name} has nx={each.values.get('nx', '?')}, where the table's nx is {nx}")

    # TAILS AND THEIR R_E
    kinds = tail_kinds(table, cell)
    tails = {kind: [] for kind in kinds}
    drains = set()
    decoupling = decoupling_size(table, cell)
    for each in subckt.devices:
        if each.model != "sg13_lv_nmos":
            continue
        size = each.values.get("w"), each.values.get("l"), each.values.get("ng")
        if decoupling and each.nodes[0] == each.nodes[2] == each.nodes[3] == "VEE":
            if size != decoupling:
                problems.append(f"{cell}: the capacitor {each.name} is w={um(size[0])} l={um(size[1])} ng={size[2]}, "
                                f"where the table gives w={um(decoupling[0])} l={um(decoupling[1])} ng=1")
            continue
        tail = next((tail for tail in kinds.values() if (tail.width, tail.length, tail.fingers) == size), None)
        if tail is None:
            expected = "; ".join(f"{tail.kind} w={um(tail.width)} l={um(tail.length)} ng={tail.fingers}"
                                 for tail in kinds.values())
            problems.append(f"{cell}: {each.name} is w={um(size[0])} l={um(size[1])} ng={size[2]}, "
                            f"which is no tail of the table ({expected})")
            continue
        tails[tail.kind].append(each)
        drains.add(each.nodes[0])
        problems += string_differences(subckt, String(f"R_E of {each.name}", STRING_MODEL, *tail.source, 1, each.nodes[2],
                                                      "VEE", "the segment count of R_E", "source_resistor"), used)
    for kind, tail in kinds.items():
        if len(tails[kind]) != table(cell, tail.counted):
            found = f"{len(tails[kind])} {kind.replace('_', ' ')}s"
            problems.append(f"{cell}: {found}, where {tail.counted} is {table(cell, tail.counted)}")

    # RESISTOR STRINGS
    for string in strings(table, cell):
        problems += string_differences(subckt, string, used)
        if string.label == "R_D" and string.start not in drains:
            problems.append(f"{cell}: R_D starts at {string.start}, which is no tail's drain")
    for each in subckt.devices:
        if each.model in RESISTORS and each.name not in used:
            problems.append(f"{cell}: {each.name} ({each.model}) is in no string that the table sizes")
    return problems


def report(cell, directory=CDL):
    problems = differences(cell, schematic(cell, directory), parameters.load())
    for problem in problems:
        print(problem)
    return problems
