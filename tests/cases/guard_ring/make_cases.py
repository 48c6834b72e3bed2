"""Guard ring test layouts in the style of Magic."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

CELL = "ota_pair"

# GDS layer numbers that carry labels
LABEL_LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met4": 71}
DATATYPES = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

# sky130 rules that shape the drawing, in um
LICON = 0.17
LICON_PITCH = 0.51
TAP_ENCLOSES_LICON = 0.12
IMPLANT_ENCLOSES_DIFF = 0.125
NWELL_ENCLOSES_PDIFF = 0.18
POLY_ENDCAP = 0.13
LI_WIDTH = 0.17
MCON = 0.17
MET1_WIDTH = 0.29
VIA = 0.15
VIA2 = 0.2
VIA3 = 0.2
STACK_WIDTH = 0.4
SOURCE_DRAIN = 0.29
DEVICE_SPACING = 0.6
DEVICE_WIDTH = 2.0
RING_WIDTH = LICON + 2 * TAP_ENCLOSES_LICON


@dataclass
class Ring:
    """One p+ tap ring around the nwell of the pair."""

    margin: float = 1.0
    net: str = "VSS"
    contacts: str = "all"
    gap: float = 0.0
    gaps: int = 1
    gap_layers: tuple = ("tap", "psdm", "licon")
    beside: int = 0
    label_metal: str = "met1"


@dataclass
class Variant:
    """What one test layout draws."""

    rings: list = field(default_factory=lambda: [Ring()])
    label_purpose: int = 5
    pair_labels: tuple = ("INP", "INN")
    inn_on_gate: bool = True
    vss_stub: bool = False
    dummy_spacing: float = DEVICE_SPACING
    right_dummy_net: str = "VDDA"
    extra_dummy: tuple | None = None


VARIANTS = {
    "good": Variant(),
    "no_ring": Variant(rings=[]),
    "gap": Variant(rings=[Ring(gap=1.0)]),
    "narrow_gap": Variant(rings=[Ring(gap=0.01, gap_layers=("tap",))]),
    # Cut the psdm with the tap, so the p+ tap gap is 0.25 um wider than the tap gap
    # and these two sit just inside and just past the 5 um that the check closes
    "gap_at_limit": Variant(rings=[Ring(gap=4.9 - 2 * 0.125)]),
    "gap_past_limit": Variant(rings=[Ring(gap=5.1 - 2 * 0.125)]),
    # Space the dummies just inside and just past the 2 um the check looks along the row
    "near_dummies": Variant(dummy_spacing=1.9),
    "far_dummies": Variant(dummy_spacing=2.1),
    "vdda": Variant(rings=[Ring(net="VDDA")], vss_stub=True),
    "uncontacted": Variant(rings=[Ring(contacts="none")]),
    "beside": Variant(rings=[Ring(beside=1)]),
    "beside_near_first": Variant(rings=[Ring(beside=1), Ring(beside=2)]),
    "beside_far_first": Variant(rings=[Ring(beside=2), Ring(beside=1)]),
    "one_contact": Variant(rings=[Ring(contacts="one")]),
    "drawing_labels": Variant(label_purpose=20),
    "no_inp": Variant(pair_labels=("INN",)),
    "inn_off_gate": Variant(inn_on_gate=False),
    "rings_vss_inner": Variant(rings=[Ring(), Ring(margin=3.0, net="VDDA")]),
    "rings_vss_outer": Variant(rings=[Ring(net="VDDA"), Ring(margin=3.0)]),
    "rings_vdda_inner": Variant(rings=[Ring(net="VDDA"), Ring(margin=3.0, contacts="none")]),
    "rings_uncontacted_inner": Variant(rings=[Ring(contacts="none"), Ring(margin=3.0, net="VDDA")]),
    # Add one floating dummy at each limit of the row and 1 nm past it. The row with
    # both dummies runs from (0, -1) to (7.7, 1) um, and the extra dummy is 1.08 by 2 um
    "dummy_overlap_y_at_limit": Variant(extra_dummy=(8.7, 0.0)),
    "dummy_overlap_y_past_limit": Variant(extra_dummy=(8.7, 0.001)),
    "dummy_above_at_limit": Variant(extra_dummy=(6.62, 3.0)),
    "dummy_above_past_limit": Variant(extra_dummy=(6.62, 3.001)),
    "dummy_overlap_x_at_limit": Variant(extra_dummy=(7.16, 2.0)),
    "dummy_overlap_x_past_limit": Variant(extra_dummy=(7.161, 2.0)),
    "dummy_right_at_limit": Variant(extra_dummy=(9.7, -1.0)),
    "dummy_right_past_limit": Variant(extra_dummy=(9.701, -1.0)),
    "dummy_left_at_limit": Variant(extra_dummy=(-3.08, -1.0)),
    "dummy_left_past_limit": Variant(extra_dummy=(-3.081, -1.0)),
    "dummy_below_at_limit": Variant(extra_dummy=(6.62, -5.0)),
    "dummy_below_past_limit": Variant(extra_dummy=(6.62, -5.001)),
    "dummy_gate_biased": Variant(right_dummy_net="BIAS"),
    "five_gaps": Variant(rings=[Ring(gap=0.3, gaps=5)]),
    "met4_label": Variant(rings=[Ring(label_metal="met4")]),
}


class Drawing:
    """A layout in um with sky130 layers."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*pair) for name, pair in DATATYPES.items()}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, metal, purpose, text, x, y):
        layer = self.layout.layer(LABEL_LAYERS[metal], purpose)
        cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def _positions(start, end, pitch):
    """Contact centres along a span, centred, at the given pitch."""
    count = max(1, int((end - start - LICON) / pitch) + 1)
    used = (count - 1) * pitch
    first = (start + end - used) / 2
    return [first + number * pitch for number in range(count)]


def pfet(drawing, name, fingers, width, length):
    """A pfet subcell like a kit generator writes it, centred on the origin."""
    cell = drawing.layout.create_cell(name)
    total = fingers * length + (fingers + 1) * SOURCE_DRAIN
    left, right = -total / 2, total / 2
    bottom, top = -width / 2, width / 2
    drawing.box(cell, "diff", left, bottom, right, top)
    drawing.box(cell, "psdm", left - IMPLANT_ENCLOSES_DIFF, bottom - IMPLANT_ENCLOSES_DIFF,
                right + IMPLANT_ENCLOSES_DIFF, top + IMPLANT_ENCLOSES_DIFF)
    drawing.box(cell, "nwell", left - NWELL_ENCLOSES_PDIFF, bottom - NWELL_ENCLOSES_PDIFF,
                right + NWELL_ENCLOSES_PDIFF, top + NWELL_ENCLOSES_PDIFF)

    # Draw gate fingers with a poly contact above the diffusion
    contact_y = top + 0.35
    for finger in range(fingers):
        x = left + SOURCE_DRAIN + finger * (length + SOURCE_DRAIN)
        drawing.box(cell, "poly", x, bottom - POLY_ENDCAP, x + length, contact_y + 0.17)
        drawing.square(cell, "licon", x + length / 2, contact_y, LICON)
        drawing.square(cell, "npc", x + length / 2, contact_y, LICON + 0.2)
    first_gate = left + SOURCE_DRAIN
    last_gate = left + SOURCE_DRAIN + (fingers - 1) * (length + SOURCE_DRAIN) + length
    drawing.box(cell, "li1", first_gate, contact_y - LI_WIDTH / 2, last_gate, contact_y + LI_WIDTH / 2)
    drawing.square(cell, "mcon", 0.0, contact_y, MCON)
    drawing.box(cell, "met1", -0.16, contact_y - 0.145, 0.16, contact_y + 0.145)

    # Contact every source and drain up to met1
    for column in range(fingers + 1):
        x = left + SOURCE_DRAIN / 2 + column * (length + SOURCE_DRAIN)
        for y in _positions(bottom + 0.06, top - 0.06, 0.34):
            drawing.square(cell, "licon", x, y, LICON)
            drawing.square(cell, "mcon", x, y, MCON)
        drawing.box(cell, "li1", x - LI_WIDTH / 2, bottom + 0.05, x + LI_WIDTH / 2, top - 0.05)
        drawing.box(cell, "met1", x - 0.115, bottom + 0.05, x + 0.115, top - 0.05)
    return cell, total, (0.0, contact_y)


def ring(drawing, cell, inner, spec, purpose):
    """A p+ tap ring drawn as four sides like Magic, with its contacts, li1 and met1."""
    left, bottom, right, top = inner
    # Move a ring beside the pair by whole ring widths and 2 um spacings
    shift = spec.beside * (right - left + 2 * RING_WIDTH + 2.0)
    left, right = left + shift, right + shift
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    # Cut the gaps across the right side, evenly spaced up it
    gaps = []
    if spec.gap:
        for number in range(1, spec.gaps + 1):
            middle = (bottom * (spec.gaps + 1 - number) + top * number) / (spec.gaps + 1)
            gap_bottom = middle - spec.gap / 2
            gaps.append((gap_bottom, gap_bottom + spec.gap))

    def paint(layer, box, grow=0.0):
        x1, y1, x2, y2 = box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow
        if layer in spec.gap_layers and box is sides[3]:
            for gap_bottom, gap_top in gaps:
                drawing.box(cell, layer, x1, y1, x2, gap_bottom - grow)
                y1 = gap_top + grow
        drawing.box(cell, layer, x1, y1, x2, y2)

    for side in sides:
        paint("tap", side)
        paint("psdm", side, IMPLANT_ENCLOSES_DIFF)

    # Run li1 and met1 along the centre line of the tap
    half = RING_WIDTH / 2
    centre = (outer[0] + half, outer[1] + half, outer[2] - half, outer[3] - half)
    for width, layer in ((LI_WIDTH, "li1"), (MET1_WIDTH, "met1")):
        w = width / 2
        drawing.box(cell, layer, centre[0] - w, centre[1] - w, centre[2] + w, centre[1] + w)
        drawing.box(cell, layer, centre[0] - w, centre[3] - w, centre[2] + w, centre[3] + w)
        drawing.box(cell, layer, centre[0] - w, centre[1] + w, centre[0] + w, centre[3] - w)
        drawing.box(cell, layer, centre[2] - w, centre[1] + w, centre[2] + w, centre[3] - w)

    # Place licon along all four sides and mcon at the corners
    points = []
    for x in _positions(centre[0], centre[2], LICON_PITCH):
        points += [(x, centre[1]), (x, centre[3])]
    for y in _positions(centre[1] + LICON_PITCH, centre[3] - LICON_PITCH, LICON_PITCH):
        points += [(centre[0], y), (centre[2], y)]
    if "licon" in spec.gap_layers:
        points = [(x, y) for x, y in points
                  if not (x == centre[2] and any(gap_bottom - LICON < y < gap_top + LICON
                                                 for gap_bottom, gap_top in gaps))]
    if spec.contacts == "one":
        points = points[:1]
    if spec.contacts != "none":
        for x, y in points:
            drawing.square(cell, "licon", x, y, LICON)
    for x in (centre[0], centre[2]):
        for y in (centre[1], centre[3]):
            drawing.square(cell, "mcon", x, y, MCON)
    if spec.label_metal == "met1":
        drawing.label(cell, "met1", purpose, spec.net, (centre[0] + centre[2]) / 2, centre[1])
    else:
        stack(drawing, cell, centre[0], centre[1], spec.net, purpose)
    return outer


def stack(drawing, cell, x, y, net, purpose):
    """Vias from met1 up to a labelled met4 stub, stepping left 1 um at each cut."""
    # Offset every cut so that no via can stand in for another
    steps = [x, x - 1.0, x - 2.0, x - 3.0]
    half = STACK_WIDTH / 2
    for number, (cut, size, metal) in enumerate((("via", VIA, "met2"), ("via2", VIA2, "met3"),
                                                 ("via3", VIA3, "met4"))):
        here, there = steps[number], steps[number + 1]
        drawing.square(cell, cut, here, y, size)
        drawing.box(cell, metal, there - half, y - half, here + half, y + half)
    drawing.label(cell, "met4", purpose, net, steps[-1], y)


def draw(variant):
    """The top cell of one variant, and the outer box of its first ring."""
    drawing = Drawing()
    top = drawing.layout.create_cell(CELL)
    pair_cell, pair_width, pair_gate = pfet(drawing, "sky130_fd_pr__pfet_01v8_PAIR4A",
                                            2, DEVICE_WIDTH, 0.5)
    dummy_cell, dummy_width, dummy_gate = pfet(drawing, "sky130_fd_pr__pfet_01v8_DUMMY4A",
                                               1, DEVICE_WIDTH, 0.5)
    purpose = variant.label_purpose

    # Place the row: dummy, INP device, INN device, dummy
    widths = [dummy_width, pair_width, pair_width, dummy_width]
    spacings = [variant.dummy_spacing, DEVICE_SPACING, variant.dummy_spacing, 0.0]
    centres = []
    cursor = 0.0
    for width, spacing in zip(widths, spacings):
        centres.append(cursor + width / 2)
        cursor += width + spacing
    row_left, row_right = 0.0, cursor
    mirror = db.DTrans(db.DTrans.M90, db.DVector(centres[0], 0.0))
    top.insert(db.DCellInstArray(dummy_cell.cell_index(), mirror))
    top.insert(db.DCellInstArray(pair_cell.cell_index(), db.DTrans(db.DVector(centres[1], 0.0))))
    top.insert(db.DCellInstArray(pair_cell.cell_index(), db.DTrans(db.DVector(centres[2], 0.0))))
    top.insert(db.DCellInstArray(dummy_cell.cell_index(), db.DTrans(db.DVector(centres[3], 0.0))))

    # Place the extra dummy with its gate left floating
    nwell = (row_left - 1.3, -2.6, row_right + 1.3, 1.8)
    if variant.extra_dummy:
        left, bottom = variant.extra_dummy
        place = db.DVector(left + dummy_width / 2, bottom + DEVICE_WIDTH / 2)
        top.insert(db.DCellInstArray(dummy_cell.cell_index(), db.DTrans(place)))
        nwell = (min(nwell[0], left - 1.0), min(nwell[1], bottom - 1.0),
                 max(nwell[2], left + dummy_width + 1.0), max(nwell[3], bottom + DEVICE_WIDTH + 1.0))

    # Draw the shared nwell and its n+ tap below the row
    drawing.box(top, "nwell", *nwell)
    tap_bottom, tap_top = -2.2, -2.2 + RING_WIDTH
    tap_y = (tap_bottom + tap_top) / 2
    drawing.box(top, "tap", row_left, tap_bottom, row_right, tap_top)
    drawing.box(top, "nsdm", row_left - IMPLANT_ENCLOSES_DIFF, tap_bottom - IMPLANT_ENCLOSES_DIFF,
                row_right + IMPLANT_ENCLOSES_DIFF, tap_top + IMPLANT_ENCLOSES_DIFF)
    drawing.box(top, "li1", row_left, tap_y - LI_WIDTH / 2, row_right, tap_y + LI_WIDTH / 2)
    for x in _positions(row_left, row_right, LICON_PITCH):
        drawing.square(top, "licon", x, tap_y, LICON)
    rail = (centres[0] - 1.15, tap_y - 0.15, centres[3] + 1.15, tap_y + 0.15)
    drawing.box(top, "met1", *rail)
    for x in (row_left + 0.3, row_right - 0.3):
        drawing.square(top, "mcon", x, tap_y, MCON)
    drawing.label(top, "li1", purpose, "VDDA", (row_left + row_right) / 2, tap_y)

    # Tie the dummy gates around the row ends to the VDDA rail or to a labelled stub
    gate_y = dummy_gate[1]
    for centre, outside, net in ((centres[0], -1.0, "VDDA"), (centres[3], 1.0, variant.right_dummy_net)):
        post = centre + outside
        drawing.box(top, "met1", min(centre, post) - 0.15, gate_y - 0.15,
                    max(centre, post) + 0.15, gate_y + 0.15)
        if net == "VDDA":
            drawing.box(top, "met1", post - 0.15, rail[1], post + 0.15, gate_y + 0.15)
        else:
            drawing.label(top, "met1", purpose, net, post, gate_y)

    # Bring INP up on met2 across the rings, INN on a met1 stub
    inp_x, inn_x = centres[1], centres[2]
    stub_top = nwell[3] + 0.5
    if "INP" in variant.pair_labels:
        drawing.box(top, "met1", inp_x - 0.15, pair_gate[1], inp_x + 0.15, stub_top)
        drawing.square(top, "via", inp_x, stub_top - 0.15, VIA)
        drawing.box(top, "met2", inp_x - 0.15, stub_top - 0.3, inp_x + 0.15, nwell[3] + 6.0)
        drawing.label(top, "met2", purpose, "INP", inp_x, nwell[3] + 5.8)
    inn_bottom = pair_gate[1] if variant.inn_on_gate else pair_gate[1] + 0.4
    drawing.box(top, "met1", inn_x - 0.15, inn_bottom, inn_x + 0.15, stub_top)
    drawing.label(top, "met1", purpose, "INN", inn_x, stub_top - 0.1)

    # Draw the rings around the nwell
    outers = []
    for spec in variant.rings:
        inner = (nwell[0] - spec.margin, nwell[1] - spec.margin,
                 nwell[2] + spec.margin, nwell[3] + spec.margin)
        outers.append(ring(drawing, top, inner, spec, purpose))
    if variant.vss_stub:
        drawing.box(top, "met1", nwell[0] - 6.0, nwell[1], nwell[0] - 5.0, nwell[1] + 1.0)
        drawing.label(top, "met1", purpose, "VSS", nwell[0] - 5.5, nwell[1] + 0.5)
    return drawing.layout, (outers[0] if outers else None)


def write_case(folder, name):
    """Write one variant as folder/name.gds and return its path and first ring box."""
    layout, outer = draw(VARIANTS[name])
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path, outer


def write_cases(folder):
    """Write every variant into folder."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {name: write_case(folder, name) for name in VARIANTS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the guard ring test layouts")
    parser.add_argument("folder", help="folder for the GDS files, outside the tree or under build/")
    arguments = parser.parse_args(argv)
    for name, (path, _) in write_cases(arguments.folder).items():
        print(f"wrote {name}: {path}")


if __name__ == "__main__":
    main()
