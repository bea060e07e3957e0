import dataclasses
import math
from pathlib import Path

import klayout.db as db

from . import layers
from .geometry import Canvas, nm
from .rules import RuleError, length, number, read_csv

ROOT = Path(__file__).resolve().parent.parent
DEVICE_CSV = ROOT / "rules" / "npn13g2_device.csv"

COLUMNS = ["shape", "layer", "nx", "growth", "step", "form", "coordinates", "text", "size", "port"]
GROWTHS = {"fixed", "stretch", "repeat", "shift"}
FORMS = {"box": 4, "ring": 8, "polygon": None, "text": 2, "text_r90": 2}
TEXT_FORMS = {"text", "text_r90"}
PORT_LAYERS = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}
NX_RANGE = range(1, 11)
OUTER_LAYER = "pSD"
TIE_RINGS = {"Activ": "tie_active", "pSD": "tie_implant"}


class NpnTableError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    shape: str
    layer: str
    nx: range
    growth: str
    step: int  # nm
    form: str
    coordinates: tuple  # nm, for Nx = 1
    text: str
    size: int  # nm
    port: str
    line: int

    def points(self, nx):
        """The row's point lists in nm for nx emitters, one list per copy (a ring gives its outer and inner box)."""
        copies = nx if self.growth == "repeat" else 1
        offset = self.step * (nx - 1) if self.growth == "shift" else 0
        stretch = self.step * (nx - 1) if self.growth == "stretch" else 0
        xs = self.coordinates[0::2]
        middle = (min(xs) + max(xs)) / 2
        result = []
        for copy in range(copies):
            dx = offset + copy * self.step
            moved = []
            for x, y in zip(self.coordinates[0::2], self.coordinates[1::2]):
                moved.append((x + dx + (stretch if x > middle else 0), y))
            result.append(moved)
        return result


@dataclasses.dataclass
class Npn:
    cell: db.Cell
    width: int  # nm
    height: int  # nm
    ports: dict
    tie: tuple  # the tie ring's Activ band, from the pSD edge (nm)
    shared: int  # the width of a tie side that two devices side by side share (nm)


# TABLE

def _parsed(parse, text, where, what):
    try:
        return parse(text, where)
    except RuleError as error:
        raise NpnTableError(f"{error} in the {what}") from None


def _grid_nm(text, where, what):
    return nm(_parsed(length, text, where, what))


def _whole_nm(text, where, what):
    value = _parsed(number, text, where, what)
    if not math.isfinite(value):
        raise NpnTableError(f"{where}: '{text}' is not a number in the {what}")
    if abs(value * 1000 - round(value * 1000)) > 1e-6:
        raise NpnTableError(f"{where}: {text} um is no whole number of nm in the {what}")
    return nm(value)


def _nx_range(text, where):
    low, dash, high = text.partition("-")
    try:
        first = int(low)
        last = int(high) if dash else first
    except ValueError:
        raise NpnTableError(f"{where}: nx '{text}' is not a range such as 1-10 or 1") from None
    if first > last or first < NX_RANGE.start or last > NX_RANGE.stop - 1:
        raise NpnTableError(f"{where}: nx '{text}' is not within {NX_RANGE.start}-{NX_RANGE.stop - 1}")
    return range(first, last + 1)


def _row(line, fields, where):
    shape = fields["shape"]
    if not shape:
        raise NpnTableError(f"{where}: the row has no shape name")
    try:
        layers.number(fields["layer"])
    except KeyError as error:
        raise NpnTableError(f"{where}: {error.args[0]}") from None

    growth = fields["growth"]
    if growth not in GROWTHS:
        raise NpnTableError(f"{where}: the growth '{growth}' is none of {', '.join(sorted(GROWTHS))}")
    form = fields["form"]
    if form not in FORMS:
        raise NpnTableError(f"{where}: the form '{form}' is none of {', '.join(sorted(FORMS))}")

    # The kit places its texts off the 5 nm grid, so a text only needs whole nm.
    parse = _whole_nm if form in TEXT_FORMS else _grid_nm
    step = parse(fields["step"], where, f"step of {shape}")
    if (growth == "fixed") != (step == 0) or step < 0:
        raise NpnTableError(f"{where}: a {growth} shape needs a step {'of 0' if growth == 'fixed' else 'above 0'}")

    coordinates = tuple(parse(part, where, f"coordinates of {shape}") for part in fields["coordinates"].split())
    count = FORMS[form]
    if count is not None and len(coordinates) != count:
        raise NpnTableError(f"{where}: a {form} needs {count} coordinates, not {len(coordinates)}")
    if form == "polygon" and (len(coordinates) < 6 or len(coordinates) % 2):
        raise NpnTableError(f"{where}: a polygon needs at least three x y pairs")

    if form in TEXT_FORMS:
        if not fields["text"]:
            raise NpnTableError(f"{where}: the text row {shape} has no text")
        size = _whole_nm(fields["size"], where, f"size of {shape}")
        if size <= 0:
            raise NpnTableError(f"{where}: the text {shape} needs a size above 0")
        if growth == "stretch":
            raise NpnTableError(f"{where}: a text cannot stretch")
    else:
        if fields["text"] or fields["size"]:
            raise NpnTableError(f"{where}: the {form} {shape} takes no text or size")
        size = 0
        if form in ("box", "ring"):
            boxes = [coordinates[:4]] + ([coordinates[4:]] if form == "ring" else [])
            if any(right <= left or top <= bottom for left, bottom, right, top in boxes):
                raise NpnTableError(f"{where}: {shape} has an empty box")

            # An inner box that meets the outer edge would leave the ring open on that side.
            if form == "ring":
                outer, inner = boxes
                if not (outer[0] < inner[0] and outer[1] < inner[1] and inner[2] < outer[2] and inner[3] < outer[3]):
                    raise NpnTableError(f"{where}: the inner box of {shape} is not inside its outer box")

    port = fields["port"]
    if port:
        if port not in PORT_LAYERS or form != "box" or fields["layer"] != PORT_LAYERS[port]:
            raise NpnTableError(f"{where}: a port is C or B on a Metal1 box or E on a Metal2 box, "
                                f"not {port} on {fields['layer']} {form}")

    return Row(shape, fields["layer"], _nx_range(fields["nx"], where), growth, step, form,
               coordinates, fields["text"], size, port, line)


def load(path=DEVICE_CSV):
    """The rows of the device table, checked."""
    try:
        lines = read_csv(path, COLUMNS)
    except RuleError as error:
        raise NpnTableError(str(error)) from None
    rows = [_row(line, fields, f"{path}:{line}") for line, fields in lines]
    _check(rows, path)
    return rows


def _check(rows, path):
    # duplicates, by name and by drawing
    seen = {}
    drawn = {}
    for row in rows:
        where = f"{path}:{row.line}"
        if row.shape in seen:
            raise NpnTableError(f"{where}: {row.shape} has a second row (the first is line {seen[row.shape].line})")
        seen[row.shape] = row
        key = (row.layer, row.growth, row.step, row.form, row.coordinates, row.text, row.size)
        for other in drawn.get(key, []):
            if set(other.nx) & set(row.nx):
                raise NpnTableError(f"{where}: {row.shape} repeats the row {other.shape} (line {other.line})")
        drawn.setdefault(key, []).append(row)

    # tie rings
    for layer, shape in TIE_RINGS.items():
        found = [row for row in rows if row.shape == shape and row.layer == layer and row.form == "ring"]
        if not found or found[0].nx != NX_RANGE:
            raise NpnTableError(f"{path}: {shape} must be a ring on {layer} for every Nx")

    # ports and extent per Nx
    for nx in NX_RANGE:
        for port in PORT_LAYERS:
            count = sum(1 for row in rows if row.port == port and nx in row.nx)
            if count != 1:
                raise NpnTableError(f"{path}: the port {port} has {count} rows for Nx = {nx}, not one")

        outer = _extent(rows, nx, OUTER_LAYER)
        if outer.left != 0 or outer.bottom != 0:
            raise NpnTableError(f"{path}: for Nx = {nx} the {OUTER_LAYER} must start at the device origin (0, 0), "
                                f"not {outer}")
        everything = _extent(rows, nx)
        if not outer.contains(everything.p1) or not outer.contains(everything.p2):
            raise NpnTableError(f"{path}: for Nx = {nx} shapes reach past the {OUTER_LAYER} extent {outer}")


def _extent(rows, nx, layer=None):
    box = db.Box()
    for row in rows:
        if nx in row.nx and (layer is None or row.layer == layer):
            for points in row.points(nx):
                for x, y in points:
                    box += db.Point(x, y)
    return None if box.empty() else box


# DRAWING

def _draw(canvas, row, nx):
    for points in row.points(nx):
        if row.form == "box":
            (left, bottom), (right, top) = points
            canvas.box(row.layer, left, bottom, right, top)
        elif row.form == "ring":
            (left, bottom), (right, top), (inner_left, inner_bottom), (inner_right, inner_top) = points
            ring = db.Region(db.Box(left, bottom, right, top))
            ring -= db.Region(db.Box(inner_left, inner_bottom, inner_right, inner_top))
            canvas.region(row.layer, ring)
        elif row.form == "polygon":
            canvas.polygon(row.layer, points)
        else:
            (x, y), = points
            rotation = db.Trans.R90 if row.form == "text_r90" else db.Trans.R0
            text = db.Text(row.text.replace("{nx}", str(nx)), db.Trans(rotation, db.Vector(x, y)))
            text.size = row.size
            if row.form == "text_r90":
                text.halign, text.valign = db.HAlign.HAlignLeft, db.VAlign.VAlignBottom
            else:
                text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
            canvas.cell.shapes(canvas.layer(row.layer)).insert(text)


def npn13g2(layout, nx):
    """The npn13G2 with nx emitters as its own cell, its origin at the lower left of the substrate tie's pSD."""
    if not isinstance(nx, int) or nx not in NX_RANGE:
        raise ValueError(f"the npn13G2 has 1 to 10 emitters, not {nx}")
    rows = [row for row in load() if nx in row.nx]

    name = f"osv_npn13g2_nx{nx}"
    if layout.has_cell(name):
        cell = layout.cell(name)
    else:
        canvas = Canvas(layout, name)
        for row in rows:
            _draw(canvas, row, nx)
        cell = canvas.cell

    outer = _extent(rows, nx, OUTER_LAYER)
    ports = {port: [] for port in PORT_LAYERS}
    for row in rows:
        if row.port:
            (left, bottom), (right, top) = row.points(nx)[0]
            ports[row.port].append(db.Box(left, bottom, right, top))
    tie = _ring_side(rows, TIE_RINGS["Activ"])
    shared = _ring_side(rows, TIE_RINGS[OUTER_LAYER])
    return Npn(cell, outer.width(), outer.height(), ports, tie, shared[1])


def _ring_side(rows, shape):
    """The left side of a ring row, as (outer, inner) x from the device origin."""
    row = next(row for row in rows if row.shape == shape)
    return row.coordinates[0], row.coordinates[4]
