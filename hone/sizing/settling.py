"""Settling of both integrators from their bench."""

import math
import tomllib
from pathlib import Path

from hone import benches, netlist
from hone.sizing.ota import SizingError

# Hold the sizing to half the settling row, the guard band that extraction eats into
BUDGET_PCT = 0.05
CORNERS = ("ss_hot", "tt", "ff_cold", "ss_cold")
CELLS = ("dsm_ota", "dsm_ota2", "dsm_integrator1", "dsm_integrator2")
INTEGRATORS = ("1", "2")
DIRECTIONS = ("up", "down")
FIGURES = ("error_pct", *(f"{name}{number}_{unit}" for number in INTEGRATORS
                          for name, unit in (("error", "pct"), ("common_mode", "mv"), ("summing", "mv"))),
           *(f"step{number}_{direction}_v" for number in INTEGRATORS for direction in DIRECTIONS))


def read_figures(values, names, bench, where):
    """The figures NAMES of a bench's run, or SizingError for one that is missing or not a finite number."""
    found = {}
    for name in names:
        value = values.get(name)
        if value is None:
            raise SizingError(f"{where}: the {bench} bench printed no {name}")
        if not math.isfinite(value):
            raise SizingError(f"{where}: the {bench} bench printed {name} = {value}")
        found[name] = value
    return found


def figures(values, where):
    """The settle bench's figures."""
    return read_figures(values, FIGURES, "settle", where)


def predict(sizes_text, corners, folder, names=CORNERS):
    """Run the settle bench on the schematics of the sizes at each named corner, one run at a time."""
    folder = Path(folder)
    sizes = tomllib.loads(sizes_text)
    netlist_folder = folder / "netlist"
    netlist_folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in CELLS:
        path = netlist_folder / f"{cell}.spice"
        path.write_text(netlist.render(cell, sizes))
        paths.append(path)
    results = {}
    for name in names:
        run_folder = folder / f"settle_{name}"
        values = benches.run("settle", corners[name], paths, run_folder)
        results[name] = figures(values, run_folder)
    return results


def summary(results):
    """Lines for each corner and integrator, with the budget beside the predicted error."""
    return [f"  integrator {number} at {name:<8} error {found[f'error{number}_pct']:.4f} % against the "
            f"budget of {BUDGET_PCT} %, output common mode {found[f'common_mode{number}_mv']:.1f} mV off VCM, "
            f"summing nodes {found[f'summing{number}_mv']:.1f} mV off VCMI"
            for name, found in results.items() for number in INTEGRATORS]


def budget_line(results, number):
    """The settling entry of integrator NUMBER's budget table."""
    entries = [f"budget_pct = {BUDGET_PCT}"]
    for name, found in results.items():
        entries += [f"error_{name}_pct = {found[f'error{number}_pct']:.4g}",
                    f"common_mode_{name}_mv = {found[f'common_mode{number}_mv']:.4g}"]
    return f"settling = {{ {', '.join(entries)} }}"
