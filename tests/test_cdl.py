import dataclasses
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osvena import parameters  # noqa: E402

CDL = ROOT / "cdl"

TERMINALS = {"npn13g2": 4, "sg13_lv_nmos": 4, "rsil": 3, "rppd": 3}  # C B E sub, D G S B, ends and sub
RESISTORS = {"rsil", "rppd"}
SCALE = {"": Decimal(10) ** 9, "m": Decimal(10) ** 6, "u": Decimal(1000), "n": Decimal(1)}  # to nm

# label, model, width parameter, prefix of the length and segments parameters, and the nets at its ends
STRINGS = {
    "osv_buf_1": [("load", "rsil", "load_width", "load", "Y", "VCC"), ("load", "rsil", "load_width", "load", "Y_N", "VCC"),
                  ("R_D", "rppd", "rd_width", "rd", "E", "D")],
    "osv_bias_1": [("R_D", "rppd", "rd_width", "rd", "A", "D1"), ("R_D", "rppd", "rd_width", "rd", "B", "D2")] + [
        (part, "rppd", "ref_width", part, start, end) for part, start, end in (
            ("ref", "VCC", "A"), ("amp_load", "VCC", "C4"), ("amp_load", "VCC", "C5"), ("follower_collector", "VCC", "X"),
            ("divider_top", "F", "VBIAS"), ("divider_bottom", "VBIAS", "VEE"))],
}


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
    counts: str      # the parameter that gives the segments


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
    return "?" if nm is None else f"{(nm / 1000).normalize():f}"


def length(table, cell, name):
    """A table length in nm, exactly as written."""
    try:
        return Decimal(repr(table(cell, name))) * 1000
    except InvalidOperation:
        raise CdlError(f"{table.source}: {cell} {name} is not a length") from None


def tail_kinds(table, cell):
    """The tails that cell may hold: kind, its size (w nm, l nm, ng, R_E w nm, R_E l nm) and the count parameter."""
    kinds = {"unit_tail": "tails"}
    if "replica_tails" in table.of(cell):
        kinds["replica_tail"] = "replica_tails"
    finger_width, gate_length = length(table, "unit_tail", "finger_width"), length(table, "unit_tail", "length")
    found = {}
    for kind, counted in kinds.items():
        fingers = table(kind, "fingers")
        found[kind] = (fingers * finger_width, gate_length, fingers, length(table, kind, "re_width"),
                       length(table, kind, "re_length"), counted)
    return found


def strings(table, cell):
    return [String(label, model, length(table, cell, width), length(table, cell, f"{part}_length"),
                   table(cell, f"{part}_segments"), start, end, f"{part}_segments")
            for label, model, width, part, start, end in STRINGS[cell]]


# COMPARISON

def series(subckt, model, start, end):
    """The series strings of model from net start to net end, each a list of devices, through nets that join only
    two segments."""
    uses = {}
    for each in subckt.devices:
        for node in each.nodes:
            uses[node] = uses.get(node, 0) + 1
    segments = [each for each in subckt.devices if each.model == model]
    found = []
    for first in segments:
        if start not in first.nodes[:2]:
            continue
        chain, net = [first], first.nodes[1] if first.nodes[0] == start else first.nodes[0]
        while net != end:
            following = [each for each in segments if net in each.nodes[:2] and each not in chain]
            if net in subckt.ports or uses[net] != 2 or len(following) != 1:
                break
            chain.append(following[0])
            net = following[0].nodes[1] if following[0].nodes[0] == net else following[0].nodes[0]
        if net == end:
            found.append(chain)
    return found


def describe(resistor):
    return f"{resistor.name} {resistor.model} w={um(resistor.values.get('w'))} l={um(resistor.values.get('l'))} um"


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
        plural = "" if len(chains[0]) == 1 else "s"
        problems.append(f"{where}: {len(chains[0])} segment{plural}, where {string.counts} is {string.segments}")
    for each in chains[0]:
        used.add(each.name)
        size = each.values.get("w"), each.values.get("l")
        if size != (string.width, string.length):
            problems.append(f"{where}: {each.name} is w={um(size[0])} l={um(size[1])} um, "
                            f"where the table gives w={um(string.width)} l={um(string.length)} um")
    return problems


def differences(cell, subckt, table):
    """Every way in which the schematic of cell differs from the parameter table."""
    problems, used = [], set()

    # HBTs
    nx = table(cell, "nx")
    hbts = [each for each in subckt.devices if each.model == "npn13g2"]
    if not hbts:
        problems.append(f"{cell}: no npn13g2")
    for each in hbts:
        if each.values.get("nx") != nx:
            problems.append(f"{cell}: {each.name} has nx={each.values.get('nx', '?')}, where the table's nx is {nx}")

    # TAILS
    kinds = tail_kinds(table, cell)
    tails = {kind: [] for kind in kinds}
    drains = set()
    for each in subckt.devices:
        if each.model != "sg13_lv_nmos":
            continue
        size = each.values.get("w"), each.values.get("l"), each.values.get("ng")
        kind = next((kind for kind, given in kinds.items() if given[:3] == size), None)
        if kind is None:
            expected = "; ".join(f"{kind} w={um(w)} l={um(l)} ng={ng}" for kind, (w, l, ng, *_) in kinds.items())
            problems.append(f"{cell}: {each.name} is w={um(size[0])} l={um(size[1])} ng={size[2]}, "
                            f"which is no tail of the table ({expected})")
            continue
        tails[kind].append(each)
        drains.add(each.nodes[0])
        _, _, _, re_width, re_length, _ = kinds[kind]
        problems += string_differences(subckt, String(f"R_E of {each.name}", "rppd", re_width, re_length, 1,
                                                      each.nodes[2], "VEE", "the segment count of R_E"), used)
    for kind, (*_, counted) in kinds.items():
        if len(tails[kind]) != table(cell, counted):
            found = f"{len(tails[kind])} {kind.replace('_', ' ')}s"
            problems.append(f"{cell}: {found}, where {counted} is {table(cell, counted)}")

    # RESISTOR STRINGS
    for string in strings(table, cell):
        problems += string_differences(subckt, string, used)
        if string.label == "R_D" and string.end not in drains:
            problems.append(f"{cell}: R_D ends at {string.end}, which is no tail's drain")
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

def chain(cell, model, start, end):
    """The device names of the one series string from start to end in the real schematic, for an edit to start from."""
    chains = series(schematic(cell), model, start, end)
    assert len(chains) == 1, f"{cell}.cdl has {len(chains)} {model} strings from {start} to {end}, so no edit is made"
    return [each.name for each in chains[0]]


def first(cell, model):
    names = [each.name for each in schematic(cell).devices if each.model == model]
    assert names, f"{cell}.cdl has no {model} to edit"
    return names[0]


def edited(tmp_path, cell, change):
    """A copy of the cell's schematic in tmp_path, changed by change(text)."""
    text = (CDL / f"{cell}.cdl").read_text()
    changed = change(text)
    assert changed != text, f"the edit leaves {cell}.cdl as it is"
    (tmp_path / f"{cell}.cdl").write_text(changed)
    return tmp_path


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def longer(name):
    """The named device made a grid step (5 nm) longer."""
    def change(text):
        line = line_of(text, name)
        value = quantity(re.search(r"\bl=(\S+)", line).group(1), line)
        return text.replace(line, re.sub(r"\bl=\S+", f"l={um(value + 5)}u", line), 1)
    return change


def without(name, join=False):
    """The named device dropped; with join, its inner net merged into its other one, so the string closes shorter."""
    def change(text):
        line = line_of(text, name)
        text = text.replace(line + "\n", "", 1)
        if join:
            ports = next(line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt"))
            kept, gone = line.split()[1:3]
            if gone in ports:
                kept, gone = gone, kept
            text = re.sub(rf"(?<=\s){re.escape(gone)}(?=\s)", kept, text)
        return text
    return change


def replaced(old, new):
    return lambda text: text.replace(old, new, 1)


def new_problems(cell, tmp_path):
    return [problem for problem in report(cell, tmp_path) if problem not in report(cell)]


def test_longer_load_fails(tmp_path):
    name = chain("osv_buf_1", "rsil", "Y", "VCC")[0]
    width, load = (length(parameters.load(), "osv_buf_1", key) for key in ("load_width", "load_length"))
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", longer(name)))
    assert problems == [f"osv_buf_1: load from Y to VCC: {name} is w={um(width)} l={um(load + 5)} um, "
                        f"where the table gives w={um(width)} l={um(load)} um"], problems


def test_missing_load_segment_fails(tmp_path):
    name = chain("osv_buf_1", "rsil", "Y_N", "VCC")[1]
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", without(name)))
    assert "osv_buf_1: load from Y_N to VCC: no rsil string" in problems, problems


def test_short_load_fails(tmp_path):
    name = chain("osv_buf_1", "rsil", "Y", "VCC")[1]
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", without(name, join=True)))
    assert problems == ["osv_buf_1: load from Y to VCC: 2 segments, where load_segments is 3"], problems


def test_more_emitters_fail(tmp_path):
    name, nx = first("osv_buf_1", "npn13g2"), parameters.load()("osv_buf_1", "nx")
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", replaced(f"nx={nx}", f"nx={nx + 1}")))
    assert problems == [f"osv_buf_1: {name} has nx={nx + 1}, where the table's nx is {nx}"], problems


def test_parallel_segment_fails(tmp_path):
    name = chain("osv_buf_1", "rppd", "E", "D")[0]
    line = line_of((CDL / "osv_buf_1.cdl").read_text(), name)
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", replaced(line, f"{line}\n{name}P{line[len(name):]}")))
    assert problems == ["osv_buf_1: R_D from E to D: 2 rppd strings in parallel, where one is expected"], problems


def test_unsized_resistor_fails(tmp_path):
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1",
                                                replaced(".ends", "XRX Y Y_N VEE rsil w=0.5u l=4.76u\n.ends")))
    assert problems == ["osv_buf_1: XRX (rsil) is in no string that the table sizes"], problems


def test_missing_tail_fails(tmp_path):
    name = first("osv_buf_1", "sg13_lv_nmos")
    problems = new_problems("osv_buf_1", edited(tmp_path, "osv_buf_1", without(name)))
    assert "osv_buf_1: 0 unit tails, where tails is 1" in problems, problems
    assert "osv_buf_1: R_D ends at D, which is no tail's drain" in problems, problems


def test_bias_faults_fail(tmp_path):
    table = parameters.load()
    width, ref_length = (length(table, "osv_bias_1", key) for key in ("ref_width", "ref_length"))
    nx = table("osv_bias_1", "nx")
    w, l, fingers, *_ = tail_kinds(table, "osv_bias_1")["replica_tail"]
    ref = chain("osv_bias_1", "rppd", "VCC", "A")
    divider = chain("osv_bias_1", "rppd", "VBIAS", "VEE")
    amplifier = chain("osv_bias_1", "rppd", "VCC", "C5")
    tail = first("osv_bias_1", "sg13_lv_nmos")
    cases = [
        (longer(ref[0]), f"osv_bias_1: ref from VCC to A: {ref[0]} is w={um(width)} l={um(ref_length + 5)} um, "
                         f"where the table gives w={um(width)} l={um(ref_length)} um"),
        (without(divider[-1], join=True), f"osv_bias_1: divider_bottom from VBIAS to VEE: {len(divider) - 1} segment"),
        (without(amplifier[0]), "osv_bias_1: amp_load from VCC to C5: no rppd string"),
        (replaced(f"nx={nx}", f"nx={nx + 1}"), f"osv_bias_1: {first('osv_bias_1', 'npn13g2')} has nx={nx + 1}"),
        (replaced(f" ng={fingers}", f" ng={fingers + 1}"), f"osv_bias_1: {tail} is w={um(w)} l={um(l)} ng={fingers + 1},"),
        (replaced(".ends", f"{tail}B D9 VBIAS S9 VEE sg13_lv_nmos w={um(w)}u l={um(l)}u ng={fingers}\n.ends"),
         f"osv_bias_1: {table('osv_bias_1', 'replica_tails') + 1} replica tails, where replica_tails is"),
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
