"""Guard ring check of the OTA input pair."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")

# Read labels on the label, pin and drawing purposes. Magic writes them on 5, other writers on 20
LABEL_PURPOSES = (5, 16, 20)

# Source and drain are diffusion outside the gate poly
CONDUCTORS = ("poly", "sd", "tap") + METALS
CUTS = (
    ("licon", ("poly", "sd", "tap"), "li1"),
    ("mcon", ("li1",), "met1"),
    ("via", ("met1",), "met2"),
    ("via2", ("met2",), "met3"),
    ("via3", ("met3",), "met4"),
    ("via4", ("met4",), "met5"),
)

PAIR_NETS = ("INP", "INN")
RING_NET = "VSS"

# Fill tap gaps up to twice this width when telling an open ring from no ring
GAP_CLOSING_UM = 2.5
GAPS_NAMED = 4

# Take dummy diffusions up to this distance from the pair row
DUMMY_SPACING_UM = 2.0


@dataclass
class Result:
    """Outcome of the guard ring check with the figures it found."""

    ok: bool
    messages: list[str] = field(default_factory=list)
    pair_diffusions: int = 0
    dummy_diffusions: int = 0
    ring_bbox: tuple[float, float, float, float] | None = None
    ring_contacts: int = 0
    ring_nets: list[str] = field(default_factory=list)


def net_name(text):
    """A label as a net name: upper case, without the global mark."""
    return text.strip().upper().rstrip("!")


class _Cell:
    """Flat conductors, cuts and top-cell labels of one cell."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.regions = {name: self._flat(layout, cell, *pair) for name, pair in DRAWING.items()}
        self.regions["sd"] = self.regions["diff"] - self.regions["poly"]
        # Keep labels of the top cell only, where the ports are
        self.labels = {metal: db.Texts() for metal in METALS}
        for metal in METALS:
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(DRAWING[metal][0], purpose)
                if index is None:
                    continue
                for shape in cell.shapes(index).each(db.Shapes.STexts):
                    self.labels[metal].insert(db.Text(net_name(shape.text_string), shape.text_trans))

    @staticmethod
    def _flat(layout, cell, layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def has_label(self, name):
        return any(not self.labels[metal].with_text(name, False).is_empty() for metal in METALS)

    def label_net(self, name):
        """The net of every top-cell label called name."""
        seeds = {metal: self.regions[metal].interacting(self.labels[metal].with_text(name, False))
                 for metal in METALS}
        return self.trace(seeds)

    def trace(self, seeds):
        """Conductor shapes connected to the seed shapes, layer by layer."""
        net = {name: db.Region() for name in CONDUCTORS}
        for name, region in seeds.items():
            net[name] = self.regions[name].interacting(region)
        count = sum(region.count() for region in net.values())
        # Spread the net through every cut until it stops growing
        while True:
            for cut, lowers, upper in CUTS:
                ends = lowers + (upper,)
                cuts = db.Region()
                for name in ends:
                    cuts += self.regions[cut].overlapping(net[name])
                if cuts.is_empty():
                    continue
                for name in ends:
                    net[name] = (net[name] + self.regions[name].overlapping(cuts)).merged()
            grown = sum(region.count() for region in net.values())
            if grown == count:
                return net
            count = grown

    def names(self, net):
        """Sorted names of the top-cell labels on a net."""
        found = set()
        for metal in METALS:
            for text in self.labels[metal].interacting(net[metal]).each():
                found.add(text.string)
        return sorted(found)

    def where(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) to "
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))


def _overlap(low, high, other_low, other_high):
    return min(high, other_high) - max(low, other_low)


def _beside(box, row, spacing):
    """Whether a box continues a row of diffusions, along x or along y."""
    along_x = (box.left <= row.right + spacing and box.right >= row.left - spacing
               and _overlap(box.bottom, box.top, row.bottom, row.top) * 2 >= box.height())
    along_y = (box.bottom <= row.top + spacing and box.top >= row.bottom - spacing
               and _overlap(box.left, box.right, row.left, row.right) * 2 >= box.width())
    return along_x or along_y


class _Check:
    """The steps of the guard ring check on one flattened cell."""

    def __init__(self, cell, pair_nets=PAIR_NETS):
        self.cell = cell
        self.pair_nets = tuple(net_name(name) for name in pair_nets)
        regions = cell.regions
        self.pdiff = regions["diff"].overlapping(regions["psdm"]).inside(regions["nwell"])
        self.well_taps = regions["tap"].overlapping(regions["nwell"])
        self.result = Result(ok=False)

    def run(self):
        # Find the pair and its dummies, then the ring around them
        pair = self.input_pair()
        if pair is None:
            return self.result
        dummies = self.dummies(pair)
        self.result.pair_diffusions = pair.count()
        self.result.dummy_diffusions = dummies.count()
        self.ring(pair, pair + dummies)
        self.result.ok = not self.result.messages
        return self.result

    def input_pair(self):
        """Diffusions crossed by the gate poly of the pair nets, or None with a message."""
        pair = db.Region()
        for name in self.pair_nets:
            if not self.cell.has_label(name):
                self.result.messages.append(f"no input pair: no {name} label in the top cell")
                continue
            net = self.cell.label_net(name)
            if (net["poly"] & self.pdiff).is_empty():
                self.result.messages.append(f"no input pair: net {name} reaches no pfet gate")
                continue
            pair += self.pdiff.overlapping(net["poly"])
        if self.result.messages:
            return None
        return pair.merged()

    def dummies(self, pair):
        """Tied-off pfet diffusions that continue the pair row in its nwell island."""
        regions = self.cell.regions
        islands = regions["nwell"].interacting(pair)
        others = self.pdiff.inside(islands).not_interacting(pair).overlapping(regions["poly"])
        remaining = list(others.each())
        spacing = self.cell.to_dbu(DUMMY_SPACING_UM)
        row = pair.bbox()
        found = []
        tied = {}
        # Grow the row outward so that several dummies on one end are found
        grew = True
        while grew:
            grew = False
            for number, polygon in enumerate(remaining):
                if polygon is None or not _beside(polygon.bbox(), row, spacing):
                    continue
                if number not in tied:
                    tied[number] = self.tied_off(polygon)
                if tied[number]:
                    found.append(polygon)
                    row = row + polygon.bbox()
                    remaining[number] = None
                    grew = True
        return db.Region(found)

    def tied_off(self, polygon):
        """Whether every gate on a diffusion is tied to itself, to the well or to nothing."""
        regions = self.cell.regions
        diffusion = db.Region(polygon)
        own = regions["sd"].overlapping(diffusion)
        # Follow each gate poly and see where it goes
        for gate in regions["poly"].overlapping(diffusion).each():
            net = self.cell.trace({"poly": db.Region(gate)})
            names = self.cell.names(net)
            if set(names) & set(self.pair_nets):
                return False
            to_itself = net["sd"].overlapping(own).count() > 0
            to_well = net["tap"].overlapping(self.well_taps).count() > 0
            floating = net["sd"].is_empty() and net["tap"].is_empty() and not names
            if not (to_itself or to_well or floating):
                return False
        return True

    def ring(self, pair, targets):
        """Find a closed p+ tap ring around the targets that is contacted and on VSS."""
        regions = self.cell.regions
        where_pair = self.cell.where(pair.bbox())
        # Merge p+ tap outside nwell and look for holes around the targets
        ptap = (regions["tap"] & regions["psdm"]) - regions["nwell"]
        candidates = sorted(self.enclosing(ptap, targets), key=lambda candidate: candidate[0])
        if not candidates:
            self.result.messages.append(self.no_ring(ptap, targets, where_pair))
            return
        # Take the innermost ring that passes, else report the innermost
        judged = [(polygon, *self.judge(polygon)) for _, polygon in candidates]
        passing = [entry for entry in judged if not entry[1]]
        polygon, failures, contacts, names = (passing or judged)[0]
        box = polygon.bbox()
        dbu = self.cell.dbu
        self.result.ring_bbox = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        self.result.ring_contacts = contacts
        self.result.ring_nets = names
        self.result.messages.extend(failures)

    def enclosing(self, ptap, targets):
        """Tap polygons with a hole holding every target, with the hole area."""
        for polygon in ptap.each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if targets.inside(inside).count() == targets.count():
                    yield inside.area(), polygon

    def no_ring(self, ptap, targets, where_pair):
        """The message when no closed p+ tap ring holds the pair."""
        if ptap.is_empty():
            return ("no p+ tap ring encloses the input pair: the cell has no p+ tap "
                    "(tap 65/44 in psdm 94/20 outside nwell)")
        # Close small gaps and look again, to tell an open ring from no ring
        closing = self.cell.to_dbu(GAP_CLOSING_UM)
        closed = ptap.sized(closing).sized(-closing)
        for _, polygon in self.enclosing(closed, targets):
            gaps = [self.cell.where(gap.bbox()) for gap in (db.Region(polygon) - ptap).merged().each()]
            places = ", ".join(gaps[:GAPS_NAMED])
            if len(gaps) > GAPS_NAMED:
                places += f" and {len(gaps) - GAPS_NAMED} more places"
            return f"the p+ tap ring around the input pair has a gap at {places}"
        rings = [polygon for polygon in ptap.each() if polygon.holes() > 0]
        if rings:
            center = targets.bbox().center()
            nearest = min(rings, key=lambda polygon: polygon.bbox().center().distance(center))
            return (f"no p+ tap ring encloses the input pair at {where_pair}: the closed p+ tap "
                    f"ring at {self.cell.where(nearest.bbox())} does not contain it")
        return f"no p+ tap ring encloses the input pair at {where_pair}: no p+ tap forms a loop"

    def judge(self, polygon):
        """Failures, licon count and net names of one enclosing ring."""
        regions = self.cell.regions
        ring = db.Region(polygon)
        where = self.cell.where(polygon.bbox())
        # Count licon that lands on the ring and under li1, then follow the net up
        contacts = regions["licon"].overlapping(ring).overlapping(regions["li1"]).count()
        if contacts == 0:
            return [f"the p+ tap ring at {where} is not contacted: no licon 66/44 ties it to li1"], 0, []
        names = self.cell.names(self.cell.trace({"tap": ring}))
        if RING_NET in names:
            return [], contacts, names
        if names:
            message = f"the p+ tap ring at {where} is on net {', '.join(names)}, not {RING_NET}"
            return [message], contacts, names
        return [f"the p+ tap ring at {where} reaches no labelled net, not {RING_NET}"], contacts, names


def check(gds_path, cell, pair_nets=PAIR_NETS):
    """Check that a closed p+ tap ring on VSS encloses the input pair of a cell.

    pair_nets names the two gate nets of the pair by their labels in the top cell.
    """
    # Read the layout and find the cell
    path = Path(gds_path)
    if not path.is_file():
        return Result(ok=False, messages=[f"GDS file {path} is missing"])
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return Result(ok=False, messages=[f"GDS file {path} cannot be read: {error}"])
    top = layout.cell(cell)
    if top is None:
        cells = ", ".join(sorted(top_cell.name for top_cell in layout.top_cells())) or "none"
        return Result(ok=False, messages=[f"cell {cell} is not in {path} (top cells: {cells})"])

    # Flatten the cell and run the steps
    return _Check(_Cell(layout, top), pair_nets).run()


def report(result, gds_path, cell, pair_nets=PAIR_NETS):
    """The lines that the command prints for one result."""
    lines = [f"guard ring: cell {cell} in {gds_path}"]
    if result.pair_diffusions:
        lines.append(f"input pair: {result.pair_diffusions} pfet diffusions on {' and '.join(pair_nets)}, "
                     f"{result.dummy_diffusions} dummy diffusions")
    if result.ring_bbox is not None:
        left, bottom, right, top = result.ring_bbox
        nets = f"net {', '.join(result.ring_nets)}" if result.ring_nets else "no labelled net"
        lines.append(f"p+ tap ring: ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um, "
                     f"licon contacts {result.ring_contacts}, {nets}")
    if result.ok:
        lines.append("guard ring: PASS")
    else:
        lines.extend(f"guard ring: FAIL: {message}" for message in result.messages)
    return lines


def add_arguments(parser):
    parser.add_argument("gds", metavar="GDS", help="GDS file of the layout")
    parser.add_argument("--cell", required=True, help="cell that holds the input pair and its ring")
    parser.add_argument("--pair", nargs=2, default=PAIR_NETS, metavar="NET",
                        help="top-cell labels of the pair's two gate nets (default INP INN)")


def run(arguments):
    """Run the check, print its report and return the exit status."""
    result = check(arguments.gds, arguments.cell, arguments.pair)
    print("\n".join(report(result, arguments.gds, arguments.cell, arguments.pair)))
    return 0 if result.ok else 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hone.checks.guard_ring",
        description="Check that a closed p+ tap ring on VSS encloses the OTA input pair")
    add_arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
