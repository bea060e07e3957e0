import klayout.db as db

from ..geometry import Canvas, snap, snap_up
from ..lef import DrawnCell, Pin
from ..template import ACROSS_PITCH, ROW_HEIGHT, SITE_WIDTH, least_area, least_width, rail_keepout, rule, via_plan
from .latch import draw as draw_latch
from .wiring import Cell, rail_pins

NAME = "osv_div2_1"
RAILS = ("VCC", "VEE", "VBIAS")
ROUTED = ("Metal2", "Metal3", "Metal4", "Metal5")
INSTANCE_NAME = 61     # the GDS property that carries an instance's name

# each latch port's net in the divider
INSTANCES = {
    "XMASTER": {"D": "Q_N", "D_N": "Q", "CK": "CK_N", "CK_N": "CK", "Q": "QM", "Q_N": "QM_N"},
    "XSLAVE": {"D": "QM", "D_N": "QM_N", "CK": "CK", "CK_N": "CK_N", "Q": "Q", "Q_N": "Q_N"},
}

# Metal5 track of each net. The four data nets share the band between the latches' T and EA, three tracks apart, in
# an order that gives each side of a pair the same neighbours. The clocks lie below it.
TRACKS = {"CK": 3780, "CK_N": 5040, "QM": 7140, "Q": 8400, "Q_N": 9660, "QM_N": 10920}

# pads of Via2 on a pin, Via3 at the foot of a Metal4 drop and Via4 onto a track
LANDING_ALONG = ({"Metal2": "y", "Metal3": "x"}, {"Metal2": "x", "Metal3": "x"})
RISE_ALONG = {"Metal3": "x", "Metal4": "y"}
TRACK_VIA = {"along": {"Metal4": "y", "Metal5": "x"}, "wired": ("Metal4", "Metal5")}
CHOICES = 8            # stack places tried at each end of a connection
STEPS = 3              # points tried on each side of the nearest one in a free rectangle
FAR = 10 ** 7


def draw(layout, latch=None):
    """osv_div2_1: a master and a slave osv_latch_1 in a loop. The master takes the inverted clock and the slave's
    outputs come back crossed to its data inputs, so that Q toggles at each rising edge of CK. The connections run on
    Metal5 tracks between the rails."""
    return assemble(layout, latch or draw_latch(layout))


def assemble(layout, latch, name=NAME):
    if latch.width % SITE_WIDTH:
        raise ValueError(f"{name}: {latch.name} is {latch.width} nm wide, which is no whole number of sites")
    ports = {pin.name for pin in latch.pins}
    for instance, nets in INSTANCES.items():
        if ports != set(nets) | set(RAILS):
            raise ValueError(f"{name}: {latch.name} has the ports {' '.join(sorted(ports))}, where {instance} needs "
                             f"{' '.join(sorted(set(nets) | set(RAILS)))}")
    canvas = Canvas(layout, name)
    drawn = DrawnCell(layout, latch.cell)

    # TWO LATCHES ABUTTED, THE MASTER MIRRORED
    # Mirrored, the master's clock pins lie as far from the slave's as its complements do, and each connection
    # between the two runs about one latch width.
    places = {"XMASTER": db.Trans(db.Trans.M90, latch.width, 0), "XSLAVE": db.Trans(latch.width, 0)}
    for instance, place in places.items():
        placed = canvas.cell.insert(db.CellInstArray(latch.cell.cell_index(), place))
        placed.set_property(INSTANCE_NAME, instance)
    width = 2 * latch.width

    # ENDS OF EACH NET
    # A connection lands on the latch's pin alone, the Metal2 under the port's label, and not on the rest of the
    # port's net, which runs under the latch's own Metal4.
    floor = Floor(canvas, width)
    ends = {}
    for instance, nets in INSTANCES.items():
        for port, net in nets.items():
            metal = drawn.net(port)
            for layer in ROUTED:
                floor.join(net, layer, metal[layer].transformed(places[instance]))
            pin = db.Region()
            for text, layer, point in drawn.labels:
                if text == port and layer == "Metal2":
                    pin += drawn.under("Metal2", point)
            ends.setdefault(net, []).append(End(instance, port, pin.transformed(places[instance])))

    # CONNECTIONS, ON THE TRACKS OF THE PLAN
    for net, pair in sorted(ends.items(), key=lambda item: TRACKS[item[0]]):
        if len(pair) != 2:
            raise ValueError(f"{name}: net {net} joins {len(pair)} latch pins, where the router takes two")
        connect(floor, net, *pair, name, TRACKS[net])

    # LABELS
    # Every port is labelled on the slave's own pin, where each true pin lies left of its complement. The ports are
    # pins only there: the whole of a latch's output bus as a pin made OpenROAD's pin access in the routed block
    # take 11 minutes instead of half a minute.
    points = {}
    for text, metal, point in drawn.labels:
        points.setdefault(text, (metal, point))
    for net, pair in ends.items():
        end = next(end for end in pair if end.instance == "XSLAVE")
        metal, point = points[end.port]
        moved = places[end.instance] * point
        canvas.text(f"{metal}.text", net, moved.x, moved.y)
    for text, metal, point in drawn.labels:
        if text in RAILS:
            canvas.text(f"{metal}.text", text, point.x, point.y)
    canvas.box("prBoundary", 0, 0, width, ROW_HEIGHT)

    stacks = sorted({(place * db.Point(x, 0)).x for place in places.values() for x in latch.stacks})
    pins = [Pin(port, direction, "SIGNAL", ("Metal2",), at_label=True)
            for port, direction in (("CK", "INPUT"), ("CK_N", "INPUT"), ("Q", "OUTPUT"), ("Q_N", "OUTPUT"))]
    return Cell(name, canvas.cell, width, pins + rail_pins(), stacks)


class End:
    def __init__(self, instance, port, metal):
        self.instance, self.port, self.metal = instance, port, metal.merged()
        self.centre = self.metal.bbox().center()

    def __str__(self):
        return f"{self.instance}/{self.port}"


class Floor:
    """The divider's metal and cuts, flattened, with the part of each metal that lies on each net, so that new shapes
    keep the rule table's spacings to every other net and to the cuts already drawn."""

    def __init__(self, canvas, width):
        self.canvas = canvas
        self.metal = {layer: canvas.shapes_of(layer).merged() for layer in ROUTED}
        self.cuts = {cut: canvas.shapes_of(cut) for cut in ("Via2", "Via3", "Via4")}
        self.nets = {}
        # A gap to another net's wide metal takes the wide-metal space whatever the parallel run, and every cut the
        # array space. Every shape that the router draws is narrow, so two of them need only the least space.
        self.space = max(rule("Mn.b"), rule("Mn.e"))
        self.wide = {layer: wide_part(self.metal[layer]) for layer in ROUTED}
        self.cut_space = rule("Vn.b1")
        keep = rail_keepout()
        # inner metal stays out of the rails' keep-out, where a flipped row's rail stacks stand, and every shape
        # keeps half a space from the cell's sides, where its neighbour's begin
        side = self.space // 2
        self.inner = db.Box(side, keep, width - side, ROW_HEIGHT - keep)
        self.within = db.Box(side, -FAR, width - side, FAR)

    def join(self, net, layer, region):
        own = self.nets.setdefault(net, {name: db.Region() for name in ROUTED})
        own[layer] = (own[layer] + region).merged()

    def others(self, net, layer):
        return self.metal[layer] - self.nets[net][layer]

    def keepout(self, net, layer, x_half=0, y_half=0):
        """Where the centre of a narrow shape reaching x_half and y_half from it would come too near another net."""
        others = self.others(net, layer)
        wide = self.wide[layer] & others
        return ((others - wide).sized(x_half + rule("Mn.b") - 1, y_half + rule("Mn.b") - 1, 2)
                + wide.sized(x_half + rule("Mn.e") - 1, y_half + rule("Mn.e") - 1, 2))

    def fits(self, net, layer, shape, finished=True):
        """Whether shape (a Region) on layer keeps clear of other nets and leaves its own net free of narrow gaps and
        slivers, and if finished, of islands under the least area."""
        if (shape - self.nets[net][layer]).is_empty():
            return True
        if not (shape - db.Region(self.inner if layer != "Metal5" else self.within)).is_empty():
            return False
        if self.keepout(net, layer).interacting(shape).count():
            return False
        near = shape.bbox().enlarged(4 * self.space, 4 * self.space)
        after = ((self.nets[net][layer] & db.Region(near)) + shape).merged()
        close = db.Region(shape.bbox().enlarged(self.space, self.space))
        for pairs in (after.space_check(rule("Mn.b")), after.width_check(rule("Mn.a"))):
            if any(close.interacting(db.Region(pair.bbox())).count() for pair in pairs.each()):
                return False
        return not finished or all(piece.area() >= least_area(layer) for piece in after.interacting(shape).each())

    def cut_fits(self, cut, box):
        return self.cuts[cut].interacting(db.Region(box.enlarged(self.cut_space - 1, self.cut_space - 1))).is_empty()

    def shapes_fit(self, net, shapes, unfinished=()):
        for layer, region in merged_by_layer(shapes).items():
            if layer in ROUTED and not self.fits(net, layer, region, layer not in unfinished):
                return False
        return all(self.cut_fits(layer, box) for layer, box in shapes if layer in self.cuts)

    def add(self, net, shapes):
        for layer, box in shapes:
            self.canvas.box(layer, box.left, box.bottom, box.right, box.top)
            if layer in self.cuts:
                self.cuts[layer].insert(box)
            elif layer in ROUTED:
                self.metal[layer] = (self.metal[layer] + db.Region(box)).merged()
                self.join(net, layer, db.Region(box))


def wide_part(region):
    """The pieces of a region wider than the 0.39 um of the wide-metal space rule."""
    reach = 196
    return region.sized(-reach).sized(reach) & region


def merged_by_layer(shapes):
    regions = {}
    for layer, box in shapes:
        regions.setdefault(layer, db.Region()).insert(box)
    return {layer: region.merged() for layer, region in regions.items()}


def moved_plan(plan, x, y):
    return [(layer, box.moved(db.Vector(x, y))) for layer, box in plan]


def half(plan, layer):
    """Half the width and height of a plan's reach on one layer, one nm short, for sizing regions by it."""
    reach = reach_of(plan, layer)
    return max(-reach.left, reach.right) - 1, max(-reach.bottom, reach.top) - 1


# STACKS AND TRACKS

def bar(layer, along, start, end, width, cap):
    """A wire of this width along x or y from start to end, reaching cap beyond both and lengthened to the least
    area."""
    (x1, y1), (x2, y2) = start, end
    if (x1 != x2 if along == "y" else y1 != y2):
        raise ValueError(f"a {layer} bar from {start} to {end} does not run along {along}")
    low, high = (min(y1, y2), max(y1, y2)) if along == "y" else (min(x1, x2), max(x1, x2))
    low, high = low - cap, high + cap
    short = -(-least_area(layer) // width) - (high - low)
    if short > 0:
        grow = snap_up((short + 1) // 2)
        low, high = low - grow, high + grow
    if along == "y":
        return layer, db.Box(x1 - width // 2, low, x1 - width // 2 + width, high)
    return layer, db.Box(low, y1 - width // 2, high, y1 - width // 2 + width)


def reach_of(plan, layer):
    reach = db.Box()
    for name, box in plan:
        if name == layer:
            reach += box
    return reach


def allowed(floor, net, plan, layers, cuts):
    """Where a plan's centre may stand for its pads on layers (Metal2 to Metal4) and its cuts to keep clear of what is
    drawn."""
    region = db.Region(floor.inner)
    for layer in layers:
        x_half, y_half = half(plan, layer)
        region -= floor.keepout(net, layer, x_half + 1, y_half + 1)
        region &= db.Region(floor.inner.enlarged(0, -y_half))
    for cut in cuts:
        x_half, y_half = half(plan, cut)
        region -= floor.cuts[cut].sized(x_half + floor.cut_space, y_half + floor.cut_space, 2)
    return region


def steps(value, low, high):
    """value held within low and high, and up to STEPS points on each side of it at the Metal3 track pitch."""
    start = min(max(value, low), high)
    below = min(STEPS, (start - low) // ACROSS_PITCH)
    above = min(STEPS, (high - start) // ACROSS_PITCH)
    return [start + n * ACROSS_PITCH for n in range(-below, above + 1)]


def nearest(region, x, y):
    """Grid points of region, from each of its rectangles the one nearest to (x, y) and a few more a track pitch
    apart, the nearest first."""
    points = set()
    for piece in region.decompose_trapezoids(db.Polygon.TD_simple).each():
        box = piece.bbox()
        ups = steps(y, box.bottom, box.top)
        for across in steps(x, box.left, box.right):
            for up in ups:
                point = (snap(across), snap(up))
                if box.contains(db.Point(*point)):
                    points.add(point)
    return sorted(points, key=lambda point: (abs(point[0] - x) + abs(point[1] - y), point))


def stacks(floor, net, end, target):
    """Up to CHOICES stacks from the pin to a Metal4 pad, as (cost, x, y, shapes): Via2 on the pin, a Metal3 jog along
    the pin's y where the pin has no room for Via3, and Via3. The cost is the distance of the Metal4 pad from target
    plus the jog."""
    rise = via_plan("Metal3", "Metal4", along=RISE_ALONG, wired=("Metal3", "Metal4"))
    rising = allowed(floor, net, rise, ("Metal3", "Metal4"), ("Via3",))
    landings = []
    for along in LANDING_ALONG:
        plan = via_plan("Metal2", "Metal3", along=along, wired=("Metal2", "Metal3"))
        x_half, y_half = half(plan, "Metal2")
        region = allowed(floor, net, plan, ("Metal3",), ("Via2",)) & end.metal.sized(-x_half, -y_half, 2)
        landings += [(x, y, plan) for x, y in nearest(region, target.x, target.y)]
    landings.sort(key=lambda landing: abs(landing[0] - target.x) + abs(landing[1] - target.y))

    cap = max(reach_of(rise, "Metal3").right, reach_of(rise, "Metal3").top)
    found = []
    for x, y, plan in landings:
        strip = rising & db.Region(db.Box(-FAR, y, FAR, y + 1))
        for x_rise, _ in nearest(strip, x, y)[:3]:
            shapes = moved_plan(plan, x, y) + moved_plan(rise, x_rise, y)
            shapes.append(bar("Metal3", "x", (x, y), (x_rise, y), least_width("Metal3"), cap))
            on_pin = merged_by_layer(shapes)["Metal2"]
            # the Metal4 pad is finished by the drop
            if (on_pin - end.metal).is_empty() and floor.shapes_fit(net, shapes, unfinished=("Metal4",)):
                found.append((abs(x_rise - target.x) + abs(y - target.y) + 2 * abs(x_rise - x), x_rise, y, shapes))
        if len(found) >= CHOICES:
            break
    return sorted(found, key=lambda stack: stack[:3])[:CHOICES]


def drop(x, low, high):
    """A Metal4 drop at x from a stack at y low to a track at y high (either order), with the via onto the track."""
    plan = via_plan("Metal4", "Metal5", **TRACK_VIA)
    cap = reach_of(plan, "Metal4").top
    return [bar("Metal4", "y", (x, low), (x, high), least_width("Metal4"), cap)] + moved_plan(plan, x, high)


def track(xs, height):
    pad = reach_of(via_plan("Metal4", "Metal5", **TRACK_VIA), "Metal5")
    return [("Metal5", db.Box(min(xs) + pad.left, height + pad.bottom, max(xs) + pad.right, height + pad.top))]


def connect(floor, net, first, second, cell_name, preferred=None):
    """Join two latch pins: a stack on each pin, a Metal4 drop from each stack to one Metal5 track, and the track.
    The track lies as near the preferred height as the drops allow, or where the route is shortest."""
    found = []
    for end, other in ((first, second), (second, first)):
        target = db.Point(other.centre.x, end.metal.bbox().top)
        found.append(stacks(floor, net, end, target))
        if not found[-1]:
            raise ValueError(f"{cell_name}: no via stack fits on {end} for net {net}")

    heights = range(ACROSS_PITCH, ROW_HEIGHT, ACROSS_PITCH)
    options = sorted((abs(height - preferred) if preferred else 0,
                      a[0] + b[0] + abs(a[2] - height) + abs(b[2] - height), n, m, height)
                     for n, a in enumerate(found[0]) for m, b in enumerate(found[1]) for height in heights)
    for _, _, n, m, height in options:
        (_, x_a, y_a, stack_a), (_, x_b, y_b, stack_b) = found[0][n], found[1][m]
        route = stack_a + stack_b + drop(x_a, y_a, height) + drop(x_b, y_b, height) + track((x_a, x_b), height)
        if floor.shapes_fit(net, route):
            floor.add(net, route)
            return
    raise ValueError(f"{cell_name}: no Metal5 track joins {first} and {second} for net {net}")
