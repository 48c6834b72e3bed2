"""gm/Id tables and their interpolation."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hone.devices.sweep import COLUMNS, DEVICES, FORMAT, VDS, table_path


class TableError(ValueError):
    """A device table that is missing or cannot be read."""


@dataclass(frozen=True)
class OperatingPoint:
    """Figures of one bias point, per um of gate width where the name says so."""

    length_um: float
    vds: float
    gm_id: float
    vgs: float
    id_per_um: float
    gm_per_um: float
    gds_per_um: float
    gmb_per_um: float
    vth: float
    vdsat: float
    cgg_per_um: float
    cgs_per_um: float
    cgd_per_um: float
    cdd_per_um: float
    intrinsic_gain: float


# Operating point fields from table columns, with the width they are divided by
_FIELDS = {
    "gm_id": ("gm_id", False), "vgs": ("vgs", False), "id_per_um": ("id_per_um", False),
    "gm_per_um": ("gm", True), "gds_per_um": ("gds", True), "gmb_per_um": ("gmb", True),
    "vth": ("vth", False), "vdsat": ("vdsat", False), "cgg_per_um": ("cgg_per_um", False),
    "cgs_per_um": ("cgs_per_um", False), "cgd_per_um": ("cgd_per_um", False),
    "cdd_per_um": ("cdd_per_um", False), "intrinsic_gain": ("gain", False),
}

# Interpolate these on a log scale, since they change exponentially in weak inversion
_LOGARITHMIC = {"id_per_um", "gm_per_um", "gds_per_um", "gmb_per_um"}
_POSITIVE = ("id", "gm", "gds", "gmb")


class _Curve:
    """One length at one |Vds| of a table, with its strong-inversion branch."""

    def __init__(self, length_um, figures):
        self.length_um = length_um
        self.figures = figures
        # Keep each gm/Id at its crossing nearest strong inversion
        gm_id = figures["gm_id"]
        branch, highest = [], -math.inf
        for index in range(len(gm_id) - 1, -1, -1):
            if gm_id[index] > highest:
                branch.append(index)
                highest = gm_id[index]
        self.branch = np.array(branch[::-1])
        self.gm_id_range = (float(gm_id[self.branch[-1]]), float(gm_id[self.branch[0]]))
        self.vgs_range = (float(figures["vgs"][0]), float(figures["vgs"][-1]))
        self.id_per_um_range = (float(figures["id_per_um"][0]), float(figures["id_per_um"][-1]))

    def _interpolate(self, name, position, grid, rows):
        values = self.figures[name][rows]
        if name in _LOGARITHMIC:
            return math.exp(np.interp(position, grid, np.log(values)))
        return float(np.interp(position, grid, values))

    def at_gm_id(self, gm_id):
        rows = self.branch[::-1]
        grid = self.figures["gm_id"][rows]
        return {name: self._interpolate(name, gm_id, grid, rows) for name in _FIELDS}

    def at_vgs(self, vgs):
        rows = np.arange(len(self.figures["vgs"]))
        grid = self.figures["vgs"]
        return {name: self._interpolate(name, vgs, grid, rows) for name in _FIELDS}

    def at_id_per_um(self, id_per_um):
        rows = np.arange(len(self.figures["vgs"]))
        grid = np.log(self.figures["id_per_um"])
        return {name: self._interpolate(name, math.log(id_per_um), grid, rows) for name in _FIELDS}


class Table:
    """The gm/Id table of one device at one corner, with one set of curves for each |Vds|."""

    def __init__(self, header, curves, path):
        self.header = header
        self.path = Path(path)
        self.device = header["device"]
        self.corner_name = header["corner"]["name"]
        self.width_um = float(header["width_um"])
        self.vds_values = tuple(float(vds) for vds in _vds_list(header))
        grouped = {vds: [] for vds in self.vds_values}
        for curve in curves:
            figures = {}
            for name, (column, per_width) in _FIELDS.items():
                values = np.array(curve[column], dtype=float)
                figures[name] = values / self.width_um if per_width else values
            vds = float(curve["vds"]) if _format(header) == FORMAT else self.vds_values[0]
            grouped[vds].append(_Curve(float(curve["length_um"]), figures))
        self._curves = {vds: sorted(group, key=lambda item: item.length_um) for vds, group in grouped.items()}
        self.lengths_um = tuple(curve.length_um for curve in self._curves[self.vds_values[0]])

    def curve(self, length_um, vds=VDS):
        """Tabulated figures of one length and |Vds| as numpy arrays, with the strong-inversion branch."""
        if length_um not in self.lengths_um:
            raise ValueError(f"L = {length_um:g} um is not a tabulated length of {self.device} at "
                             f"{self.corner_name}")
        if vds not in self.vds_values:
            raise ValueError(f"|Vds| = {vds:g} V is not a tabulated |Vds| of {self.device} at "
                             f"{self.corner_name}")
        curve = self._curves[vds][self.lengths_um.index(length_um)]
        return dict(curve.figures, branch=curve.branch)

    def _vds_bracket(self, vds):
        """The tabulated |Vds| values around a |Vds|, each with its weight."""
        values = self.vds_values
        if not (values[0] * (1 - 1e-9) <= vds <= values[-1] * (1 + 1e-9)):
            raise ValueError(f"|Vds| = {vds:.7g} V is outside the swept range {values[0]:.7g} to "
                             f"{values[-1]:.7g} V of {self.device} at {self.corner_name}")
        for value in values:
            if abs(vds - value) <= 1e-9 * value:
                return [(value, 1.0)]
        upper = int(np.searchsorted(values, vds))
        weight = (vds - values[upper - 1]) / (values[upper] - values[upper - 1])
        return [(values[upper - 1], 1.0 - weight), (values[upper], weight)]

    def _length_bracket(self, curves, length_um):
        lengths = self.lengths_um
        if not (lengths[0] * (1 - 1e-9) <= length_um <= lengths[-1] * (1 + 1e-9)):
            raise ValueError(f"L = {length_um:.7g} um is outside the table lengths {lengths[0]:.7g} to "
                             f"{lengths[-1]:.7g} um of {self.device} at {self.corner_name}")
        for index, length in enumerate(lengths):
            if abs(length_um - length) <= 1e-9 * length:
                return [(curves[index], 1.0)]
        upper = int(np.searchsorted(lengths, length_um))
        weight = (length_um - lengths[upper - 1]) / (lengths[upper] - lengths[upper - 1])
        return [(curves[upper - 1], 1.0 - weight), (curves[upper], weight)]

    def _bracket(self, length_um, vds):
        """The tabulated curves around a length and |Vds|, each with its weight.

        The weight of a curve is its length weight times its |Vds| weight, so the blend is the
        interpolation in length at each bracketing |Vds| followed by the one in |Vds|.
        """
        pairs = []
        for value, vds_weight in self._vds_bracket(vds):
            for curve, weight in self._length_bracket(self._curves[value], length_um):
                pairs.append((curve, vds_weight * weight))
        return pairs

    def gm_id_range(self, length_um, vds=VDS):
        """The reachable gm/Id at a length and |Vds|, lowest first."""
        pairs = self._bracket(length_um, vds)
        return (max(curve.gm_id_range[0] for curve, _ in pairs),
                min(curve.gm_id_range[1] for curve, _ in pairs))

    def vgs_range(self, length_um, vds=VDS):
        pairs = self._bracket(length_um, vds)
        return (max(curve.vgs_range[0] for curve, _ in pairs),
                min(curve.vgs_range[1] for curve, _ in pairs))

    def id_per_um_range(self, length_um, vds=VDS):
        pairs = self._bracket(length_um, vds)
        return (max(curve.id_per_um_range[0] for curve, _ in pairs),
                min(curve.id_per_um_range[1] for curve, _ in pairs))

    def _where(self, length_um, vds):
        return f"of {self.device} at {self.corner_name}, L = {length_um:.7g} um, |Vds| = {vds:.7g} V"

    def _blend(self, length_um, vds, method, position):
        result = dict.fromkeys(_FIELDS, 0.0)
        for curve, weight in self._bracket(length_um, vds):
            for name, value in getattr(curve, method)(position).items():
                result[name] += weight * value
        return OperatingPoint(length_um=length_um, vds=vds, **result)

    def at_gm_id(self, length_um, gm_id, vds=VDS):
        """Interpolated figures at a gm/Id on the strong-inversion side of the gm/Id peak.

        Where a curve has a local hump of gm/Id (the kit's pfet has one in moderate inversion),
        a gm/Id inside the hump maps to its crossing at the highest Vgs of that curve.
        """
        low, high = self.gm_id_range(length_um, vds)
        if not low <= gm_id <= high:
            raise ValueError(f"gm/Id = {gm_id:.7g} 1/V is outside the reachable range {low:.7g} to "
                             f"{high:.7g} 1/V {self._where(length_um, vds)}")
        return self._blend(length_um, vds, "at_gm_id", gm_id)

    def at_vgs(self, length_um, vgs, vds=VDS):
        """Interpolated figures at a gate-source voltage magnitude."""
        low, high = self.vgs_range(length_um, vds)
        if not low <= vgs <= high:
            raise ValueError(f"Vgs = {vgs:.7g} V is outside the swept range {low:.7g} to {high:.7g} V "
                             f"{self._where(length_um, vds)}")
        return self._blend(length_um, vds, "at_vgs", vgs)

    def at_id_per_um(self, length_um, id_per_um, vds=VDS):
        """Interpolated figures at a drain current density in A/um."""
        low, high = self.id_per_um_range(length_um, vds)
        if not low <= id_per_um <= high:
            raise ValueError(f"Id/W = {id_per_um:.7g} A/um is outside the swept range {low:.7g} to "
                             f"{high:.7g} A/um {self._where(length_um, vds)}")
        return self._blend(length_um, vds, "at_id_per_um", id_per_um)


def _vds_list(header):
    """The swept |Vds| values of a header; a format 1 table holds one."""
    return header["vds"] if _format(header) == FORMAT else [header["vds"]]


def _format(header):
    return header.get("format", 1)


def _device_type(device):
    for name, full in DEVICES.items():
        if device in (name, full):
            return name
    raise ValueError(f"device {device} is not one of {', '.join(DEVICES)}")


def _check(path, data, device, corner_name):
    """Fail with the path unless the data is a table of this device and corner."""
    if not isinstance(data, dict) or not isinstance(data.get("header"), dict):
        raise TableError(f"{path}: no header table")
    header = data["header"]
    for key in ("generator", "device", "corner", "vds", "width_um"):
        if key not in header:
            raise TableError(f"{path}: header has no {key}")
    version = _format(header)
    if version not in (1, FORMAT) or isinstance(version, bool):
        raise TableError(f"{path}: table format {version!r} is not 1 or {FORMAT}; run hone devices again")
    if header["device"] != DEVICES[device]:
        raise TableError(f"{path}: table of {header['device']}, expected {DEVICES[device]}")
    if not isinstance(header["corner"], dict) or header["corner"].get("name") != corner_name:
        raise TableError(f"{path}: table is not of corner {corner_name}")
    if not _positive(header["width_um"]):
        raise TableError(f"{path}: header width_um must be a positive number")
    if version == 1 and not _positive(header["vds"]):
        raise TableError(f"{path}: header vds of a format 1 table must be a positive number")
    vds_values = _vds_list(header)
    if not isinstance(vds_values, list) or not vds_values or not all(_positive(vds) for vds in vds_values):
        raise TableError(f"{path}: header vds must be a list of positive numbers")
    if any(second <= first for first, second in zip(vds_values[:-1], vds_values[1:])):
        raise TableError(f"{path}: header vds does not rise")
    curves = data.get("curves")
    if not isinstance(curves, list) or not curves:
        raise TableError(f"{path}: no curves")
    lengths = {vds: [] for vds in vds_values}
    for number, curve in enumerate(curves):
        where = f"{path}: curve {number}"
        if not isinstance(curve, dict):
            raise TableError(f"{where} is not a table")
        length = curve.get("length_um")
        if not _positive(length):
            raise TableError(f"{where}: length_um must be a positive number")
        vds = curve.get("vds") if version == FORMAT else vds_values[0]
        if vds is None:
            raise TableError(f"{where} (L = {length:g} um): no vds")
        if not _positive(vds) or vds not in lengths:
            raise TableError(f"{where} (L = {length:g} um): vds {vds!r} is not one of the header vds")
        lengths[vds].append(length)
        sizes = set()
        for column in COLUMNS:
            values = curve.get(column)
            if not isinstance(values, list) or not all(isinstance(value, (int, float))
                                                       for value in values):
                raise TableError(f"{where} (L = {length:g} um): {column} is not a list of numbers")
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{where} (L = {length:g} um): {column} holds a value that is not finite")
            sizes.add(len(values))
        if len(sizes) != 1 or sizes.pop() < 2:
            raise TableError(f"{where} (L = {length:g} um): columns differ in length or have fewer "
                             f"than 2 points")
        if np.any(np.diff(curve["vgs"]) <= 0):
            raise TableError(f"{where} (L = {length:g} um): vgs does not rise")
        if np.any(np.diff(curve["id_per_um"]) <= 0):
            raise TableError(f"{where} (L = {length:g} um): id_per_um does not rise with vgs")
        for column in _POSITIVE:
            if min(curve[column]) <= 0:
                raise TableError(f"{where} (L = {length:g} um): {column} is not positive")
    first = vds_values[0]
    for vds, tabulated in lengths.items():
        if len(set(tabulated)) != len(tabulated):
            raise TableError(f"{path}: a length is tabulated twice at |Vds| = {vds:g} V")
        if set(tabulated) != set(lengths[first]):
            raise TableError(f"{path}: lengths at |Vds| = {vds:g} V differ from those at {first:g} V")


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def load_table(folder, device, corner_name):
    """Read the table of a device (nfet, pfet or the kit name) at a corner from a folder."""
    device = _device_type(device)
    path = table_path(folder, device, corner_name)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read the device table ({error.strerror}); "
                         f"run hone devices first") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from error
    _check(path, data, device, corner_name)
    return Table(data["header"], data["curves"], path)
