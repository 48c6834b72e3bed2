"""Floorplan and routing of the integrators."""

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from hone.layout import mim, ota, taps
from hone.layout.canvas import Canvas, Rect, snap
from hone.layout.mos import GATE_TO_POLY_CONTACT, Mos
from hone.layout.ota import LayoutError
from hone.netlist import PORTS

# Clockwise quarter turn, which brings an array's top plates to its upper edge
TURN = "90"

# Spacing in nm
UNIT_PITCH = 1000    # one-finger devices side by side, 0.27 um of diffusion between them
COLUMN = 220         # source and drain columns of a one-finger device from its centre
STRAP = 300          # metal2 strap or stub
STRAP_PITCH = 440    # metal2 of 300 and its spacing of 140
END = 190            # metal2 beyond a via centre where a strap ends
TRACK = 330          # metal3 track, a via2 and its 25 nm surround
TRACK_PITCH = 630
TRACK_MIN = 800      # a track this long meets the metal3 minimum area
PAD = 380            # metal3 under a via3, 30 nm beyond it
PAD_LENGTH = 760     # the same pad along its bus, long enough for the metal3 minimum area
BUS_TAP = 1500       # via3 centre beyond the end of an array bus
GATE_TO_TAP = 500    # gate bar centre to tap strip centre
ROW_GAP = 700        # top of the nfet diffusion to the pfet gate bar
WELL_ENCLOSURE = 180
OTA_GAP = 1000       # top edge of the main array, or of MSUM below the OTA, to the bottom of the OTA
OTA_CLEAR = 1500     # MSUM and its runs to anything the OTA draws
LINE_CLEAR = 900     # the OTA's side to the innermost side line
BAR_DROP = 700       # bottom edge of the main array to the highest collector bar
ARRAY_GAP = 240      # the band to the main array, besides a track pitch for each collector bar
BAND_GAP = 1000      # the CMFB array to whatever lies left of it in the band
SIDE = 500           # the cell's edge beyond the outermost side line

# Side lines beyond the side edge, P side, mirrored for N: (net key, offset from the edge, width)
# Keep P2E outside the VSS line, so that it runs beside no line that floats; the guard, a VSS line,
# keeps CMG off the top plate
SIDE_LINES = (("output", 1900, 1000), ("top", 2900, 300), ("guard", 3500, 300), ("CMG", 4100, 300),
              ("REPLICA", 4700, 300), ("VSS", 5400, 600), ("P2E", 6200, 300), ("VDDA", 6900, 600))
# The blocks end this far inside the TOP line: half the line, its spacing and 0.6 um
BLOCK_TO_TOP = 150 + 140 + 600
# Lines that only the P side has, and the lines that go on down into the channel
P_ONLY = ("CMG", "REPLICA")
DROPPED_LINES = ("top", "guard", "CMG", "REPLICA", "VSS", "P2E")
# Mirror each side's nets about the middle of the CMFB array's lanes
CMFB_ORDER = ("OUTP", "SENSEP", "REFRESHP", "CMG", "REFRESHN", "SENSEN", "OUTN")
# Capacitors of the CMFB array: (name in the sizes, top net key, bottom net key)
CMFB_CAPACITORS = (("CC", "CMG", "output"), ("CR", "refresh", "sense"))


def side_nets(side):
    """Net names of one side of an integrator, as the schematics name them."""
    other = "N" if side == "P" else "P"
    return {
        "input": f"IN{side}", "bottom": f"BOTTOM{side}", "top": f"TOP{side}", "dac": f"DAC{side}",
        "summing": "SUMN" if side == "P" else "SUMP", "output": f"OUT{side}", "other": f"X2{other}",
        "resonator": f"RESONATOR{side}", "sense": f"SENSE{side}", "refresh": f"REFRESH{side}",
        "high": "P2D" if side == "P" else "P2DB", "low": "P2DB" if side == "P" else "P2D",
        "P2E": "P2E", "CMG": "CMG", "REPLICA": "REPLICA", "VSS": "VSS", "VDDA": "VDDA", "guard": "VSS",
    }


# The net of the shields
SHIELD = "VSS"
# Nets that float for part of a clock, so that a clock line beside them leaves charge on them
QUIET_KEYS = ("top", "summing", "resonator", "sense", "refresh", "CMG", "REPLICA")
QUIET = frozenset(side_nets(side)[key] for side in ("P", "N") for key in QUIET_KEYS)


@dataclass(frozen=True)
class Switch:
    """One switch of a side: its devices in the sizes, the nets it joins and its gates."""
    name: str
    nfet: str | None
    pfet: str | None
    first: str
    second: str
    n_gate: str | None
    p_gate: str | None


def first_switches(side):
    """The switches of one side's block of dsm_integrator1, from the inner end (the axis) outwards.

    The order and the sense of each switch put a driven column (VCM, an input, an output, a
    bottom plate or a reference) at both ends of every run of shared gates, next to its gate
    stubs, wherever the switches allow it.
    """
    net = side_nets(side)
    return (
        Switch("MCVCM", "MCVCMN", "MCVCMP", "VCM", net["sense"], "P2", "P2_B"),
        Switch("MCREP", "MCREPN", "MCREPP", net["refresh"], "REPLICA", "P2", "P2_B"),
        Switch("MGV", "MGVN", "MGVP", net["resonator"], "VCM", "P2", "P2_B"),
        Switch("MGX", "MGXN", "MGXP", net["other"], net["resonator"], "P1Z", "P1Z_B"),
        Switch("MCOUT", "MCOUTN", "MCOUTP", net["output"], net["sense"], "P1", "P1_B"),
        Switch("MCGATE", "MCGATEN", "MCGATEP", "CMG", net["refresh"], "P1", "P1_B"),
        Switch("MIN", "MINN", "MINP", net["bottom"], net["input"], "P1", "P1_B"),
        Switch("MREFP", None, "MREFP", net["bottom"], "VREFP", None, f"{net['high']}_B"),
        Switch("MTOP", "MTOP", None, net["top"], "VCMI", "P1E", None),
        Switch("MREFN", "MREFN", None, net["bottom"], "VREFN", net["low"], None),
    )


def second_switches(side):
    """The switches of one side's block of dsm_integrator2, from the inner end (the axis) outwards.

    As in dsm_integrator1, a driven column ends every run of shared gates wherever the switches
    allow it. MBV joins the other P2 switches and MDV the P1 switches, so that the bottom plate of
    CS2 and the DAC plate of CB add no gate runs of their own.
    """
    net = side_nets(side)
    return (
        Switch("MCVCM", "MCVCMN", "MCVCMP", "VCM", net["sense"], "P2", "P2_B"),
        Switch("MCREP", "MCREPN", "MCREPP", net["refresh"], "REPLICA", "P2", "P2_B"),
        Switch("MBV", "MBVN", "MBVP", net["bottom"], "VCM", "P2", "P2_B"),
        Switch("MCOUT", "MCOUTN", "MCOUTP", net["output"], net["sense"], "P1", "P1_B"),
        Switch("MCGATE", "MCGATEN", "MCGATEP", "CMG", net["refresh"], "P1", "P1_B"),
        Switch("MIN", "MINN", "MINP", net["bottom"], net["input"], "P1", "P1_B"),
        Switch("MDV", "MDVN", "MDVP", net["dac"], "VCM", "P1", "P1_B"),
        Switch("MREFP", None, "MREFP", net["dac"], "VREFP", None, f"{net['high']}_B"),
        Switch("MTOP", "MTOP", None, net["top"], "VCMI", "P1E", None),
        Switch("MREFN", "MREFN", None, net["dac"], "VREFN", net["low"], None),
    )


@dataclass(frozen=True)
class Design:
    """What sets one integrator apart, for the floorplan that draws them all."""
    cell: str
    ota: str
    switches: Callable
    # Main array: (name in the sizes, top net key, bottom net key)
    capacitors: tuple
    # Keys of the nets that climb from the blocks onto the main array's buses, highest collector bar first
    climbing: tuple
    # Lanes of the main array from the lowest up
    main_order: tuple
    # The square capacitor of the resonator arrays, one a side above its switches, where the
    # integrator has one
    resonator: str | None = None
    # Buses of the main array's top-plate and bottom-plate edges, innermost first, where they don't
    # follow the lanes
    main_buses: tuple | None = None
    # A VSS bus beyond the outermost bus of each edge of the main array
    main_shield: bool = False

    @property
    def main(self):
        return f"{self.cell}_main"

    @property
    def cmfb(self):
        return f"{self.cell}_cmfb"

    def resonator_cell(self, side):
        return f"{self.cell}_resonator{side.lower()}"

    @property
    def resonator_cells(self):
        return tuple(self.resonator_cell(side) for side in ("P", "N")) if self.resonator else ()


# Keep SUMP and SUMN off the innermost top-plate buses, where the OTA's input stacks would break capm.11.
# In dsm_integrator1 the lanes and buses of side N mirror those of side P, so that both sides couple
# alike. The outputs take the middle of each channel with a VSS lane between them, and each output lies
# beside its own summing lane. The summing buses sit between two empty places, and the VSS ring and
# shield give each edge a VSS neighbour at both ends.
DESIGNS = {design.cell: design for design in (
    Design(cell="dsm_integrator1", ota="dsm_ota", switches=first_switches,
           capacitors=(("CS1", "top", "bottom"), ("CI1", "summing", "output")),
           climbing=("output", "bottom"),
           main_order=("BOTTOMP", "TOPP", "SUMN", "OUTP", "VSS", "OUTN", "SUMP", "TOPN", "BOTTOMN"),
           resonator="CG",
           main_buses=(("TOPP", None, "SUMN", "SUMP", None, "TOPN"),
                       ("OUTN", "BOTTOMN", "BOTTOMP", "OUTP")),
           main_shield=True),
    Design(cell="dsm_integrator2", ota="dsm_ota2", switches=second_switches,
           capacitors=(("CS2", "top", "bottom"), ("CB", "top", "dac"), ("CI2", "summing", "output")),
           climbing=("output", "bottom", "dac"),
           main_order=("TOPP", "BOTTOMP", "DACP", "DACN", "BOTTOMN", "TOPN", "SUMP", "OUTN", "OUTP",
                       "SUMN")),
)}


def design_of(cell):
    """Return the Design of an integrator cell."""
    if cell not in DESIGNS:
        raise LayoutError(f"no integrator layout for cell {cell}")
    return DESIGNS[cell]


def device_sizes(sizes, cell):
    """Return {name: (kind, finger width nm, length nm, fingers)} for the switches of the integrator CELL."""
    switches = design_of(cell).switches("P")
    names = sorted({name for switch in switches for name in (switch.nfet, switch.pfet) if name} | {"MSUM"})
    result = ota.read_devices(sizes, cell, names)
    for name in names:
        if result[name][2] != 150:
            raise LayoutError(f"sizes of {cell}: {name} has l = {sizes[cell]['devices'][name]['l']} um; the "
                              f"switch rows are drawn for 0.15 um")
    return result


# MIM arrays

def side_capacitors(capacitors, units):
    """Return the counts and nets of both sides' capacitors, (name, top key, bottom key) each."""
    counts, nets = {}, {}
    for name, top, bottom in capacitors:
        for side in ("P", "N"):
            net = side_nets(side)
            counts[f"{name}{side}"] = units[name]
            nets[f"{name}{side}"] = (net[top], net[bottom])
    return counts, nets


def array_requests(sizes, cell):
    """Return [(cell, counts, nets, unit um, arrangement)] for the arrays of the integrator CELL.

    The arrangement holds the keywords of mim.draw: the lane order, the bus orders and the shield.
    """
    design = design_of(cell)
    capacitors = design.capacitors + CMFB_CAPACITORS
    names = [name for name, _, _ in capacitors]
    needs = f"units of {', '.join(names[:-1])} and {names[-1]}"
    if design.resonator:
        needs += f" and the w and l of {design.resonator}"
    try:
        table = sizes[cell]["capacitors"]
        units = {name: table[name]["units"] for name in names}
        if design.resonator:
            width, length = table[design.resonator]["w"], table[design.resonator]["l"]
    except (KeyError, TypeError) as error:
        raise LayoutError(f"sizes of {cell}: the capacitors need {needs}: missing {error}") from error
    main = {"order": design.main_order, "buses": design.main_buses, "shield": design.main_shield}
    requests = [(design.main, *side_capacitors(design.capacitors, units), mim.UNIT_UM, main),
                (design.cmfb, *side_capacitors(CMFB_CAPACITORS, units), mim.UNIT_UM, {"order": CMFB_ORDER})]
    if design.resonator:
        name = design.resonator
        if width != length:
            raise LayoutError(f"sizes of {cell}: {name} is {width} x {length} um; its array takes a square "
                              f"unit")
        for side in ("P", "N"):
            net = side_nets(side)
            requests.append((design.resonator_cell(side), {f"{name}{side}": 1},
                             {f"{name}{side}": (net["top"], net["resonator"])}, float(width), {}))
    return requests


def write_arrays(sizes, cell, out_folder, run=True):
    """Write and draw the arrays of the integrator CELL into OUT_FOLDER, before the integrator's script."""
    design = design_of(cell)
    if run and not (Path(out_folder) / "layout" / f"{design.ota}.mag").is_file():
        raise LayoutError(f"{cell} places {design.ota}, so draw {design.ota} into {out_folder} first")
    return [mim.write(name, mim.plan(counts), nets, out_folder, unit=unit, run=run, **arrangement)
            for name, counts, nets, unit, arrangement in array_requests(sizes, cell)]


@dataclass(frozen=True)
class Placed:
    """An array drawn in memory, its pins and box turned and moved into the integrator."""
    cell: str
    layout: object
    origin: tuple
    turned: bool

    def rect(self, rect):
        x, y = self.origin
        if self.turned:
            return Rect(x + rect.y0, y - rect.x1, x + rect.y1, y - rect.x0)
        return Rect(x + rect.x0, y + rect.y0, x + rect.x1, y + rect.y1)

    def pin(self, net):
        return self.rect(self.layout.pins()[net])

    def shields(self):
        return [self.rect(rect) for rect in self.layout.shields()]

    @property
    def box(self):
        return self.rect(self.layout.bbox())


def turned_size(layout):
    box = layout.bbox()
    return box.height, box.width


def clear_of_lanes(layout, along):
    """Whether a via stack on a side bus, at ALONG on the array's own y, keeps off the lane channels.

    The lanes of a channel run under the side buses to reach the outer ones, so a stack is only safe
    beside a row of units, 0.3 um of spacing and half a pad away from the channel between rows.
    """
    if not PAD_LENGTH // 2 <= along <= layout.height - PAD_LENGTH // 2:
        return False
    reach = PAD_LENGTH // 2 + 300
    for gap in layout.channels:
        low, high = layout.cap_bottom[gap] + layout.size, layout.cap_bottom[gap + 1]
        if along + reach > low and along - reach < high:
            return False
    return True


def on_rows(placed, x):
    """Whether a riser at X stands beside a row of units of the turned array PLACED."""
    box = placed.box
    return box.x0 <= x <= box.x1 and clear_of_lanes(placed.layout, x - box.x0)


# Drawing helpers

def contact(canvas, x, y):
    """A via1 on a device's contact column, with metal1 30 nm beyond it up and down."""
    canvas.paint("via1", Rect.centred(x, y, 260, 260))
    canvas.paint("metal1", Rect.centred(x, y, 260, 320))


def via2(canvas, x, y):
    canvas.paint("via2", Rect.centred(x, y, 280, 280))


def stack(canvas, x, y, upright=False):
    """Climb from a metal2 strap at X Y to metal4 through via2 and via3.

    The metal3 pad runs along x, or along y where UPRIGHT, to meet the metal3 minimum area.
    """
    canvas.paint("metal3", Rect.centred(x, y, TRACK, PAD_LENGTH) if upright
                 else Rect.centred(x, y, PAD_LENGTH, TRACK))
    via2(canvas, x, y)
    canvas.paint("via3", Rect.centred(x, y, 320, 320))
    canvas.paint("metal4", Rect.centred(x, y, 330, 330))


def overlap(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def strap(canvas, x, y0, y1, width=STRAP):
    canvas.paint("metal2", Rect(x - width // 2, min(y0, y1) - END, x + width // 2, max(y0, y1) + END))


def first_fit(spans):
    """Share tracks between nets whose spans {net: (x0, x1)} don't meet, first fit from the left."""
    tracks = []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for track in tracks:
            if track[-1][2] + 300 <= x0:
                track.append((net, x0, x1))
                break
        else:
            tracks.append([(net, x0, x1)])
    return tracks


class Channel:
    """Horizontal metal3 tracks under the band, reached by metal2 drops from above.

    Clocks, ports and outputs take the lower tracks. The QUIET nets take the upper ones, each
    above a VSS track as wide as the VSS drops, so that a clock only crosses them on its way down
    and runs beside none of them. Every VSS drop lands on every VSS track.
    """

    def __init__(self, quiet=QUIET):
        self.drops = []
        self.quiet = frozenset(quiet)

    def drop(self, net, x, y):
        """Ask for NET at a metal2 drop at X that comes down from Y."""
        self.drops.append((net, x, y))

    def check(self):
        """Raise where two drops of different nets come closer than a strap pitch."""
        ordered = sorted(self.drops, key=lambda drop: drop[1])
        for (net, x, _), (other, x_next, _) in zip(ordered, ordered[1:]):
            if x_next - x < STRAP_PITCH and not (net == other and x_next == x):
                raise LayoutError(f"drops of {net} and {other} at {x / 1000:.3f} and {x_next / 1000:.3f} um "
                                  f"come closer than {STRAP_PITCH} nm")

    def spans(self):
        """Return {net: (x0, x1)}, each net's track from its first to its last drop, VSS aside."""
        spans = {}
        for net, x, _ in self.drops:
            if net == SHIELD:
                continue
            x0, x1 = spans.get(net, (x, x))
            spans[net] = (min(x0, x), max(x1, x))
        result = {}
        for net, (x0, x1) in spans.items():
            x0, x1 = x0 - END, x1 + END
            if x1 - x0 < TRACK_MIN:
                x1 = x0 + TRACK_MIN
            result[net] = (x0, x1)
        return result

    def shield_span(self):
        """Return the x0 and x1 of the VSS tracks, from the first to the last VSS drop."""
        xs = [x for net, x, _ in self.drops if net == SHIELD]
        if not xs:
            raise LayoutError("the quiet tracks have no VSS drop to tie their shields to")
        return (min(xs) - END, max(xs) + END)

    def pack(self):
        """Return the tracks from the bottom up, each a list of (net, x0, x1)."""
        spans = self.spans()
        tracks = first_fit({net: span for net, span in spans.items() if net not in self.quiet})
        quiet = first_fit({net: span for net, span in spans.items() if net in self.quiet})
        if quiet:
            x0, x1 = self.shield_span()
            outside = sorted(net for track in quiet for net, start, end in track if start < x0 or end > x1)
            if outside:
                raise LayoutError(f"the tracks of {', '.join(outside)} reach beyond the VSS tracks")
            for track in quiet:
                tracks.append([(SHIELD, x0, x1)])
                tracks.append(track)
        return tracks

    @property
    def height(self):
        return len(self.pack()) * TRACK_PITCH

    def draw(self, canvas, bottom):
        """Paint the tracks upwards from BOTTOM and return {net: track rect}, VSS aside."""
        self.check()
        rects = {}
        shields = []
        canvas.note("Route the channel of ports, clocks and shared nets")
        for index, track in enumerate(self.pack()):
            y = bottom + TRACK_PITCH // 2 + index * TRACK_PITCH
            for net, x0, x1 in track:
                rect = Rect(x0, y - TRACK // 2, x1, y + TRACK - TRACK // 2)
                canvas.paint("metal3", rect)
                if net == SHIELD:
                    shields.append(rect)
                else:
                    rects[net] = rect
        for net, x, y in self.drops:
            if net == SHIELD:
                if shields:
                    strap(canvas, x, min(rect.centre[1] for rect in shields), y)
                for rect in shields:
                    via2(canvas, x, rect.centre[1])
                continue
            track = rects[net]
            middle = track.centre[1]
            strap(canvas, x, middle, y)
            via2(canvas, x, middle)
        return rects


# The switch block of one side

def unit_nets(switch, number):
    """The nets of a unit's inner and outer columns; every other unit turns round to share a column."""
    return (switch.first, switch.second) if number % 2 == 0 else (switch.second, switch.first)


def shielded(items):
    """Put a VSS strap between a gate stub and a quiet column beside it, and beyond a stub at either end.

    ITEMS are ("p" or "n", run) for stubs and ("unit", (switch, number)) for units, from the inner
    end outwards.
    """
    def column(item, end):
        kind, payload = item
        return unit_nets(*payload)[end] if kind == "unit" else None

    def stub(item):
        return item[0] in ("p", "n")

    result = [("shield", None)] if items and stub(items[0]) else []
    for item, following in zip(items, items[1:]):
        result.append(item)
        if (stub(item) and column(following, 0) in QUIET) or (column(item, 1) in QUIET and stub(following)):
            result.append(("shield", None))
    if items:
        result.append(items[-1])
        if stub(items[-1]):
            result.append(("shield", None))
    return result


@dataclass
class Unit:
    """One finger of a switch: the nfet and pfet drawn at one x, and the nets of its two columns."""
    switch: Switch
    u: int
    nets: tuple
    nfet: Mos | None = None
    pfet: Mos | None = None


class Block:
    """The switches of one side in an nfet row under a pfet row, wired by metal2 straps.

    Positions along the row are kept as U, which grows away from the axis; x is U on the P side and
    -U on the N side, so that the two blocks mirror each other.
    """

    def __init__(self, side, sizes, inner, switches):
        self.side = side
        self.sign = 1 if side == "P" else -1
        self.nets = side_nets(side)
        self.sizes = sizes
        self.switches = switches(side)
        self.units = []
        self.stubs = []      # (u, net, "n" or "p")
        self.runs = []       # (gate net, kind, [units], stub u)
        self.shields = []    # u of the VSS straps
        self.place(inner)

    def x(self, u):
        return self.sign * u

    def rect(self, u0, y0, u1, y1):
        return Rect.span(self.x(u0), y0, self.x(u1), y1)

    def place(self, inner):
        """Set the U of every unit, gate stub and VSS strap, from INNER outwards.

        Each run of switches that share their gates gets the pfet gate's stub before it and the nfet
        gate's stub after it, so that one metal1 bar joins the gates of the run in each row.
        """
        runs = self.gate_runs()
        items = []
        for index, run in enumerate(runs):
            first = run[0]
            items += ([("p", index)] if first.p_gate else []) + [
                ("unit", (switch, number)) for switch in run for number in range(self.unit_count(switch))
            ] + ([("n", index)] if first.n_gate else [])
        edge = None
        last_unit = None
        run_units = {index: [] for index in range(len(runs))}
        run_of = {switch.name: index for index, run in enumerate(runs) for switch in run}
        stubs = {}
        for kind, payload in shielded(items):
            half = COLUMN + STRAP // 2 if kind == "unit" else STRAP // 2
            u = inner + half if edge is None else edge + 140 + half
            if kind == "unit" and last_unit is not None:
                u = max(u, last_unit + UNIT_PITCH)
            edge = u + half
            if kind == "unit":
                switch, number = payload
                unit = Unit(switch, u, unit_nets(switch, number))
                self.units.append(unit)
                run_units[run_of[switch.name]].append(unit)
                last_unit = u
            elif kind == "shield":
                self.shields.append(u)
            else:
                stubs[(kind, payload)] = u
        for index, run in enumerate(runs):
            first = run[0]
            for kind, gate in (("p", first.p_gate), ("n", first.n_gate)):
                if gate:
                    self.stubs.append((stubs[(kind, index)], gate, kind))
                    self.runs.append((gate, kind, run_units[index], stubs[(kind, index)]))
        self.inner = inner
        self.outer = edge

    def gate_runs(self):
        """Group neighbouring switches whose nfet and pfet gates are both the same."""
        runs = []
        for switch in self.switches:
            previous = runs[-1][-1] if runs else None
            if (previous and switch.n_gate and switch.p_gate
                    and (previous.n_gate, previous.p_gate) == (switch.n_gate, switch.p_gate)):
                runs[-1].append(switch)
            else:
                runs.append([switch])
        return runs

    def unit_count(self, switch):
        counts = [self.sizes[name][3] for name in (switch.nfet, switch.pfet) if name]
        return max(counts)

    def build(self, rail):
        """Make the devices of every unit once the VSS rail's y is known."""
        self.rail = rail
        self.n_gate = rail + GATE_TO_TAP
        widths_n = [self.sizes[u.switch.nfet][1] for u in self.units if u.switch.nfet]
        widths_p = [self.sizes[u.switch.pfet][1] for u in self.units if u.switch.pfet]
        self.n_top = self.n_gate + GATE_TO_POLY_CONTACT["nfet"] + max(widths_n)
        self.p_gate = self.n_top + ROW_GAP
        self.p_top = self.p_gate + GATE_TO_POLY_CONTACT["pfet"] + max(widths_p)
        self.n_tap = self.p_top + 600
        by_switch = {}
        for unit in self.units:
            by_switch.setdefault(unit.switch.name, []).append(unit)
        for name, units in by_switch.items():
            switch = units[0].switch
            for kind, device in (("n", switch.nfet), ("p", switch.pfet)):
                if not device:
                    continue
                fingers = self.sizes[device][3]
                # Centre the fewer fingers of one half under the other half's
                offset = (len(units) - fingers) // 2
                for number, unit in enumerate(units[offset:offset + fingers]):
                    self.make(unit, kind, device, number if fingers > 1 else None)
        self.top = self.n_tap + taps.TAP // 2

    def make(self, unit, kind, device, number):
        kind_name, finger, length, _ = self.sizes[device]
        label = f"{device}_{self.side}" + ("" if number is None else f"_{number}")
        gate = self.n_gate if kind == "n" else self.p_gate
        offset = GATE_TO_POLY_CONTACT[kind_name]
        mos = Mos(label, kind_name, finger, length, 1, "bottom", "", unit.nets[0], unit.nets[1],
                  x=self.x(unit.u), y=gate + offset + finger // 2, extra={"full_metal": True})
        setattr(unit, "nfet" if kind == "n" else "pfet", mos)

    def devices(self):
        return [device for unit in self.units for device in (unit.nfet, unit.pfet) if device]

    def well(self):
        """U of the n-well's ends, 0.4 um beyond the outermost pfet diffusions."""
        pfets = [unit.pfet for unit in self.units if unit.pfet]
        reach = pfets[0].width // 2 + 400
        positions = [self.sign * device.x for device in pfets]
        return min(positions) - reach, max(positions) + reach

    def draw(self, canvas, channel, bars):
        """Draw the devices, gate bars, straps and taps; ask CHANNEL for the nets that leave down."""
        canvas.note(f"Draw the switches of side {self.side}")
        for device in self.devices():
            canvas.place(device.instance())
        for gate, kind, units, stub_u in self.runs:
            y = self.n_gate if kind == "n" else self.p_gate
            devices = [unit.nfet if kind == "n" else unit.pfet for unit in units]
            devices = [device for device in devices if device]
            pads = [device.gate_bar() for device in devices]
            reach = [self.sign * stub_u - 160, self.sign * stub_u + 160]
            x0 = min([pad.x0 for pad in pads] + reach)
            x1 = max([pad.x1 for pad in pads] + reach)
            canvas.paint("metal1", Rect(x0, y - 130, x1, y + 130))
            canvas.via1(self.sign * stub_u, y)
            channel.drop(gate, self.sign * stub_u, y)
        for unit in self.units:
            for column, net in zip((unit.u - COLUMN, unit.u + COLUMN), unit.nets):
                self.draw_strap(canvas, channel, bars, unit, self.x(column), net)
        canvas.note(f"Shield the gate stubs of side {self.side} with VSS straps")
        for u in self.shields:
            strap(canvas, self.x(u), self.rail, self.p_top)
            canvas.via1(self.x(u), self.rail)
            channel.drop(SHIELD, self.x(u), self.rail)
        self.draw_taps(canvas)

    def draw_strap(self, canvas, channel, bars, unit, x, net):
        ys = [device.y for device in (unit.nfet, unit.pfet) if device]
        for y in ys:
            contact(canvas, x, y)
        top, bottom = max(ys), min(ys)
        if net in bars:
            top = bars[net]
            via2(canvas, x, top)
        canvas.paint("metal2", Rect(x - STRAP // 2, bottom - END, x + STRAP // 2, top + END))
        if net not in bars or net == self.nets["output"]:
            channel.drop(net, x, bottom)

    def rising(self, bars):
        """Return {net: [x]} of the straps that climb to a collector bar under the main array."""
        found = {}
        for unit in self.units:
            for column, net in zip((unit.u - COLUMN, unit.u + COLUMN), unit.nets):
                if net in bars:
                    found.setdefault(net, []).append(self.x(column))
        return found

    def draw_taps(self, canvas):
        canvas.note(f"Draw the taps and the well of side {self.side}")
        left, right = self.well()
        strip = self.rect(left + WELL_ENCLOSURE, self.n_tap - taps.TAP // 2, right - WELL_ENCLOSURE,
                          self.n_tap + taps.TAP // 2)
        taps.tap(canvas, "n", strip)
        # Reach below the pfet gates, where each generated device's own well ends
        canvas.paint("nwell", Rect(strip.x0 - WELL_ENCLOSURE, self.p_gate - 200, strip.x1 + WELL_ENCLOSURE,
                                   strip.y1 + WELL_ENCLOSURE))
        tap = self.rect(self.inner, self.rail - taps.TAP // 2, self.outer, self.rail + taps.TAP // 2)
        taps.tap(canvas, "p", tap)



class IntegratorLayout:
    """The layout of one integrator from its table of the sizes."""

    def __init__(self, sizes, cell):
        self.design = design_of(cell)
        self.cell = cell
        self.sizes = device_sizes(sizes, cell)
        self.requests = array_requests(sizes, cell)
        self.arrays = {name: mim.draw(mim.plan(counts), nets, unit, **arrangement)
                       for name, counts, nets, unit, arrangement in self.requests}
        builder = ota.OtaLayout(sizes, self.design.ota)
        builder.draw()
        self.ota_labels = {label.text: label.rect for label in builder.canvas.labels}
        self.ota_box = builder.canvas.bbox()
        # Everything the OTA draws, its devices grown by what their generator adds around the diffusion
        self.ota_shapes = ([rect for _, rect in builder.canvas.shapes]
                           + [device.diffusion.grow(1000) for device in builder.all_devices()])
        self.canvas = Canvas()
        self.channel = Channel()

    # Floorplan

    def floorplan(self):
        main = self.arrays[self.design.main]
        width, height = turned_size(main)
        self.main_left = -(width // 2 // 5) * 5
        self.main_right = self.main_left + width
        self.ota_x = self.centre_ota()
        # Fix the blocks and the arrays of the band along x first
        probe = Block("P", self.sizes, 0, self.design.switches)
        span = probe.outer - probe.inner
        band = self.plan_band()
        self.line_x = {key: (self.side_edge(span, band) + offset, line_width)
                       for key, offset, line_width in SIDE_LINES}
        self.band_inner = self.line_x["top"][0] - BLOCK_TO_TOP - span
        self.blocks = {side: Block(side, self.sizes, self.band_inner, self.design.switches)
                       for side in ("P", "N")}
        self.centre_band(band)
        # Stack from the bottom: channel, VSS rail, band, main array, OTA
        self.channel_bottom = 0
        self.rail = self.channel_bottom + self.channel_estimate() + 600
        for block in self.blocks.values():
            block.build(self.rail)
        band_top = max(max(block.top for block in self.blocks.values()),
                       self.array_bottom() + max(size[1] for size in self.band_sizes().values()))
        self.main_bottom = band_top + ARRAY_GAP + len(self.design.climbing) * TRACK_PITCH
        if self.design.resonator:
            # Collect the resonator straps of each block just above it, under its resonator array
            self.resonator_bar = max(block.top for block in self.blocks.values()) + 600
            self.check_resonator_room()
        self.main_top = self.main_bottom + height
        self.corner = self.corner_u()
        self.corner_tap_y = self.main_top + 500
        self.ota_y = self.main_top + OTA_GAP
        # Raise the OTA over MSUM where MSUM finds no room beside the OTA's input pair
        if not self.corner_clears_ota():
            self.ota_y = self.corner_mos(1).gate_bar().y1 + OTA_GAP
        self.top = self.ota_y + self.ota_box.y1

    def side_edge(self, span, band):
        """Return the x of the side edge, from which the side lines are set out.

        It is the main array's right edge, or further out where the lines must clear the OTA or where
        blocks of SPAN must leave BAND between them.
        """
        offset = {key: (offset, line_width) for key, offset, line_width in SIDE_LINES}
        output, output_width = offset["output"]
        ota_reach = max(self.ota_edge(1), -self.ota_edge(-1)) + LINE_CLEAR - (output - output_width // 2)
        half_band = (band + 9) // 10 * 5
        band_reach = half_band + span + BLOCK_TO_TOP - offset["top"][0]
        return max(self.main_right, ota_reach, band_reach)

    def centre_ota(self):
        """Shift the OTA off the axis as little as puts both its inputs' stacks beside rows of units."""
        main = self.arrays[self.design.main]
        inputs = [self.ota_labels[name].centre[0] for name in ("INP", "INN")]
        for step in range(0, 10000, 5):
            for shift in (step, -step):
                if all(clear_of_lanes(main, x + shift - self.main_left) for x in inputs):
                    return shift
        raise LayoutError("no shift of the OTA puts its inputs beside rows of the main array")

    def ota_edge(self, sign):
        return self.ota_x + (self.ota_box.x1 if sign > 0 else self.ota_box.x0)

    def band_sizes(self):
        """Return {array cell: (width, height)} of the band's arrays as placed."""
        sizes = {}
        box = self.arrays[self.design.cmfb].bbox()
        sizes[self.design.cmfb] = (box.width, box.height)
        return sizes

    def plan_band(self):
        """Lay the CMFB array out from x = 0 with room for its taps.

        Return the width that it needs between the blocks.
        """
        sizes = self.band_sizes()
        x = 400
        self.cmfb_x = x + BAND_GAP
        return self.cmfb_x + sizes[self.design.cmfb][0] + 400

    def centre_band(self, band):
        """Move the band's arrays to the middle between the blocks."""
        shift = -self.band_inner + ((2 * self.band_inner - band) // 2 // 5) * 5
        self.cmfb_x += shift

    def channel_estimate(self):
        """Height of the channel, from a dry run of every drop at its final x."""
        dry = Channel()
        for block in self.blocks.values():
            for u, net, _ in block.stubs:
                dry.drop(net, block.x(u), 0)
            for unit in block.units:
                for column, net in zip((unit.u - COLUMN, unit.u + COLUMN), unit.nets):
                    if net not in self.bus_nets() or net == block.nets["output"]:
                        dry.drop(net, block.x(column), 0)
            for u in block.shields:
                dry.drop(SHIELD, block.x(u), 0)
        for net, x in self.array_drops():
            dry.drop(net, x, 0)
        for net, x in self.line_drops():
            dry.drop(net, x, 0)
        return dry.height

    def bus_nets(self):
        keys = self.design.climbing + (("resonator",) if self.design.resonator else ())
        return {side_nets(side)[key] for side in ("P", "N") for key in keys}

    def array_bottom(self):
        return self.rail + 600 + BUS_TAP + 700

    def corner_u(self):
        """U of MSUM: near the main array's corner, its summing column beside a row of units."""
        main = self.arrays[self.design.main]
        for u in range(self.main_right - 2200, self.main_right - 12000, -5):
            if all(clear_of_lanes(main, sign * (u - COLUMN) - self.main_left) for sign in (1, -1)):
                return u
        raise LayoutError("no place for MSUM beside a row of the main array")

    def corner_mos(self, sign):
        """MSUM of the side of SIGN, above the substrate tap at the main array's top edge."""
        kind, finger, length, _ = self.sizes["MSUM"]
        y = self.corner_tap_y + 600 + finger // 2
        return Mos(f"MSUM_{'P' if sign > 0 else 'N'}", kind, finger, length, 1, "top", "", "", "",
                   x=sign * self.corner, y=y, extra={"full_metal": True})

    def corner_clears_ota(self):
        """Whether MSUM, its tap and its runs out to the side lines keep OTA_CLEAR from all the OTA draws."""
        outer = self.line_x["VDDA"][0]
        for sign in (1, -1):
            top = self.corner_mos(sign).gate_bar().y1
            area = Rect.span(sign * (self.corner - 600), self.corner_tap_y - taps.TAP // 2, sign * outer, top)
            area = Rect(area.x0 - self.ota_x, area.y0 - self.ota_y, area.x1 - self.ota_x,
                        area.y1 - self.ota_y).grow(OTA_CLEAR)
            if any(overlap(area, shape) for shape in self.ota_shapes):
                return False
        return True

    # Placement of the arrays

    def place_arrays(self):
        design = self.design
        self.main = Placed(design.main, self.arrays[design.main], (self.main_left, self.main_top), True)
        bottom = self.array_bottom()
        self.cmfb = Placed(design.cmfb, self.arrays[design.cmfb], (self.cmfb_x, bottom), False)
        self.resonators = {}
        if design.resonator:
            for side, sign in (("P", 1), ("N", -1)):
                cell = design.resonator_cell(side)
                width, height = turned_size(self.arrays[cell])
                x = self.band_inner if sign > 0 else -self.band_inner - width
                self.resonators[side] = Placed(cell, self.arrays[cell],
                                               (x, self.resonator_bottom() + height), True)
        self.band = [self.cmfb]
        for placed in [self.main] + self.band + list(self.resonators.values()):
            orientation = TURN if placed.turned else ""
            self.canvas.getcell(placed.cell, placed.cell, placed.origin, placed.box, orientation)
        box = Rect(self.ota_edge(-1), self.ota_y, self.ota_edge(1), self.ota_y + self.ota_box.y1)
        self.canvas.getcell(design.ota, "OTA", (self.ota_x, self.ota_y), box)

    def resonator_bottom(self):
        return self.resonator_bar + BAR_DROP

    def check_resonator_room(self):
        """Raise where a resonator array above its block would reach the bars under the main array or
        leave its TOP jumper no room before the TOP line."""
        width, height = (max(size) for size in zip(*(turned_size(self.arrays[cell])
                                                      for cell in self.design.resonator_cells)))
        highest = self.main_bottom - BAR_DROP - (len(self.design.climbing) - 1) * TRACK_PITCH
        if self.resonator_bottom() + height + mim.CAP_TO_METAL3 > highest - TRACK // 2:
            raise LayoutError(f"{self.cell}: the resonator arrays find no room between the switches and "
                              f"the bars under the main array")
        if self.band_inner + width + BUS_TAP > self.line_x["top"][0]:
            raise LayoutError(f"{self.cell}: the resonator arrays find no room between the band and the "
                              f"TOP lines")

    def bus_y(self, net):
        """Centre y of one of the main array's horizontal buses."""
        return self.main.pin(net).centre[1]

    def array_drops(self):
        """Return [(net, x)] for the band arrays' drops into the channel, at their final x."""
        drops = []
        for net, pin in self.arrays[self.design.cmfb].pins().items():
            if net != "VSS":
                drops.append((net, self.cmfb_x + pin.centre[0]))
        return drops

    def line_drops(self):
        drops = []
        for side, sign in (("P", 1), ("N", -1)):
            nets = side_nets(side)
            for key in DROPPED_LINES:
                if side == "N" and key in P_ONLY:
                    continue
                x, _ = self.line_x[key]
                drops.append((nets[key], sign * x))
        return drops

    # Drawing

    def draw(self):
        self.floorplan()
        self.place_arrays()
        canvas = self.canvas
        bars = {}
        for side in ("P", "N"):
            nets = side_nets(side)
            for index, key in enumerate(self.design.climbing):
                bars[nets[key]] = self.main_bottom - BAR_DROP - index * TRACK_PITCH
            if self.design.resonator:
                bars[nets["resonator"]] = self.resonator_bar
        for block in self.blocks.values():
            block.draw(canvas, self.channel, bars)
            self.draw_bus_taps(block, bars)
        self.draw_summing()
        for side in ("P", "N"):
            self.draw_corner(side)
            self.draw_side(side)
        self.draw_shields()
        self.draw_band_arrays()
        self.draw_rails()
        self.tracks = self.channel.draw(canvas, self.channel_bottom)
        self.draw_ports()
        return canvas

    def climbable(self, x):
        """Whether a riser at X may climb onto a bus of the main array, or onto the bus carried past its side.

        On the array a riser's stack stands beside a row of units. Past the side its pad keeps capm.11
        from the array's outer units, and its strap keeps a strap pitch from the output line.
        """
        box = self.main.box
        if box.x0 <= x <= box.x1:
            return clear_of_lanes(self.arrays[self.design.main], x - box.x0)
        line, width = self.line_x["output"]
        beyond = PAD_LENGTH // 2 + mim.CAP_TO_METAL3
        outside = x <= box.x0 - beyond or x >= box.x1 + beyond
        return outside and abs(x) + STRAP // 2 + (STRAP_PITCH - STRAP) <= line - width // 2

    def bar_clear(self, x0, x1, y):
        """Whether a collector bar from X0 to X1 at Y keeps capm.11 from the capacitors of the band."""
        for placed in self.band:
            box = placed.box
            near = x1 + mim.CAP_TO_METAL3 > box.x0 and x0 - mim.CAP_TO_METAL3 < box.x1
            if near and y - TRACK // 2 < box.y1 - mim.BOTTOM_SURROUND + mim.CAP_TO_METAL3:
                return False
        return True

    def draw_bus_taps(self, block, bars):
        """Join a block's climbing straps in a metal3 bar per net and climb to the bus where it is clear.

        The bottom plate's riser passes the output straps on its way up, so it keeps a strap pitch
        from them. A riser past the main array's side climbs onto the bus carried out on metal4. The
        resonator net climbs onto its own array above the block instead, from a riser beside its row.
        """
        canvas = self.canvas
        rising = block.rising(bars)
        taken = []
        for net in sorted(rising, key=lambda net: bars[net], reverse=True):
            resonator = self.resonators.get(block.side) if net == block.nets["resonator"] else None
            target = resonator or self.main
            xs = rising[net]
            low, high = min(xs), max(xs)
            middle = snap((low + high) / 2)
            candidates = sorted(range(low - 8000, high + 8005, 5), key=lambda x: (abs(x - middle), x))
            blocked = [x for other, positions in rising.items() if other != net and bars[other] > bars[net]
                       for x in positions] + taken
            y = bars[net]
            risers = []
            for x in candidates:
                if not (self.climbable(x) if resonator is None else on_rows(resonator, x)):
                    continue
                if any(abs(x - other) < STRAP_PITCH for other in blocked):
                    continue
                if any(abs(x - other) < PAD_LENGTH + 300 for other in risers + taken):
                    continue
                if any(abs(x - strap_x) < STRAP_PITCH and x != strap_x for strap_x in xs):
                    continue
                span = xs + risers + [x]
                if not self.bar_clear(min(span) - END, max(span) + END, y):
                    continue
                risers.append(x)
                if len(risers) == 2:
                    break
            if not risers:
                raise LayoutError(f"no clear place for {net} to climb onto its bus of {target.cell}")
            taken += risers
            bus = target.pin(net)
            canvas.note(f"Collect {net} under {'its resonator' if resonator else 'the main'} array and "
                        f"climb onto its bus")
            span = xs + risers
            canvas.paint("metal3", Rect(min(span) - END, y - TRACK // 2, max(span) + END,
                                        y + TRACK - TRACK // 2))
            for x in risers:
                if x not in xs:
                    via2(canvas, x, y)
                canvas.paint("metal2", Rect(x - STRAP // 2, y - END, x + STRAP // 2, bus.centre[1] + END))
                stack(canvas, x, bus.centre[1])
                if x > bus.x1:
                    canvas.paint("metal4", Rect(bus.x1 - 300, bus.y0, x + 165, bus.y1))
                elif x < bus.x0:
                    canvas.paint("metal4", Rect(x - 165, bus.y0, bus.x0 + 300, bus.y1))

    def draw_summing(self):
        """Drop the OTA inputs straight onto the summing buses along the main array's top edge."""
        canvas = self.canvas
        canvas.note("Drop the OTA inputs onto the SUMP and SUMN buses")
        for port, net in (("INP", "SUMP"), ("INN", "SUMN")):
            pin = self.ota_labels[port]
            x0, x1 = self.ota_x + pin.x0, self.ota_x + pin.x1
            y = self.bus_y(net)
            canvas.paint("metal2", Rect(x0, y - END, x1, self.ota_y + pin.y1))
            stack(canvas, self.ota_x + pin.centre[0], y)
            canvas.text(net, "metal2", Rect(x0, self.main_top + 200, x1, self.main_top + 500))

    def draw_corner(self, side):
        """Draw MSUM beside or under the OTA, between the TOP and summing buses, with its own tap."""
        canvas = self.canvas
        sign = 1 if side == "P" else -1
        nets = side_nets(side)
        u = self.corner
        tap_y = self.corner_tap_y
        mos = self.corner_mos(sign)
        y = mos.y
        canvas.note(f"Draw MSUM of side {side}")
        canvas.place(mos.instance())
        # Run the summing column down to its bus
        x = sign * (u - COLUMN)
        contact(canvas, x, y)
        bus = self.bus_y(nets["summing"])
        canvas.paint("metal2", Rect(x - STRAP // 2, bus - END, x + STRAP // 2, y + END))
        stack(canvas, x, bus)
        # Run the top plate column out to the TOP line on metal1
        line = sign * self.line_x["top"][0]
        x = sign * (u + COLUMN)
        canvas.paint("metal1", Rect.span(x - sign * 130, y - 150, line + sign * 160, y + 150))
        canvas.via1(line, y)
        self.corner_top_y = y
        # Run the gate out to the P2E line
        gate = mos.gate_bar()
        line = sign * self.line_x["P2E"][0]
        start = gate.x0 if sign > 0 else gate.x1
        canvas.paint("metal1", Rect.span(start, gate.y0, line + sign * 160, gate.y1))
        canvas.via1(line, gate.centre[1])
        self.corner_gate_y = gate.centre[1]
        # Tap the substrate and tie it to the VSS line
        strip = Rect.span(sign * (u - 600), tap_y - taps.TAP // 2, sign * (u + 600), tap_y + taps.TAP // 2)
        taps.tap(canvas, "p", strip)
        line = sign * self.line_x["VSS"][0]
        canvas.paint("metal1", Rect.span(sign * (u - 460), tap_y - 150, line + sign * 300, tap_y + 150))
        canvas.via1(line, tap_y)

    def draw_side(self, side):
        """Run the side lines and join them to the OTA, the main array and the band."""
        canvas = self.canvas
        sign = 1 if side == "P" else -1
        nets = side_nets(side)
        canvas.note(f"Run the side lines of side {side}")
        edge = self.ota_edge(sign)
        ota_y = self.ota_y
        block = self.blocks[side]
        for key, _, width in SIDE_LINES:
            if side == "N" and key in P_ONLY:
                continue
            x = sign * self.line_x[key][0]
            if key == "output":
                pin = self.ota_labels[nets["output"]]
                top = ota_y + pin.centre[1]
                bottom = self.bus_y(nets["output"])
                self.ota_jumper(pin, x, sign)
                self.bus_jumper(nets["output"], x, sign, two=True)
            elif key == "top":
                top = self.corner_top_y
                bottom = self.rail + 600
                self.bus_jumper(nets["top"], x, sign)
            elif key == "P2E":
                top = self.corner_gate_y
                bottom = self.rail + 600
            elif key == "guard":
                top = self.corner_tap_y
                bottom = self.rail
                canvas.via1(x, top)
                canvas.via1(x, bottom)
            elif key in ("CMG", "REPLICA"):
                pin = self.ota_labels["CMFB" if key == "CMG" else "REPLICA"]
                top = ota_y + pin.centre[1]
                bottom = self.rail + 600
                self.ota_jumper(pin, x, sign)
            elif key == "VSS":
                pin = self.ota_labels["VSS"]
                top = ota_y + pin.centre[1]
                bottom = self.rail
                canvas.paint("metal1", Rect.span(edge - sign * 300, ota_y + pin.y0, x + sign * 300,
                                                 ota_y + pin.y1))
                canvas.via1(x, top)
                if side == "P":
                    self.main_vss(x)
            else:
                pin = self.ota_labels["VDDA"]
                top = ota_y + pin.y1 - 150
                bottom = block.n_tap
                canvas.paint("metal1", Rect.span(edge - sign * 300, ota_y + pin.y0, x + sign * 300,
                                                 ota_y + pin.y1))
                canvas.via1(x, top)
                tap = Rect.span(block.x(block.well()[1] - 2 * WELL_ENCLOSURE), block.n_tap - 150,
                                x + sign * 300, block.n_tap + 150)
                canvas.paint("metal1", tap)
                canvas.via1(x, block.n_tap)
            canvas.paint("metal2", Rect(x - width // 2, min(top, bottom) - END, x + width // 2,
                                        max(top, bottom) + END))
            if key in DROPPED_LINES:
                self.channel.drop(nets[key], x, bottom)
        # Join the VSS line to the rail of the band
        x = sign * self.line_x["VSS"][0]
        canvas.via1(x, self.rail)
        if side == "N":
            pin = self.ota_labels["IBIAS"]
            self.ibias = Rect(-self.half_width(), ota_y + pin.y0, self.ota_edge(-1) + 300, ota_y + pin.y1)
            canvas.paint("metal1", self.ibias)

    def draw_shields(self):
        """Carry each shield bus of the main array on metal4 out to the VSS lines of both sides."""
        canvas = self.canvas
        box = self.main.box
        for shield in self.main.shields():
            canvas.note("Tie a shield bus of the main array to the VSS lines")
            y = snap(shield.centre[1])
            for sign in (1, -1):
                x = sign * self.line_x["VSS"][0]
                edge = box.x1 if sign > 0 else box.x0
                canvas.paint("metal4", Rect.span(edge - sign * 300, shield.y0, x + sign * 165, shield.y1))
                stack(canvas, x, y)

    def half_width(self):
        return self.line_x["VDDA"][0] + self.line_x["VDDA"][1] // 2 + SIDE

    def ota_jumper(self, pin, x, sign):
        """Run an OTA pin's metal1 out to a side line at X."""
        y0, y1 = self.ota_y + pin.y0, self.ota_y + pin.y1
        edge = self.ota_edge(sign)
        self.canvas.paint("metal1", Rect.span(edge - sign * 300, y0, x + sign * 160, y1))
        self.canvas.via1(x, snap((y0 + y1) / 2))

    def bus_jumper(self, net, x, sign, two=False):
        """Carry a main-array bus on metal4 past the array's side to a side line at X."""
        pin = self.main.pin(net)
        edge = self.main.box.x1 if sign > 0 else self.main.box.x0
        y = pin.centre[1]
        reach = 500 + 165 if two else 165
        self.canvas.paint("metal4", Rect.span(edge - sign * 300, pin.y0, x + sign * reach, pin.y1))
        for dx in ((-250, 250) if two else (0,)):
            stack(self.canvas, x + dx, y)
        if two:
            self.canvas.paint("metal3", Rect(x - 250 - PAD // 2, y - TRACK // 2, x + 250 + PAD // 2,
                                             y + TRACK - TRACK // 2))

    def main_vss(self, x):
        """Carry the main array's dummy ring on metal4 out to the VSS line."""
        pin = self.main.pin("VSS")
        y = snap(pin.centre[1])
        self.canvas.paint("metal4", Rect(pin.x1 - 1000, y - 500, x + 300, y + 500))
        self.canvas.paint("metal3", Rect(x - PAD_LENGTH // 2, y - 250 - TRACK // 2, x + PAD_LENGTH // 2,
                                         y + 250 + TRACK // 2))
        for dy in (-250, 250):
            stack(self.canvas, x, y + dy)

    def draw_band_arrays(self):
        """Tap the arrays of the band and drop their nets into the channel, and tie the resonator arrays."""
        for side in self.resonators:
            self.draw_resonator(side)
        self.draw_cmfb()

    def draw_resonator(self, side):
        """Carry the top plate of a side's resonator array to its TOP line and the array's ring to VSS."""
        canvas = self.canvas
        sign = 1 if side == "P" else -1
        resonator = self.resonators[side]
        box = resonator.box
        edge = box.x1 if sign > 0 else box.x0
        canvas.note(f"Tie the resonator array of side {side} to its TOP and VSS lines")
        pin = resonator.pin(side_nets(side)["top"])
        x = sign * self.line_x["top"][0]
        canvas.paint("metal4", Rect.span(edge - sign * 300, pin.y0, x + sign * 165, pin.y1))
        stack(canvas, x, snap(pin.centre[1]))
        # Tie the ring where it faces the side lines: the turn puts its top row right and its row 0 left
        layout = resonator.layout
        ring = resonator.rect(layout.ring_row(layout.plan.rows - 1 if sign > 0 else 0))
        y = snap(ring.centre[1])
        x = sign * self.line_x["VSS"][0]
        inner = ring.x0 if sign > 0 else ring.x1
        canvas.paint("metal4", Rect.span(inner + sign * 300, y - 165, x + sign * 165, y + 165))
        stack(canvas, x, y)

    def draw_cmfb(self):
        canvas = self.canvas
        canvas.note("Tap the CMFB array at the lower ends of its buses")
        cmfb = self.cmfb
        # Keep the upright pads' metal3 clear of the lowest capm
        y = cmfb.box.y0 - BUS_TAP - 300
        for net, pin in cmfb.layout.pins().items():
            if net == "VSS":
                continue
            rect = cmfb.rect(pin)
            x = rect.centre[0]
            canvas.paint("metal4", Rect(rect.x0, y - 165, rect.x1, rect.y0 + 300))
            stack(canvas, x, y, upright=True)
            self.channel.drop(net, x, y)
        ring = cmfb.rect(cmfb.layout.ring_row(0))
        x = snap(ring.centre[0])
        canvas.paint("metal4", Rect(x - 500, y - 165, x + 500, ring.y0 + 300))
        stack(canvas, x, y, upright=True)
        self.vss_drop(x, y)

    def vss_drop(self, x, y):
        """Run metal2 from Y down to the VSS rail at X and land on it."""
        self.canvas.paint("metal2", Rect(x - STRAP // 2, self.rail - END, x + STRAP // 2, y + END))
        self.canvas.via1(x, self.rail)

    def draw_rails(self):
        canvas = self.canvas
        canvas.note("Run the VSS rail along the band")
        x = self.line_x["VSS"][0] + 300
        canvas.paint("metal1", Rect(-x, self.rail - 150, x, self.rail + 150))

    def draw_ports(self):
        canvas = self.canvas
        ports = PORTS[self.cell]
        index = {name: number + 1 for number, name in enumerate(ports)}
        places = {}
        for net, rect in self.tracks.items():
            if net in index:
                places[net] = ("metal3", Rect(rect.x0, rect.y0, rect.x0 + TRACK, rect.y1))
        for side, sign in (("P", 1), ("N", -1)):
            net = side_nets(side)["output"]
            x, width = self.line_x["output"]
            y = snap((self.bus_y(net) + self.ota_y) / 2)
            places[net] = ("metal2", Rect.span(sign * (x - width // 2), y, sign * (x + width // 2), y + 600))
        for net in ("VSS", "VDDA"):
            x, width = self.line_x[net]
            y = self.main_bottom + 1000
            places[net] = ("metal2", Rect(x - width // 2, y, x + width // 2, y + 600))
        rect = self.ibias
        places["IBIAS"] = ("metal1", Rect(rect.x0, rect.y0, rect.x0 + 300, rect.y1))
        missing = [name for name in ports if name not in places]
        if missing:
            raise LayoutError(f"no place for the ports {', '.join(missing)}")
        for name in ports:
            layer, rect = places[name]
            canvas.label(name, layer, rect, index[name])


def layout(sizes, cell):
    """Return the canvas of the integrator CELL for a sizes table."""
    return IntegratorLayout(sizes, cell).draw()
