import argparse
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


def stored(cell):
    """The data input of a cell's latch group, which an edge arc passes to its output."""
    latches = cell.children("latch")
    if not latches or "data_in" not in latches[0].attributes:
        raise LibertyError(f"{cell.args[0]}: an arc from a clock edge needs a latch group with data_in")
    return latches[0].attributes["data_in"].replace("!", "~")


def storage(cell):
    """The lines of a latch's state, from its latch group: IQ follows data_in while enable is 1, IQN is its
    complement."""
    latches = cell.children("latch")
    if not latches:
        return []
    if len(latches) > 1 or len(latches[0].args) != 2:
        raise LibertyError(f"{cell.args[0]}: only one latch group with two state names has a Verilog form here")
    state, complement = latches[0].args
    missing = [key for key in ("enable", "data_in") if key not in latches[0].attributes]
    if missing:
        raise LibertyError(f"{cell.args[0]}: its latch group lacks {', '.join(missing)}")
    enable, data = (latches[0].attributes[key].replace("!", "~") for key in ("enable", "data_in"))
    return [f"    reg {state};", f"    wire {complement} = ~{state};", "", "    always @*",
            f"        if ({enable})", f"            {state} = {data};", ""]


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
        index = next(group for group in library.groups if group.kind == "lu_table_template")
        middle = [len(index.attributes.get(key, [""])[0].split(",")) // 2 for key in ("index_1", "index_2")]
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
    except (OSError, LibertyError, StopIteration) as error:
        print(f"verilog: {options.liberty}: {error or 'no lu_table_template'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
