"""Floorplan and routing of the folded-cascode OTA."""

from hone.layout import taps
from hone.netlist import PORTS
from hone.layout.canvas import Canvas, Rect, snap
from hone.layout.mos import BAR, OUTER_GAP, STRIPE_HALF, Mos, finger_width, length_nm

# Cells drawn by this floorplan, each from its own table of the sizes
CELLS = ("dsm_ota", "dsm_ota2")
CELL = CELLS[0]
DEVICES = ("MNB", "MNP", "MNC", "MPB", "MPN", "MPCD", "MPCT", "MNCD", "MNCT", "MPT", "MP1", "MP2",
           "MN1", "MN2", "MNC1", "MNC2", "MPS1", "MPS2", "MPC1", "MPC2", "MPR", "MNRC", "MNR")
KINDS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}

# Spacing in nm
GAP = 700            # diffusion to diffusion between neighbours in a row
RISER_GAP = 1100     # the same, where a metal1 riser runs between them
LANE = 300           # width of a vertical metal2 lane
LANE_CLEAR = 500     # lane centre to the nearest diffusion
CENTRE_GAP = 1600    # between the halves of the NMOS stacks and MPT, for the folding nodes
FOLD_X = 450         # centre of the FOLDN and FOLDP verticals from the axis
INPUT_X = 450        # centre of the INP and INN verticals from the axis
PAIR_GAP = 600       # between the halves of the input pair
SPACE = 140          # metal spacing
RAIL = 600           # tap height under the VDDA and VSS rails
TRUNK = 600          # width of the VDDA and VSS trunks at the sides
TRUNK_GAP = 250
WELL_ENCLOSURE = 180
WELL_TAP_SPACE = 200
WELL_SPACE = 1270
MERGED = 2 * OUTER_GAP + BAR
SEPARATE = 2 * (OUTER_GAP + BAR) + SPACE
GATE_VIA = 130       # half height of a gate bar, as high as the via1 that lands on it
GATE_LINE = GATE_VIA + SPACE + BAR + OUTER_GAP  # gate bar centre to the far edge of the other row's bar
END = 180            # metal beyond a via centre where a line ends, for via1 enclosure
TAP_FROM_GATE = 500  # gate bar centre to the centre of a tap strip, for licon.9 and licon.14
WIDE = 2900          # metal1 below 3 um keeps the normal spacing
STRAP_PITCH = 2500


class LayoutError(RuntimeError):
    """Sizes that the layout can't draw."""


def read_device(cell, name, device):
    """Return (kind, finger width nm, length nm, fingers) of one device of CELL's sizes table."""
    try:
        kind, width, length, fingers = device["type"], device["w"], device["l"], device["nf"]
    except (KeyError, TypeError) as error:
        raise LayoutError(f"sizes of {cell}: {name} needs type, w, l and nf") from error
    for key, value in (("w", width), ("l", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise LayoutError(f"sizes of {cell}: {name} needs a positive number for {key}, not {value}")
    if kind not in KINDS:
        raise LayoutError(f"sizes of {cell}: {name} has type {kind}, not one of {', '.join(KINDS)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"sizes of {cell}: {name} needs a whole nf of at least 1, not {fingers}")
    finger, drawn_length = finger_width(float(width), fingers), length_nm(float(length))
    if finger < 420:
        raise LayoutError(f"sizes of {cell}: {name} has fingers of {finger / 1000:.3f} um, below 0.42 um")
    if drawn_length < 150:
        raise LayoutError(f"sizes of {cell}: {name} has l = {length} um, below 0.15 um")
    return KINDS[kind], finger, drawn_length, fingers


def read_devices(sizes, cell, names):
    """Return {name: (kind, finger width nm, length nm, fingers)} for NAMES of CELL's devices table."""
    try:
        table = sizes[cell]["devices"]
    except KeyError as error:
        raise LayoutError(f"the sizes hold no table [{cell}.devices]: missing {error}") from error
    missing = [name for name in names if name not in table]
    if missing:
        raise LayoutError(f"sizes of {cell}: no device {', '.join(missing)}")
    return {name: read_device(cell, name, table[name]) for name in names}


def device_sizes(sizes, cell=CELL):
    """Return {name: (kind, finger width nm, length nm, fingers)} for the devices of the OTA CELL."""
    result = read_devices(sizes, cell, DEVICES)
    for name in DEVICES:
        _, _, drawn_length, fingers = result[name]
        if fingers > 1 and drawn_length < 260:
            raise LayoutError(f"sizes of {cell}: {name} has l under 0.26 um with {fingers} fingers, "
                              f"where the generator alternates the gate contacts; use nf = 1")
    return result


def split(fingers):
    """Fingers of the two halves of a split device."""
    return (fingers + 1) // 2, fingers // 2


def stack_rows(top_row, bottom_row, merged_nets):
    """Return the distance from the bottom row's gate line up to the top row's.

    Every device clears the other row's gate line. Where a top and a bottom device overlap in x,
    their outer bars merge when they carry the same net, or keep metal spacing when they don't.
    An outer bar that runs sideways to a lane counts with its whole span.
    """
    def overlap(a0, a1, b0, b1):
        return a0 < b1 + GAP // 2 and b0 < a1 + GAP // 2

    need = max(device.reach + GATE_LINE for device in top_row + bottom_row)
    for top in top_row:
        for bottom in bottom_row:
            if not overlap(*top.outer_span, *bottom.outer_span):
                continue
            merged = (top.outer_net == bottom.outer_net and top.outer_net in merged_nets
                      and overlap(top.left, top.right, bottom.left, bottom.right))
            need = max(need, top.reach + bottom.reach + (MERGED if merged else SEPARATE))
    return need


class OtaLayout:
    """The layout of one OTA cell from its table of the sizes."""

    def __init__(self, sizes, cell=CELL):
        if cell not in CELLS:
            raise LayoutError(f"no OTA layout for cell {cell}")
        self.cell = cell
        self.sizes = device_sizes(sizes, cell)
        self.canvas = Canvas()
        self.devices = {}
        self.build_devices()

    # Devices

    def device(self, name, gate_side, gate, outer, mid, outer_parity=0, fingers=None, label=None):
        kind, finger, length, nf = self.sizes[name]
        mos = Mos(label or name, kind, finger, length, nf if fingers is None else fingers, gate_side,
                  gate, outer, mid, outer_parity)
        self.devices[mos.name] = mos
        return mos

    def build_devices(self):
        device = self.device
        # Put the PMOS sources under VDDA and their cascodes below
        self.pmos_top = [device("MPB", "top", "VBP", "VBP", "VDDA"),
                         device("MPS1", "top", "VBP", "SRCN", "VDDA"),
                         device("MPS2", "top", "VBP", "SRCP", "VDDA"),
                         device("MPN", "top", "VBP", "VBNC", "VDDA")]
        self.pmos_bottom = [device("MPC1", "bottom", "VBPC", "SRCN", "OUTN"),
                            device("MPC2", "bottom", "VBPC", "SRCP", "OUTP"),
                            device("MPCD", "bottom", "VBPC", "PBC", "VBPC"),
                            device("MPCT", "bottom", "VBPC", "PBC", "VDDA"),
                            device("MPR", "bottom", "VBP", "VDDA", "REPLICA")]
        # Put the NMOS cascodes above the folding sources and the bias mirror
        self.nmos_top = [device("MNC1", "top", "VBNC", "FOLDN", "OUTN", 1),
                         device("MNC2", "top", "VBNC", "FOLDP", "OUTP", 1),
                         device("MNCD", "top", "VBNC", "NBC", "VBNC"),
                         device("MNRC", "top", "VBNC", "RFOLD", "REPLICA")]
        self.nmos_bottom = [device("MNP", "bottom", "IBIAS", "VBP", "VSS"),
                            device("MNB", "bottom", "IBIAS", "IBIAS", "VSS"),
                            device("MNC", "bottom", "IBIAS", "VBPC", "VSS"),
                            device("MN1", "bottom", "CMFB", "FOLDN", "VSS", 1),
                            device("MN2", "bottom", "CMFB", "FOLDP", "VSS", 1),
                            device("MNCT", "bottom", "VBNC", "NBC", "VSS"),
                            device("MNR", "bottom", "REPLICA", "RFOLD", "VSS")]
        # Split the tail around the axis
        left, right = split(self.sizes["MPT"][3])
        self.tail = [self.device("MPT", "top", "VBP", "TAIL", "VDDA", 1, fingers=left, label="MPT_a")]
        if right:
            self.tail.append(self.device("MPT", "top", "VBP", "TAIL", "VDDA", 1, fingers=right,
                                         label="MPT_b"))
        # Array the input pair A B B A between dummies
        self.pair = self.build_pair()

    def build_pair(self):
        if self.sizes["MP1"] != self.sizes["MP2"]:
            raise LayoutError(f"sizes of {self.cell}: the input pair MP1 and MP2 must have the same type, "
                              "w, l and nf")
        kind, finger, length, nf = self.sizes["MP1"]
        if nf < 2:
            raise LayoutError(f"sizes of {self.cell}: the input pair needs nf of at least 2, one finger "
                              "for each half of its A B B A array")
        counts = split(nf)
        halves = {}
        for name, gate, net in (("MP1", "INP", "FOLDN"), ("MP2", "INN", "FOLDP")):
            halves[name] = [self.device(name, "bottom", gate, net, "TAIL", 1, fingers=count,
                                        label=f"{name}_{part}")
                            for part, count in zip("ab", counts)]
        a1, a2 = halves["MP1"]
        b2, b1 = halves["MP2"]
        dummies = [Mos(f"MPD_{side}", kind, finger, length, 1, "bottom", "TAIL", "TAIL", "TAIL",
                       extra={"full_metal": True})
                   for side in ("left", "right")]
        return [dummies[0], a1, b1, b2, a2, dummies[1]]

    # Placement

    def place_rows(self):
        """Set the x of every device, then the y of every row from the bottom up."""
        mps1, mps2 = self.devices["MPS1"], self.devices["MPS2"]
        mpc1, mpc2 = self.devices["MPC1"], self.devices["MPC2"]
        place_right_of(mps2, GAP // 2)
        place_left_of(mps1, -(GAP // 2))
        place_right_of(mpc2, GAP // 2)
        place_left_of(mpc1, -(GAP // 2))
        place_left_of(self.devices["MPB"], mps1.left - GAP)
        place_right_of(self.devices["MPCD"], mpc2.right + GAP)
        place_right_of(self.devices["MPCT"], self.devices["MPCD"].right + RISER_GAP)
        # Put MPN past the end of both PMOS rows and MPR under it, and run VBP down to the MPR gate
        # in the gap, clear of the lower row, which outgrows MPS2 at low cascode currents
        mpr = self.devices["MPR"]
        lower_right = max(device.right for device in self.pmos_bottom if device is not mpr)
        edge = max(mps2.right, lower_right)
        place_right_of(self.devices["MPN"], edge + GAP)
        place_right_of(mpr, self.devices["MPN"].left)
        self.riser_vbp = snap(edge + GAP // 2)

        mnc1, mnc2, mncd = self.devices["MNC1"], self.devices["MNC2"], self.devices["MNCD"]
        mn1, mn2, mnct = self.devices["MN1"], self.devices["MN2"], self.devices["MNCT"]
        for device in (mnc1, mn1):
            place_left_of(device, -(CENTRE_GAP // 2))
        for device in (mnc2, mn2):
            place_right_of(device, CENTRE_GAP // 2)
        stack_edge = max(mnc2.right, mn2.right) + GAP
        place_right_of(mncd, stack_edge)
        place_right_of(mnct, stack_edge)
        # Stack the replica cascode over its source, past the MNCT riser
        replica_edge = max(mncd.right, mnct.right) + RISER_GAP
        mnrc, mnr = self.devices["MNRC"], self.devices["MNR"]
        place_right_of(mnrc, replica_edge)
        place_right_of(mnr, replica_edge)
        left_edge = min(mnc1.left, mn1.left)
        place_left_of(self.devices["MNC"], left_edge - GAP)
        place_left_of(self.devices["MNB"], self.devices["MNC"].left - RISER_GAP)
        place_left_of(self.devices["MNP"], self.devices["MNB"].left - RISER_GAP)

        place_left_of(self.tail[0], -(CENTRE_GAP // 2))
        if len(self.tail) > 1:
            place_right_of(self.tail[1], CENTRE_GAP // 2)

        dummy_left, a1, b1, b2, a2, dummy_right = self.pair
        place_left_of(b1, -(PAIR_GAP // 2))
        place_right_of(b2, PAIR_GAP // 2)
        place_left_of(a1, b1.left - PAIR_GAP)
        place_right_of(a2, b2.right + PAIR_GAP)
        place_left_of(dummy_left, a1.left - PAIR_GAP)
        place_right_of(dummy_right, a2.right + PAIR_GAP)

        # Keep the lanes beside every row that they pass or land on
        pmos = self.pmos_top + self.pmos_bottom
        nmos = self.nmos_top + self.nmos_bottom
        self.riser_mnb = snap(self.devices["MNB"].left - RISER_GAP // 2)
        self.riser_mnct = snap(max(mncd.right, mnct.right) + RISER_GAP // 2)
        # Keep the REPLICA lane right of the VBP riser, as MPR's middle bar runs over to it
        self.replica_x = snap(max(max(mnrc.right, mnr.right) + LANE_CLEAR,
                                  self.riser_vbp + LANE + SPACE))
        self.vbp_x = snap(min(device.left for device in pmos + nmos + self.tail) - LANE_CLEAR)
        self.vbnc_x = snap(max(max(device.right for device in pmos + self.nmos_top) + LANE_CLEAR,
                               self.riser_mnct + 2 * LANE_CLEAR, self.replica_x + 2 * LANE_CLEAR))
        mpb, mpn, mnp, mnb = (self.devices[name] for name in ("MPB", "MPN", "MNP", "MNB"))
        mpcd, mpct = self.devices["MPCD"], self.devices["MPCT"]
        # Count the PBC join in the gap between MPCD and MPCT with both
        mpcd.outer_span = mpct.outer_span = (mpcd.left, mpct.right)
        mpb.outer_span = (self.vbp_x - END, mpb.right)
        mpn.outer_span = (mpn.left, self.vbnc_x + END)
        mnp.outer_span = (self.vbp_x - END, mnp.right)
        mnb.outer_span = (self.riser_mnb - 150, mnb.right)

    def place_vertical(self):
        pair = self.pair
        # Stack the guard ring, the pair's well and its array
        self.guard_bottom = 0
        self.pair_well_bottom = taps.TAP + WELL_TAP_SPACE
        self.pair_tap_bottom = self.pair_well_bottom + WELL_ENCLOSURE
        gate_line = self.pair_tap_bottom + taps.TAP + 300
        self.pair_gate = gate_line
        for device in pair:
            device.y = gate_line + device.gtp + device.finger_width // 2
        diffusion_top = max(device.diffusion.y1 for device in pair)
        self.pair_bar_centre = diffusion_top + OUTER_GAP + BAR // 2
        self.foldp_via = self.pair_bar_centre + BAR // 2 + SPACE + END
        self.pair_tap_top = diffusion_top + 400 + taps.TAP
        self.pair_well_top = self.pair_tap_top + WELL_ENCLOSURE
        # Keep the guard ring's metal1 clear of the FOLDP via
        self.guard_top = max(self.pair_well_top + WELL_TAP_SPACE, self.foldp_via + END + SPACE) + taps.TAP

        # Put the tail's well above the guard ring
        tail_diffusion_bottom = max(self.pair_well_top + WELL_SPACE + 400,
                                    self.guard_top + SPACE + BAR + OUTER_GAP + 200)
        for device in self.tail:
            device.y = tail_diffusion_bottom + device.finger_width // 2
        self.tail_gate = max(device.gate_y for device in self.tail)
        for device in self.tail:
            device.y = self.tail_gate - device.gtp - device.finger_width // 2
        self.tail_well_bottom = min(device.diffusion.y0 for device in self.tail) - 400
        self.tail_strip = self.tail_gate + TAP_FROM_GATE
        self.tail_well_top = self.tail_strip + taps.TAP // 2 + WELL_ENCLOSURE

        # Stack the VSS rail, the CMFB track and the NMOS rows
        self.vss_rail = Rect(0, self.tail_well_top + WELL_TAP_SPACE, 0,
                             self.tail_well_top + WELL_TAP_SPACE + RAIL)
        self.cmfb_track = self.vss_rail.y1 + SPACE + 150
        self.nmos_bottom_gate = self.cmfb_track + 150 + SPACE + GATE_VIA
        for device in self.nmos_bottom:
            device.y = self.nmos_bottom_gate - device.sign * (device.gtp + device.finger_width // 2)
        rise = stack_rows(self.nmos_top, self.nmos_bottom, {"FOLDN", "FOLDP", "NBC", "RFOLD"})
        self.nmos_top_gate = self.nmos_bottom_gate + rise
        for device in self.nmos_top:
            device.y = self.nmos_top_gate - device.gtp - device.finger_width // 2
        self.nmos_strip = self.nmos_top_gate + TAP_FROM_GATE

        # Leave a channel between the wells for OUTN and OUTP
        self.out_track = self.nmos_strip + 150 + SPACE + 150
        self.pmos_strip = self.out_track + 150 + SPACE + 150
        self.pmos_well_bottom = self.pmos_strip - taps.TAP // 2 - WELL_ENCLOSURE

        # Stack the PMOS rows under the VDDA rail
        self.pmos_bottom_gate = self.pmos_strip + TAP_FROM_GATE
        for device in self.pmos_bottom:
            device.y = self.pmos_bottom_gate + device.gtp + device.finger_width // 2
        rise = stack_rows(self.pmos_top, self.pmos_bottom, {"SRCN", "SRCP"})
        self.pmos_top_gate = self.pmos_bottom_gate + rise
        for device in self.pmos_top:
            device.y = self.pmos_top_gate - device.gtp - device.finger_width // 2
        rail_bottom = self.pmos_top_gate + GATE_VIA + SPACE
        self.vdda_rail = Rect(0, rail_bottom, 0, rail_bottom + RAIL + 200)
        self.top = self.vdda_rail.y1 + WELL_ENCLOSURE

    # Gate lines that span more than one device

    def ibias_line_rect(self):
        first, last = self.devices["MNP"], self.devices["MNC"]
        return Rect(self.edges[0], first.gate_bar().y0, last.gate_bar().x1, first.gate_bar().y1)

    def replica_line_rect(self):
        bar = self.devices["MNR"].gate_bar()
        return Rect(bar.x0, bar.y0, self.edges[1], bar.y1)

    def cmfb_bar_rect(self):
        left, right = self.devices["MN1"].gate_bar(), self.devices["MN2"].gate_bar()
        return Rect(left.x0, left.y0, right.x1, left.y1)

    def vbpc_line_rect(self):
        bars = [device.gate_bar() for device in self.pmos_bottom if device.gate_net == "VBPC"]
        x0 = min(min(bar.x0 for bar in bars), self.devices["MNC"].x - END)
        x1 = max(bar.x1 for bar in bars)
        return Rect(x0, bars[0].y0, x1, bars[0].y1)

    def vbp_line_rect(self):
        bars = [device.gate_bar() for device in self.pmos_top]
        return Rect(self.vbp_x - END, bars[0].y0, max(bar.x1 for bar in bars), bars[0].y1)

    def vbnc_line_rect(self):
        bars = [device.gate_bar() for device in self.nmos_top]
        reach = max(self.vbnc_x + END, self.riser_mnct + 150)
        return Rect(min(bar.x0 for bar in bars), bars[0].y0, reach, bars[0].y1)

    # Outline

    def set_edges(self):
        """Fix the x of the side taps, the VSS links and the VDDA trunks."""
        contents = [d.left for d in self.all_devices()] + [self.vbp_x - LANE // 2]
        right_contents = [d.right for d in self.all_devices()] + [self.vbnc_x + LANE // 2,
                                                                  self.riser_mnct + 150]
        pair_ring = self.pair_ring_rect()
        guard_half = max(-pair_ring.x0, pair_ring.x1) + WELL_ENCLOSURE + WELL_TAP_SPACE + taps.TAP
        side = max(-min(contents), max(right_contents)) + 450
        self.side_tap = snap(side)
        inner = max(self.side_tap + taps.TAP + WELL_ENCLOSURE, guard_half) + TRUNK_GAP
        self.vss_link = snap(inner + TRUNK // 2)
        self.vdda_trunk = snap(self.vss_link + TRUNK + TRUNK_GAP)
        self.half_width = self.vdda_trunk + TRUNK // 2
        self.edges = (-self.half_width, self.half_width)
        # Count MPR's VDDA bar out to the right trunk
        mpr = self.devices["MPR"]
        mpr.outer_span = (mpr.left, self.vdda_trunk + END)

    def all_devices(self):
        return list(self.devices.values()) + self.pair[:1] + self.pair[-1:]

    def pair_ring_rect(self):
        """Outer edge of the pair's n-tap ring."""
        left = self.pair[0].left - 400 - taps.TAP
        right = self.pair[-1].right + 400 + taps.TAP
        return Rect(snap(left), 0, snap(right), 0)

    # Drawing

    def draw(self):
        self.place_rows()
        self.set_edges()
        self.place_vertical()
        canvas = self.canvas
        for device in self.all_devices():
            if device.name.startswith("MPD"):
                self.draw_dummy(device)
            else:
                device.draw(canvas)
        self.draw_pmos()
        self.draw_channel()
        self.draw_replica()
        self.draw_nmos()
        self.draw_tail()
        self.draw_pair()
        guard_ring(canvas, self.guard_rect())
        self.draw_power()
        self.draw_ports()
        return canvas

    def draw_dummy(self, dummy):
        canvas = self.canvas
        canvas.place(dummy.instance())
        canvas.note(f"Tie the gate, source and drain of {dummy.name} to TAIL")
        columns = dummy.columns()
        canvas.paint("metal1", Rect(columns[0] - STRIPE_HALF, dummy.gate_bar().y0,
                                    columns[-1] + STRIPE_HALF, dummy.y))
        canvas.paint("metal1", dummy.gate_bar())
        canvas.paint("metal2", dummy.mid_bar())
        for x in columns:
            canvas.via1(x, dummy.y)

    def merge_bars(self, top, bottom):
        """Join the outer bars of two stacked devices over their common span.

        A tall join is drawn as straps, because metal1 wider than 3 um needs 0.28 um of spacing.
        """
        upper, lower = top.outer_bar(), bottom.outer_bar()
        x0, x1 = max(upper.x0, lower.x0), min(upper.x1, lower.x1)
        if upper.y1 - lower.y0 <= WIDE or x1 - x0 <= WIDE:
            self.canvas.paint("metal1", Rect(x0, lower.y0, x1, upper.y1))
            return lower
        count = max(2, (x1 - x0) // STRAP_PITCH + 1)
        for number in range(count):
            x = snap(x0 + 150 + (x1 - x0 - 300) * number / (count - 1))
            self.canvas.paint("metal1", Rect(x - 150, lower.y1 - 10, x + 150, upper.y0 + 10))
        return lower

    def draw_pmos(self):
        canvas, devices = self.canvas, self.devices
        canvas.note("Join the VBP and VBPC gate lines and the SRCN and SRCP plates")
        canvas.paint("metal1", self.vbp_line_rect())
        canvas.paint("metal1", self.vbpc_line_rect())
        self.merge_bars(devices["MPS1"], devices["MPC1"])
        self.merge_bars(devices["MPS2"], devices["MPC2"])

        canvas.note("Tie the VDDA sources up to the rail and MPCT down to the strip")
        for device in self.pmos_top:
            device.stubs(canvas, self.vdda_rail.y0 + 300)
        devices["MPCT"].stubs(canvas, self.pmos_strip)
        canvas.note("Tie the MPCD diode")
        devices["MPCD"].stubs(canvas, self.pmos_bottom_gate)

        canvas.note("Join PBC through the gap between MPCD and MPCT")
        mpcd, mpct = devices["MPCD"], devices["MPCT"]
        left_bar, right_bar = mpcd.outer_bar(), mpct.outer_bar()
        x0, x1 = mpcd.right + 200, mpct.left - 200
        canvas.paint("metal1", Rect(x0, min(left_bar.y0, right_bar.y0), x1, max(left_bar.y1, right_bar.y1)))
        canvas.paint("metal1", Rect(left_bar.x1 - 10, left_bar.y0, x0 + 10, left_bar.y1))
        canvas.paint("metal1", Rect(x1 - 10, right_bar.y0, right_bar.x0 + 10, right_bar.y1))

        canvas.note("Run the VBP lane past MPB and MNP down to the MPT gates")
        x = self.vbp_x
        mpb = devices["MPB"]
        canvas.paint("metal1", Rect(x - END, mpb.outer_bar().y0, mpb.left + 150, mpb.outer_bar().y1))
        canvas.via1(x, self.pmos_top_gate)
        canvas.via1(x, mpb.outer_bar().centre[1])
        canvas.paint("metal2", Rect(x - LANE // 2, self.tail_gate - END, x + LANE // 2,
                                    self.pmos_top_gate + END))

        canvas.note("Run the VBNC lane from MPN down to the NMOS cascode gates")
        x = self.vbnc_x
        mpn = devices["MPN"]
        canvas.paint("metal1", Rect(mpn.right - 150, mpn.outer_bar().y0, x + END, mpn.outer_bar().y1))
        canvas.via1(x, mpn.outer_bar().centre[1])
        canvas.paint("metal2", Rect(x - LANE // 2, self.nmos_top_gate - END, x + LANE // 2,
                                    mpn.outer_bar().centre[1] + END))
        canvas.via1(x, self.nmos_top_gate)

        canvas.note("Run the VBPC lane down to MNC")
        mnc = devices["MNC"]
        canvas.paint("metal2", Rect(mnc.x - LANE // 2, mnc.outer_bar().centre[1] - END,
                                    mnc.x + LANE // 2, self.pmos_bottom_gate + END))
        canvas.via1(mnc.x, self.pmos_bottom_gate)
        canvas.via1(mnc.x, mnc.outer_bar().centre[1])

    def out_links(self, upper, lower):
        """Metal2 links from a PMOS cascode's drain bar down to an NMOS cascode's drain bar.

        Where the two overlap enough the links run straight through the output track; otherwise each
        drops to the track within its own device, and the track joins them.
        """
        def quarters(x0, x1):
            return sorted({snap(x0 + (x1 - x0) // 4), snap(x1 - (x1 - x0) // 4)})

        top_bar, bottom_bar = upper.mid_bar(), lower.mid_bar()
        x0, x1 = max(top_bar.x0, bottom_bar.x0) + 150, min(top_bar.x1, bottom_bar.x1) - 150
        if x1 - x0 >= 1000:
            spans = [(x, lower.y, upper.y) for x in quarters(x0, x1)]
        elif x1 >= x0:
            spans = [(snap((x0 + x1) // 2), lower.y, upper.y)]
        else:
            spans = [(upper.x, self.out_track, upper.y), (lower.x, lower.y, self.out_track)]
        for x, y0, y1 in spans:
            self.canvas.paint("metal2", Rect(x - LANE // 2, y0 - 150, x + LANE // 2, y1 + 150))
            self.canvas.via1(x, self.out_track)
        return [x for x, _, _ in spans]

    def draw_channel(self):
        canvas, devices = self.canvas, self.devices
        canvas.note("Link OUTN and OUTP and run their tracks to the sides")
        left = self.out_links(devices["MPC1"], devices["MNC1"])
        right = self.out_links(devices["MPC2"], devices["MNC2"])
        self.outn_track = Rect(self.edges[0], self.out_track - 150, max(left) + END, self.out_track + 150)
        self.outp_track = Rect(min(right) - END, self.out_track - 150, self.edges[1], self.out_track + 150)
        canvas.paint("metal1", self.outn_track)
        canvas.paint("metal1", self.outp_track)

    def draw_nmos(self):
        canvas, devices = self.canvas, self.devices
        canvas.note("Draw the VBNC and IBIAS lines and the CMFB bar and track")
        canvas.paint("metal1", self.vbnc_line_rect())
        canvas.paint("metal1", self.ibias_line_rect())
        canvas.paint("metal1", self.cmfb_bar_rect())
        canvas.paint("metal1", Rect(-150, self.cmfb_track - 150, 150, self.nmos_bottom_gate))
        self.cmfb_track_rect = Rect(-150, self.cmfb_track - 150, self.edges[1], self.cmfb_track + 150)
        canvas.paint("metal1", self.cmfb_track_rect)

        canvas.note("Join the FOLDN and FOLDP plates and reach in to the axis")
        self.fold_plates = {}
        for top, bottom, sign in (("MNC1", "MN1", -1), ("MNC2", "MN2", 1)):
            plate = self.merge_bars(devices[top], devices[bottom])
            inner = sign * (FOLD_X - 150)
            canvas.paint("metal1", Rect.span(inner, plate.y0, plate.x1 if sign < 0 else plate.x0, plate.y1))
            canvas.via1(sign * FOLD_X, plate.centre[1])
            self.fold_plates[sign] = plate.centre[1]
        canvas.note("Join NBC between MNCD and MNCT")
        self.merge_bars(devices["MNCD"], devices["MNCT"])

        canvas.note("Tie the VSS sources down to the rail and the MNCD diode up")
        for device in self.nmos_bottom:
            device.stubs(canvas, self.vss_rail.y0 + 300)
        devices["MNCD"].stubs(canvas, self.nmos_top_gate)

        canvas.note("Tie the MNB diode")
        mnb = devices["MNB"]
        x = self.riser_mnb
        bar = mnb.outer_bar()
        canvas.paint("metal1", Rect(x - 150, bar.y0, mnb.left + 150, bar.y1))
        canvas.paint("metal1", Rect(x - 150, self.nmos_bottom_gate - 115, x + 150, bar.y1))

        canvas.note("Raise the MNCT gate to the VBNC line")
        mnct = devices["MNCT"]
        x = self.riser_mnct
        bar = mnct.gate_bar()
        canvas.paint("metal1", Rect(bar.x1 - 150, bar.y0, x + 150, bar.y1))
        canvas.paint("metal1", Rect(x - 150, bar.y0, x + 150, self.nmos_top_gate + 115))

        canvas.note("Join the MNP drain to the VBP lane")
        mnp = devices["MNP"]
        bar = mnp.outer_bar()
        canvas.paint("metal1", Rect(self.vbp_x - END, bar.y0, mnp.left + 150, bar.y1))
        canvas.via1(self.vbp_x, bar.centre[1])

    def draw_replica(self):
        canvas, devices = self.canvas, self.devices
        mpr, mnrc, mnr = devices["MPR"], devices["MNRC"], devices["MNR"]
        canvas.note("Run VBP down between MPS2 and MPN to the MPR gate")
        x = self.riser_vbp
        canvas.paint("metal2", Rect(x - LANE // 2, self.pmos_bottom_gate - END, x + LANE // 2,
                                    self.pmos_top_gate + END))
        canvas.via1(x, self.pmos_top_gate)
        canvas.via1(x, self.pmos_bottom_gate)
        bar = mpr.gate_bar()
        canvas.paint("metal1", Rect(x - END, bar.y0, bar.x1, bar.y1))

        canvas.note("Run the MPR source bar out to the VDDA trunk")
        bar = mpr.outer_bar()
        canvas.paint("metal1", Rect(bar.x0, bar.y0, self.vdda_trunk + END, bar.y1))
        canvas.via1(self.vdda_trunk, bar.centre[1])

        canvas.note("Join RFOLD, and run REPLICA from MPR down past MNRC to the MNR gate line")
        self.merge_bars(mnrc, mnr)
        x = self.replica_x
        canvas.paint("metal1", self.replica_line_rect())
        canvas.paint("metal2", Rect(x - LANE // 2, self.nmos_bottom_gate - END, x + LANE // 2, mpr.y + 150))
        canvas.via1(x, self.nmos_bottom_gate)
        for device in (mpr, mnrc):
            bar = device.mid_bar()
            canvas.paint("metal2", Rect(min(bar.x0, x - LANE // 2), bar.y0, max(bar.x1, x + LANE // 2),
                                        bar.y1))

    def draw_tail(self):
        canvas = self.canvas
        canvas.note("Join the MPT gates and tie its sources up to the strip")
        bars = [device.gate_bar() for device in self.tail]
        canvas.paint("metal1", Rect(self.vbp_x - END, bars[0].y0, max(b.x1 for b in bars), bars[0].y1))
        canvas.via1(self.vbp_x, self.tail_gate)
        for device in self.tail:
            device.stubs(canvas, self.tail_strip)

    def draw_pair(self):
        canvas = self.canvas
        dummy_left, a1, b1, b2, a2, dummy_right = self.pair
        canvas.note("Draw the pair's TAIL bar, FOLDN and INP links, FOLDP and INN risers")
        tail_bar = Rect(self.pair_ring_rect().x0 - 20, dummy_left.y - 150,
                        self.pair_ring_rect().x1 + 20, dummy_left.y + 150)
        canvas.paint("metal2", tail_bar)
        # Join B1 and B2
        canvas.paint("metal1", Rect(b1.outer_bar().x0, b1.outer_bar().y0, b2.outer_bar().x1,
                                    b1.outer_bar().y1))
        canvas.paint("metal1", Rect(b1.gate_bar().x0, b1.gate_bar().y0, b2.gate_bar().x1, b1.gate_bar().y1))
        # Link FOLDN over the drain bars from the inner ends of A1 and A2
        left_via = a1.outer_columns()[-1]
        right_via = a2.outer_columns()[0]
        bar_y = a1.outer_bar().centre[1]
        canvas.paint("metal2", Rect(left_via - END, bar_y - 150, right_via + END, bar_y + 150))
        for x in (left_via, right_via):
            canvas.via1(x, bar_y)
        # Raise FOLDP from the B bar over the FOLDN link
        canvas.paint("metal1", Rect(FOLD_X - 150, b1.outer_bar().y0, FOLD_X + 150, self.foldp_via + END))
        canvas.via1(FOLD_X, self.foldp_via)
        # Link INP along the gate bars and drop INN past it
        gate_y = self.pair_gate
        left_pad = a1.finger_centres()[-1]
        right_pad = a2.finger_centres()[0]
        canvas.paint("metal2", Rect(left_pad - END, gate_y - 150, right_pad + END, gate_y + 150))
        for x in (left_pad, right_pad):
            canvas.via1(x, gate_y)
        self.inn_via = gate_y - 150 - SPACE - END
        canvas.paint("metal1", Rect(INPUT_X - 150, self.inn_via - END, INPUT_X + 150, gate_y + 115))
        canvas.via1(INPUT_X, self.inn_via)

        canvas.note("Draw the pair's well and its n-tap ring on TAIL")
        ring = self.pair_ring_rect()
        outer = Rect(ring.x0, self.pair_tap_bottom, ring.x1, self.pair_tap_top)
        taps.ring(canvas, "n", outer, metal=False, side_metal=True)
        canvas.paint("nwell", outer.grow(WELL_ENCLOSURE))
        for x in (outer.x0 + taps.TAP // 2, outer.x1 - taps.TAP // 2):
            canvas.via1(x, dummy_left.y)

        canvas.note("Run FOLDN and FOLDP up to the plates and TAIL up to MPT")
        canvas.paint("metal2", Rect(-FOLD_X - 150, bar_y - 150, -FOLD_X + 150, self.fold_plates[-1] + END))
        canvas.paint("metal2", Rect(FOLD_X - 150, self.foldp_via - END, FOLD_X + 150,
                                    self.fold_plates[1] + END))
        for dummy, tail in ((dummy_left, self.tail[0]), (dummy_right, self.tail[-1])):
            x = dummy.x
            bar = tail.outer_bar()
            canvas.paint("metal2", Rect(x - LANE // 2, dummy.y - 150, x + LANE // 2, bar.centre[1] + END))
            canvas.via1(x, bar.centre[1])
            if x < bar.x0 + END or x > bar.x1 - END:
                canvas.paint("metal1", Rect(min(x - END, bar.x0), bar.y0, max(x + END, bar.x1), bar.y1))
        canvas.note("Run INP and INN down to the bottom edge")
        canvas.paint("metal2", Rect(-INPUT_X - 150, 0, -INPUT_X + 150, gate_y + 150))
        canvas.paint("metal2", Rect(INPUT_X - 150, 0, INPUT_X + 150, self.inn_via + END))

    def guard_rect(self):
        ring = self.pair_ring_rect()
        margin = WELL_ENCLOSURE + WELL_TAP_SPACE + taps.TAP
        return Rect(ring.x0 - margin, self.guard_bottom, ring.x1 + margin, self.guard_top)

    def draw_power(self):
        canvas = self.canvas
        left, right = self.edges
        side = self.side_tap
        canvas.note("Draw the PMOS well, its n-tap ring and the VDDA rail")
        rail = self.vdda_rail
        tap_rail = Rect(-side - taps.TAP, rail.y0 + 100, side + taps.TAP, rail.y1 - 100)
        taps.tap(canvas, "n", tap_rail, metal_rect=Rect(left, rail.y0, right, rail.y1))
        strip = Rect(-side - taps.TAP, self.pmos_strip - taps.TAP // 2, side + taps.TAP,
                     self.pmos_strip + taps.TAP // 2)
        taps.tap(canvas, "n", strip,
                 metal_rect=Rect(left, self.pmos_strip - 150, right, self.pmos_strip + 150))
        for x in (-side - taps.TAP, side):
            taps.tap(canvas, "n", Rect(x, strip.y0, x + taps.TAP, tap_rail.y1), metal=False)
        canvas.paint("nwell", Rect(-side - taps.TAP - WELL_ENCLOSURE, self.pmos_well_bottom,
                                   side + taps.TAP + WELL_ENCLOSURE, self.top))

        canvas.note("Draw the NMOS p-tap ring and the VSS rail")
        vss = self.vss_rail
        inner = self.vss_link + TRUNK // 2
        taps.tap(canvas, "p", Rect(-side - taps.TAP, vss.y0, side + taps.TAP, vss.y1),
                 metal_rect=Rect(left, vss.y0, right, vss.y1))
        top_strip = Rect(-side - taps.TAP, self.nmos_strip - taps.TAP // 2, side + taps.TAP,
                         self.nmos_strip + taps.TAP // 2)
        taps.tap(canvas, "p", top_strip,
                 metal_rect=Rect(-inner, self.nmos_strip - 150, inner, self.nmos_strip + 150))
        for x in (-side - taps.TAP, side):
            taps.tap(canvas, "p", Rect(x, vss.y0, x + taps.TAP, top_strip.y1), metal=False)

        canvas.note("Draw the MPT well and its n-tap strip")
        tail_left = min(d.left for d in self.tail) - 400
        tail_right = max(d.right for d in self.tail) + 400
        tail_strip = Rect(snap(tail_left), self.tail_strip - taps.TAP // 2, snap(tail_right),
                          self.tail_strip + taps.TAP // 2)
        taps.tap(canvas, "n", tail_strip,
                 metal_rect=Rect(left, self.tail_strip - 150, right, self.tail_strip + 150))
        canvas.paint("nwell", Rect(tail_strip.x0 - WELL_ENCLOSURE, self.tail_well_bottom,
                                   tail_strip.x1 + WELL_ENCLOSURE, self.tail_well_top))

        canvas.note("Run the VDDA trunks and VSS links at the sides")
        guard = self.guard_rect()
        for sign in (-1, 1):
            x = sign * self.vdda_trunk
            trunk = Rect(x - TRUNK // 2, self.tail_strip - 150, x + TRUNK // 2, rail.y1)
            canvas.paint("metal2", trunk)
            for y0, y1 in ((rail.y0, rail.y1), (self.pmos_strip - 150, self.pmos_strip + 150),
                           (self.tail_strip - 150, self.tail_strip + 150)):
                canvas.paint("via1", Rect(trunk.x0 + 50, y0 + 20, trunk.x1 - 50, y1 - 20))
            x = sign * self.vss_link
            link = Rect(x - TRUNK // 2, guard.y1 - taps.TAP, x + TRUNK // 2, self.nmos_strip + 150)
            canvas.paint("metal2", link)
            for y0, y1 in ((vss.y0, vss.y1), (self.nmos_strip - 150, self.nmos_strip + 150),
                           (guard.y1 - taps.TAP + 20, guard.y1 - 20)):
                canvas.paint("via1", Rect(link.x0 + 50, y0 + 20, link.x1 - 50, y1 - 20))
            # Guard ring's metal out to the link
            edge = guard.x0 + 320 if sign < 0 else guard.x1 - 320
            canvas.paint("metal1", Rect.span(edge, guard.y1 - taps.TAP + 20, x + sign * (TRUNK // 2),
                                             guard.y1 - 20))

    def draw_ports(self):
        canvas = self.canvas
        left, right = self.edges
        index = {name: number + 1 for number, name in enumerate(PORTS[self.cell])}

        def label(name, layer, rect):
            canvas.label(name, layer, rect, index[name])

        label("INP", "metal2", Rect(-INPUT_X - 150, 0, -INPUT_X + 150, 300))
        label("INN", "metal2", Rect(INPUT_X - 150, 0, INPUT_X + 150, 300))
        track = self.outn_track
        label("OUTN", "metal1", Rect(left, track.y0, left + 300, track.y1))
        track = self.outp_track
        label("OUTP", "metal1", Rect(right - 300, track.y0, right, track.y1))
        track = self.cmfb_track_rect
        label("CMFB", "metal1", Rect(right - 300, track.y0, right, track.y1))
        line = self.replica_line_rect()
        label("REPLICA", "metal1", Rect(right - 300, line.y0, right, line.y1))
        line = self.ibias_line_rect()
        label("IBIAS", "metal1", Rect(left, line.y0, left + 300, line.y1))
        rail = self.vdda_rail
        label("VDDA", "metal1", Rect(-500, rail.y1 - 300, 500, rail.y1))
        rail = self.vss_rail
        label("VSS", "metal1", Rect(left, rail.y0, left + 300, rail.y1))


def place_left_of(device, edge):
    """Put DEVICE with its right diffusion edge at EDGE."""
    device.x = snap(edge - device.width // 2)
    if device.right > edge:
        device.x -= 5


def place_right_of(device, edge):
    device.x = snap(edge + device.width // 2)
    if device.left < edge:
        device.x += 5


def guard_ring(canvas, outer):
    """Draw the closed P+ substrate ring on VSS around the input pair, with li1 and metal1 on it."""
    canvas.note("Draw the P+ guard ring on VSS around the input pair")
    taps.ring(canvas, "p", outer)


def layout(sizes, cell=CELL):
    """Return the canvas of the OTA CELL for a sizes table."""
    return OtaLayout(sizes, cell).draw()
