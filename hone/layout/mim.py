"""Common-centroid arrays of MIM unit capacitors."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from hone.layout import LayoutError, run_magic
from hone.layout.canvas import Canvas, Instance, Rect, snap

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
UNIT_UM = 5.0
PIN_LAYER = "metal4"
DUMMY = "."
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")

# Generator geometry in nm, from sky130::cap_device with the cap_mim_m3_1 rules
ORIGIN_FROM_CAP = 730    # the generator's origin lies right of the capm centre
TOP_INSET = 195          # edge of the top plate's metal4 inside the capm
STRIP_FROM = 1160        # metal4 over the bottom plate's via3 column, from the capm's right edge
STRIP_TO = 1640
STRIP_BEYOND = 140       # the same strip beyond the capm's top and bottom
CONTACT_REACH = 1660     # metal3 beyond the capm's right edge, under that column
BOTTOM_SURROUND = 200    # metal3 beyond the capm's other edges

# Spacing in nm
CAP_TO_METAL3 = 1340     # capm.11 as Magic checks it: any metal3 across a gap, even of the same net
ROW_GAP = BOTTOM_SURROUND + CAP_TO_METAL3
COLUMN_GAP = CONTACT_REACH + CAP_TO_METAL3
LANE = 320               # metal3 lane, as high as a via3
LANE_SPACE = 300
LANE_END = 30            # metal3 beyond a via3 along the lane, for via3.5
STUB = 340               # metal4 stub, a via3 and 10 nm each side
STUB_END = 10
BUS = 380                # metal4 bus at the side, a via3 and the lane's end inside it
BUS_SPACE = 300
WIDE_SPACE = 400         # metal4 spacing to plates over 3 um wide
VIA = 320


@dataclass(frozen=True)
class Plan:
    """Which capacitor, or a dummy (None), sits at each row and column.

    Rows count from the bottom and columns from the left. COUNTS keeps the caller's order.
    """
    counts: tuple
    grid: tuple

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0]) if self.grid else 0

    @property
    def names(self):
        return [name for name, _ in self.counts]

    @property
    def centre(self):
        return ((self.rows - 1) / 2, (self.columns - 1) / 2)

    def cells(self, name):
        return [(row, column) for row, cells in enumerate(self.grid)
                for column, cell in enumerate(cells) if cell == name]

    def centroid(self, name):
        cells = self.cells(name)
        return (sum(row for row, _ in cells) / len(cells), sum(column for _, column in cells) / len(cells))

    def text(self):
        """The grid as text, top row first, one token per cell and . for a dummy."""
        width = max(len(name) for name in self.names + [DUMMY])
        return "\n".join(" ".join((cell or DUMMY).ljust(width) for cell in row).rstrip()
                         for row in reversed(self.grid))

    @classmethod
    def parse(cls, text):
        """Read a grid written by text(), skipping # comments; the counts follow from the tokens."""
        rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
        grid = tuple(tuple(None if token == DUMMY else token for token in row) for row in reversed(rows))
        counts = {}
        for row in reversed(grid):
            for cell in row:
                if cell is not None:
                    counts[cell] = counts.get(cell, 0) + 1
        return cls(tuple(counts.items()), grid)


def problems(plan):
    """Return what keeps PLAN from being a common-centroid array inside a ring of dummies."""
    found = []
    if not plan.grid or any(len(row) != plan.columns for row in plan.grid):
        return ["the grid is not a rectangle"]
    for name, units in plan.counts:
        placed = len(plan.cells(name))
        if units < 1:
            found.append(f"{name} has {units} units")
        elif placed != units:
            found.append(f"{name} has {placed} units in the grid, not {units}")
    known = set(plan.names)
    strangers = sorted({cell for row in plan.grid for cell in row if cell is not None and cell not in known})
    if strangers:
        found.append(f"the grid holds units of {', '.join(strangers)}, which the counts don't name")
    # Give every active unit a neighbour on all four sides
    for row, cells in enumerate(plan.grid):
        for column, cell in enumerate(cells):
            if cell is None:
                continue
            if row in (0, plan.rows - 1) or column in (0, plan.columns - 1):
                found.append(f"{cell} at row {row}, column {column} lies on the edge, "
                             f"with no dummy beyond it")
    if found:
        return found
    # Keep every centroid within one grid step of the centre and of each other
    centroids = {name: plan.centroid(name) for name in plan.names}
    for name, point in centroids.items():
        offset = math.dist(point, plan.centre)
        if offset > 1 + 1e-9:
            found.append(f"the centroid of {name} lies {offset:.3f} grid steps from the array's centre")
    names = plan.names
    for first, name in enumerate(names):
        for other in names[first + 1:]:
            apart = math.dist(centroids[name], centroids[other])
            if apart > 1 + 1e-9:
                found.append(f"the centroids of {name} and {other} lie {apart:.3f} grid steps apart")
    return found


def check_counts(counts):
    """Return the counts as ((name, units), ...), or raise for a request that can't be planned."""
    if not hasattr(counts, "items") or not counts:
        raise LayoutError("a capacitor array needs a non-empty mapping of capacitor names to unit counts")
    checked = []
    for name, units in counts.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise LayoutError(f"capacitor name {name!r} is not a plain identifier")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise LayoutError(f"capacitor {name} needs a whole number of at least 1 unit, not {units!r}")
        checked.append((name, units))
    return tuple(checked)


def plan(counts):
    """Arrange the units of COUNTS, a mapping name -> units, common-centroid inside a ring of dummies.

    The active block has one row or an even number of rows, so that the routing channels pair the
    rows. Of the shapes that pass problems(), the one with the fewest cells wins, then the squarest,
    then the one with fewer rows than columns.
    """
    counts = check_counts(counts)
    total = sum(units for _, units in counts)
    best = None
    for rows in [1] + list(range(2, total + 1, 2)):
        least = math.ceil(total / rows)
        for columns in (least, least + 1):
            grid = arrange(rows, columns, counts)
            if grid is None:
                continue
            candidate = Plan(counts, grid)
            if problems(candidate):
                continue
            cost = ((rows + 2) * (columns + 2), abs(rows - columns), rows > columns, rows)
            if best is None or cost < best[0]:
                best = (cost, candidate)
    if best is None:
        summary = ", ".join(f"{name} {units}" for name, units in counts)
        raise LayoutError(f"no common-centroid arrangement within one grid step holds {summary}")
    return best[1]


def arrange(rows, columns, counts):
    """Fill an active block of ROWS x COLUMNS point-symmetrically and ring it with dummies.

    Each capacitor takes pairs of cells mirrored through the centre. The odd unit of a capacitor
    with an odd count takes the centre cell, or one cell of a pair near the centre, smallest
    capacitors first. Spare pairs furthest from the centre become dummies. The rest are dealt out
    along a serpentine path by smooth weighted round robin, which spreads each capacitor evenly.
    Returns None when the block is too small.
    """
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def mirror(cell):
        return (rows - 1 - cell[0], columns - 1 - cell[1])

    def distance(cell):
        return (cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2

    serpentine = [(row, column if row % 2 == 0 else columns - 1 - column)
                  for row in range(rows) for column in range(columns)]
    order = {cell: index for index, cell in enumerate(serpentine)}
    pairs = [cell for cell in serpentine if order[cell] < order[mirror(cell)]]
    middle = [cell for cell in serpentine if cell == mirror(cell)]
    block = {}

    # Put the odd units nearest the centre, smallest capacitors first
    units_of = dict(counts)
    singles = sorted((name for name, units in counts if units % 2), key=lambda name: units_of[name])
    if middle:
        block[middle[0]] = singles.pop(0) if singles else None
    near = sorted(pairs, key=lambda cell: (distance(cell), order[cell]))
    while singles:
        if not near:
            return None
        cell = near.pop(0)
        block[cell] = singles.pop(0)
        block[mirror(cell)] = singles.pop(0) if singles else None
    free = [cell for cell in pairs if cell not in block]

    # Turn the pairs furthest out into dummies
    wanted = sum(units // 2 for _, units in counts)
    spare = len(free) - wanted
    if spare < 0:
        return None
    outer = sorted(free, key=lambda cell: (-distance(cell), order[cell]))[:spare]
    for cell in outer:
        block[cell] = block[mirror(cell)] = None
    free = [cell for cell in free if cell not in block]

    # Deal the pairs out by smooth weighted round robin
    weights = [(name, units // 2) for name, units in counts if units // 2]
    current = {name: 0 for name, _ in weights}
    for cell in free:
        for name, weight in weights:
            current[name] += weight
        chosen = max(weights, key=lambda item: current[item[0]])[0]
        current[chosen] -= wanted
        block[cell] = block[mirror(cell)] = chosen

    grid = [[None] * (columns + 2) for _ in range(rows + 2)]
    for (row, column), name in block.items():
        grid[row + 1][column + 1] = name
    return tuple(tuple(row) for row in grid)


def check_nets(plan, nets, ground):
    """Return {capacitor: (top net, bottom net)} in plan order, or raise for a bad mapping."""
    if not hasattr(nets, "items"):
        raise LayoutError("nets must map each capacitor to its (top net, bottom net)")
    unknown = [name for name in nets if name not in plan.names]
    if unknown:
        raise LayoutError(f"nets name {', '.join(map(str, unknown))}, which the plan doesn't hold")
    missing = [name for name in plan.names if name not in nets]
    if missing:
        raise LayoutError(f"nets give no top and bottom net for {', '.join(missing)}")
    checked = {}
    for name in plan.names:
        pair = nets[name]
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise LayoutError(f"nets of {name} must be a (top net, bottom net) pair, not {pair!r}")
        for net in pair:
            if not isinstance(net, str) or not NAME.match(net):
                raise LayoutError(f"net {net!r} of {name} is not a plain identifier")
            if net == ground:
                raise LayoutError(f"{name} uses {ground}, the net of the dummies")
        checked[name] = tuple(pair)
    tops = {top for top, _ in checked.values()}
    bottoms = {bottom for _, bottom in checked.values()}
    both = sorted(tops & bottoms)
    if both:
        raise LayoutError(f"net {', '.join(both)} is a top plate of one capacitor and a bottom plate of "
                          f"another; the array brings tops out on the left and bottoms on the right")
    if not NAME.match(ground):
        raise LayoutError(f"ground net {ground!r} is not a plain identifier")
    return checked


def check_order(order, nets, ground):
    """Return ORDER as a tuple of every top and bottom net once, or None where no order is given.

    ORDER may also name GROUND once, for a shield lane between the lanes beside it.
    """
    if order is None:
        return None
    if isinstance(order, str) or not hasattr(order, "__iter__"):
        raise LayoutError(f"the lane order must be a sequence of net names, not {order!r}")
    order = tuple(order)
    known = {net for pair in nets.values() for net in pair}
    doubled = sorted({net for net in order if order.count(net) > 1})
    if doubled:
        raise LayoutError(f"the lane order names {', '.join(map(str, doubled))} more than once")
    unknown = [net for net in order if net not in known | {ground}]
    if unknown:
        raise LayoutError(f"the lane order names {', '.join(map(str, unknown))}, which no capacitor joins")
    missing = sorted(known - set(order))
    if missing:
        raise LayoutError(f"the lane order leaves out {', '.join(missing)}")
    return order


def check_buses(buses, tops, bottoms):
    """Return the left and right bus orders, innermost first, or TOPS and BOTTOMS where BUSES is None.

    A None in an order leaves the place of one bus empty.
    """
    if buses is None:
        return list(tops), list(bottoms)
    if isinstance(buses, str) or not hasattr(buses, "__len__") or len(buses) != 2:
        raise LayoutError(f"the bus orders must be a (left, right) pair of net sequences, not {buses!r}")
    orders = []
    for edge, order, nets in (("left", buses[0], tops), ("right", buses[1], bottoms)):
        if isinstance(order, str) or not hasattr(order, "__iter__"):
            raise LayoutError(f"the {edge} bus order must be a sequence of net names, not {order!r}")
        order = list(order)
        named = [net for net in order if net is not None]
        if not named or order[0] is None or order[-1] is None:
            raise LayoutError(f"the {edge} bus order must begin and end with a net, not {order!r}")
        if sorted(named) != sorted(nets):
            raise LayoutError(f"the {edge} bus order names {', '.join(map(str, order))}, not each of "
                              f"{', '.join(sorted(nets))} once")
        orders.append(order)
    return orders


def unit_nm(unit):
    if not isinstance(unit, (int, float)) or isinstance(unit, bool):
        raise LayoutError(f"the unit size must be a number of um, not {unit!r}")
    size = int(round(unit * 1000))
    if abs(size - unit * 1000) > 1e-6 or size % 10:
        raise LayoutError(f"the unit size {unit} um is not on a 10 nm step")
    if not 2000 <= size <= 30000:
        raise LayoutError(f"the unit size {unit} um lies outside the generator's 2 to 30 um")
    return size


@dataclass(frozen=True)
class Segment:
    """A piece of metal3 lane that carries NET between X0 and X1, with via3 at VIAS."""
    net: str
    x0: int
    x1: int
    vias: tuple


class ArrayLayout:
    """The layout of one planned array, with its lower left corner at the origin."""

    def __init__(self, plan, nets, unit=UNIT_UM, ground="VSS", order=None, buses=None, shield=False):
        found = problems(plan)
        if found:
            raise LayoutError(f"the plan is not common-centroid inside a ring: {found[0]}")
        check_counts(dict(plan.counts))
        self.plan = plan
        self.nets = check_nets(plan, nets, ground)
        self.ground = ground
        self.size = unit_nm(unit)
        self.canvas = Canvas()
        self.lane_order = check_order(order, self.nets, ground)
        tops = [top for top, _ in self.nets.values()]
        bottoms = [bottom for _, bottom in self.nets.values()]
        if self.lane_order:
            tops = [net for net in self.lane_order if net in tops]
            bottoms = [net for net in self.lane_order if net in bottoms]
        self.left_nets, self.right_nets = check_buses(buses, dict.fromkeys(tops), dict.fromkeys(bottoms))
        self.shield = bool(shield)
        self.channels = self.pair_rows()
        self.place_columns()
        self.segments = {gap: self.fixed(self.lane_pieces(gap, lower, upper)) if self.lane_order
                         else self.order(self.pack(self.lane_pieces(gap, lower, upper)))
                         for gap, (lower, upper) in self.channels.items()}
        self.lanes = max(1, max(len(lanes) for lanes in self.segments.values()))
        self.place_rows()

    # Floorplan

    def pair_rows(self):
        """Return {gap: (lower row, upper row)} for the gaps that hold routing channels.

        Gap g lies between rows g and g + 1. A single active row routes up into the gap above it.
        """
        active = self.plan.rows - 2
        if active == 1:
            return {1: (1, None)}
        return {1 + 2 * k: (1 + 2 * k, 2 + 2 * k) for k in range(active // 2)}

    def channel_height(self):
        return 2 * CAP_TO_METAL3 + self.lanes * LANE + (self.lanes - 1) * LANE_SPACE

    def place_columns(self):
        """Set the capm's left edge of every column and the x of the side buses."""
        pitch = self.size + COLUMN_GAP
        left_buses = len(self.left_nets)
        # Keep the shield as far from the outermost bus as the ring is from the innermost one
        shield_width = BUS + WIDE_SPACE if self.shield else 0
        ring_left = shield_width + left_buses * (BUS + BUS_SPACE) - BUS_SPACE + WIDE_SPACE
        first = ring_left - TOP_INSET
        self.cap_left = [first + column * pitch for column in range(self.plan.columns)]
        self.left_bus = {net: ring_left - WIDE_SPACE - BUS - index * (BUS + BUS_SPACE)
                         for index, net in enumerate(self.left_nets) if net is not None}
        ring_right = self.cap_left[-1] + self.size + STRIP_TO
        self.right_bus = {net: ring_right + WIDE_SPACE + index * (BUS + BUS_SPACE)
                          for index, net in enumerate(self.right_nets) if net is not None}
        self.width = (ring_right + WIDE_SPACE + len(self.right_nets) * (BUS + BUS_SPACE) - BUS_SPACE
                      + shield_width)

    def place_rows(self):
        """Stack the rows from the bottom edge of the lowest metal3 plate at y = 0."""
        self.cap_bottom = [BOTTOM_SURROUND]
        for gap in range(self.plan.rows - 1):
            step = self.channel_height() if gap in self.channels else ROW_GAP
            self.cap_bottom.append(self.cap_bottom[-1] + self.size + step)
        self.height = self.cap_bottom[-1] + self.size + BOTTOM_SURROUND

    # Unit geometry

    def plate_span(self, column):
        x0 = self.cap_left[column]
        return (x0 + TOP_INSET, x0 + self.size - TOP_INSET)

    def strip_span(self, column):
        right = self.cap_left[column] + self.size
        return (right + STRIP_FROM, right + STRIP_TO)

    def top_plate(self, row, column):
        y0 = self.cap_bottom[row]
        x0, x1 = self.plate_span(column)
        return Rect(x0, y0 + TOP_INSET, x1, y0 + self.size - TOP_INSET)

    def strip(self, row, column):
        y0 = self.cap_bottom[row]
        x0, x1 = self.strip_span(column)
        return Rect(x0, y0 - STRIP_BEYOND, x1, y0 + self.size + STRIP_BEYOND)

    def stubs(self, column, rising):
        """Return the x spans of the top plate's stub and the bottom plate's stub of one unit.

        A unit below its channel rises from the left end of its top plate and from its strip. A
        unit above it falls from the right end of its top plate and, after a jog under the unit,
        from the gap between the top plate and the strip, so that no two stubs of a column meet.
        """
        plate, strip = self.plate_span(column), self.strip_span(column)
        if rising:
            return (plate[0], plate[0] + STUB), strip
        gap = plate[1] + WIDE_SPACE
        return (plate[1] - STUB, plate[1]), (gap, gap + STUB)

    # Lanes

    def lane_pieces(self, gap, lower, upper):
        """Return the lane segments of one channel, before packing."""
        reach = {}
        for _, _, _, span, net, _ in self.channel_stubs(lower, upper):
            reach.setdefault(net, []).append(centre(span))
        pieces = []
        for net, xs in reach.items():
            if net in self.right_bus:
                bus = self.right_bus[net] + BUS // 2
                pieces.append(Segment(net, min(xs) - VIA // 2 - LANE_END, bus + VIA // 2 + LANE_END,
                                      tuple(sorted(xs)) + (bus,)))
            else:
                if net == self.ground:
                    anchor = centre((self.plate_span(0)[0], self.strip_span(0)[1]))
                else:
                    anchor = self.left_bus[net] + BUS // 2
                pieces.append(Segment(net, anchor - VIA // 2 - LANE_END, max(xs) + VIA // 2 + LANE_END,
                                      (anchor,) + tuple(sorted(xs))))
        if self.lane_order and self.ground in self.lane_order:
            pieces = [piece for piece in pieces if piece.net != self.ground] + [self.shield_lane(reach)]
        return pieces

    def shield_lane(self, reach):
        """The ground lane that the lane order names, from the left ring column to the right one."""
        last = self.plan.columns - 1
        anchors = [centre((self.plate_span(column)[0], self.strip_span(column)[1])) for column in (0, last)]
        xs = sorted(set(reach.get(self.ground, [])) | set(anchors))
        return Segment(self.ground, anchors[0] - VIA // 2 - LANE_END, anchors[1] + VIA // 2 + LANE_END,
                       tuple(xs))

    @staticmethod
    def pack(pieces):
        """Share lanes between segments that don't overlap, first fit from the left."""
        lanes = []
        for piece in sorted(pieces, key=lambda piece: (piece.x0, piece.net)):
            for lane in lanes:
                if lane[-1].x1 + LANE_SPACE <= piece.x0:
                    lane.append(piece)
                    break
            else:
                lanes.append([piece])
        return lanes

    def order(self, lanes):
        """Stack the top nets' lanes, then the bottom nets', each in the order of the plan.

        Keep a capacitor's own top and bottom lanes apart: their coupling would add the same few fF
        to every capacitor that has lanes in a channel, whatever its units, and skew the ratios.
        """
        rank = {}
        for net in [top for top, _ in self.nets.values()] + [bottom for _, bottom in self.nets.values()]:
            rank.setdefault(net, len(rank))
        rank[self.ground] = len(rank)
        return sorted(lanes, key=lambda lane: min(rank[piece.net] for piece in lane))

    def fixed(self, pieces):
        """Give each net of the lane order its own lane in every channel, empty where it has no unit.

        The ground, where dummies reach the channel, takes one more lane above them unless the order
        names it. Fixed lanes keep a net beside the same two neighbours in every channel, so that an
        order which mirrors the P nets onto the N nets couples both sides alike.
        """
        by_net = {piece.net: piece for piece in pieces}
        lanes = [[by_net[net]] if net in by_net else [] for net in self.lane_order]
        if self.ground in by_net and self.ground not in self.lane_order:
            lanes.append([by_net[self.ground]])
        return lanes

    def lane_span(self, gap, index):
        """Return the bottom and top y of lane INDEX, counted up from the bottom of the channel."""
        y0 = self.cap_bottom[gap] + self.size + CAP_TO_METAL3 + index * (LANE + LANE_SPACE)
        return (y0, y0 + LANE)

    # Ring

    # Cover the strips whole, since a strip that sticks out of a band under 3 um leaves met4.5a notches
    def ring_column(self, column):
        bottom, top = self.strip(0, column), self.strip(self.plan.rows - 1, column)
        return Rect(self.plate_span(column)[0], bottom.y0, bottom.x1, top.y1)

    def ring_row(self, row):
        strip = self.strip(row, self.plan.columns - 1)
        return Rect(self.plate_span(0)[0], strip.y0, strip.x1, strip.y1)

    # Drawing

    def draw(self):
        canvas = self.canvas
        for row, cells in enumerate(self.plan.grid):
            for column, name in enumerate(cells):
                self.place_unit(row, column, name)
        canvas.note(f"Tie the ring of dummies to {self.ground} on metal4")
        for row in (0, self.plan.rows - 1):
            canvas.paint("metal4", self.ring_row(row))
        for column in (0, self.plan.columns - 1):
            canvas.paint("metal4", self.ring_column(column))
        for row, cells in enumerate(self.plan.grid[1:-1], start=1):
            for column, name in enumerate(cells[1:-1], start=1):
                if name is None:
                    canvas.note(f"Tie the top and bottom plates of the dummy at row {row}, column {column}")
                    canvas.paint("metal4", self.dummy_bridge(row, column))
        for gap, (lower, upper) in self.channels.items():
            self.draw_channel(gap, lower, upper)
        self.draw_buses()
        return canvas

    def place_unit(self, row, column, name):
        label = f"{name or 'dummy'}_{row}_{column}"
        x = self.cap_left[column] + self.size // 2 + ORIGIN_FROM_CAP
        y = self.cap_bottom[row] + self.size // 2
        parameters = (("w", f"{self.size / 1000:.2f}"), ("l", f"{self.size / 1000:.2f}"))
        self.canvas.place(Instance(label, DEVICE, parameters, (x, y)))

    def dummy_bridge(self, row, column):
        plate, strip = self.top_plate(row, column), self.strip(row, column)
        return Rect(plate.x0, plate.y0, strip.x1, plate.y1)

    def draw_channel(self, gap, lower, upper):
        canvas = self.canvas
        lanes = self.segments[gap]
        lane_of = {}
        canvas.note(f"Route the channel between rows {gap} and {gap + 1}")
        for index, lane in enumerate(lanes):
            y0, y1 = self.lane_span(gap, index)
            for piece in lane:
                lane_of[piece.net] = (y0, y1)
                canvas.paint("metal3", Rect(piece.x0, y0, piece.x1, y1))
                for x in piece.vias:
                    canvas.paint("via3", Rect(x - VIA // 2, y0, x + VIA // 2, y1))
        for row, column, rising, span, net, plate in self.channel_stubs(lower, upper):
            self.stub(row, column, span, lane_of[net], rising, plate)

    def channel_stubs(self, lower, upper):
        """Yield (row, column, rising, span, net, plate) for each stub of the rows beside a channel.

        A dummy gives one stub from its top plate to the ground lane, an active unit one from its top
        plate and one from its bottom plate's strip.
        """
        for row, rising in ((lower, True), (upper, False)):
            if row is None:
                continue
            for column in range(1, self.plan.columns - 1):
                name = self.plan.grid[row][column]
                top_span, bottom_span = self.stubs(column, rising)
                if name is None:
                    yield row, column, rising, top_span, self.ground, True
                    continue
                top, bottom = self.nets[name]
                yield row, column, rising, top_span, top, True
                yield row, column, rising, bottom_span, bottom, False

    def stub(self, row, column, span, lane, rising, plate):
        """Run metal4 from a top plate (PLATE) or a strip to the lane between LANE's y."""
        canvas = self.canvas
        source = self.top_plate(row, column) if plate else self.strip(row, column)
        if rising:
            canvas.paint("metal4", Rect(span[0], source.y1 - STUB, span[1], lane[1] + STUB_END))
            return
        if plate:
            canvas.paint("metal4", Rect(span[0], lane[0] - STUB_END, span[1], source.y0 + STUB))
            return
        # Jog under the unit from the strip to the gap beside the top plate
        jog = Rect(span[0], source.y0 - STUB, source.x1, source.y0)
        canvas.paint("metal4", jog)
        canvas.paint("metal4", Rect(span[0], lane[0] - STUB_END, span[1], jog.y0))

    def draw_buses(self):
        canvas = self.canvas
        canvas.note("Join the lanes of each net in a metal4 bus at the side")
        for net in [*self.left_bus, *self.right_bus]:
            canvas.paint("metal4", self.bus_rect(net))
        if self.shield:
            canvas.note(f"Shield the outermost buses with a bus of each edge, which the parent ties to "
                        f"{self.ground}")
            for rect in self.shields():
                canvas.paint("metal4", rect)

    def bus_rect(self, net):
        x = self.left_bus[net] if net in self.left_bus else self.right_bus[net]
        return Rect(x, 0, x + BUS, self.height)

    def shields(self):
        """Return the left and right shield buses, or none where the array has no shield."""
        if not self.shield:
            return []
        return [Rect(0, 0, BUS, self.height), Rect(self.width - BUS, 0, self.width, self.height)]

    # Pins

    def pins(self):
        """Return {net: rect on metal4}, tops, bottoms and then the ground in the order of the plan."""
        result = {}
        for top, bottom in self.nets.values():
            result.setdefault(top, self.bus_rect(top))
        for top, bottom in self.nets.values():
            result.setdefault(bottom, self.bus_rect(bottom))
        result[self.ground] = self.ring_row(self.plan.rows - 1)
        return result

    def bbox(self):
        return Rect(0, 0, self.width, self.height)


def centre(span):
    return snap((span[0] + span[1]) / 2)


@dataclass(frozen=True)
class MimArray:
    """A written array cell: its pins on metal4 and its bounding box, in the cell's nm."""
    cell: str
    plan: Plan
    pins: dict
    bbox: Rect
    tcl: Path
    gds: Path


def draw(plan, nets, unit=UNIT_UM, ground="VSS", order=None, buses=None, shield=False):
    """Return the ArrayLayout of PLAN with its canvas drawn and its pins labelled."""
    layout = ArrayLayout(plan, nets, unit, ground, order, buses, shield)
    layout.draw()
    for index, (net, rect) in enumerate(layout.pins().items(), start=1):
        layout.canvas.label(net, PIN_LAYER, rect, index)
    return layout


def write(cell, plan, nets, out_folder, unit=UNIT_UM, ground="VSS", run=True, order=None, buses=None,
          shield=False):
    """Write OUT/layout/CELL.tcl and, with RUN, draw OUT/gds/CELL.gds and OUT/layout/CELL.mag.

    NETS maps each capacitor to its (top net, bottom net). Returns a MimArray whose pins hold
    every top net on a metal4 bus at the left edge, every bottom net on one at the right edge,
    and GROUND on the metal4 over the top row of dummies. ORDER, where given, names every top and
    bottom net from the lowest lane of a channel up, and the buses of each edge follow it outwards
    unless BUSES gives the (left, right) orders, innermost first. SHIELD adds an unlabelled metal4
    bus outermost on each edge, which the parent ties to GROUND.
    """
    if not isinstance(cell, str) or not NAME.match(cell):
        raise LayoutError(f"cell name {cell!r} is not a plain identifier")
    layout = draw(plan, nets, unit, ground, order, buses, shield)
    out_folder = Path(out_folder)
    layout_folder, gds_folder = out_folder / "layout", out_folder / "gds"
    layout_folder.mkdir(parents=True, exist_ok=True)
    gds_folder.mkdir(parents=True, exist_ok=True)
    summary = ", ".join(f"{name} {units}" for name, units in plan.counts)
    title = (f"{cell}: common-centroid array of {unit:g} um cap_mim_m3_1 units ({summary}), "
             f"written by hone")
    tcl_path = layout_folder / f"{cell}.tcl"
    tcl_path.write_text(layout.canvas.tcl(cell, title, f"../gds/{cell}.gds"))
    box = layout.bbox()
    print(f"hone layout: wrote {tcl_path} ({box.width / 1000:.2f} x {box.height / 1000:.2f} um, "
          f"{plan.rows} x {plan.columns} units)")
    gds_path = gds_folder / f"{cell}.gds"
    if run:
        run_magic(tcl_path, gds_path)
        print(f"hone layout: wrote {gds_path}")
    return MimArray(cell, plan, layout.pins(), box, tcl_path, gds_path)
