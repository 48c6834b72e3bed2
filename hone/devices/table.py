"""gm/Id tables and their interpolation."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hone.devices.sweep import COLUMNS, DEVICES, table_path


class TableError(ValueError):
    """A device table that is missing or cannot be read."""


@dataclass(frozen=True)
class OperatingPoint:
    """Figures of one bias point, per um of gate width where the name says so."""

    length_um: float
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
    """One length of a table, with its strong-inversion branch."""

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
    """The gm/Id table of one device at one corner."""

    def __init__(self, header, curves, path):
        self.header = header
        self.path = Path(path)
        self.device = header["device"]
        self.corner_name = header["corner"]["name"]
        self.vds = float(header["vds"])
        self.width_um = float(header["width_um"])
        self._curves = []
        for curve in sorted(curves, key=lambda item: item["length_um"]):
            figures = {}
            for name, (column, per_width) in _FIELDS.items():
                values = np.array(curve[column], dtype=float)
                figures[name] = values / self.width_um if per_width else values
            self._curves.append(_Curve(float(curve["length_um"]), figures))
        self.lengths_um = tuple(curve.length_um for curve in self._curves)

    def curve(self, length_um):
        """Tabulated figures of one length as numpy arrays, with the strong-inversion branch."""
        if length_um not in self.lengths_um:
            raise ValueError(f"L = {length_um:g} um is not a tabulated length of {self.device} at "
                             f"{self.corner_name}")
        curve = self._curves[self.lengths_um.index(length_um)]
        return dict(curve.figures, branch=curve.branch)

    def _bracket(self, length_um):
        """The tabulated curves around a length, each with its weight."""
        lengths = self.lengths_um
        if not (lengths[0] * (1 - 1e-9) <= length_um <= lengths[-1] * (1 + 1e-9)):
            raise ValueError(f"L = {length_um:.7g} um is outside the table lengths {lengths[0]:.7g} to "
                             f"{lengths[-1]:.7g} um of {self.device} at {self.corner_name}")
        for index, length in enumerate(lengths):
            if abs(length_um - length) <= 1e-9 * length:
                return [(self._curves[index], 1.0)]
        upper = int(np.searchsorted(lengths, length_um))
        weight = (length_um - lengths[upper - 1]) / (lengths[upper] - lengths[upper - 1])
        return [(self._curves[upper - 1], 1.0 - weight), (self._curves[upper], weight)]

    def gm_id_range(self, length_um):
        """The reachable gm/Id at a length, lowest first."""
        pairs = self._bracket(length_um)
        return (max(curve.gm_id_range[0] for curve, _ in pairs),
                min(curve.gm_id_range[1] for curve, _ in pairs))

    def vgs_range(self, length_um):
        pairs = self._bracket(length_um)
        return (max(curve.vgs_range[0] for curve, _ in pairs),
                min(curve.vgs_range[1] for curve, _ in pairs))

    def id_per_um_range(self, length_um):
        pairs = self._bracket(length_um)
        return (max(curve.id_per_um_range[0] for curve, _ in pairs),
                min(curve.id_per_um_range[1] for curve, _ in pairs))

    def _blend(self, length_um, pairs, method, position):
        result = dict.fromkeys(_FIELDS, 0.0)
        for curve, weight in pairs:
            for name, value in getattr(curve, method)(position).items():
                result[name] += weight * value
        return OperatingPoint(length_um=length_um, **result)

    def at_gm_id(self, length_um, gm_id):
        """Interpolated figures at a gm/Id on the strong-inversion side of the gm/Id peak.

        Where the curve has a local hump of gm/Id (the kit's pfet has one in moderate inversion),
        a gm/Id inside the hump maps to its crossing at the highest Vgs.
        """
        low, high = self.gm_id_range(length_um)
        if not low <= gm_id <= high:
            raise ValueError(f"gm/Id = {gm_id:.7g} 1/V is outside the reachable range {low:.7g} to "
                             f"{high:.7g} 1/V of {self.device} at {self.corner_name}, "
                             f"L = {length_um:.7g} um")
        return self._blend(length_um, self._bracket(length_um), "at_gm_id", gm_id)

    def at_vgs(self, length_um, vgs):
        """Interpolated figures at a gate-source voltage magnitude."""
        low, high = self.vgs_range(length_um)
        if not low <= vgs <= high:
            raise ValueError(f"Vgs = {vgs:.7g} V is outside the swept range {low:.7g} to {high:.7g} V "
                             f"of {self.device} at {self.corner_name}, L = {length_um:.7g} um")
        return self._blend(length_um, self._bracket(length_um), "at_vgs", vgs)

    def at_id_per_um(self, length_um, id_per_um):
        """Interpolated figures at a drain current density in A/um."""
        low, high = self.id_per_um_range(length_um)
        if not low <= id_per_um <= high:
            raise ValueError(f"Id/W = {id_per_um:.7g} A/um is outside the swept range {low:.7g} to "
                             f"{high:.7g} A/um of {self.device} at {self.corner_name}, "
                             f"L = {length_um:.7g} um")
        return self._blend(length_um, self._bracket(length_um), "at_id_per_um", id_per_um)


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
    if header["device"] != DEVICES[device]:
        raise TableError(f"{path}: table of {header['device']}, expected {DEVICES[device]}")
    if not isinstance(header["corner"], dict) or header["corner"].get("name") != corner_name:
        raise TableError(f"{path}: table is not of corner {corner_name}")
    for key in ("vds", "width_um"):
        if not isinstance(header[key], (int, float)) or not header[key] > 0:
            raise TableError(f"{path}: header {key} must be a positive number")
    curves = data.get("curves")
    if not isinstance(curves, list) or not curves:
        raise TableError(f"{path}: no curves")
    lengths = []
    for number, curve in enumerate(curves):
        where = f"{path}: curve {number}"
        if not isinstance(curve, dict):
            raise TableError(f"{where} is not a table")
        length = curve.get("length_um")
        if not isinstance(length, (int, float)) or not length > 0:
            raise TableError(f"{where}: length_um must be a positive number")
        lengths.append(length)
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
    if len(set(lengths)) != len(lengths):
        raise TableError(f"{path}: a length is tabulated twice")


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
