import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOKEN = re.compile(r'\s*(?:(\\\n)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^*]+)|([{}():;,])|(/\*.*?\*/))', re.S)
SUPPLIES = ("VCC", "VEE")
RAILS = ("VBIAS",)                  # a bias rail, last among the ports as in the schematic
EDGES = {"combinational": "", "rising_edge": "posedge", "falling_edge": "negedge"}
CONSTRAINTS = {"setup_rising": ("$setup", "posedge"), "setup_falling": ("$setup", "negedge"),
               "hold_rising": ("$hold", "posedge"), "hold_falling": ("$hold", "negedge")}


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: unexpected {text[position:position + 20]!r}")
        position = match.end()
        continuation, string, word, mark, _ = match.groups()
        if string is not None:
            found.append(("word", string[1:-1]))
        elif word is not None:
            found.append(("word", word))
        elif mark is not None:
            found.append((mark, mark))
    return found


def parse(text):
    """The top group of a Liberty file: groups, simple attributes (name : value;) and complex ones (name (...);)."""
    stream = tokens(text)
    index = 0

    def expect(kind):
        nonlocal index
        if index >= len(stream) or stream[index][0] != kind:
            got = stream[index][1] if index < len(stream) else "the end"
            raise LibertyError(f"expected {kind!r}, got {got!r}")
        index += 1
        return stream[index - 1][1]

    def statement():
        nonlocal index
        name = expect("word")
        if index < len(stream) and stream[index][0] == ":":
            index += 1
            value = expect("word")
            expect(";")
            return name, value
        expect("(")
        args = []
        while stream[index][0] != ")":
            args.append(expect("word"))
            if stream[index][0] == ",":
                index += 1
        expect(")")
        if index < len(stream) and stream[index][0] == "{":
            index += 1
            group = Group(name, args)
            while index < len(stream) and stream[index][0] != "}":
                key, value = statement()
                if isinstance(value, Group):
                    group.groups.append(value)
                else:
                    group.attributes.setdefault(key, value)
            expect("}")
            return name, group
        expect(";")
        return name, args

    try:
        _, top = statement()
    except IndexError:
        raise LibertyError("the file ends inside a statement") from None
    if not isinstance(top, Group) or top.kind != "library":
        raise LibertyError("the file holds no library group")
    if index != len(stream):
        raise LibertyError("text follows the library group")
    return top


def middle_point(template):
    """(row, column) of the middle of a template's index_1 and index_2, each one quoted list of numbers."""
    name = " ".join(template.args)
    point = []
    for key in ("index_1", "index_2"):
        value = template.attributes.get(key)
        if value is None:
            raise LibertyError(f"lu_table_template {name} has no {key}")
        texts = value[0].split(",") if isinstance(value, list) and len(value) == 1 else []
        try:
            numbers = [float(text) for text in texts]
        except ValueError:
            numbers = []
        if not numbers or not all(math.isfinite(number) for number in numbers):
            raise LibertyError(f"lu_table_template {name}: {key} {value!r} is not one quoted list of numbers")
        point.append(len(numbers) // 2)
    return tuple(point)


def table_value(group, row, column):
    values = group.attributes.get("values")
    if values is None:
        raise LibertyError(f"{group.kind} has no values")
    rows = [[float(number) for number in line.split(",")] for line in values]
    return rows[row][column]


def delays(cell, row, column):
    """(edge, input, output, rise ps, fall ps) of every delay arc, read at one point of its tables. The edge is
    posedge or negedge for a clock's arc, else empty."""
    arcs = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in CONSTRAINTS:
                continue
            if kind not in EDGES:
                raise LibertyError(f"{cell.args[0]} pin {pin.args[0]}: the timing type {kind} has no Verilog form here")
            related = timing.attributes.get("related_pin")
            found = {group.kind: group for group in timing.groups}
            missing = [table for table in ("cell_rise", "cell_fall") if table not in found]
            if related is None or missing:
                raise LibertyError(f"{cell.args[0]} pin {pin.args[0]}: an arc lacks {missing or 'related_pin'}")
            arcs.append((EDGES[kind], related, pin.args[0], table_value(found["cell_rise"], row, column) * 1000,
                         table_value(found["cell_fall"], row, column) * 1000))
    return arcs


def checks(cell, row, column):
    """(task, data pin, clock edge, clock, ps) of every setup and hold, the larger of its rise and fall constraints
    at one point of their tables."""
    found = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind not in CONSTRAINTS:
                continue
            related = timing.attributes.get("related_pin")
            tables = {group.kind: group for group in timing.groups}
            missing = [table for table in ("rise_constraint", "fall_constraint") if table not in tables]
            if related is None or missing:
                raise LibertyError(f"{cell.args[0]} pin {pin.args[0]}: a {kind} lacks {missing or 'related_pin'}")
            task, clock_edge = CONSTRAINTS[kind]
            value = max(table_value(tables[table], row, column) for table in ("rise_constraint", "fall_constraint"))
            found.append((task, pin.args[0], clock_edge, related, value * 1000))
    return found


def state_group(cell):
    """The cell's one latch or ff group, or None."""
    groups = cell.children("latch") + cell.children("ff")
    if not groups:
        return None
    if len(groups) > 1 or len(groups[0].args) != 2:
        raise LibertyError(f"{cell.args[0]}: only one latch or ff group with two state names has a Verilog form here")
    needed = ("enable", "data_in") if groups[0].kind == "latch" else ("clocked_on", "next_state")
    missing = [key for key in needed if key not in groups[0].attributes]
    if missing:
        raise LibertyError(f"{cell.args[0]}: its {groups[0].kind} group lacks {', '.join(missing)}")
    return groups[0]


def stored(cell):
    """What a clock edge passes to the outputs: a latch's data_in or a flip-flop's next_state."""
    group = state_group(cell)
    if group is None:
        raise LibertyError(f"{cell.args[0]}: an arc from a clock edge needs a latch or ff group")
    key = "data_in" if group.kind == "latch" else "next_state"
    return group.attributes[key].replace("!", "~")


def storage(cell):
    """The lines of a cell's state. A latch's IQ follows data_in while enable is 1. A flip-flop's IQ takes
    next_state at each rising edge of clocked_on and starts at 0, the state that sign-off forces with start.
    IQN is the complement of IQ."""
    group = state_group(cell)
    if group is None:
        return []
    state, complement = group.args
    lines = [f"    reg {state};", f"    wire {complement} = ~{state};", ""]
    if group.kind == "latch":
        enable = group.attributes["enable"].replace("!", "~")
        return lines + ["    always @*", f"        if ({enable})", f"            {state} = {stored(cell)};", ""]
    clock = group.attributes["clocked_on"]
    if not re.fullmatch(r"\w+", clock):
        raise LibertyError(f"{cell.args[0]}: clocked_on {clock!r} is no single pin")
    return lines + [f"    initial {state} = 1'b0;", "", f"    always @(posedge {clock})",
                    f"        {state} <= {stored(cell)};", ""]


def module(cell, source, row, column):
    name = cell.args[0]
    pins = {pin.args[0]: pin for pin in cell.children("pin")}
    signals = [(pin_name, pin.attributes.get("direction")) for pin_name, pin in pins.items() if pin_name not in RAILS]
    unknown = [pin_name for pin_name, direction in signals if direction not in ("input", "output")]
    if unknown:
        raise LibertyError(f"{name}: pins without a direction of input or output: {', '.join(unknown)}")
    ports = [f"    {direction:<6} wire {pin_name}" for wanted in ("input", "output")
             for pin_name, direction in signals if direction == wanted]
    ports += [f"    inout  wire {supply}" for supply in SUPPLIES]
    ports += [f"    input  wire {rail}" for rail in RAILS if rail in pins]
    lines = [f"// Model of {name} generated by char/verilog.py from {source}, with the delays at the middle slew and "
             "load of its tables; do not edit.",
             "`timescale 1ps/1ps", "", f"module {name} (", ",\n".join(ports), ");", ""]
    lines += storage(cell)
    for pin_name, pin in pins.items():
        if "function" in pin.attributes:
            expression = pin.attributes["function"].replace("!", "~")
            lines.append(f"    assign {pin_name} = {expression};")
    arcs = delays(cell, row, column)
    timing_checks = checks(cell, row, column)
    if arcs or timing_checks:
        lines += ["", "    specify"]
        for clock_edge, related, output, rise, fall in arcs:
            # an edge-sensitive path names the data that reaches the output, which Verilog needs and does not check
            path = f"{clock_edge} {related} => ({output} : {stored(cell)})" if clock_edge else f"{related} => {output}"
            lines.append(f"        ({path}) = ({rise:.2f}, {fall:.2f});")
        for task, data, clock_edge, clock, value in timing_checks:
            pair = f"{data}, {clock_edge} {clock}" if task == "$setup" else f"{clock_edge} {clock}, {data}"
            lines.append(f"        {task}({pair}, {value:.2f});")
        lines.append("    endspecify")
    lines += ["", "endmodule"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog models of the cells with timing arcs, delays from Liberty.")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        library = parse(options.liberty.read_text())
        templates = library.children("lu_table_template")
        if not templates:
            raise LibertyError("no lu_table_template")
        # Every table is read at one point, which must be the middle of each template.
        points = {middle_point(template) for template in templates}
        if len(points) > 1:
            raise LibertyError(f"the templates have different middle points {sorted(points)}")
        middle = points.pop()
        options.out.mkdir(parents=True, exist_ok=True)
        written = 0
        for cell in library.children("cell"):
            if any(pin.children("timing") for pin in cell.children("pin")):
                path = options.out / f"{cell.args[0]}.v"
                path.write_text(module(cell, options.liberty.name, *middle))
                print(f"wrote {path}")
                written += 1
        if not written:
            raise LibertyError(f"{options.liberty} has no cell with timing arcs")
    except (OSError, LibertyError) as error:
        print(f"verilog: {options.liberty}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
