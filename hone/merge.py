"""Merged extracted netlists."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Kit transistors that Magic extracts finger by finger
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
AREAS = ("ad", "pd", "as", "ps")
SIZES = ("w", "l")


class MergeError(RuntimeError):
    """An extracted netlist that can't be merged."""


@dataclass
class Group:
    """Parallel fingers of one device, oriented as the first finger."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: str
    length: str
    drain_sides: list = field(default_factory=list)
    source_sides: list = field(default_factory=list)

    def line(self):
        count = len(self.drain_sides)
        area_drain, perimeter_drain = (sum(values) / count for values in zip(*self.drain_sides))
        area_source, perimeter_source = (sum(values) / count for values in zip(*self.source_sides))
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"ad={area_drain:.7g} pd={perimeter_drain:.7g} as={area_source:.7g} "
                f"ps={perimeter_source:.7g} w={self.width} l={self.length} m={count} mult={count}")


def _number(text, where):
    """A SPICE number with an optional scale suffix, as Magic writes 1.0592k for a long perimeter."""
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"{where}: {text!r} is not a number")
    value = float(found[1])
    return value * SCALES[found[2].lower()] if found[2] else value


def _finger(line, where):
    """Terminals, model and parameters of one transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0].startswith("*"):
        return None
    if len(words) < 6 or not words[0][:1].lower() == "x" or not TRANSISTOR.match(words[5]):
        if any(TRANSISTOR.match(word) for word in words[1:]):
            raise MergeError(f"{where}: can't read the transistor line {line!r}")
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"{where}: can't read {word!r} in {line!r}")
        parameters[key.lower()] = value
    missing = [key for key in AREAS + SIZES if key not in parameters]
    if missing:
        raise MergeError(f"{where}: {words[0]} has no {', '.join(missing)}")
    extra = sorted(set(parameters) - set(AREAS + SIZES))
    if extra:
        raise MergeError(f"{where}: {words[0]} has {', '.join(extra)}, which a Magic finger never has")
    for key in AREAS + SIZES:
        _number(parameters[key], f"{where}: {key} of {words[0]}")
    return words[:6], parameters


def _joined(text):
    """Lines of a netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text, where="netlist"):
    """Merge parallel fingers of each kit transistor into one device with m and mult.

    Fingers merge when they share gate, bulk, model, width, length and the drain and source nets
    in either order. Each group keeps the finger's w and l, the mean of the fingers' areas and
    perimeters on each side, and m and mult equal to the finger count. Other lines pass unchanged.
    """
    out, groups = [], {}
    for number, line in enumerate(_joined(text), start=1):
        found = _finger(line, f"{where}:{number}")
        if found is None:
            out.append(line)
            continue
        (name, drain, gate, source, bulk, model), parameters = found
        width, length = parameters["w"], parameters["l"]
        key = (frozenset((drain.lower(), source.lower())), gate.lower(), bulk.lower(), model.lower(),
               _number(width, where), _number(length, where))
        group = groups.get(key)
        if group is None:
            group = groups[key] = Group(name, drain, gate, source, bulk, model, width, length)
            out.append(group)
        drain_side = tuple(_number(parameters[key], where) for key in ("ad", "pd"))
        source_side = tuple(_number(parameters[key], where) for key in ("as", "ps"))
        # Take each finger's areas on the group's own drain and source side
        if drain.lower() != group.drain.lower():
            drain_side, source_side = source_side, drain_side
        group.drain_sides.append(drain_side)
        group.source_sides.append(source_side)
    if not groups:
        raise MergeError(f"{where}: no kit transistor to merge")
    return "\n".join(item.line() if isinstance(item, Group) else item for item in out) + "\n"


def write(source, destination):
    """Merge the extracted netlist SOURCE into DESTINATION and return the device counts."""
    source, destination = Path(source), Path(destination)
    if not source.is_file():
        raise MergeError(f"{source}: no such extracted netlist")
    text = source.read_text()
    merged = merge(text, str(source))
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(merged)
    return _count(text), _count(merged)


def _count(text):
    return sum(1 for line in _joined(text)
               if len(line.split()) > 5 and not line.startswith("*") and TRANSISTOR.match(line.split()[5]))


def add_command(subparsers):
    """Add hone merge to the subcommands of hone."""
    command = subparsers.add_parser("merge", help="merge the parallel fingers of extracted netlists")
    command.add_argument("cells", nargs="+", metavar="CELL", help="cells to merge")
    command.add_argument("--extracted", default="build/extracted", help="folder of Magic's netlists")
    command.add_argument("--out", default="build/merged", help="folder of the merged netlists")
    command.set_defaults(run=run_command)


def run_command(arguments):
    for cell in arguments.cells:
        source = Path(arguments.extracted, f"{cell}.spice")
        destination = Path(arguments.out, f"{cell}.spice")
        try:
            fingers, devices = write(source, destination)
        except MergeError as error:
            print(f"hone merge: error: {error}", file=sys.stderr)
            return 2
        print(f"hone merge: wrote {destination}, {fingers} fingers as {devices} devices")
    return 0
