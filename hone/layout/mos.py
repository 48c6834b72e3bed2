"""Transistors from the kit's Magic generator and the bars that wire their fingers."""

from dataclasses import dataclass, field

from hone.layout.canvas import Instance, Rect, snap

# Generator geometry in nm, from sky130::mos_device with guard 0
GATE_TO_POLY_CONTACT = {"nfet": 275, "pfet": 320}
# Shift of the generator's origin from the diffusion centre, away from the gate contacts
ORIGIN_SHIFT = {"nfet": 155, "pfet": 180}
MIN_EFFECTIVE_LENGTH = 185
CONTACT_TO_DIFFUSION_EDGE = 145
STRIPE_HALF = 115
PAD_HALF_HEIGHT = 115
GATE_BAR_HALF = 130

# Wiring of the fingers
OUTER_GAP = 170
BAR = 300
MID_BAR = 300
STUB = 300
STUB_END = 180
MID_BAR_OVERHANG = 160
STRIPE_OVERLAP = 200
# Metal1 over the finger contacts, in percent: less of it lowers the wiring capacitance of the
# drains, at the cost of a longer run in local interconnect
OUTER_COVERAGE = 40
MID_COVERAGE = 50


@dataclass
class Mos:
    """One generated transistor, its fingers wired by three bars.

    The gate contacts sit on one side (gate "top" or "bottom") and are joined by a metal1 bar.
    Source and drain columns alternate. The columns of one parity run out to a metal1 bar on the
    side away from the gate ("outer"); the other parity climbs through via1 to a metal2 bar across
    the middle of the diffusion ("mid").
    """
    name: str
    kind: str
    finger_width: int
    length: int
    fingers: int
    gate_side: str
    gate_net: str
    outer_net: str
    mid_net: str
    outer_parity: int = 0
    x: int = 0
    y: int = 0
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.kind not in GATE_TO_POLY_CONTACT:
            raise ValueError(f"{self.name}: unknown transistor kind {self.kind}")
        if self.gate_side not in ("top", "bottom"):
            raise ValueError(f"{self.name}: gate side must be top or bottom")

    @property
    def device(self):
        return f"sky130_fd_pr__{self.kind}_01v8"

    @property
    def sign(self):
        return 1 if self.gate_side == "top" else -1

    @property
    def half_length(self):
        if self.fingers > 1:
            return max(self.length, MIN_EFFECTIVE_LENGTH) // 2
        return self.length // 2

    @property
    def pitch(self):
        return 2 * self.half_length + 2 * CONTACT_TO_DIFFUSION_EDGE

    @property
    def width(self):
        """Width of the diffusion from edge to edge."""
        return self.fingers * self.pitch + 2 * CONTACT_TO_DIFFUSION_EDGE

    @property
    def gtp(self):
        return GATE_TO_POLY_CONTACT[self.kind]

    @property
    def reach(self):
        """Distance from the gate bar centre to the far edge of the diffusion."""
        return self.gtp + self.finger_width

    def columns(self):
        first = self.x - self.fingers * self.pitch // 2
        return [first + k * self.pitch for k in range(self.fingers + 1)]

    def finger_centres(self):
        first = self.x - self.fingers * self.pitch // 2 + self.pitch // 2
        return [first + k * self.pitch for k in range(self.fingers)]

    def outer_columns(self):
        return [x for k, x in enumerate(self.columns()) if k % 2 == self.outer_parity]

    def mid_columns(self):
        return [x for k, x in enumerate(self.columns()) if k % 2 != self.outer_parity]

    @property
    def outer_span(self):
        """Horizontal reach of the outer bar, further than the diffusion where it runs to a lane."""
        return self.extra.get("outer_span", (self.left, self.right))

    @outer_span.setter
    def outer_span(self, span):
        self.extra["outer_span"] = span

    @property
    def left(self):
        return self.x - self.width // 2

    @property
    def right(self):
        return self.x + self.width // 2

    @property
    def diffusion(self):
        half = self.finger_width // 2
        return Rect(self.left, self.y - half, self.right, self.y + half)

    @property
    def gate_y(self):
        return self.y + self.sign * (self.finger_width // 2 + self.gtp)

    def gate_pads(self):
        contact = max(self.length - 160, 170)
        half = contact // 2 + 60
        return [Rect(x - half, self.gate_y - PAD_HALF_HEIGHT, x + half, self.gate_y + PAD_HALF_HEIGHT)
                for x in self.finger_centres()]

    def gate_bar(self):
        """Metal1 across the gate pads, as high as a via1 so that a via lands flush on it."""
        pads = self.gate_pads()
        return Rect(pads[0].x0, self.gate_y - GATE_BAR_HALF, pads[-1].x1, self.gate_y + GATE_BAR_HALF)

    def outer_bar(self):
        near = self.y - self.sign * (self.finger_width // 2 + OUTER_GAP)
        far = near - self.sign * BAR
        return Rect.span(self.left, near, self.right, far)

    def mid_bar(self):
        return Rect(self.left - MID_BAR_OVERHANG + CONTACT_TO_DIFFUSION_EDGE, self.y - MID_BAR // 2,
                    self.right + MID_BAR_OVERHANG - CONTACT_TO_DIFFUSION_EDGE, self.y + MID_BAR // 2)

    def instance(self):
        shift = ORIGIN_SHIFT[self.kind] * self.sign
        parameters = (
            ("w", f"{self.finger_width / 1000:.2f}"), ("l", f"{self.length / 1000:.2f}"),
            ("nf", str(self.fingers)), ("m", "1"), ("guard", "0"),
            ("topc", "1" if self.gate_side == "top" else "0"),
            ("botc", "1" if self.gate_side == "bottom" else "0"),
            ("diffcov", "100"), ("polycov", "100"),
            ("viasrc", self.coverage(1)), ("viadrn", self.coverage(0)), ("viagate", "100"),
        )
        return Instance(self.name, self.device, parameters, (self.x, self.y + shift))

    def coverage(self, parity):
        """Metal1 coverage of the contacts in the columns of PARITY, as the generator takes it.

        The generator calls the even columns drains (viadrn) and the odd ones sources (viasrc). The
        outer columns keep metal1 only at the end towards their bar, with a leading + or - that
        anchors it there; the middle columns keep it around the via1 at the centre.
        """
        if self.extra.get("full_metal"):
            return "100"
        if parity == self.outer_parity:
            anchor = "+" if self.gate_side == "top" else "-"
            return f"{anchor}{OUTER_COVERAGE}" if OUTER_COVERAGE < 100 else "100"
        return str(MID_COVERAGE)

    def draw(self, canvas):
        """Place the generator call and the bars that join the fingers."""
        canvas.place(self.instance())
        canvas.note(f"Wire {self.name}: gate {self.gate_net}, outer bar {self.outer_net}, "
                    f"middle bar {self.mid_net}")
        canvas.paint("metal1", self.gate_bar())
        bar = self.outer_bar()
        canvas.paint("metal1", bar)
        half = self.finger_width // 2
        inside = half - STRIPE_OVERLAP
        for x in self.outer_columns():
            canvas.paint("metal1", Rect.span(x - STRIPE_HALF, self.y - self.sign * inside,
                                             x + STRIPE_HALF, bar.y0 if self.sign > 0 else bar.y1))
        canvas.paint("metal2", self.mid_bar())
        for x in self.mid_columns():
            canvas.via1(x, self.y)

    def stubs(self, canvas, target_y):
        """Run metal2 from the middle bar at each middle column to TARGET_Y and drop to metal1."""
        end = target_y + (STUB_END if target_y > self.y else -STUB_END)
        for x in self.mid_columns():
            canvas.paint("metal2", Rect.span(x - STUB // 2, self.y, x + STUB // 2, end))
            canvas.via1(x, target_y)


def finger_width(total_um, fingers):
    """Width of one finger in nm on a 10 nm step, as the generator draws it."""
    return snap(round(total_um / fingers, 2) * 1000)


def length_nm(length_um):
    return snap(round(length_um, 2) * 1000)
