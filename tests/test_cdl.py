import dataclasses
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osvena import parameters  # noqa: E402
from osvena.devices import TailSize, source_resistor  # noqa: E402

CDL = ROOT / "cdl"

TERMINALS = {"npn13g2": 4, "sg13_lv_nmos": 4, "rsil": 3, "rppd": 3}  # C B E sub, D G S B, ends and sub
RESISTORS = {"rsil", "rppd"}
STRING_MODEL = "rppd"
SCALE = {"": Decimal(10) ** 9, "m": Decimal(10) ** 6, "u": Decimal(1000), "n": Decimal(1)}  # to nm

# label, prefix of its width, length and segments parameters, and the nets at its ends
STRINGS = {
    "osv_buf_1": [("load", "load", "VCC", "Y"), ("load", "load", "VCC", "Y_N"), ("R_D", "rd", "D", "E")],
    "osv_bias_1": [(part, part, start, end) for part, start, end in (
        ("core_load", "VCC", "C1"), ("ptat", "EN", "E1"), ("clamp", "C1", "CN"), ("amp_load", "XM", "C5"), ("follower_collector", "VCC", "X"),
        ("divider_top", "F", "VD"), ("divider_bottom", "VD", "VEE"), ("isolation", "VD", "VBIAS"))],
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


# REAL SCHEMATICS

@pytest.mark.parametrize("cell", sorted(STRINGS))
def test_schematic_matches_parameters(cell):
    problems = report(cell)
    assert not problems, "\n".join(problems)


# FAULTS

def chain(cell, start, end):
    """The one series string from start to end in the real schematic, for an edit to start from."""
    chains = series(schematic(cell), STRING_MODEL, start, end)
    assert len(chains) == 1, (f"{cell}.cdl has {len(chains)} {STRING_MODEL} strings from {start} to {end}, "
                              "so no edit is made")
    return chains[0]


def first(cell, model):
    found = [each for each in schematic(cell).devices if each.model == model]
    assert found, f"{cell}.cdl has no {model} to edit"
    return found[0]


def edited(tmp_path, cell, change):
    """A copy of the cell's schematic in tmp_path, changed by change(text)."""
    text = (CDL / f"{cell}.cdl").read_text()
    changed = change(text)
    assert changed != text, f"the edit leaves {cell}.cdl as it is"
    (tmp_path / f"{cell}.cdl").write_text(changed)
    return tmp_path


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def grown(name, key):
    """The named device's w or l made a grid step (5 nm) larger."""
    def change(text):
        line = line_of(text, name)
        value = quantity(re.search(rf"\b{key}=(\S+)", line).group(1), line)
        return text.replace(line, re.sub(rf"\b{key}=\S+", f"{key}={um(value + 5)}u", line), 1)
    return change


def more_emitters(name):
    def change(text):
        line = line_of(text, name)
        nx = int(re.search(r"\bnx=(\d+)", line).group(1))
        return text.replace(line, re.sub(r"\bnx=\d+", f"nx={nx + 1}", line), 1)
    return change


def without(name, merge=None):
    """The named device dropped; with merge = (net, into), that net renamed, so that a string closes shorter."""
    def change(text):
        text = text.replace(line_of(text, name) + "\n", "", 1)
        if merge:
            net, into = merge
            text = re.sub(rf"(?<=\s){re.escape(net)}(?=\s)", into, text)
        return text
    return change


def shortened(cell, start, end):
    """The string from start to end with its last segment dropped and the net before that segment joined to end."""
    segments = chain(cell, start, end)
    assert len(segments) > 1, f"{cell}.cdl has a single segment from {start} to {end}, which cannot be shortened"
    last, before = segments[-1], segments[-2]
    inner = next(net for net in last.nodes[:2] if net in before.nodes[:2])
    return without(last.name, merge=(inner, end))


def split(name, net):
    """The named device cut in two at its end on net, a copy of it making the second segment."""
    def change(text):
        line = line_of(text, name)
        fields = line.split()
        middle = f"{name}_SPLIT"
        near = " ".join([name, *(middle if node == net else node for node in fields[1:3]), *fields[3:]])
        far = " ".join([f"{name}S", middle, net, *fields[3:]])
        return text.replace(line, f"{near}\n{far}", 1)
    return change


def replaced(old, new):
    return lambda text: text.replace(old, new, 1)


def new_problems(cell, tmp_path):
    return [problem for problem in report(cell, tmp_path) if problem not in report(cell)]


def test_longer_load_fails(tmp_path):
    name = chain("osv_buf_1", "VCC", "Y")[0].name
    width, load = (thousandths(parameters.load(), "osv_buf_1", key) for key in ("load_width", "load_length"))
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", grown(name, "l")))
    assert problems == [f"osv_buf_1: load from VCC to Y: {name} is w={um(width)} l={um(load + 5)} um, "
                        f"where the table gives w={um(width)} l={um(load)} um"], problems


def test_missing_load_segment_fails(tmp_path):
    name = chain("osv_buf_1", "VCC", "Y_N")[-1].name
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", without(name)))
    assert "osv_buf_1: load from VCC to Y_N: no rppd string" in problems, problems


def test_extra_load_segment_fails(tmp_path):
    segments = chain("osv_buf_1", "VCC", "Y")
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", split(segments[-1].name, "Y")))
    expected = parameters.load()("osv_buf_1", "load_segments")
    assert problems == [f"osv_buf_1: load from VCC to Y: {segments_text(len(segments) + 1)}, "
                        f"where load_segments is {expected}"], problems


def test_short_string_fails(tmp_path):
    segments = chain("osv_buf_1", "D", "E")
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", shortened("osv_buf_1", "D", "E")))
    expected = parameters.load()("osv_buf_1", "rd_segments")
    assert problems == [f"osv_buf_1: R_D from D to E: {segments_text(len(segments) - 1)}, "
                        f"where rd_segments is {expected}"], problems


def test_more_emitters_fail(tmp_path):
    name, nx = first("osv_buf_1", "npn13g2").name, parameters.load()("osv_buf_1", "nx")
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", more_emitters(name)))
    assert problems == [f"osv_buf_1: {name} has nx={nx + 1}, where the table's nx is {nx}"], problems


def test_parallel_segment_fails(tmp_path):
    name = chain("osv_buf_1", "D", "E")[0].name
    line = line_of((CDL / "osv_buf_1.cdl").read_text(), name)
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", replaced(line, f"{line}\n{name}P{line[len(name):]}")))
    assert problems == ["osv_buf_1: R_D from D to E: 2 rppd strings in parallel, where one is expected"], problems


def test_unsized_resistor_fails(tmp_path):
    width, load = (thousandths(parameters.load(), "osv_buf_1", key) for key in ("load_width", "load_length"))
    resistor = f"XRX Y Y_N VEE rppd w={um(width)}u l={um(load)}u"
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", replaced(".ends", f"{resistor}\n.ends")))
    assert problems == ["osv_buf_1: XRX (rppd) is in no string that the table sizes"], problems


def test_missing_tail_fails(tmp_path):
    tail = first("osv_buf_1", "sg13_lv_nmos")
    source = chain("osv_buf_1", tail.nodes[2], "VEE")[0].name
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", without(tail.name)))
    assert sorted(problems) == sorted(["osv_buf_1: 0 unit tails, where tails is 1",
                                       f"osv_buf_1: R_D starts at {tail.nodes[0]}, which is no tail's drain",
                                       f"osv_buf_1: {source} (rppd) is in no string that the table sizes"]), problems


@pytest.mark.parametrize("key", ["w", "l"])
def test_wrong_source_resistor_fails(key, tmp_path):
    table = parameters.load()
    tail = first("osv_buf_1", "sg13_lv_nmos")
    source = chain("osv_buf_1", tail.nodes[2], "VEE")[0].name
    width, length = tail_kinds(table, "osv_buf_1")["unit_tail"].source
    drawn = (width + 5, length) if key == "w" else (width, length + 5)
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", grown(source, key)))
    assert problems == [f"osv_buf_1: R_E of {tail.name} from {tail.nodes[2]} to VEE: {source} is w={um(drawn[0])} "
                        f"l={um(drawn[1])} um, where source_resistor gives w={um(width)} l={um(length)} um"], problems


@pytest.mark.parametrize("cell, label, part, start, end",
                         [(cell, *string) for cell, listed in STRINGS.items() for string in listed])
def test_wider_segment_fails(cell, label, part, start, end, tmp_path):
    name = chain(cell, start, end)[0].name
    width, length = (thousandths(parameters.load(), cell, f"{part}_{key}") for key in ("width", "length"))
    problems = new_problems(cell, edited(tmp_path, cell, grown(name, "w")))
    assert problems == [f"{cell}: {label} from {start} to {end}: {name} is w={um(width + 5)} l={um(length)} um, "
                        f"where the table gives w={um(width)} l={um(length)} um"], problems


def test_bias_faults_fail(tmp_path):
    table = parameters.load()
    width, ref_length = (thousandths(table, "osv_bias_1", key) for key in ("core_load_width", "core_load_length"))
    nx, wide = table("osv_bias_1", "nx"), table("osv_bias_1", "ptat_nx")
    replica = tail_kinds(table, "osv_bias_1")["replica_tail"]
    ref = chain("osv_bias_1", "VCC", "C1")
    amplifier = chain("osv_bias_1", "XM", "C5")
    tail = first("osv_bias_1", "sg13_lv_nmos")
    source = chain("osv_bias_1", tail.nodes[2], "VEE")[0].name
    hbt = first("osv_bias_1", "npn13g2").name
    w, l = um(replica.width), um(replica.length)
    cases = [
        (grown(ref[0].name, "l"), f"osv_bias_1: core_load from VCC to C1: {ref[0].name} is w={um(width)} "
                                  f"l={um(ref_length + 5)} um, where the table gives w={um(width)} l={um(ref_length)} um"),
        (replaced(f" nx={wide}", f" nx={wide + 1}"), f"osv_bias_1: 0 npn13g2 with nx={wide}, where ptat_nx asks for one"),
        (replaced(" nx=1\n", f" nx={wide}\n"), f"osv_bias_1: 2 npn13g2 with nx={wide}, where ptat_nx asks for one"),
        (shortened("osv_bias_1", "VD", "VEE"), "osv_bias_1: divider_bottom from VD to VEE: "
                                                  f"{segments_text(table('osv_bias_1', 'divider_bottom_segments') - 1)}"),
        (without(amplifier[0].name), "osv_bias_1: amp_load from XM to C5: no rppd string"),
        (more_emitters(hbt), f"osv_bias_1: {hbt} has nx={nx + 1}"),
        (replaced(f" ng={replica.fingers}", f" ng={replica.fingers + 1}"),
         f"osv_bias_1: {tail.name} is w={w} l={l} ng={replica.fingers + 1},"),
        (replaced(".ends", f"{tail.name}B D9 VBIAS S9 VEE sg13_lv_nmos w={w}u l={l}u ng={replica.fingers}\n.ends"),
         f"osv_bias_1: {table('osv_bias_1', 'replica_tails') + 1} replica tails, where replica_tails is"),
        (grown(source, "l"), f"osv_bias_1: R_E of {tail.name} from {tail.nodes[2]} to VEE: {source} is "
                             f"w={um(replica.source[0])} l={um(replica.source[1] + 5)} um, where source_resistor gives"),
    ]
    for index, (change, complaint) in enumerate(cases):
        directory = tmp_path / str(index)
        directory.mkdir()
        problems = new_problems("osv_bias_1", edited(directory, "osv_bias_1", change))
        assert any(problem.startswith(complaint) for problem in problems), (complaint, problems)


@pytest.mark.parametrize("line, complaint", [
    ("XRD E D VEE rppd w=1u l=2.2x", "'2.2x' is not a length"),
    ("XRD E D VEE rppd w=1u l=", "'' is not a length"),
    ("XQA Y_N A E VEE npn13g2 nx=one", "'one' is not a count"),
    ("XQA Y_N A VEE npn13g2 nx=1", "XQA has 3 nodes, where npn13g2 has 4"),
    ("XQA Y_N A E VEE npn13g3 nx=1", "XQA: the model npn13g3 is none of npn13g2, sg13_lv_nmos, rsil, rppd"),
    ("XRD E D VEE rppd w=1u l=2.2u l=2.2u", "gives l twice"),
    ("XRD E D w=1u VEE rppd l=2.2u", "needs its nodes and model before its values"),
    (".ends osv_bias_1", "ends no open subcircuit"),
    ("R1 E D 100", "no line that this reader knows"),
])
def test_garbled_schematic_fails(line, complaint, tmp_path):
    path = tmp_path / "osv_buf_1.cdl"
    path.write_text(f".subckt osv_buf_1 A A_N Y Y_N VCC VEE VBIAS\n{line}\n.ends osv_buf_1\n")
    with pytest.raises(CdlError, match=re.escape(complaint)):
        schematic("osv_buf_1", tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(CdlError, match="is missing"):
        report("osv_buf_1", tmp_path)
    (tmp_path / "osv_buf_1.cdl").write_text(".subckt osv_buf_2 A\n.ends\n")
    with pytest.raises(CdlError, match="has no subcircuit osv_buf_1"):
        report("osv_buf_1", tmp_path)
    (tmp_path / "osv_buf_1.cdl").write_text(".subckt osv_buf_1 A\n")
    with pytest.raises(CdlError, match="has no .ends"):
        report("osv_buf_1", tmp_path)
