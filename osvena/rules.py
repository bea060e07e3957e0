import csv
import dataclasses
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES_CSV = ROOT / "rules" / "sg13g2_rules.csv"

COLUMNS = ["rule", "layers", "kind", "value", "section"]
KINDS = {"width", "space", "enclosure", "extension", "area"}  # area in um2, the rest in um
GRID_NM = 5


class RuleError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    layers: tuple
    kind: str
    value: float  # um
    section: str

    @property
    def nm(self):
        """The value in nm, or in nm2 for an area."""
        return round(self.value * (1e6 if self.kind == "area" else 1000))


class RuleTable:
    def __init__(self, rules, source):
        self.rules = rules
        self.source = source

    def __getitem__(self, name):
        return self.rule(name).value

    def __contains__(self, name):
        return name in self.rules

    def __iter__(self):
        return iter(self.rules.values())

    def __len__(self):
        return len(self.rules)

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise RuleError(f"{self.source} has no row for the rule {name}") from None

    def nm(self, name):
        return self.rule(name).nm


def read_csv(path, columns):
    """The rows of a CSV file with exactly these columns, as (line number, dict)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise RuleError(f"{path}: the header must be {','.join(columns)}, not {','.join(header or [])}")
        rows = []
        for line, fields in enumerate(reader, start=2):
            if not fields or all(not field.strip() for field in fields):
                continue
            if len(fields) != len(columns):
                raise RuleError(f"{path}:{line}: {len(fields)} fields where {len(columns)} are expected")
            rows.append((line, dict(zip(columns, (field.strip() for field in fields)))))
    if not rows:
        raise RuleError(f"{path} holds no rows")
    return rows


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RuleError(f"{where}: '{text}' is not a number") from None


def length(text, where):
    """A length in um, on the kit's 5 nm grid."""
    value = number(text, where)
    if not math.isfinite(value) or value < 0:
        raise RuleError(f"{where}: '{text}' is not a length")
    if round(value * 1000) % GRID_NM or abs(value * 1000 - round(value * 1000)) > 1e-6:
        raise RuleError(f"{where}: {text} um is off the {GRID_NM} nm grid")
    return value


def area(text, where):
    value = number(text, where)
    if not math.isfinite(value) or value <= 0:
        raise RuleError(f"{where}: '{text}' is not an area")
    return value


def load(path=RULES_CSV):
    rules = {}
    for line, row in read_csv(path, COLUMNS):
        where = f"{path}:{line}"
        name = row["rule"]
        if not name:
            raise RuleError(f"{where}: the rule has no name")
        if name in rules:
            raise RuleError(f"{where}: {name} has a second row")
        if row["kind"] not in KINDS:
            raise RuleError(f"{where}: the kind '{row['kind']}' is none of {', '.join(sorted(KINDS))}")
        layers = tuple(part.strip() for part in row["layers"].split("/") if part.strip())
        if not layers or not row["section"]:
            raise RuleError(f"{where}: {name} needs its layers and its section of the layout rules")
        value = area(row["value"], where) if row["kind"] == "area" else length(row["value"], where)
        rules[name] = Rule(name, layers, row["kind"], value, row["section"])
    return RuleTable(rules, Path(path).name)
