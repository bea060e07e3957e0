import math
from pathlib import Path

from .rules import RuleError, length, number, read_csv

PARAMETERS_CSV = Path(__file__).resolve().parent / "parameters.csv"
COLUMNS = ["cell", "parameter", "value", "unit"]
UNITS = {"", "um", "mA"}


class Parameters:
    def __init__(self, table, source):
        self.table = table
        self.source = source

    def __call__(self, cell, name):
        try:
            return self.table[cell, name]
        except KeyError:
            raise RuleError(f"{self.source} has no {name} for {cell}") from None

    def nm(self, cell, name):
        value = self(cell, name)
        return round(value * 1000)

    def cells(self):
        return sorted({cell for cell, _ in self.table})

    def of(self, cell):
        return {name: value for (owner, name), value in self.table.items() if owner == cell}


def load(path=PARAMETERS_CSV):
    table = {}
    for line, row in read_csv(path, COLUMNS):
        where = f"{path}:{line}"
        key = row["cell"], row["parameter"]
        if not all(key):
            raise RuleError(f"{where}: a row needs its cell and parameter")
        if key in table:
            raise RuleError(f"{where}: {key[0]} has a second {key[1]}")
        if row["unit"] not in UNITS:
            raise RuleError(f"{where}: the unit '{row['unit']}' is none of {', '.join(sorted(UNITS - {''}))} or empty")
        value = number(row["value"], where)
        if not math.isfinite(value):
            raise RuleError(f"{where}: '{row['value']}' is not a number")
        if value < 0 or (row["unit"] == "" and value != int(value)):
            raise RuleError(f"{where}: {row['value']} is not a valid {key[1]}")
        if row["unit"] == "um":
            value = length(row["value"], where)
        if row["unit"] == "mA" and abs(value * 1000 - round(value * 1000)) > 1e-6:
            raise RuleError(f"{where}: {row['value']} mA is no whole number of uA")
        table[key] = int(value) if row["unit"] == "" else value
    return Parameters(table, Path(path).name)
