"""Capacitors of the integrators."""

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from hone import ngspice
from hone.loop import simulate, spectrum, study
from hone.sizing.ota import SizingError

BOLTZMANN = 1.380649e-23
NOISE_TEMPERATURE_K = 398.15
THERMAL_MARGIN_DB = 13.0
GRID_UM = 0.01
# Size the CMFB from settle runs on the schematic. CC of 2 units settles to 0.01 % at ss_hot, and 8 units
# to 0.05 % under their load. The output common mode moves by the charge that clock lines couple into
# the refresh node over CR: 146 mV with 1 unit and 35 mV with 4 units for the 10 fC of the first layout.
CC_UNITS = 2
CR_UNITS = 4
QUANTIZATION_SOURCE = ("behavioural loop of hone.loop with the coefficients of the loop file, one SNDR "
                       "bench frame from rest (-6 dBFS on bin 7 of 2048, 64 lead clocks, Hann)")

KIT_MODELS = "sky130A/libs.tech/ngspice"
MIM_MODEL = "capacitors/sky130_fd_pr__model__cap_mim.model.spice"
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"
# The formula that mim_side() solves. A kit model with another one fails the stage.
MIM_FORMULA = {"wc": "w+m3_dw*1e6+tol_m3*1e6", "carea": "camimc*(wc)*(lc)", "cperim": "cpmimc*((wc)+(lc))*2"}
MIM_PARAMETERS = {"camimc": "r+c/res_typical__cap_typical__lin.spice",
                  "cpmimc": "r+c/res_typical__cap_typical__lin.spice",
                  "m3_dw": "sky130_fd_pr__model__r+c.model.spice",
                  "tol_m3": "r+c/res_typical__cap_typical.spice"}


@dataclass
class Capacitors:
    """Unit counts of an integrator's capacitors, the side of CG where it has one, and its budget figures."""

    units: dict
    unit_f: float
    cg_side_um: float | None = None
    cg_f: float | None = None
    figures: dict = field(default_factory=dict)

    def farads(self, name):
        return self.cg_f if name == "CG" else self.units[name] * self.unit_f


@dataclass(frozen=True)
class MimCoefficients:
    """Typical cap_mim_m3_1 per area and per perimeter, and the kit's change of the drawn side."""

    area_f_per_um2: float
    perimeter_f_per_um: float
    side_change_um: float

    def capacitance(self, side_um):
        side = side_um + self.side_change_um
        return self.area_f_per_um2 * side * side + self.perimeter_f_per_um * 4 * side


def load_loop(path):
    """Read the loop file that hone loop writes."""
    path = Path(path)
    try:
        loop = json.loads(path.read_text())
        first = loop["capacitors"]["integrator1"]
        second = loop["capacitors"]["integrator2"]
        coefficients = {name: float(loop["coefficients"][name]) for name in ("a1", "a2", "b", "g")}
        values = dict(coefficients=coefficients,
                      osr=int(loop["osr"]), full_scale_v=float(loop["full_scale_v"]),
                      unit_f=float(loop["capacitors"]["unit_f"]), cs1=first["CS1"], ci1=first["CI1"],
                      cg_f=float(first["CG_f"]), cs2=second["CS2"], cb=second["CB"], ci2=second["CI2"])
    except FileNotFoundError:
        raise SizingError(f"{path}: no such loop file, run `make loop`") from None
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: not a loop file of hone loop ({type(error).__name__}: {error})") from None
    for name in ("cs1", "ci1", "cs2", "cb", "ci2"):
        if isinstance(values[name], bool) or not isinstance(values[name], int) or values[name] <= 0:
            raise SizingError(f"{path}: {name.upper()} must be a positive unit count, not {values[name]!r}")
    return values


def quantization_noise(loop):
    """In-band quantization noise in V^2 of the ideal loop and its SQNR in dB, on one bench frame."""
    coefficients = loop["coefficients"]
    run = simulate.boser_wooley(study.bench_input(), coefficients["a1"], coefficients["a2"],
                                coefficients["b"], coefficients["g"])
    signal, noise = spectrum.band_powers(run.bits[study.BENCH_LEAD:], study.BENCH_FRAME, study.BENCH_BIN,
                                         loop["osr"])
    power = (study.BENCH_AMPLITUDE * loop["full_scale_v"]) ** 2 / 2
    return float(power * noise / signal), float(10 * math.log10(signal / noise))


def thermal_budget(quantization_noise_v2):
    """In-band thermal noise allowed, THERMAL_MARGIN_DB below the quantization noise."""
    return quantization_noise_v2 / 10 ** (THERMAL_MARGIN_DB / 10)


def sampled_noise(cs1_f, osr, temperature_k=NOISE_TEMPERATURE_K):
    """In-band noise of the differential integrator's sampling, 8kT/(CS1*OSR)."""
    return 8 * BOLTZMANN * temperature_k / (cs1_f * osr)


def ktc_minimum(quantization_noise_v2, osr, temperature_k=NOISE_TEMPERATURE_K):
    """Least CS1 whose sampled noise stays within the thermal budget, which leaves none to the OTA."""
    if not quantization_noise_v2 > 0:
        raise SizingError(f"the quantization noise of {quantization_noise_v2} V^2 is not positive")
    allowed = thermal_budget(quantization_noise_v2)
    return 8 * BOLTZMANN * temperature_k / (osr * allowed)


def _parameter(text, name, path):
    pattern = rf"^\s*\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)(u?)\s*(?:;.*)?$"
    matches = re.findall(pattern, text, re.M | re.I)
    if len(matches) != 1:
        raise SizingError(f"{path}: {len(matches)} values of {name}, not one")
    number, micro = matches[0]
    try:
        value = float(number)
    except ValueError:
        raise SizingError(f"{path}: {name} = {number} is not a number") from None
    return value * 1e-6 if micro else value


def mim_coefficients(root=None):
    """Read the typical area and perimeter capacitance of cap_mim_m3_1 from the kit's ngspice models."""
    folder = Path(root if root is not None else ngspice.pdk_root()) / KIT_MODELS
    wrapper = folder / MIM_MODEL
    try:
        include = re.search(rf'^\.include\s+"?([^"\s]*{MIM_CELL}\.model\.spice)"?', wrapper.read_text(), re.M)
        if not include:
            raise SizingError(f"{wrapper}: no .include of the {MIM_CELL} model")
        model = (wrapper.parent / include[1]).resolve()
        text = model.read_text()
    except OSError as error:
        raise SizingError(f"cap_mim_m3_1 model: {error}") from None

    # Check that the model is the formula solved here
    cell = re.search(rf"^\.subckt\s+{MIM_CELL}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not cell:
        raise SizingError(f"{model}: no subcircuit {MIM_CELL}")
    expressions = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*'([^']*)'", cell[1], re.M))
    for name, formula in MIM_FORMULA.items():
        if expressions.get(name, "").replace(" ", "") != formula:
            raise SizingError(f"{model}: {name} is {expressions.get(name)!r}, not {formula!r}")

    values = {}
    for name, relative in MIM_PARAMETERS.items():
        path = folder / relative
        try:
            values[name] = _parameter(path.read_text(), name, path)
        except OSError as error:
            raise SizingError(f"cap_mim_m3_1 parameter {name}: {error}") from None
    return MimCoefficients(values["camimc"], values["cpmimc"], (values["m3_dw"] + values["tol_m3"]) * 1e6)


def mim_side(capacitance_f, coefficients):
    """Side w = l of a square cap_mim_m3_1 of a capacitance, on the grid."""
    area, perimeter = coefficients.area_f_per_um2, coefficients.perimeter_f_per_um
    # Solve area*s^2 + 4*perimeter*s = C for the side s that the kit sees
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance_f)) / (2 * area)
    drawn = round(round((side - coefficients.side_change_um) / GRID_UM) * GRID_UM, 2)
    if drawn <= 0:
        raise SizingError(f"a capacitance of {capacitance_f * 1e15:.3g} fF needs no cap_mim_m3_1")
    return drawn


def check_cmfb_units(cc_units, cr_units):
    for name, units in (("CC", cc_units), ("CR", cr_units)):
        if isinstance(units, bool) or not isinstance(units, int) or units <= 0:
            raise SizingError(f"{name} must be a positive unit count, not {units!r}")


def size(loop, cc_units=CC_UNITS, cr_units=CR_UNITS, coefficients=None):
    """Check CS1 of the loop against the kT/C minimum and take CI1, CG, CC and CR.

    coefficients of cap_mim_m3_1 default to the kit's.
    """
    check_cmfb_units(cc_units, cr_units)
    unit, cs1 = loop["unit_f"], loop["cs1"]
    quantization, sqnr = quantization_noise(loop)
    minimum = ktc_minimum(quantization, loop["osr"])
    if cs1 * unit < minimum:
        raise SizingError(f"CS1 of {cs1} units ({cs1 * unit * 1e15:.1f} fF) is below the kT/C minimum of "
                          f"{minimum * 1e15:.1f} fF, {math.ceil(minimum / unit)} units: the in-band "
                          f"quantization noise is {quantization:.4g} V^2 (SQNR {sqnr:.2f} dB), so raise "
                          "cs1_f of the design and rerun hone loop")

    # Check CI1 against a1 of the loop
    a1 = loop["coefficients"]["a1"]
    if round(cs1 / a1) != loop["ci1"]:
        raise SizingError(f"CI1 of {loop['ci1']} units is not CS1/a1 = {cs1}/{a1:.6g}")

    coefficients = coefficients or mim_coefficients()
    side = mim_side(loop["cg_f"], coefficients)
    noise = sampled_noise(cs1 * unit, loop["osr"])
    allowed = thermal_budget(quantization)
    figures = {
        "quantization_noise_source": QUANTIZATION_SOURCE,
        "sqnr_db": sqnr,
        "quantization_noise_v2": quantization,
        "thermal_margin_db": THERMAL_MARGIN_DB,
        "thermal_budget_v2": allowed,
        "temperature_k": NOISE_TEMPERATURE_K,
        "cs1_ktc_min_ff": minimum * 1e15,
        "cs1_ff": cs1 * unit * 1e15,
        "ktc_noise_v2": noise,
        "noise_share": noise / allowed,
        "ota_noise_share": 1 - noise / allowed,
        "cg_target_ff": loop["cg_f"] * 1e15,
        "cg_drawn_ff": coefficients.capacitance(side) * 1e15,
    }
    units = {"CS1": cs1, "CI1": loop["ci1"], "CC": cc_units, "CR": cr_units}
    return Capacitors(units, unit, side, loop["cg_f"], figures)


def size_second(loop, cc_units=CC_UNITS, cr_units=CR_UNITS, tolerance=1e-3):
    """Take CS2, CB and CI2 of the loop and check them against its a2 and a2*b; CC and CR as in integrator 1.

    The loop file's coefficients are those of its whole units, so the ratios match to rounding.
    Integrator 2's sampling noise reaches the input divided by integrator 1's gain, so kT/C sets no
    floor here.
    """
    check_cmfb_units(cc_units, cr_units)
    coefficients = loop["coefficients"]
    cs2, cb, ci2 = loop["cs2"], loop["cb"], loop["ci2"]
    figures = {"a2": coefficients["a2"], "a2_drawn": cs2 / ci2,
               "a2_b": coefficients["a2"] * coefficients["b"], "a2_b_drawn": cb / ci2}
    for name in ("a2", "a2_b"):
        if abs(figures[f"{name}_drawn"] / figures[name] - 1) > tolerance:
            raise SizingError(f"CS2, CB and CI2 of {cs2}, {cb} and {ci2} units give {name} = "
                              f"{figures[name + '_drawn']:.4g}, not the loop's {figures[name]:.4g}")
    units = {"CS2": cs2, "CB": cb, "CI2": ci2, "CC": cc_units, "CR": cr_units}
    return Capacitors(units, loop["unit_f"], figures=figures)


def toml_value(value):
    """A figure as a TOML value."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return f"{value:.6g}"


def capacitor_lines(capacitors, cell="dsm_integrator1"):
    """The [CELL.capacitors] table."""
    lines = [f"[{cell}.capacitors]"]
    lines += [f"{name} = {{ units = {units} }}" for name, units in capacitors.units.items()]
    if capacitors.cg_side_um is not None:
        lines.append(f"CG = {{ w = {capacitors.cg_side_um:.2f}, l = {capacitors.cg_side_um:.2f} }}")
    return lines


def budget_lines(capacitors):
    """The capacitor figures of an integrator's budget table."""
    return [f"{name} = {toml_value(value)}" for name, value in capacitors.figures.items()]
