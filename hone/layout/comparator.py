"""Floorplan and routing of the StrongARM comparator."""

from dataclasses import dataclass, field

from hone.layout import taps
from hone.layout.canvas import Canvas, Rect
from hone.layout.integrator import END, STRAP, TRACK, TRACK_MIN, TRACK_PITCH, contact, first_fit, strap, via2
from hone.layout.mos import CONTACT_TO_DIFFUSION_EDGE, GATE_BAR_HALF, GATE_TO_POLY_CONTACT, Mos
from hone.layout.ota import LayoutError, read_devices
from hone.netlist import PORTS

CELL = "dsm_comparator"
# The devices of the schematic, each with the kind that its row takes
DEVICES = {
    "MTAIL": "nfet", "MINP": "nfet", "MINN": "nfet", "MDUM": "nfet",
    "MNLN": "nfet", "MNLP": "nfet", "MPLN": "pfet", "MPLP": "pfet",
    "MRLN": "pfet", "MRLP": "pfet", "MRXP": "pfet", "MRXN": "pfet",
    "MB1NN": "nfet", "MB1NP": "pfet", "MB2NN": "nfet", "MB2NP": "pfet",
    "MB1PN": "nfet", "MB1PP": "pfet", "MB2PN": "nfet", "MB2PP": "pfet",
    "MSDN1": "nfet", "MSDN2": "nfet", "MSDP1": "pfet", "MSDP2": "pfet",
    "MSBN1": "nfet", "MSBN2": "nfet", "MSBP1": "pfet", "MSBP2": "pfet",
}
SIDES = ("N", "P")

# Spacing in nm
DIFFUSION_GAP = 270  # between the diffusions of neighbouring one-finger devices
STUB_CLEAR = 295     # diffusion edge to the centre of a gate stub, a strap pitch from the nearest column
FIRST_STUB = 400     # the innermost gate stubs of the latch rows from the axis
STRAP_PITCH = STRAP + 140
LINK = 330           # metal4 link between channels
LINK_PITCH = LINK + 300
TAP_GAP = 400        # diffusion to the nearest tap strip
RAIL = 600           # metal1 of the VSS and VDDD rails
ROW_TO_TRACK = 400   # diffusion edge to the nearest track of a channel
GATE_TO_TRACK = 500  # gate bar centre to the nearest track of a channel
WELL_ENCLOSURE = 180
IMPLANT = 130        # the p+ implant beyond a tap's diffusion, kept inside the cell
TRUNK = 600          # metal1 from the bottom rail up to the strip under the latch rows
EDGE = 1000          # outermost device to the cell's edge, past the trunk


def side_nets(side):
    """Net names of one half. The N half holds LATN and drives D, and the P half holds LATP and drives DB."""
    left = side == "N"
    return {
        "latch": "LATN" if left else "LATP", "other_latch": "LATP" if left else "LATN",
        "pair_drain": "XP" if left else "XN", "first_inverter": "BUFN" if left else "BUFP",
        "second_inverter": "SETB" if left else "RESETB", "output": "D" if left else "DB",
        "other_output": "DB" if left else "D", "stack": "SD" if left else "SB",
        "CLK": "CLK", "VSS": "VSS", "VDDD": "VDDD",
    }


def mirror_net(net):
    """The net that the other half has where this half has NET."""
    own, other = side_nets("N"), side_nets("P")
    for key, name in own.items():
        if name == net:
            return other[key]
    for key, name in other.items():
        if name == net:
            return own[key]
    return net


@dataclass(frozen=True)
class Slot:
    """Devices of one half drawn at one place of the latch rows, the nfet under the pfet.

    Inner and outer name the columns nearer and further from the axis, each as the net keys of
    (nfet, pfet). Shared nets sit in one column, so that one strap joins both devices.
    """
    gate: str
    devices: dict
    inner: tuple
    outer: tuple


# The slots of each half from the axis outwards
SLOTS = (
    Slot("other_latch", {"N": ("MNLN", "MPLN"), "P": ("MNLP", "MPLP")}, ("latch", "latch"), ("pair_drain", "VDDD")),
    Slot("CLK", {"N": (None, "MRLN"), "P": (None, "MRLP")}, (None, "latch"), (None, "VDDD")),
    Slot("CLK", {"N": (None, "MRXP"), "P": (None, "MRXN")}, (None, "pair_drain"), (None, "VDDD")),
    Slot("latch", {"N": ("MB1NN", "MB1NP"), "P": ("MB1PN", "MB1PP")},
         ("first_inverter", "first_inverter"), ("VSS", "VDDD")),
    Slot("first_inverter", {"N": ("MB2NN", "MB2NP"), "P": ("MB2PN", "MB2PP")},
         ("second_inverter", "second_inverter"), ("VSS", "VDDD")),
    Slot("second_inverter", {"N": ("MSDN1", "MSDP1"), "P": ("MSBN1", "MSBP1")}, ("output", "output"),
         ("stack", "VDDD")),
    Slot("other_output", {"N": ("MSDN2", "MSDP2"), "P": ("MSBN2", "MSBP2")}, ("VSS", "output"), ("stack", "VDDD")),
)
MIRRORED = tuple((slot.devices["N"][index], slot.devices["P"][index]) for slot in SLOTS for index in (0, 1)
                 if slot.devices["N"][index])
# Tracks of the latch channel that cross the axis, from the bottom up. D and DB lie beside LATN and
# LATP, so that each latch output runs beside its own half's output over the same length.
CROSSING = ("D", "LATN", "LATP", "DB", "CLK")


def device_sizes(sizes):
    """Return {name: (kind, finger width nm, length nm, fingers)} for the devices of the comparator."""
    result = read_devices(sizes, CELL, DEVICES)
    for name, kind in DEVICES.items():
        if result[name][0] != kind:
            raise LayoutError(f"sizes of {CELL}: {name} must be a {kind}_01v8, not "
                              f"{sizes[CELL]['devices'][name]['type']}")
    if result["MINP"] != result["MINN"]:
        raise LayoutError(f"sizes of {CELL}: the input pair MINP and MINN must have the same type, w, l and nf")
    if result["MINP"][3] < 2:
        raise LayoutError(f"sizes of {CELL}: MINP and MINN need nf of at least 2 each, for the common-centroid "
                          f"input row")
    dummy = result["MDUM"]
    if dummy[1:3] != result["MINP"][1:3]:
        raise LayoutError(f"sizes of {CELL}: MDUM needs the finger width and length of the input pair, "
                          f"{result['MINP'][1] / 1000:.2f} x {result['MINP'][2] / 1000:.2f} um")
    if dummy[3] % 2:
        raise LayoutError(f"sizes of {CELL}: MDUM needs an even nf, half of its fingers at each end of the "
                          f"input row, not {dummy[3]}")
    for left, right in MIRRORED:
        if result[left] != result[right]:
            raise LayoutError(f"sizes of {CELL}: {left} and {right} must have the same type, w, l and nf, "
                              f"since the halves mirror each other")
    return result


def pair_pattern(fingers):
    """Return the gates of the input row, "A" for MINP and "B" for MINN, from left to right.

    Each pair of fingers is A B B A. An odd count puts one A B at the centre, which leaves the
    centroids a finger pitch over the finger count apart, the least a single row allows.
    """
    row = ["A", "B", "B", "A"] * (fingers // 2)
    if fingers % 2:
        middle = len(row) // 2
        row = row[:middle] + ["A", "B"] + row[middle:]
    return row


def runs(items):
    """Group neighbouring equal items, returning [(item, [indices])]."""
    groups = []
    for index, item in enumerate(items):
        if groups and groups[-1][0] == item:
            groups[-1][1].append(index)
        else:
            groups.append((item, [index]))
    return groups


@dataclass
class Wire:
    """A metal2 strap at X through its anchors.

    Each anchor is ("device", Mos), ("track", channel), ("rail", name) or ("gate", row).
    """
    net: str
    x: int
    anchors: list


@dataclass
class Unit:
    """One finger of a half's slot, with the nfet and pfet drawn at it."""
    slot: Slot
    inner: int
    nfet: Mos | None = None
    pfet: Mos | None = None


@dataclass
class Run:
    """Neighbouring slots of a half whose gates share a net, and the stub that feeds them."""
    gate: str
    stub: int
    units: list = field(default_factory=list)


class ComparatorLayout:
    """The layout of the comparator from its table of the sizes."""

    def __init__(self, sizes):
        self.sizes = device_sizes(sizes)
        self.canvas = Canvas()
        self.wires = []
        self.links = []
        self.rows = {"tail": [], "pair": [], "dummies": [], "latch_n": [], "latch_p": []}
        self.place_tail()
        self.place_pair()
        self.halves = {side: self.place_half(side) for side in SIDES}
        self.half_width = max(self.row_reach(), self.stub_reach()) + EDGE

    # Devices

    def unit(self, name, number, gate_side, x=0):
        kind, finger, length, fingers = self.sizes[name]
        label = name if fingers == 1 else f"{name}_{number}"
        return Mos(label, kind, finger, length, 1, gate_side, "", "", "", x=x, extra={"full_metal": True})

    def device_width(self, name):
        return self.unit(name, 0, "bottom").width

    # Placement along x

    def place_tail(self):
        """Centre the MTAIL fingers under the pair, with a CLK stub beyond each end."""
        count = self.sizes["MTAIL"][3]
        width = self.device_width("MTAIL")
        span = count * width + (count - 1) * DIFFUSION_GAP
        left = -span // 2
        for number in range(count):
            x = left + number * (width + DIFFUSION_GAP) + width // 2
            self.rows["tail"].append(self.unit("MTAIL", number, "bottom", x))
        self.tail_stubs = (left - STUB_CLEAR, left + span + STUB_CLEAR)

    def place_pair(self):
        """Lay the input row out as the dummies, the A B B A array and the dummies again, with a stub per run."""
        pattern = pair_pattern(self.sizes["MINP"][3])
        groups = runs(pattern)
        # Put a pair's stub between its fingers, an end finger's outside it and any other lone
        # finger's in a free gap beside it, keyed by the finger that the stub comes before
        stub_before = {}
        for number, (_, indices) in enumerate(groups):
            if len(indices) == 2:
                stub_before[indices[1]] = number
            elif indices[0] == 0:
                stub_before[0] = number
            elif indices[0] == len(pattern) - 1:
                stub_before[len(pattern)] = number
            elif indices[0] not in stub_before:
                stub_before[indices[0]] = number
            else:
                stub_before[indices[0] + 1] = number
        ends = self.sizes["MDUM"][3] // 2
        width = self.device_width("MINP")
        items = ["dummy"] * ends
        for index, gate in enumerate(pattern):
            if index in stub_before:
                items.append(("stub", stub_before[index]))
            items.append(gate)
        if len(pattern) in stub_before:
            items.append(("stub", stub_before[len(pattern)]))
        items += ["dummy"] * ends
        # Set the items out from zero, then centre them
        cursor, previous, placed = 0, None, []
        for item in items:
            if isinstance(item, tuple):
                x = cursor + STUB_CLEAR
                cursor = x + STUB_CLEAR
            else:
                if previous == "unit":
                    cursor += DIFFUSION_GAP
                x = cursor + width // 2
                cursor += width
            placed.append((item, x))
            previous = "stub" if isinstance(item, tuple) else "unit"
        shift = -cursor // 2
        counts = {"A": 0, "B": 0, "dummy": 0}
        names = {"A": "MINP", "B": "MINN", "dummy": "MDUM"}
        self.pair_stubs = {}
        for item, x in placed:
            if isinstance(item, tuple):
                self.pair_stubs[item[1]] = x + shift
                continue
            mos = self.unit(names[item], counts[item], "bottom", x + shift)
            counts[item] += 1
            self.rows["dummies" if item == "dummy" else "pair"].append(mos)
        self.pair_gates = {mos.name: ("INP" if mos.name.startswith("MINP") else "INN") for mos in self.rows["pair"]}
        self.pair_runs = [(("INP" if gate == "A" else "INN"),
                           [self.rows["pair"][index] for index in indices], self.pair_stubs[number])
                          for number, (gate, indices) in enumerate(groups)]

    def place_half(self, side):
        """Set the slots of one half out from the axis, each run of shared gates after its stub.

        Positions are kept as U, the distance from the axis, and x is -U on the N half and U on the P half.
        """
        sign = -1 if side == "N" else 1
        half = []
        edge = None
        for gate, indices in runs([slot.gate for slot in SLOTS]):
            stub = FIRST_STUB if edge is None else edge + STUB_CLEAR
            run = Run(gate, stub)
            edge = stub + STUB_CLEAR - DIFFUSION_GAP
            for slot in (SLOTS[index] for index in indices):
                names = slot.devices[side]
                counts = [self.sizes[name][3] if name else 0 for name in names]
                total = max(counts)
                numbers = [0, 0]
                for position in range(total):
                    inner = edge + DIFFUSION_GAP + CONTACT_TO_DIFFUSION_EDGE
                    unit = Unit(slot, inner)
                    outer_edge = edge + DIFFUSION_GAP
                    for index, (name, count) in enumerate(zip(names, counts)):
                        offset = (total - count) // 2
                        if not name or not offset <= position < offset + count:
                            continue
                        mos = self.unit(name, numbers[index], "top" if index == 0 else "bottom")
                        numbers[index] += 1
                        centre = inner + mos.length // 2 + CONTACT_TO_DIFFUSION_EDGE
                        mos.x = sign * centre
                        setattr(unit, "nfet" if index == 0 else "pfet", mos)
                        outer_edge = max(outer_edge, centre + mos.width // 2)
                    edge = outer_edge
                    run.units.append(unit)
            half.append(run)
        for run in half:
            for unit in run.units:
                if unit.nfet:
                    self.rows["latch_n"].append(unit.nfet)
                if unit.pfet:
                    self.rows["latch_p"].append(unit.pfet)
        return half

    def row_reach(self):
        devices = [mos for row in self.rows.values() for mos in row]
        return max(max(-mos.left, mos.right) for mos in devices)

    def stub_reach(self):
        return max(-self.tail_stubs[0], self.tail_stubs[1]) + STRAP // 2

    # Connections

    def connect(self):
        """Record every strap, stub and link, before any y is known."""
        wire = self.wires.append
        for mos in self.rows["tail"]:
            inner, outer = self.columns(mos)
            wire(Wire("TAIL", inner, [("device", mos), ("track", "pair")]))
            wire(Wire("VSS", outer, [("device", mos), ("rail", "bottom")]))
        for x in self.tail_stubs:
            wire(Wire("CLK", x, [("gate", "tail"), ("track", "pair")]))
        for mos in self.rows["pair"]:
            inner, outer = self.columns(mos)
            drain = "XP" if self.pair_gates[mos.name] == "INP" else "XN"
            wire(Wire("TAIL", inner, [("device", mos), ("track", "pair")]))
            wire(Wire(drain, outer, [("device", mos), ("track", "drain")]))
        for gate, _, x in self.pair_runs:
            wire(Wire(gate, x, [("gate", "pair"), ("track", "pair")]))
        for side in SIDES:
            sign = -1 if side == "N" else 1
            nets = side_nets(side)
            for run in self.halves[side]:
                anchors = [("track", "latch")]
                if any(unit.nfet for unit in run.units):
                    anchors.append(("gate", "latch_n"))
                if any(unit.pfet for unit in run.units):
                    anchors.append(("gate", "latch_p"))
                wire(Wire(nets[run.gate], sign * run.stub, anchors))
                for unit in run.units:
                    self.connect_unit(unit, sign, nets)
            # Link CLK down to the pair's channel, and the pair's drain up to the latch channel at the
            # first MRXP column, which lies a metal4 pitch beyond the CLK link whatever the sizes
            clock = next(run for run in self.halves[side] if run.gate == "CLK")
            self.links.append(("CLK", sign * clock.stub, "pair", "latch"))
            reset = next(unit for unit in clock.units if unit.pfet and unit.slot.inner[1] == "pair_drain")
            self.links.append((nets["pair_drain"], sign * reset.inner, "drain", "latch"))

    def connect_unit(self, unit, sign, nets):
        """Strap both columns of a unit: shared nets straight through, VSS and VDDD out to their rails.

        The inner columns of the nfet and pfet line up, and only they share a net. The outer columns
        lie one device length further out, so they part where the lengths differ.
        """
        inner_n = nets[unit.slot.inner[0]] if unit.nfet and unit.slot.inner[0] else None
        inner_p = nets[unit.slot.inner[1]] if unit.pfet and unit.slot.inner[1] else None
        if inner_n and inner_n == inner_p:
            self.wires.append(Wire(inner_n, sign * unit.inner, [("device", unit.nfet), ("device", unit.pfet),
                                                                 ("track", "latch")]))
            inner_n = inner_p = None
        for mos, net in ((unit.nfet, inner_n), (unit.pfet, inner_p)):
            if net:
                self.wires.append(self.column_wire(mos, net, sign * unit.inner))
        for mos, index in ((unit.nfet, 0), (unit.pfet, 1)):
            if mos and unit.slot.outer[index]:
                column = unit.inner + mos.length + 2 * CONTACT_TO_DIFFUSION_EDGE
                self.wires.append(self.column_wire(mos, nets[unit.slot.outer[index]], sign * column))

    @staticmethod
    def column_wire(mos, net, x):
        """Run a column of the latch rows to its rail, or into the channel between the rows."""
        if net == "VSS":
            return Wire(net, x, [("device", mos), ("rail", "strip")])
        if net == "VDDD":
            return Wire(net, x, [("device", mos), ("rail", "top")])
        return Wire(net, x, [("device", mos), ("track", "latch")])

    @staticmethod
    def columns(mos):
        """Return the x of the column nearer the axis and of the one further out."""
        left, right = mos.columns()
        return (right, left) if mos.x <= 0 else (left, right)

    # Channels

    def drops(self):
        """Return {channel: [(net, x)]} of everything that lands on a track."""
        found = {"pair": [], "drain": [], "latch": []}
        for wire in self.wires:
            for kind, where in wire.anchors:
                if kind == "track":
                    found[where].append((wire.net, wire.x))
        for net, x, low, high in self.links:
            found[low].append((net, x))
            found[high].append((net, x))
        return found

    def plan_channels(self):
        """Set the tracks of each channel from the bottom up, each a list of (net, x0, x1)."""
        drops = self.drops()
        edge = self.half_width

        def span(channel, net):
            xs = [x for name, x in drops[channel] if name == net]
            if not xs:
                raise LayoutError(f"no strap of {CELL} lands on the {net} track of the {channel} channel")
            x0, x1 = min(xs) - END, max(xs) + END
            return (x0, max(x1, x0 + TRACK_MIN))

        def reach(channel, nets):
            return max(abs(x) for name, x in drops[channel] if name in nets) + END

        tail = reach("pair", {"TAIL"})
        inputs = reach("pair", {"INP", "INN"})
        drains = reach("drain", {"XP", "XN"})
        # Run CLK, INP and INN out to the edges for their ports, INN as far past the axis as INP
        self.tracks = {
            "pair": [[("CLK", -edge, edge)], [("TAIL", -tail, tail)], [("INP", -edge, inputs)],
                     [("INN", -inputs, edge)]],
            "drain": [[("XP", -drains, drains)], [("XN", -drains, drains)]],
        }
        # Pack the N half's own nets, and put each P half net on the track of its mirror
        left = side_nets("N")
        own = {left[key] for key in ("pair_drain", "first_inverter", "second_inverter", "stack")}
        packed = first_fit({net: span("latch", net) for net in sorted(own)})
        latch = [track + [(mirror_net(net), -x1, -x0) for net, x0, x1 in track] for track in packed]
        for net in CROSSING:
            x0, x1 = span("latch", net)
            if net == "D":
                x0 = -edge
            if net == "DB":
                x1 = edge
            latch.append([(net, x0, x1)])
        self.tracks["latch"] = latch
        self.track_index = {(channel, net): index for channel, tracks in self.tracks.items()
                            for index, track in enumerate(tracks) for net, _, _ in track}

    def track_y(self, channel, net):
        return self.channel_base[channel] + self.track_index[(channel, net)] * TRACK_PITCH

    def channel_top(self, channel):
        return self.channel_base[channel] + (len(self.tracks[channel]) - 1) * TRACK_PITCH

    # Placement along y

    def place_vertical(self):
        """Stack the rails, rows and channels from the bottom up."""
        self.gate_y = {}
        self.rail_y = {"bottom": RAIL // 2}
        self.channel_base = {}
        gate = RAIL + 140 + GATE_BAR_HALF
        self.gate_y["tail"] = gate
        self.channel_base["pair"] = self.set_row(self.rows["tail"], gate) + ROW_TO_TRACK
        gate = self.channel_top("pair") + GATE_TO_TRACK
        self.gate_y["pair"] = gate
        self.set_row(self.rows["dummies"], gate)
        self.channel_base["drain"] = self.set_row(self.rows["pair"], gate) + ROW_TO_TRACK
        # Keep the VSS straps that drop to the strip a strap pitch above the drain tracks
        strip = self.channel_top("drain") + TRACK_PITCH
        self.rail_y["strip"] = strip
        widest = max(mos.finger_width for mos in self.rows["latch_n"])
        gate = strip + taps.TAP // 2 + TAP_GAP + widest + GATE_TO_POLY_CONTACT["nfet"]
        self.gate_y["latch_n"] = gate
        self.set_row(self.rows["latch_n"], gate)
        self.channel_base["latch"] = gate + GATE_TO_TRACK
        gate = self.channel_top("latch") + GATE_TO_TRACK
        self.gate_y["latch_p"] = gate
        top = self.set_row(self.rows["latch_p"], gate)
        self.rail_y["top"] = top + TAP_GAP + taps.TAP // 2
        self.top = self.rail_y["top"] + taps.TAP // 2 + WELL_ENCLOSURE

    @staticmethod
    def set_row(row, gate):
        """Put every device of ROW on the gate line GATE and return the far edge of the row's diffusion."""
        far = []
        for mos in row:
            reach = mos.gtp + mos.finger_width // 2
            mos.y = gate + reach if mos.gate_side == "bottom" else gate - reach
            far.append(mos.diffusion.y1 if mos.gate_side == "bottom" else mos.diffusion.y0)
        return max(far) if row[0].gate_side == "bottom" else min(far)

    # Drawing

    def draw(self):
        self.connect()
        self.check_links()
        self.plan_channels()
        self.place_vertical()
        canvas = self.canvas
        canvas.note("Draw the transistors")
        for row in self.rows.values():
            for mos in row:
                canvas.place(mos.instance())
        self.draw_gates()
        self.draw_dummies()
        self.draw_wires()
        self.draw_channels()
        self.draw_links()
        self.draw_power()
        self.draw_ports()
        return canvas

    def anchor_y(self, anchor, net):
        kind, where = anchor
        if kind == "device":
            return where.y
        if kind == "track":
            return self.track_y(where, net)
        if kind == "rail":
            return self.rail_y[where]
        return self.gate_y[where]

    def draw_wires(self):
        """Paint every strap with its vias, bridging straps of one net that meet on their track."""
        canvas = self.canvas
        canvas.note("Strap the columns and gate stubs to their tracks and rails")
        spans = [[self.anchor_y(anchor, wire.net) for anchor in wire.anchors] + self.mirror_reach(wire)
                 for wire in self.wires]
        skipped = set()
        for first, second, channel in self.close_straps(spans):
            y = self.track_y(channel, first.net)
            canvas.paint("metal2", Rect(min(first.x, second.x) - STRAP // 2, y - END,
                                        max(first.x, second.x) + STRAP // 2, y + END))
            skipped.add((id(second), channel))
        for wire, ys in zip(self.wires, spans):
            strap(canvas, wire.x, min(ys), max(ys))
            for (kind, where), y in zip(wire.anchors, ys):
                if kind == "device":
                    contact(canvas, wire.x, y)
                elif kind == "track" and (id(wire), where) not in skipped:
                    via2(canvas, wire.x, y)
                elif kind in ("rail", "gate"):
                    canvas.via1(wire.x, y)

    def mirror_reach(self, wire):
        """Return the y of the mirror net's track, where a strap's own track has a mirror net on another.

        Each such strap runs on over the other track, so that the straps of both halves are mirror
        images and each net crosses the other's track as often.
        """
        found = []
        mirror = mirror_net(wire.net)
        for kind, where in wire.anchors:
            if kind == "track" and mirror != wire.net and (where, mirror) in self.track_index:
                found.append(self.track_y(where, mirror))
        return found

    def close_straps(self, spans):
        """Return (first, second, channel) for straps of one net that come closer than a strap pitch.

        Only a strap from the row below and one from the row above may meet like that, on the track
        where both end, so they are bridged there; any other pair is an error of the floorplan.
        """
        bridged = []
        reach = [(min(ys) - END, max(ys) + END) for ys in spans]
        for number, (wire, (y0, y1)) in enumerate(zip(self.wires, reach)):
            for other, (y0_other, y1_other) in zip(self.wires[number + 1:], reach[number + 1:]):
                if not (abs(wire.x - other.x) < STRAP_PITCH and y0 < y1_other + 140 and y0_other < y1 + 140):
                    continue
                tracks = {where for kind, where in wire.anchors if kind == "track"}
                shared = [where for kind, where in other.anchors if kind == "track" and where in tracks]
                if wire.net == other.net and shared:
                    y = self.track_y(shared[0], wire.net)
                    if (y1 == y + END and y0_other == y - END) or (y1_other == y + END and y0 == y - END):
                        bridged.append((wire, other, shared[0]))
                        continue
                raise LayoutError(f"{CELL}: straps of {wire.net} and {other.net} at {wire.x / 1000:.3f} and "
                                  f"{other.x / 1000:.3f} um come closer than the metal2 spacing")
        return bridged

    def check_links(self):
        xs = sorted(x for _, x, _, _ in self.links)
        for x, following in zip(xs, xs[1:]):
            if following - x < LINK_PITCH:
                raise LayoutError(f"{CELL}: metal4 links at {x / 1000:.3f} and {following / 1000:.3f} um come "
                                  f"closer than {LINK_PITCH} nm")

    def draw_gates(self):
        canvas = self.canvas
        canvas.note("Join the MTAIL gates between its CLK stubs")
        left, right = self.tail_stubs
        canvas.paint("metal1", self.gate_bar(self.rows["tail"], "tail", left, right))
        canvas.note("Join the gates of each run of the input row to its stub")
        for _, units, stub in self.pair_runs:
            canvas.paint("metal1", self.gate_bar(units, "pair", stub, stub))
        canvas.note("Join the gates of each run of the latch rows to its stub")
        for side in SIDES:
            sign = -1 if side == "N" else 1
            for run in self.halves[side]:
                for row, kind in (("latch_n", "nfet"), ("latch_p", "pfet")):
                    units = [getattr(unit, kind) for unit in run.units if getattr(unit, kind)]
                    if units:
                        canvas.paint("metal1", self.gate_bar(units, row, sign * run.stub, sign * run.stub))

    def gate_bar(self, devices, row, first, last):
        """Metal1 across the gate pads of DEVICES and over the via1 of the stubs from FIRST to LAST."""
        pads = [pad for mos in devices for pad in mos.gate_pads()]
        x0 = min([pad.x0 for pad in pads] + [min(first, last) - 160])
        x1 = max([pad.x1 for pad in pads] + [max(first, last) + 160])
        y = self.gate_y[row]
        return Rect(x0, y - GATE_BAR_HALF, x1, y + GATE_BAR_HALF)

    def draw_dummies(self):
        """Tie every terminal of the MDUM fingers to VSS and run it out to the trunk at each side."""
        canvas = self.canvas
        canvas.note("Tie the MDUM fingers to VSS and run them out to the trunks")
        y = self.gate_y["pair"]
        for mos in self.rows["dummies"]:
            left, right = mos.columns()
            bar = mos.gate_bar()
            canvas.paint("metal1", Rect(left - 115, bar.y0, right + 115, mos.y))
            canvas.paint("metal1", bar)
        for sign in (-1, 1):
            dummies = [mos for mos in self.rows["dummies"] if mos.x * sign > 0]
            reach = max(abs(x) for mos in dummies for x in (mos.gate_bar().x0, mos.gate_bar().x1))
            canvas.paint("metal1", Rect.span(sign * self.half_width, y - GATE_BAR_HALF, sign * reach,
                                             y + GATE_BAR_HALF))

    def draw_channels(self):
        canvas = self.canvas
        for channel, tracks in self.tracks.items():
            canvas.note(f"Draw the tracks of the {channel} channel")
            for track in tracks:
                for net, x0, x1 in track:
                    y = self.track_y(channel, net)
                    canvas.paint("metal3", Rect(x0, y - TRACK // 2, x1, y + TRACK - TRACK // 2))

    def draw_links(self):
        canvas = self.canvas
        canvas.note("Link CLK and the pair's drains between channels on metal4")
        for net, x, low, high in self.links:
            ends = [self.track_y(low, net), self.track_y(high, net)]
            # Reach the mirror net's tracks too, so that both halves' links have one length
            reach = ends + [self.track_y(channel, mirror_net(net)) for channel in (low, high)]
            canvas.paint("metal4", Rect(x - LINK // 2, min(reach) - LINK // 2, x + LINK // 2, max(reach) + LINK // 2))
            for y in ends:
                canvas.paint("via3", Rect.centred(x, y, 320, 320))

    def draw_power(self):
        canvas = self.canvas
        edge = self.half_width
        canvas.note("Draw the VSS rail, the strip under the latch rows and the trunks that join them")
        bottom = self.rail_y["bottom"]
        half = taps.TAP // 2
        inside = edge - IMPLANT
        taps.tap(canvas, "p", Rect(-inside, bottom - half, inside, bottom + half),
                 metal_rect=Rect(-edge, bottom - RAIL // 2, edge, bottom + RAIL // 2))
        strip = self.rail_y["strip"]
        taps.tap(canvas, "p", Rect(-inside, strip - half, inside, strip + half),
                 metal_rect=Rect(-edge, strip - 150, edge, strip + 150))
        for sign in (-1, 1):
            canvas.paint("metal1", Rect.span(sign * edge, 0, sign * (edge - TRUNK), strip + 150))
        canvas.note("Draw the well of the latch pfets and the VDDD rail on its n-tap")
        top = self.rail_y["top"]
        taps.tap(canvas, "n", Rect(-edge + WELL_ENCLOSURE, top - half, edge - WELL_ENCLOSURE, top + half),
                 metal_rect=Rect(-edge, top - RAIL // 2, edge, top + RAIL // 2))
        # Reach below the pfet gates, where each generated device's own well ends
        canvas.paint("nwell", Rect(-edge, self.gate_y["latch_p"] - 200, edge, self.top))

    def draw_ports(self):
        canvas = self.canvas
        edge = self.half_width
        index = {name: number + 1 for number, name in enumerate(PORTS[CELL])}

        def end_of(channel, net, sign):
            y = self.track_y(channel, net)
            return Rect.span(sign * edge, y - TRACK // 2, sign * (edge - 300), y + TRACK - TRACK // 2)

        for name, channel, sign in (("INP", "pair", -1), ("INN", "pair", 1), ("CLK", "pair", -1),
                                    ("D", "latch", -1), ("DB", "latch", 1)):
            canvas.label(name, "metal3", end_of(channel, name, sign), index[name])
        top = self.rail_y["top"]
        canvas.label("VDDD", "metal1", Rect(-edge, top - RAIL // 2, -edge + 300, top + RAIL // 2), index["VDDD"])
        bottom = self.rail_y["bottom"]
        canvas.label("VSS", "metal1", Rect(-edge, bottom - RAIL // 2, -edge + 300, bottom + RAIL // 2),
                     index["VSS"])
        for channel, nets in (("pair", ("TAIL",)), ("drain", ("XP", "XN")), ("latch", ("LATN", "LATP"))):
            for net in nets:
                x0, x1 = next((start, end) for track in self.tracks[channel] for name, start, end in track
                              if name == net)
                middle = (x0 + x1) // 10 * 5
                y = self.track_y(channel, net)
                canvas.text(net, "metal3", Rect(middle - 150, y - TRACK // 2, middle + 150, y + TRACK - TRACK // 2))

    # Views for the tests

    def halves_mirror(self):
        """Return the pairs of devices that mirror each other across the axis, N half first."""
        pairs = []
        for north, south in zip(self.halves["N"], self.halves["P"]):
            for unit_n, unit_p in zip(north.units, south.units):
                for kind in ("nfet", "pfet"):
                    pairs.append((getattr(unit_n, kind), getattr(unit_p, kind)))
        return pairs


def layout(sizes, cell=CELL):
    """Return the canvas of the comparator for a sizes table."""
    if cell != CELL:
        raise LayoutError(f"no comparator layout for cell {cell}")
    return ComparatorLayout(sizes).draw()
