"""Rectangles on the 5 nm grid and the Magic Tcl that paints them."""

from dataclasses import dataclass

GRID = 5


def snap(value):
    """Round a length in nm to the grid."""
    return int(round(value / GRID)) * GRID


def microns(value):
    return f"{value / 1000:.3f}um"


@dataclass(frozen=True)
class Rect:
    """An axis-aligned rectangle in nm."""
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID:
                raise ValueError(f"rectangle {self} is off the {GRID} nm grid")

    @classmethod
    def span(cls, xa, ya, xb, yb):
        """The rectangle between two corners in any order."""
        return cls(min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def tcl_box(self):
        return f"box {microns(self.x0)} {microns(self.y0)} {microns(self.x1)} {microns(self.y1)}"


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect
    index: int


@dataclass(frozen=True)
class Instance:
    """A transistor drawn by the kit's Magic generator, with its origin in nm."""
    name: str
    device: str
    parameters: tuple
    origin: tuple


@dataclass(frozen=True)
class Subcell:
    """A cell placed by getcell with its own origin at ORIGIN and the box it covers in the parent."""
    cell: str
    name: str
    origin: tuple
    orientation: str
    box: Rect


class Canvas:
    """Collects paint, generator calls and labels, then writes them as Tcl."""

    def __init__(self):
        self.shapes = []
        self.instances = []
        self.labels = []
        self.texts = []
        self.subcells = []
        self.comments = {}

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))

    def via1(self, x, y):
        """Paint a single via1 at X Y with metal1 30 nm beyond it left and right, as via.5a asks."""
        self.paint("via1", Rect.centred(x, y, 260, 260))
        self.paint("metal1", Rect.centred(x, y, 320, 260))

    def note(self, text):
        """Start a commented group of shapes."""
        self.comments[len(self.shapes)] = text

    def place(self, instance):
        self.instances.append(instance)

    def label(self, text, layer, rect, index):
        self.labels.append(Label(text, layer, rect, index))

    def text(self, text, layer, rect):
        """Put a plain label, not a port, on LAYER."""
        self.texts.append((text, layer, rect))

    def getcell(self, cell, name, origin, box, orientation=""):
        """Place CELL as instance NAME with its origin at ORIGIN, turned by a Magic ORIENTATION."""
        self.subcells.append(Subcell(cell, name, origin, orientation, box))

    def bbox(self):
        rects = [rect for _, rect in self.shapes] + [subcell.box for subcell in self.subcells]
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    def tcl(self, cell, title, gds_path):
        lines = [f"# {title}", "drc off", "snap internal",
                 "# Name the empty start cell, so that no old .mag is read",
                 f"cellname rename (UNNAMED) {cell}", f"load {cell}", ""]
        lines += [
            "# Move a generated device so that its own origin sits at X Y, and keep its cell to write",
            "set generated {}",
            "proc place_origin {name x y} {",
            "    global generated",
            "    set definition [instance list celldef $name]",
            "    lappend generated $definition",
            "    select cell $name",
            "    delete",
            "    getcell $definition child 0 0 parent $x $y",
            "    identify $name",
            "    select clear",
            "}",
            "",
            "# Draw the transistors with the kit's generators",
        ]
        for instance in self.instances:
            parameters = " ".join(f"{key} {value}" for key, value in instance.parameters)
            lines.append("box 0um 0um 0um 0um")
            lines.append(f"magic::gencell sky130::{instance.device} {instance.name} {parameters}")
            lines.append(f"place_origin {instance.name} {microns(instance.origin[0])} "
                         f"{microns(instance.origin[1])}")
        if self.subcells:
            lines += ["", "# Place the subcells"]
        for subcell in self.subcells:
            orientation = f" {subcell.orientation}" if subcell.orientation else ""
            lines.append(f"getcell {subcell.cell}{orientation} child 0 0 parent {microns(subcell.origin[0])} "
                         f"{microns(subcell.origin[1])}")
            lines.append(f"identify {subcell.name}")
            lines.append("select clear")
        lines.append("")
        for number, (layer, rect) in enumerate(self.shapes):
            if number in self.comments:
                lines.append("")
                lines.append(f"# {self.comments[number]}")
            lines.append(f"{rect.tcl_box()}; paint {layer}")
        if self.texts:
            lines += ["", "# Name nets with plain labels"]
        for text, layer, rect in self.texts:
            lines.append(f"{rect.tcl_box()}; label {text} c {layer}")
        lines += ["", "# Label the ports"]
        for label in sorted(self.labels, key=lambda label: label.index):
            lines.append(f"{label.rect.tcl_box()}; label {label.text} c {label.layer}")
            lines.append(f"port make {label.index}")
        # Write the cells made here only, since Magic rewrites a subcell read from its .mag on a 10 nm grid
        lines += ["", "# Write the layout", "select top cell",
                  f"writeall force {cell} {{*}}[lsort -unique $generated]", f"gds write {gds_path}",
                  "quit -noprompt", ""]
        return "\n".join(lines)
