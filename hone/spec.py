"""Design and limits files."""

import math
import tomllib
from dataclasses import dataclass, field

from hone.ngspice import Corner

KIT = "sky130"
ORDER = 2
TOPOLOGIES = ("boser-wooley", "silva-steensgaard")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "high", "low")

DESIGN_TABLES = {
    "modulator": ("kit", "order", "topology", "osr", "sample_rate_hz", "full_scale_v"),
    "supply": ("vdda_v", "vdda_min_v", "vdda_max_v"),
    "bias": ("vcm_v", "vcmi_v", "ibias_a"),
    "loop": ("zero_share", "feedback_ratio", "ota1_swing_v", "ota2_swing_v", "peak_share", "cs1_f"),
}
# The passive adder of the Silva-Steensgaard loop, a table that only that topology has
ADDER_TABLE = "adder"
ADDER_KEYS = ("unit_f", "comparator_input_f")
# Zeros beyond sqrt(3) times the optimum would leave the signal band
ZERO_SHARE_MAX = math.sqrt(3)
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")
CORNER_REQUIRED = ("name", "process", "vdd", "temp")

_TYPE_NAMES = {bool: "a boolean", int: "an integer", float: "a number", str: "a string",
               dict: "a table", list: "an array"}


class SpecError(Exception):
    """A design or limits file that HONE cannot use."""

    def __init__(self, path, field, message):
        super().__init__(f"{path}: {field}: {message}")
        self.path = str(path)
        self.field = field
        self.message = message


@dataclass(frozen=True)
class LoopPlan:
    """NTF choice and range-scaling targets of the loop filter.

    zero_share places the NTF zeros at that share of omega_B/sqrt(3), feedback_ratio is b/a1 of the
    Boser-Wooley loop, and range scaling holds each integrator's settled peak at peak_share of the
    linear swing of its own OTA. cs1_f is the planned sampling capacitor of integrator 1 per side.
    """

    zero_share: float
    feedback_ratio: float
    ota1_swing_v: float
    ota2_swing_v: float
    peak_share: float
    cs1_f: float


@dataclass(frozen=True)
class AdderPlan:
    """The passive adder of the Silva-Steensgaard loop.

    unit_f is the unit capacitor that the adder's Cu, c1*Cu and c2*Cu count in, and
    comparator_input_f the parasitic capacitance of the comparator input on the adder's common node.
    """

    unit_f: float
    comparator_input_f: float


@dataclass(frozen=True)
class Design:
    """The modulator that HONE is asked to build."""

    kit: str
    order: int
    topology: str
    osr: int
    sample_rate_hz: float
    full_scale_v: float
    vdda_v: float
    vdda_min_v: float
    vdda_max_v: float
    vcm_v: float
    vcmi_v: float
    ibias_a: float
    loop: LoopPlan
    sizing_corners: tuple
    path: str = field(default="", compare=False)
    adder: AdderPlan | None = None

    @property
    def band_hz(self):
        return self.sample_rate_hz / (2 * self.osr)

    @property
    def vrefp_v(self):
        return self.vcm_v + self.full_scale_v / 2

    @property
    def vrefn_v(self):
        return self.vcm_v - self.full_scale_v / 2


@dataclass(frozen=True)
class Spec:
    """One row of the specification table.

    min, max, samples and corners are None where the row does not set them.
    at holds (name, values) pairs, each values a tuple.
    """

    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    samples: int | None = None
    corners: tuple | None = None
    about: str = ""
    at: tuple = ()


@dataclass(frozen=True)
class Limits:
    """The signed-off corners and rows of the specification."""

    kit: str
    corners: tuple
    specs: tuple
    path: str = field(default="", compare=False)


def _read(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise SpecError(path, "file", "no such file") from None
    except IsADirectoryError:
        raise SpecError(path, "file", "is a folder, not a file") from None
    except OSError as error:
        raise SpecError(path, "file", error.strerror or str(error)) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(path, "syntax", str(error)) from None


def _type_name(value):
    return _TYPE_NAMES.get(type(value), type(value).__name__)


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(path, name, f"must be a number, not {_type_name(value)}")
    if not math.isfinite(value):
        raise SpecError(path, name, f"must be a finite number, not {value}")
    return float(value)


def _integer(path, name, value):
    if isinstance(value, float):
        raise SpecError(path, name, f"must be an integer, not {value:g}")
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(path, name, f"must be an integer, not {_type_name(value)}")
    return value


def _string(path, name, value):
    if not isinstance(value, str):
        raise SpecError(path, name, f"must be a string, not {_type_name(value)}")
    return value


def _boolean(path, name, value):
    if not isinstance(value, bool):
        raise SpecError(path, name, f"must be true or false, not {_type_name(value)}")
    return value


def _table(path, name, value):
    if not isinstance(value, dict):
        raise SpecError(path, name, f"must be a table, not {_type_name(value)}")
    return value


def _keys(path, name, value, keys):
    """The table NAME, which must hold exactly KEYS."""
    table = _table(path, name, value)
    for key in table:
        if key not in keys:
            raise SpecError(path, f"{name}.{key}", "unknown key")
    for key in keys:
        if key not in table:
            raise SpecError(path, f"{name}.{key}", "missing")
    return table


def _entries(path, name, value):
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise SpecError(path, name, f"must be an array of tables, written [[{name}]]")
    return value


def _corners(path, entries, name, strict):
    """Corners of an array of tables; strict rejects keys that Corner does not hold.

    Entries are numbered from 1 in error fields.
    """
    corners = []
    seen = set()
    for number, entry in enumerate(_entries(path, name, entries), start=1):
        prefix = f"{name}[{number}]"
        # Check keys
        if strict:
            for key in entry:
                if key not in CORNER_KEYS:
                    raise SpecError(path, f"{prefix}.{key}", "unknown key")
        for key in CORNER_REQUIRED:
            if key not in entry:
                raise SpecError(path, f"{prefix}.{key}", "missing")
        # Read values
        corner_name = _string(path, f"{prefix}.name", entry["name"])
        process = _string(path, f"{prefix}.process", entry["process"])
        vdd = _number(path, f"{prefix}.vdd", entry["vdd"])
        temp = _number(path, f"{prefix}.temp", entry["temp"])
        res = _string(path, f"{prefix}.res", entry.get("res", "typ"))
        cap = _string(path, f"{prefix}.cap", entry.get("cap", "typ"))
        # Check values
        if not corner_name:
            raise SpecError(path, f"{prefix}.name", "must not be empty")
        if corner_name in seen:
            raise SpecError(path, f"{prefix}.name", f"corner {corner_name} is named twice")
        if process not in PROCESSES:
            raise SpecError(path, f"{prefix}.process",
                            f"unknown process {process!r}, use one of {', '.join(PROCESSES)}")
        if vdd <= 0:
            raise SpecError(path, f"{prefix}.vdd", f"must be positive, not {vdd:g}")
        for key, value in (("res", res), ("cap", cap)):
            if value not in PASSIVES:
                raise SpecError(path, f"{prefix}.{key}",
                                f"unknown value {value!r}, use one of {', '.join(PASSIVES)}")
        seen.add(corner_name)
        corners.append(Corner(corner_name, process, vdd, temp, res, cap))
    return tuple(corners)


def load_design(path):
    """Read and check a design file such as designs/modulator.toml."""
    data = _read(path)

    # Check tables and keys
    for name, value in data.items():
        if name not in ("sizing_corner", ADDER_TABLE) and name not in DESIGN_TABLES:
            raise SpecError(path, name, "unknown table" if isinstance(value, dict) else "unknown key")
    for name, keys in DESIGN_TABLES.items():
        if name not in data:
            raise SpecError(path, name, "missing table")
        _keys(path, name, data[name], keys)
    modulator, supply, bias, loop = data["modulator"], data["supply"], data["bias"], data["loop"]

    # Read values
    kit = _string(path, "modulator.kit", modulator["kit"])
    order = _integer(path, "modulator.order", modulator["order"])
    topology = _string(path, "modulator.topology", modulator["topology"])
    osr = _integer(path, "modulator.osr", modulator["osr"])
    sample_rate_hz = _number(path, "modulator.sample_rate_hz", modulator["sample_rate_hz"])
    full_scale_v = _number(path, "modulator.full_scale_v", modulator["full_scale_v"])
    vdda_v = _number(path, "supply.vdda_v", supply["vdda_v"])
    vdda_min_v = _number(path, "supply.vdda_min_v", supply["vdda_min_v"])
    vdda_max_v = _number(path, "supply.vdda_max_v", supply["vdda_max_v"])
    vcm_v = _number(path, "bias.vcm_v", bias["vcm_v"])
    vcmi_v = _number(path, "bias.vcmi_v", bias["vcmi_v"])
    ibias_a = _number(path, "bias.ibias_a", bias["ibias_a"])
    plan = {key: _number(path, f"loop.{key}", loop[key]) for key in DESIGN_TABLES["loop"]}
    sizing_corners = _corners(path, data.get("sizing_corner", []), "sizing_corner", strict=True)

    # Check the loop
    if kit != KIT:
        raise SpecError(path, "modulator.kit", f"unknown kit {kit!r}, HONE supports {KIT}")
    if order != ORDER:
        raise SpecError(path, "modulator.order", f"must be {ORDER}, not {order}")
    if topology not in TOPOLOGIES:
        raise SpecError(path, "modulator.topology",
                        f"unknown topology {topology!r}, use one of {', '.join(TOPOLOGIES)}")
    if osr <= 0:
        raise SpecError(path, "modulator.osr", f"must be a positive integer, not {osr}")
    if sample_rate_hz <= 0:
        raise SpecError(path, "modulator.sample_rate_hz", f"must be positive, not {sample_rate_hz:g}")

    # Check the supply
    if vdda_min_v <= 0:
        raise SpecError(path, "supply.vdda_min_v", f"must be positive, not {vdda_min_v:g}")
    if vdda_min_v > vdda_max_v:
        raise SpecError(path, "supply.vdda_max_v",
                        f"{vdda_max_v:g} V is below vdda_min_v of {vdda_min_v:g} V")
    if not vdda_min_v <= vdda_v <= vdda_max_v:
        raise SpecError(path, "supply.vdda_v",
                        f"{vdda_v:g} V is outside {vdda_min_v:g} V to {vdda_max_v:g} V")
    if not 0 < full_scale_v <= vdda_min_v:
        raise SpecError(path, "modulator.full_scale_v",
                        f"{full_scale_v:g} V must be positive and at most vdda_min_v of {vdda_min_v:g} V")

    # Check the bias
    vrefn_v, vrefp_v = vcm_v - full_scale_v / 2, vcm_v + full_scale_v / 2
    if vrefn_v < 0 or vrefp_v > vdda_min_v:
        raise SpecError(path, "bias.vcm_v",
                        f"references {vrefn_v:g} V and {vrefp_v:g} V must lie within 0 V to "
                        f"vdda_min_v of {vdda_min_v:g} V")
    if not 0 <= vcmi_v <= vdda_min_v:
        raise SpecError(path, "bias.vcmi_v",
                        f"{vcmi_v:g} V is outside 0 V to vdda_min_v of {vdda_min_v:g} V")
    if ibias_a <= 0:
        raise SpecError(path, "bias.ibias_a", f"must be positive, not {ibias_a:g}")

    # Check the loop plan
    if not 0 <= plan["zero_share"] < ZERO_SHARE_MAX:
        raise SpecError(path, "loop.zero_share",
                        f"{plan['zero_share']:g} must lie from 0 up to sqrt(3), where the zeros "
                        "would reach the band edge")
    if plan["feedback_ratio"] <= 0:
        raise SpecError(path, "loop.feedback_ratio", f"must be positive, not {plan['feedback_ratio']:g}")
    for key in ("ota1_swing_v", "ota2_swing_v"):
        if not 0 < plan[key] <= 2 * vdda_min_v:
            raise SpecError(path, f"loop.{key}",
                            f"{plan[key]:g} V must be positive and at most twice vdda_min_v, "
                            f"{2 * vdda_min_v:g} V differential peak")
    if not 0 < plan["peak_share"] <= 1:
        raise SpecError(path, "loop.peak_share", f"{plan['peak_share']:g} must lie above 0 and at most 1")
    if plan["cs1_f"] <= 0:
        raise SpecError(path, "loop.cs1_f", f"must be positive, not {plan['cs1_f']:g}")

    return Design(kit, order, topology, osr, sample_rate_hz, full_scale_v, vdda_v, vdda_min_v,
                  vdda_max_v, vcm_v, vcmi_v, ibias_a, LoopPlan(**plan), sizing_corners, str(path),
                  _adder(path, data, topology))


def _adder(path, data, topology):
    """The adder table, which the Silva-Steensgaard loop needs and the Boser-Wooley loop has none of."""
    if topology != "silva-steensgaard":
        if ADDER_TABLE in data:
            raise SpecError(path, ADDER_TABLE, f"only the silva-steensgaard loop has a passive adder, not "
                            f"{topology}")
        return None
    if ADDER_TABLE not in data:
        raise SpecError(path, ADDER_TABLE, "missing table, which the silva-steensgaard loop needs")
    table = _keys(path, ADDER_TABLE, data[ADDER_TABLE], ADDER_KEYS)
    unit_f = _number(path, f"{ADDER_TABLE}.unit_f", table["unit_f"])
    comparator_input_f = _number(path, f"{ADDER_TABLE}.comparator_input_f", table["comparator_input_f"])
    if unit_f <= 0:
        raise SpecError(path, f"{ADDER_TABLE}.unit_f", f"must be positive, not {unit_f:g}")
    if comparator_input_f < 0:
        raise SpecError(path, f"{ADDER_TABLE}.comparator_input_f", f"must not be negative, not "
                        f"{comparator_input_f:g}")
    return AdderPlan(unit_f, comparator_input_f)


def _spec(path, number, entry, corner_names):
    prefix = f"spec[{number}]"
    for key in ("name", "figure"):
        if key not in entry:
            raise SpecError(path, f"{prefix}.{key}", "missing")
    name = _string(path, f"{prefix}.name", entry["name"])
    figure = _string(path, f"{prefix}.figure", entry["figure"])
    if not name:
        raise SpecError(path, f"{prefix}.name", "must not be empty")
    if not figure:
        raise SpecError(path, f"{prefix}.figure", "must not be empty")

    # Read the optional keys that HONE uses
    row = {"name": name, "figure": figure}
    for key in ("min", "max"):
        if key in entry:
            row[key] = _number(path, f"{prefix}.{key}", entry[key])
    for key in ("unit", "about"):
        if key in entry:
            row[key] = _string(path, f"{prefix}.{key}", entry[key])
    if "stretch" in entry:
        row["stretch"] = _boolean(path, f"{prefix}.stretch", entry["stretch"])
    if "samples" in entry:
        samples = _integer(path, f"{prefix}.samples", entry["samples"])
        if samples <= 0:
            raise SpecError(path, f"{prefix}.samples", f"must be positive, not {samples}")
        row["samples"] = samples
    if "corners" in entry:
        names = entry["corners"]
        if not isinstance(names, list) or not all(isinstance(item, str) for item in names):
            raise SpecError(path, f"{prefix}.corners", "must be an array of corner names")
        for item in names:
            if item not in corner_names:
                raise SpecError(path, f"{prefix}.corners", f"names no corner {item!r}")
        row["corners"] = tuple(names)
    if "at" in entry:
        at = _table(path, f"{prefix}.at", entry["at"])
        row["at"] = tuple((key, tuple(value) if isinstance(value, list) else (value,))
                          for key, value in at.items())
    return Spec(**row)


def load_limits(path):
    """Read the corners and rows of a limits file such as signoff/modulator.limits.toml.

    The file's format belongs to signoff, so keys that HONE does not read are left alone.
    """
    data = _read(path)

    # Check the kit
    if "kit" not in data:
        raise SpecError(path, "kit", "missing")
    kit = _string(path, "kit", data["kit"])
    if kit != KIT:
        raise SpecError(path, "kit", f"unknown kit {kit!r}, HONE supports {KIT}")

    # Read the corners
    if not data.get("corner"):
        raise SpecError(path, "corner", "no corners")
    corners = _corners(path, data["corner"], "corner", strict=False)

    # Read the rows
    names = {corner.name for corner in corners}
    specs = []
    for number, entry in enumerate(_entries(path, "spec", data.get("spec", [])), start=1):
        spec = _spec(path, number, entry, names)
        if any(spec.name == other.name for other in specs):
            raise SpecError(path, f"spec[{number}].name", f"row {spec.name} is named twice")
        specs.append(spec)
    return Limits(kit, corners, tuple(specs), str(path))


def corners(design, limits):
    """The signed-off corners of the limits, then the sizing corners of the design."""
    names = {corner.name for corner in limits.corners}
    for number, corner in enumerate(design.sizing_corners, start=1):
        if corner.name in names:
            raise SpecError(design.path, f"sizing_corner[{number}].name",
                            f"corner {corner.name} is already a corner of {limits.path}")
    return limits.corners + design.sizing_corners
