import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

DEFAULT_LIMIT = Decimal(10)          # percent of the smaller side
FEMTO = Decimal("1e15")

# Values are kept as Decimal so that a pair at exactly the limit passes and is not decided by rounding.
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALES = {None: 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
WIRE_NAME = re.compile(r"cw\d+", re.IGNORECASE)


class PairBalanceError(Exception):
    pass


class Netlist:
    """Wiring capacitance in F per net of one extracted subcircuit, keyed by the lower-case net name."""

    def __init__(self, cell, totals, nets, spelling):
        self.cell = cell
        self.totals = totals
        self.nets = nets
        self.spelling = spelling

    def name(self, net):
        return self.spelling.get(net.lower(), net)


# NETLIST READING

def value(text, where):
    found = NUMBER.fullmatch(text)
    if not found:
        raise PairBalanceError(f"{where}: cannot read '{text}' as a capacitance")
    scale = found[2].lower() if found[2] else None
    number = Decimal(found[1]).scaleb(SCALES[scale])
    if number < 0:
        raise PairBalanceError(f"{where}: the capacitance {text} is negative")
    return number


def lines(text, path):
    """(line number, fields) of every statement, with continuation lines joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise PairBalanceError(f"{path}:{number}: a continuation line with nothing before it")
            statements[-1][1].extend(stripped[1:].split())
            continue
        statements.append((number, stripped.split()))
    return statements


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PairBalanceError(f"the netlist {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PairBalanceError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise PairBalanceError(f"the netlist {path} is empty")

    cells, cell = [], None
    totals, nets, spelling, names = {}, set(), {}, set()

    def note(net):
        nets.add(net.lower())
        spelling.setdefault(net.lower(), net)

    for number, fields in lines(text, path):
        where = f"{path}:{number}"
        keyword = fields[0].lower()

        # SUBCIRCUIT BOUNDS
        if keyword == ".subckt":
            if cell:
                raise PairBalanceError(f"{where}: a .subckt inside {cell}")
            if len(fields) < 2:
                raise PairBalanceError(f"{where}: a .subckt without a name")
            cell = fields[1]
            cells.append(cell)
            for port in fields[2:]:
                if "=" not in port:
                    note(port)
            continue
        if keyword == ".ends":
            if not cell:
                raise PairBalanceError(f"{where}: .ends outside a subcircuit")
            cell = None
            continue

        # WIRING CAPACITORS
        if keyword.startswith("cw"):
            if not cell:
                raise PairBalanceError(f"{where}: {fields[0]} lies outside a subcircuit")
            if not WIRE_NAME.fullmatch(fields[0]):
                raise PairBalanceError(f"{where}: {fields[0]} is not named Cw<n>")
            if len(fields) != 4:
                raise PairBalanceError(f"{where}: {fields[0]} has {len(fields)} fields, where 4 are expected "
                                       "(name, two nets and a value)")
            if keyword in names:
                raise PairBalanceError(f"{where}: {fields[0]} appears a second time")
            names.add(keyword)
            first, second = fields[1], fields[2]
            if first.lower() == second.lower():
                raise PairBalanceError(f"{where}: {fields[0]} connects {first} to itself")
            capacitance = value(fields[3], where)
            for net in (first, second):
                note(net)
                totals[net.lower()] = totals.get(net.lower(), Decimal(0)) + capacitance
            continue

        # OTHER ELEMENTS
        if cell and not keyword.startswith("."):
            for field in fields[1:]:
                if "=" not in field:
                    note(field)

    if cell:
        raise PairBalanceError(f"{path}: {cell} has no .ends")
    if not cells:
        raise PairBalanceError(f"{path} holds no subcircuit")
    if len(cells) > 1:
        raise PairBalanceError(f"{path} holds {len(cells)} subcircuits ({', '.join(cells)}), where one flat "
                               "subcircuit is expected")
    return Netlist(cells[0], totals, nets, spelling)


# PAIRS

def check(netlist, pairs, limit=DEFAULT_LIMIT):
    """One result per pair as a dict of its nets, totals in F, spread in percent, verdict and problem."""
    if not pairs:
        raise PairBalanceError("no pair of nets was given")
    if limit < 0:
        raise PairBalanceError(f"the limit {limit}% is negative")
    results = []
    for first, second in pairs:
        result = {"nets": (netlist.name(first), netlist.name(second)), "totals": None, "spread": None,
                  "over": False, "problem": None}
        results.append(result)
        if first.lower() == second.lower():
            result["problem"] = f"{first} and {second} are one net"
            continue
        problems = []
        for net in (first, second):
            if net.lower() not in netlist.nets:
                problems.append(f"{net} does not appear in {netlist.cell}")
            elif not netlist.totals.get(net.lower()):
                problems.append(f"{netlist.name(net)} carries no wiring capacitance in {netlist.cell}")
        if problems:
            result["problem"] = " and ".join(problems)
            continue
        totals = tuple(netlist.totals[net.lower()] for net in (first, second))
        smaller, larger = min(totals), max(totals)
        result["totals"] = totals
        result["spread"] = (larger - smaller) * 100 / smaller
        result["over"] = larger * 100 > smaller * (100 + limit)
    return results


def percent(text):
    try:
        limit = Decimal(text)
    except InvalidOperation:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not limit.is_finite() or limit < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a percentage of zero or more")
    return limit


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the wiring capacitance of the two sides of differential "
                                                 "pairs in a netlist extracted by Magic.")
    parser.add_argument("netlist", help="the extracted subcircuit, e.g. build/extracted/osv_latch_1.spice")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("NET", "NET"),
                        help="two nets to compare, matched without regard to case; may be repeated")
    parser.add_argument("--limit", type=percent, default=DEFAULT_LIMIT,
                        help="largest allowed difference in percent of the smaller side (default 10)")
    args = parser.parse_args(argv)
    try:
        if not args.pair:
            raise PairBalanceError("no pair of nets was given")
        netlist = read(args.netlist)
        results = check(netlist, args.pair, args.limit)
    except PairBalanceError as error:
        print(f"pair balance: {error}")
        return 1

    limit = f"{args.limit.normalize():f}"
    width = max(len(net) for result in results for net in result["nets"])
    for result in results:
        first, second = result["nets"]
        if result["problem"]:
            print(f"{first:{width}}  {second:{width}}  not measured: {result['problem']}")
            continue
        sides = "  ".join(f"{net:{width}} {total * FEMTO:7.2f} fF" for net, total in zip(result["nets"],
                                                                                    result["totals"]))
        verdict = f"over the {limit}% limit" if result["over"] else "ok"
        print(f"{sides}  {result['spread']:7.2f}%  {verdict}")

    over = sum(result["over"] for result in results)
    unmeasured = sum(bool(result["problem"]) for result in results)
    summary = f"pair balance of {netlist.cell}: {len(results)} pairs, {over} over the {limit}% limit"
    if unmeasured:
        summary += f", {unmeasured} not measured"
    print(summary)
    return 1 if over or unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
