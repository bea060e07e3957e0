import argparse
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osvena import template  # noqa: E402

STRAP_LAYER = "TopMetal1"
NETS = ("VCC", "VEE")
FILLERS = {"osv_fill_1", "osv_fill_2", "osv_fill_4"}
SUPPLY_ROWS = ("supply current (mA)", "supply current, the unit tail's (mA)")

# Sheet resistances (min, typ, max in mOhm per square) are those of the table of layer sheet resistances in the
# SG13G2 Process Specification. Ratings (mA/um for 11 years at 105 C) are from its section 2.15 Maximum Current
# Densities and hold only for widths above the least width.
RAILS = {
    "Metal1": {"width": template.RAIL_METAL1, "sheet": (85, 110, 135), "rating": 1.0, "least": 0.36},
    "Metal5": {"width": template.RAIL_METAL5, "sheet": (73, 88, 103), "rating": 2.0, "least": 0.3},
}
DERATING = 0.5               # 125 C, the slow corner's temperature

# nets of the rails below and above a row
ROW_NETS = {"N": ("VEE", "VCC"), "FS": ("VCC", "VEE")}
CELL_ORIENTATIONS = {"N": {"N", "FN"}, "FS": {"FS", "S"}}
PLACEMENTS = {"PLACED", "FIXED", "COVER"}
WIRE_OPTIONS = {"SHAPE", "STYLE", "MASK"}


class RailCurrentError(Exception):
    pass


# RAIL METALS

def shares(rails=RAILS):
    """The largest share of a joined rail's current that each metal takes over the sheet resistances' spread."""
    names = list(rails)
    worst = dict.fromkeys(names, 0.0)
    for corner in itertools.product(*(rails[name]["sheet"] for name in names)):
        conductance = {name: rails[name]["width"] / sheet for name, sheet in zip(names, corner)}
        total = sum(conductance.values())
        for name in names:
            worst[name] = max(worst[name], conductance[name] / total)
    return worst


def limits(rails=RAILS):
    """Current in mA that each metal's rail may carry at 125 C."""
    found = {}
    for name, rail in rails.items():
        width = rail["width"] / 1000
        if width <= rail["least"]:
            raise RailCurrentError(f"the {name} rail is {width} um wide, and the rating holds only above "
                                   f"{rail['least']} um")
        found[name] = rail["rating"] * DERATING * width
    return found


# DATASHEETS AND LEF

def read(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RailCurrentError(f"cannot read {path}: {error}") from None


def supply_current(cell, sheets):
    """The larger of a cell's typical and slow supply current in mA, from its datasheet."""
    if cell in FILLERS:
        return 0.0
    path = Path(sheets) / f"{cell}.rst"
    if not path.is_file():
        raise RailCurrentError(f"{cell} has no datasheet ({path}), so its supply current is unknown")
    values = []
    for number, line in enumerate(read(path).splitlines(), start=1):
        label = re.split(r"\s{2,}", line.strip())[0]
        if label not in SUPPLY_ROWS:
            continue
        found = re.fullmatch(r"(\d+(?:\.\d*)?)\s+(\d+(?:\.\d*)?)", line.strip()[len(label):].strip())
        if not found:
            raise RailCurrentError(f"{path}:{number}: cannot read '{line.strip()}'")
        values.append(max(float(found[1]), float(found[2])))
    if len(values) != 1:
        raise RailCurrentError(f"{path} has {len(values)} supply current rows, where one is expected")
    return values[0]


def cell_size(cell, lefs):
    """(width, height) of a cell in um, from its LEF."""
    path = Path(lefs) / f"{cell}.lef"
    if not path.is_file():
        raise RailCurrentError(f"{cell} has no LEF ({path}), so its width is unknown")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", read(path), re.MULTILINE)
    if len(sizes) != 1:
        raise RailCurrentError(f"{path} has {len(sizes)} SIZE lines, where one is expected")
    try:
        return float(sizes[0][0]), float(sizes[0][1])
    except ValueError:
        raise RailCurrentError(f"{path}: cannot read SIZE {sizes[0][0]} BY {sizes[0][1]}") from None


# DEF READING

def statements(text):
    """Lists of (token, line number) ending at each ';', with END lines on their own."""
    statement = []
    for number, line in enumerate(text.splitlines(), start=1):
        for token in re.findall(r'"[^"]*"|;|[^\s;]+', line):
            if token.startswith("#"):
                break
            if token == ";":
                if statement:
                    yield statement
                statement = []
            elif token == "END" and not statement:
                statement = [(token, number)]
            else:
                statement.append((token, number))
                if statement[0][0] == "END" and len(statement) == 2:
                    yield statement
                    statement = []
    if statement:
        yield statement


def integer(token, where):
    try:
        return int(token)
    except ValueError:
        raise RailCurrentError(f"{where}: cannot read '{token}' as a number") from None


def read_def(path):
    """Units per um, rows, components and the vertical TopMetal1 segments of VCC and VEE."""
    path = Path(path)
    if not path.is_file():
        raise RailCurrentError(f"the DEF {path} is missing")
    units, rows, components, straps = None, [], [], {net: [] for net in NETS}
    section, declared, counted = None, {}, {}

    for statement in statements(read(path)):
        words = [token for token, _ in statement]
        where = f"{path}:{statement[0][1]}"
        text = " ".join(words)

        # SECTIONS
        if words[0] == "END":
            if section and words[1:] != [section]:
                raise RailCurrentError(f"{where}: '{text}' inside {section}")
            section = None
            continue
        if section:
            if words[0] != "-":
                raise RailCurrentError(f"{where}: cannot read '{text}' in {section}")
            counted[section] += 1
            if section == "COMPONENTS":
                components.append(component(words, where))
            else:
                special_net(words, where, straps)
            continue
        if words[0] in ("COMPONENTS", "SPECIALNETS"):
            if len(words) != 2:
                raise RailCurrentError(f"{where}: cannot read '{text}'")
            section = words[0]
            declared[section] = integer(words[1], where)
            counted[section] = 0

        # HEADER STATEMENTS
        elif words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            if len(words) != 4:
                raise RailCurrentError(f"{where}: cannot read '{text}'")
            units = integer(words[3], where)
        elif words[0] == "ROW":
            rows.append(row(words, where))

    if section:
        raise RailCurrentError(f"{path}: {section} has no END")
    if not units:
        raise RailCurrentError(f"{path} has no UNITS DISTANCE MICRONS")
    for name in ("COMPONENTS", "SPECIALNETS"):
        if name not in declared:
            raise RailCurrentError(f"{path} has no {name} section")
        if counted[name] != declared[name]:
            raise RailCurrentError(f"{path}: {name} declares {declared[name]} entries and holds {counted[name]}")
    if not rows:
        raise RailCurrentError(f"{path} has no ROW")
    if not components:
        raise RailCurrentError(f"{path} places no component")
    return units, rows, components, straps


def row(words, where):
    """ROW name site x y orientation [DO columns BY 1 [STEP step 0]]."""
    text = " ".join(words)
    if len(words) < 6:
        raise RailCurrentError(f"{where}: cannot read '{text}'")
    name, site, orientation = words[1], words[2], words[5]
    if site != template.SITE:
        raise RailCurrentError(f"{where}: row {name} is of the site {site}, where {template.SITE} is expected")
    if orientation not in ROW_NETS:
        raise RailCurrentError(f"{where}: row {name} is in orientation {orientation}, where N or FS is expected")
    columns, step, rest = 1, 0, words[6:]
    if rest[:1] == ["DO"]:
        stepped = rest[4:5] == ["STEP"]
        if rest[2:4] != ["BY", "1"] or (stepped and len(rest) < 7) or rest[4:5] not in ([], ["STEP"], ["+"]):
            raise RailCurrentError(f"{where}: cannot read '{text}'")
        columns = integer(rest[1], where)
        step = integer(rest[5], where) if stepped else 0
    elif rest[:1] not in ([], ["+"]):
        raise RailCurrentError(f"{where}: cannot read '{text}'")
    return {"name": name, "x": integer(words[3], where), "y": integer(words[4], where), "orientation": orientation,
            "columns": columns, "step": step, "where": where}


def component(words, where):
    """- name cell ... + PLACED ( x y ) orientation ..."""
    if len(words) < 3:
        raise RailCurrentError(f"{where}: cannot read '{' '.join(words)}'")
    places = [index for index in range(3, len(words) - 1) if words[index] == "+" and words[index + 1] in PLACEMENTS]
    if len(places) != 1:
        raise RailCurrentError(f"{where}: cannot read '{' '.join(words)}', which needs one placement")
    place = words[places[0] + 2:places[0] + 7]
    if len(place) != 5 or place[0] != "(" or place[3] != ")":
        raise RailCurrentError(f"{where}: cannot read '{' '.join(words)}'")
    return {"name": words[1], "cell": words[2], "x": integer(place[1], where), "y": integer(place[2], where),
            "orientation": place[4], "where": where}


def special_net(words, where, straps):
    """Add the vertical TopMetal1 segments of a VCC or VEE entry to straps."""
    net = words[1] if len(words) > 1 else None
    index, layer, points = 2, None, []

    def finish():
        if layer == STRAP_LAYER and net in straps:
            for first, second in zip(points, points[1:]):
                if first[0] == second[0] and first[1] != second[1]:
                    straps[net].append((first[0], min(first[1], second[1]), max(first[1], second[1])))

    while index < len(words):
        word = words[index]
        if word in ("ROUTED", "FIXED", "COVER", "SHIELD", "NEW") and (word == "NEW" or words[index - 1] == "+"):
            finish()
            index += 2 if word == "SHIELD" else 1
            layer, points = None, []
            if words[index:index + 1] == ["+"]:
                continue
            if index + 1 >= len(words):
                raise RailCurrentError(f"{where}: cannot read the wiring of {net}")
            layer = words[index]
            integer(words[index + 1], where)
            index += 2
        elif word == "+" and index + 1 < len(words) and words[index + 1] in WIRE_OPTIONS and layer:
            index += 3
        elif word == "+":
            finish()
            layer, points = None, []
            index += 1
        elif word == "(" and layer:
            try:
                end = words.index(")", index)
            except ValueError:
                end = index
            coordinates = words[index + 1:end]
            if len(coordinates) not in (2, 3):
                raise RailCurrentError(f"{where}: cannot read a point of {net}")
            point = []
            for axis, token in enumerate(coordinates[:2]):
                if token == "*":
                    if not points:
                        raise RailCurrentError(f"{where}: the first point of a {net} wire repeats a coordinate")
                    point.append(points[-1][axis])
                else:
                    point.append(integer(token, where))
            points.append(tuple(point))
            index = end + 1
        else:
            index += 1
    finish()


# PLACEMENT

def boundaries(rows, height, units):
    """The net of every rail, keyed by its y, from the orientations of the rows on either side."""
    bottom = min(row["y"] for row in rows)
    nets, owners = {}, {}
    for row in rows:
        if (row["y"] - bottom) % height:
            raise RailCurrentError(f"{row['where']}: row {row['name']} is off the grid of {height} units from the "
                                   "bottom row")
        for y, net in zip((row["y"], row["y"] + height), ROW_NETS[row["orientation"]]):
            if nets.setdefault(y, net) != net:
                raise RailCurrentError(f"rows {owners[y]} and {row['name']} put {nets[y]} and {net} on the rail at "
                                       f"y {y / units:g} um")
            owners.setdefault(y, row["name"])
    return nets


def place(components, rows, units, sheets, lefs):
    """Every cell with its x range, its current and the y of its VCC and VEE rails."""
    height = round(template.ROW_HEIGHT * units / 1000)
    site = round(template.SITE_WIDTH * units / 1000)
    sizes, currents, cells = {}, {}, []
    for part in components:
        cell = part["cell"]
        if cell not in currents:
            currents[cell] = supply_current(cell, sheets)
            width, tall = cell_size(cell, lefs)
            if abs(tall * units - height) > 0.5:
                raise RailCurrentError(f"{cell} is {tall} um high, where a row is {template.ROW_HEIGHT / 1000} um")
            sizes[cell] = round(width * units)
        width = sizes[cell]
        homes = [row for row in rows if row["y"] == part["y"] and row["x"] <= part["x"]
                 and part["x"] + width <= row["x"] + (row["columns"] - 1) * row["step"] + site]
        if not homes:
            raise RailCurrentError(f"{part['where']}: {part['name']} lies in no row")
        if part["orientation"] not in CELL_ORIENTATIONS[homes[0]["orientation"]]:
            raise RailCurrentError(f"{part['where']}: {part['name']} is in orientation {part['orientation']} on "
                                   f"row {homes[0]['name']}, which is {homes[0]['orientation']}")
        lower, upper = part["y"], part["y"] + height
        vee, vcc = (lower, upper) if part["orientation"] in CELL_ORIENTATIONS["N"] else (upper, lower)
        cells.append({"name": part["name"], "start": part["x"], "end": part["x"] + width, "current": currents[cell],
                      "VCC": vcc, "VEE": vee})
    return cells


def runs(spans):
    """Merge (start, end) spans that touch into continuous runs of rail."""
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return merged


# SEGMENTS

def segments(units, rows, components, straps, sheets, lefs):
    """Rows of (net, y, start, end, kind, current) in um and mA for every piece of rail between straps."""
    height = round(template.ROW_HEIGHT * units / 1000)
    nets = boundaries(rows, height, units)
    cells = place(components, rows, units, sheets, lefs)
    for net in NETS:
        if not straps[net]:
            raise RailCurrentError(f"{net} has no {STRAP_LAYER} strap")

    found = []
    for y, net in sorted(nets.items()):
        touching = [cell for cell in cells if cell[net] == y]
        for start, end in runs((cell["start"], cell["end"]) for cell in touching):
            crossings = sorted({x for x, low, high in straps[net] if low <= y <= high and start <= x <= end})
            if not crossings:
                raise RailCurrentError(f"the {net} rail at y {y / units:g} um from x {start / units:g} to "
                                       f"{end / units:g} um has no strap")
            # An inner segment is charged with all of its current at both ends, though the straps share it, so
            # it is overstated by up to a factor of two. End pieces are exact.
            edges = sorted({start, end, *crossings})
            for left, right in zip(edges, edges[1:]):
                current = sum(cell["current"] * overlap(cell, left, right) / (cell["end"] - cell["start"])
                              for cell in touching)
                kind = "inner" if left in crossings and right in crossings else "end"
                found.append((net, y / units, left / units, right / units, kind, current))
    return found


def overlap(cell, left, right):
    return max(0, min(cell["end"], right) - max(cell["start"], left))


def check(def_path, sheets, lefs):
    """Segments as (net, y, start, end, kind, current, {metal: current}, [metals over their limit])."""
    share, limit = shares(), limits()
    results = []
    for net, y, start, end, kind, current in segments(*read_def(def_path), sheets, lefs):
        carried = {metal: current * share[metal] for metal in RAILS}
        over = [metal for metal in RAILS if carried[metal] > limit[metal]]
        results.append((net, y, start, end, kind, current, carried, over))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the current of every rail segment of a routed block of "
                                                 "row cells against the Metal1 and Metal5 ratings at 125 C.")
    parser.add_argument("block", help="the placed and routed block's DEF")
    parser.add_argument("--sheets", default=str(ROOT / "doc" / "datasheets"), help="folder of the cells' datasheets")
    parser.add_argument("--lefs", default=str(ROOT / "lef"), help="folder of the cells' LEF files")
    args = parser.parse_args(argv)
    try:
        results = check(args.block, args.sheets, args.lefs)
    except RailCurrentError as error:
        print(f"rail current: {error}")
        return 1
    limit = limits()
    for net, y, start, end, kind, current, carried, over in results:
        metals = "  ".join(f"{metal} {carried[metal]:.3f} of {limit[metal]:.3f}" for metal in RAILS)
        verdict = f"over on {' and '.join(over)}" if over else "ok"
        print(f"{net} y {y:8.2f}  x {start:9.2f} to {end:9.2f}  {kind:5}  {current:6.3f} mA  {metals}  {verdict}")
    failed = [result for result in results if result[7]]
    print(f"rail current: {len(results)} segments, {len(failed)} over their rating")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
