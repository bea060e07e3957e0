import ast
import itertools
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osvena import parameters, rules  # noqa: E402
from osvena.rules import RuleError  # noqa: E402

# the schematic reader and the datasheet check read the table by the names of their own lists, which
# test_cdl.py and test_datasheet.py read in full on the real table
READERS = {"schematic.py", "datasheet.py"}
SOURCES = sorted(path for path in (ROOT / "osvena").rglob("*.py") if path.name not in READERS)
GENERATOR = {"template.py", "devices.py", "wiring.py", "buf.py", "bias.py", "fill.py"}

RULE_HEADER = "rule,layers,kind,value,section"
RULE_ROWS = ["Act.a,Activ,width,0.15,5.5 Activ", "M1.d,Metal1,area,0.09,5.16 Metal1"]
PARAMETER_HEADER = "cell,parameter,value,unit"
PARAMETER_ROWS = ["unit_tail,fingers,10,", "unit_tail,length,0.5,um", "unit_tail,current,1.0,mA"]


def table(directory, name, lines):
    path = Path(directory) / name
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def rule_table(directory, *rows, header=RULE_HEADER):
    return table(directory, "rules.csv", [header, *RULE_ROWS, *rows])


def parameter_table(directory, *rows, header=PARAMETER_HEADER):
    return table(directory, "parameters.csv", [header, *PARAMETER_ROWS, *rows])


# NAMES THE GENERATOR ASKS FOR

class Unresolved(Exception):
    pass


class Sources:
    """The generator's source files, read for the string constants that reach the tables' lookups.

    A lookup's argument is followed through conditionals, dictionaries, subscripts, f-strings, assignments, for loops
    and comprehensions over literal tuples, enclosing functions and the call sites of the function whose parameter it
    is."""

    def __init__(self, paths):
        self.trees = {Path(path): ast.parse(Path(path).read_text(), str(path)) for path in paths}
        self.parents = {}
        self.module = {}
        for path, tree in self.trees.items():
            for node in ast.walk(tree):
                self.module[node] = path
                for child in ast.iter_child_nodes(node):
                    self.parents[child] = node

    def where(self, node):
        return f"{self.module[node].name}:{node.lineno}"

    def scope(self, node):
        while node in self.parents:
            node = self.parents[node]
            if isinstance(node, ast.FunctionDef):
                return node
        return node

    def calls(self):
        for tree in self.trees.values():
            for node in ast.walk(tree):
                if isinstance(node, ast.Call):
                    yield node

    # lookups

    def rule_calls(self):
        """rule(name), rules().nm(name) and rules().rule(name), also as template.rules()."""
        for call in self.calls():
            function = call.func
            if isinstance(function, ast.Name) and function.id == "rule" or (
                    isinstance(function, ast.Attribute) and function.attr in ("nm", "rule")
                    and isinstance(function.value, ast.Call)
                    and getattr(function.value.func, "id", getattr(function.value.func, "attr", None)) == "rules"):
                yield call

    def table_calls(self):
        """table(cell, name) and table.nm(cell, name)."""
        for call in self.calls():
            function = call.func
            if isinstance(function, ast.Name) and function.id == "table" or (
                    isinstance(function, ast.Attribute) and function.attr == "nm"
                    and isinstance(function.value, ast.Name) and function.value.id == "table"):
                yield call

    # values

    def resolve(self, node, depth=0):
        """The strings that node can take, or Unresolved."""
        if depth > 20:
            raise Unresolved(ast.unparse(node))

        def step(child):
            return self.resolve(child, depth + 1)

        if isinstance(node, ast.Constant):
            if node.value is None:
                return set()
            if isinstance(node.value, str):
                return {node.value}
        elif isinstance(node, ast.IfExp):
            return step(node.body) | step(node.orelse)
        elif isinstance(node, ast.Subscript):
            return step(node.value)
        elif isinstance(node, ast.Dict):
            return set().union(*map(step, node.values))
        elif isinstance(node, (ast.Tuple, ast.List, ast.Set)):
            return set().union(*map(step, node.elts))
        elif isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "get":
            return step(node.func.value).union(*map(step, node.args[1:2]))
        elif isinstance(node, ast.JoinedStr):
            pieces = [{part.value} if isinstance(part, ast.Constant) else step(part.value) for part in node.values]
            return {"".join(combination) for combination in itertools.product(*pieces)}
        elif isinstance(node, ast.Name):
            return self.resolve_name(node, depth)
        raise Unresolved(ast.unparse(node))

    def resolve_name(self, node, depth):
        # from the innermost function out through the functions that enclose it, then the module
        scope = self.scope(node)
        while True:
            found = list(self.bindings(node.id, scope))
            if found or not isinstance(scope, ast.FunctionDef):
                break
            names = [argument.arg for argument in scope.args.args]
            if node.id in names:
                return self.resolve_parameter(scope, names.index(node.id), node.id, depth)
            scope = self.scope(scope)
        if not found or None in found:
            raise Unresolved(node.id)
        return set().union(*(self.resolve(value, depth + 1) for value in found))

    def resolve_parameter(self, function, index, name, depth):
        """The strings passed for a function's parameter at all its call sites, or its default."""
        values = set()
        sites = 0
        defaults = dict(zip([argument.arg for argument in function.args.args][::-1], function.args.defaults[::-1]))
        for call in self.calls():
            if not isinstance(call.func, ast.Name) or call.func.id != function.name:
                continue
            sites += 1
            keywords = {keyword.arg: keyword.value for keyword in call.keywords}
            if index < len(call.args):
                values |= self.resolve(call.args[index], depth + 1)
            elif name in keywords:
                values |= self.resolve(keywords[name], depth + 1)
            elif name in defaults:
                values |= self.resolve(defaults[name], depth + 1)
            else:
                raise Unresolved(f"{name} of {function.name} at {self.where(call)}")
        if not sites:
            raise Unresolved(f"{name} of {function.name}, which nothing calls")
        return values

    def bindings(self, name, scope):
        """The values assigned to name in scope, outside nested functions; None for one that cannot be followed."""
        pending = list(ast.iter_child_nodes(scope))
        while pending:
            node = pending.pop()
            if isinstance(node, (ast.FunctionDef, ast.Lambda, ast.ClassDef)):
                continue
            pending.extend(ast.iter_child_nodes(node))
            if isinstance(node, ast.Assign):
                for target in node.targets:
                    yield from unpack(target, node.value, name)
            elif isinstance(node, (ast.For, ast.comprehension)) and name in {
                    target.id for target in ast.walk(node.target) if isinstance(target, ast.Name)}:
                if isinstance(node.iter, (ast.Tuple, ast.List)):
                    for element in node.iter.elts:
                        yield from unpack(node.target, element, name)
                else:
                    yield None

    # requests

    def requests(self):
        """(rule names, parameter requests, problems): each request with where it is made."""
        rule_names, requested, problems = [], [], []
        for call in self.rule_calls():
            try:
                rule_names += [(name, self.where(call)) for name in sorted(self.resolve(call.args[0]))]
            except Unresolved as error:
                problems.append(f"{self.where(call)}: cannot follow the rule name {error} in {ast.unparse(call)}")
        for call in self.table_calls():
            try:
                names = self.resolve(call.args[1])
            except Unresolved as error:
                problems.append(f"{self.where(call)}: cannot follow the parameter name {error} in {ast.unparse(call)}")
                continue
            try:
                cells = self.resolve(call.args[0])
            except Unresolved:
                cells = set()
            requested += [(cells, name, self.where(call)) for name in sorted(names)]
        return rule_names, requested, problems


def unpack(target, value, name):
    if isinstance(target, ast.Name):
        if target.id == name:
            yield value
    elif isinstance(target, (ast.Tuple, ast.List)):
        if isinstance(value, (ast.Tuple, ast.List)) and len(value.elts) == len(target.elts):
            for part, element in zip(target.elts, value.elts):
                yield from unpack(part, element, name)
        elif any(isinstance(node, ast.Name) and node.id == name for node in ast.walk(target)):
            yield None


def missing_names(paths, rule_table, parameter_table):
    """What the sources ask for that the tables do not hold, each with where it is asked, and what cannot be followed."""
    rule_names, requested, problems = Sources(paths).requests()
    if not rule_names and not requested:
        problems.append("the sources ask the tables for nothing")
    missing = {}
    for name, where in rule_names:
        if name not in rule_table:
            missing.setdefault(f"the rule {name} is not in {rule_table.source}", []).append(where)
    for cells, name, where in requested:
        if cells:
            for cell in sorted(cells):
                if (cell, name) not in parameter_table.table:
                    missing.setdefault(f"{parameter_table.source} has no {name} for {cell}", []).append(where)
        elif not any(name == parameter for _, parameter in parameter_table.table):
            missing.setdefault(f"{parameter_table.source} has no {name} for any cell", []).append(where)
    return problems + [f"{problem} ({', '.join(dict.fromkeys(places))})" for problem, places in missing.items()]


# REAL TABLES

def test_real_tables_load():
    rules.load()
    parameters.load()


def test_tables_hold_what_the_generator_asks_for():
    assert GENERATOR <= {path.name for path in SOURCES}
    rule_names, requested, _ = Sources(SOURCES).requests()
    assert len({name for name, _ in rule_names}) > 20 and len({name for _, name, _ in requested}) > 10
    problems = missing_names(SOURCES, rules.load(), parameters.load())
    assert not problems, "\n".join(problems)


GENERATOR_CASE = '''\
WIDTHS = {"Metal1": "M1.a", "Metal2": "Zz.a"}


def rule(name):
    return rules().nm(name)


def size(cell, cut):
    table(cell, "fingers")
    return template.rules().nm({"Cont": "Cnt.a"}.get(cut, "Zz.c"))


def draw(kind, layer, unit):
    rule("Act.a" if kind else "Zz.b")
    rules().nm(WIDTHS[layer])
    size("replica_tail", "Cont")
    size("osv_nocell_1", "Via1")
    for key, part in (("A", "amp_load"), ("B", "nope")):
        table.nm("osv_bias_1", f"{part}_length")
    table(unit, "current")
'''


def test_names_not_in_tables_fail(tmp_path):
    source = table(tmp_path, "generator.py", [GENERATOR_CASE])
    problems = missing_names([source], rules.load(), parameters.load())
    assert problems == [
        "the rule Zz.b is not in sg13g2_rules.csv (generator.py:5, generator.py:14)",
        "the rule Zz.c is not in sg13g2_rules.csv (generator.py:10)",
        "the rule Zz.a is not in sg13g2_rules.csv (generator.py:15)",
        "parameters.csv has no fingers for osv_nocell_1 (generator.py:9)",
        "parameters.csv has no nope_length for osv_bias_1 (generator.py:19)",
    ], problems


def test_names_are_followed(tmp_path):
    rule_names, requested, problems = Sources([table(tmp_path, "generator.py", [GENERATOR_CASE])]).requests()
    assert not problems
    assert {name for name, _ in rule_names} == {"Act.a", "Zz.b", "M1.a", "Zz.a", "Cnt.a", "Zz.c"}
    assert sorted((sorted(cells), name) for cells, name, _ in requested) == [
        ([], "current"), (["osv_bias_1"], "amp_load_length"), (["osv_bias_1"], "nope_length"),
        (["osv_nocell_1", "replica_tail"], "fingers")]


def test_comprehension_names_are_followed(tmp_path):
    source = table(tmp_path, "generator.py", [
        "def margin(cell):",
        '    return max(rules().nm(name) for name in ("pSD.b", "Zz.d")) + sum(table(cell, f"{part}_length")',
        '                                                                     for part in ["amp_load", "nope"])',
        "",
        "",
        'margin("osv_bias_1")'])
    rule_names, requested, problems = Sources([source]).requests()
    assert not problems
    assert {name for name, _ in rule_names} == {"pSD.b", "Zz.d"}
    assert sorted(name for _, name, _ in requested) == ["amp_load_length", "nope_length"]
    assert missing_names([source], rules.load(), parameters.load()) == [
        "the rule Zz.d is not in sg13g2_rules.csv (generator.py:2)",
        "parameters.csv has no nope_length for osv_bias_1 (generator.py:2)"]


def test_closure_names_are_followed(tmp_path):
    source = table(tmp_path, "generator.py", [
        "def spaced(name):",
        "    def build():",
        "        return rule(name)",
        "    return build",
        "",
        "",
        'spaced("Act.b")',
        'spaced("Zz.e")'])
    rule_names, _, problems = Sources([source]).requests()
    assert not problems
    assert {name for name, _ in rule_names} == {"Act.b", "Zz.e"}


@pytest.mark.parametrize("call, complaint", [
    ("rule(width())", "cannot follow the rule name width()"),
    ("table('unit_tail', names[0])", "cannot follow the parameter name names"),
    ("[table('unit_tail', name) for name in names]", "cannot follow the parameter name name"),
])
def test_names_that_cannot_be_followed_fail(call, complaint, tmp_path):
    source = table(tmp_path, "generator.py", ["def draw(names):", f"    {call}"])
    problems = missing_names([source], rules.load(), parameters.load())
    assert any(complaint in problem for problem in problems), problems


def test_no_lookup_fails(tmp_path):
    source = table(tmp_path, "generator.py", ["WIDTH = 480"])
    assert missing_names([source], rules.load(), parameters.load()) == ["the sources ask the tables for nothing"]


# RULE TABLE

def test_rule_case_loads(tmp_path):
    table = rules.load(rule_table(tmp_path, "M1.c,Metal1/Cont,enclosure,0,5.16 Metal1", "Cnt.a,Cont,width,0.155,5.14 Cont",
                                  "Mn.c,Metal2/Via1,enclosure,0.005,5.17 Metal(n=2-5)", "", "Gat.c,GatPoly/Activ,extension,0.18,5.8 GatPoly"))
    assert [rule.nm for rule in table] == [150, 90000, 0, 155, 5, 180]
    assert table.rule("M1.c").layers == ("Metal1", "Cont") and "Act.a" in table and "Act.z" not in table


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(RuleError, match=re.escape(f"{tmp_path / 'rules.csv'} is missing")):
        rules.load(tmp_path / "rules.csv")


@pytest.mark.parametrize("header, complaint", [
    ("rule,layer,kind,value,section", "the header must be rule,layers,kind,value,section, not rule,layer,"),
    ("rule,layers,kind,value", "the header must be"),
    ("layers,rule,kind,value,section", "the header must be"),
])
def test_wrong_rule_header_fails(header, complaint, tmp_path):
    with pytest.raises(RuleError, match=re.escape(complaint)):
        rules.load(rule_table(tmp_path, header=header))


def test_empty_rule_table_fails(tmp_path):
    with pytest.raises(RuleError, match="the header must be"):
        rules.load(table(tmp_path, "rules.csv", []))
    with pytest.raises(RuleError, match="holds no rows"):
        rules.load(table(tmp_path, "rules.csv", [RULE_HEADER]))


@pytest.mark.parametrize("row, complaint", [
    ("Cnt.a,Cont,width,0.1x6,5.14 Cont", "'0.1x6' is not a number"),
    ("Cnt.a,Cont,width,,5.14 Cont", "'' is not a number"),
    ("Cnt.a,Cont,width,nan,5.14 Cont", "'nan' is not a length"),
    ("Cnt.a,Cont,width,inf,5.14 Cont", "'inf' is not a length"),
    ("Cnt.a,Cont,width,-0.005,5.14 Cont", "'-0.005' is not a length"),
    ("Cnt.a,Cont,width,0.152,5.14 Cont", "0.152 um is off the 5 nm grid"),
    ("Cnt.a,Cont,width,0.158,5.14 Cont", "0.158 um is off the 5 nm grid"),
    ("Cnt.a,Cont,width,0.1551,5.14 Cont", "0.1551 um is off the 5 nm grid"),
    ("M1.d,Metal1,area,0.09,5.16 Metal1", "M1.d has a second row"),
    ("Act.a,Activ,width,0.15,5.5 Activ", "Act.a has a second row"),
    ("Cnt.a,Cont,length,0.16,5.14 Cont", "the kind 'length' is none of area, enclosure, extension, space, width"),
    ("Cnt.a,Cont,,0.16,5.14 Cont", "the kind '' is none of"),
    ("Mn.d,Metal2,area,0,5.17 Metal(n=2-5)", "'0' is not an area"),
    ("Mn.d,Metal2,area,0.1o4,5.17 Metal(n=2-5)", "'0.1o4' is not a number"),
    (",Cont,width,0.16,5.14 Cont", "the rule has no name"),
    ("Cnt.a,,width,0.16,5.14 Cont", "Cnt.a needs its layers and its section"),
    ("Cnt.a,Cont,width,0.16,", "Cnt.a needs its layers and its section"),
    ("Cnt.a,Cont,width,0.16,5.14 Cont,extra", "6 fields where 5 are expected"),
    ("Cnt.a,Cont,width,0.16", "4 fields where 5 are expected"),
])
def test_bad_rule_row_fails(row, complaint, tmp_path):
    path = rule_table(tmp_path, row)
    with pytest.raises(RuleError, match=re.escape(complaint)) as error:
        rules.load(path)
    assert str(error.value).startswith(f"{path}:4: "), error.value


@pytest.mark.parametrize("lookup", [lambda table: table.rule("Act.z"), lambda table: table.nm("Act.z"),
                                    lambda table: table["Act.z"]])
def test_missing_rule_fails(lookup, tmp_path):
    table = rules.load(rule_table(tmp_path))
    with pytest.raises(RuleError, match=re.escape("rules.csv has no row for the rule Act.z")):
        lookup(table)


# PARAMETER TABLE

def test_parameter_case_loads(tmp_path):
    table = parameters.load(parameter_table(tmp_path, "osv_bias_1,tails,0,", "osv_buf_1,nx,2.0,",
                                            "osv_buf_1,load_length,0,um", "", "osv_buf_1,rd_length,2.2,um"))
    assert table("osv_bias_1", "tails") == 0 and table("osv_buf_1", "nx") == 2 and isinstance(table("osv_buf_1", "nx"), int)
    assert table.nm("osv_buf_1", "rd_length") == 2200 and table("unit_tail", "current") == 1.0
    assert table.of("osv_buf_1") == {"nx": 2, "load_length": 0.0, "rd_length": 2.2}


def test_missing_parameter_table_fails(tmp_path):
    with pytest.raises(RuleError, match=re.escape(f"{tmp_path / 'parameters.csv'} is missing")):
        parameters.load(tmp_path / "parameters.csv")


@pytest.mark.parametrize("header", ["cell,parameter,value", "cell,name,value,unit", "parameter,cell,value,unit", ""])
def test_wrong_parameter_header_fails(header, tmp_path):
    with pytest.raises(RuleError, match=re.escape("the header must be cell,parameter,value,unit, not ")):
        parameters.load(parameter_table(tmp_path, header=header))


def test_empty_parameter_table_fails(tmp_path):
    with pytest.raises(RuleError, match="holds no rows"):
        parameters.load(table(tmp_path, "parameters.csv", [PARAMETER_HEADER]))


@pytest.mark.parametrize("row, complaint", [
    ("osv_buf_1,load_length,4.7.6,um", "'4.7.6' is not a number"),
    ("osv_buf_1,load_length,,um", "'' is not a number"),
    ("osv_buf_1,nx,one,", "'one' is not a number"),
    ("osv_buf_1,load_length,-0.005,um", "-0.005 is not a valid load_length"),
    ("osv_buf_1,nx,-1,", "-1 is not a valid nx"),
    ("osv_buf_1,nx,1.5,", "1.5 is not a valid nx"),
    ("osv_buf_1,load_length,3.082,um", "3.082 um is off the 5 nm grid"),
    ("osv_buf_1,load_length,3.078,um", "3.078 um is off the 5 nm grid"),
    ("unit_tail,fingers,12,", "unit_tail has a second fingers"),
    ("unit_tail,length,0.5,um", "unit_tail has a second length"),
    ("osv_buf_1,load_length,4.76,nm", "the unit 'nm' is none of mA, um or empty"),
    ("osv_buf_1,load_length,4.76,UM", "the unit 'UM' is none of"),
    (",nx,1,", "a row needs its cell and parameter"),
    ("osv_buf_1,,1,", "a row needs its cell and parameter"),
    ("osv_buf_1,nx,1", "3 fields where 4 are expected"),
    ("replica_tail,current,0.2405,mA", "0.2405 mA is no whole number of uA"),
    ("replica_tail,current,0.2399,mA", "0.2399 mA is no whole number of uA"),
])
def test_bad_parameter_row_fails(row, complaint, tmp_path):
    path = parameter_table(tmp_path, row)
    with pytest.raises(RuleError, match=re.escape(complaint)) as error:
        parameters.load(path)
    assert str(error.value).startswith(f"{path}:5: "), error.value


def test_current_of_whole_microamperes_loads(tmp_path):
    table = parameters.load(parameter_table(tmp_path, "replica_tail,current,0.241,mA"))
    assert table("replica_tail", "current") == 0.241


@pytest.mark.parametrize("row", ["osv_buf_1,load_length,nan,um", "osv_buf_1,load_length,inf,um",
                                 "replica_tail,current,nan,mA", "osv_buf_1,nx,nan,", "osv_buf_1,nx,inf,"])
def test_parameter_that_is_no_number_fails(row, tmp_path):
    path = parameter_table(tmp_path, row)
    with pytest.raises(RuleError, match=re.escape(f"{path}:5: ")):
        parameters.load(path)


@pytest.mark.parametrize("cell, name", [("osv_buf_1", "nx"), ("unit_tail", "nx"), ("osv_nocell_1", "fingers")])
def test_missing_parameter_fails(cell, name, tmp_path):
    table = parameters.load(parameter_table(tmp_path))
    with pytest.raises(RuleError, match=re.escape(f"parameters.csv has no {name} for {cell}")):
        table(cell, name)
    with pytest.raises(RuleError, match=re.escape(f"parameters.csv has no {name} for {cell}")):
        table.nm(cell, name)
