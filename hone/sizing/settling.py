"""Settling of the first integrator from its bench."""

import math
import tomllib
from pathlib import Path

from hone import benches, netlist
from hone.sizing.ota import SizingError

# Hold the sizing to half the settling row, the guard band that extraction eats into
BUDGET_PCT = 0.05
CORNERS = ("ss_hot", "tt", "ff_cold", "ss_cold")
FIGURES = ("error1_pct", "common_mode_mv", "summing_mv", "step_v")


def figures(values, where):
    """The settle bench's figures, or SizingError for one that is missing or not a finite number."""
    found = {}
    for name in FIGURES:
        value = values.get(name)
        if value is None:
            raise SizingError(f"{where}: the settle bench printed no {name}")
        if not math.isfinite(value):
            raise SizingError(f"{where}: the settle bench printed {name} = {value}")
        found[name] = value
    return found


def predict(sizes_text, corners, folder, names=CORNERS):
    """Run the settle bench on the schematic of the sizes at each named corner, one run at a time."""
    folder = Path(folder)
    sizes = tomllib.loads(sizes_text)
    netlist_folder = folder / "netlist"
    netlist_folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in ("dsm_ota", "dsm_integrator1"):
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
    """One line for each corner, with the budget beside the predicted error."""
    return [f"  settling at {name:<8} error {found['error1_pct']:.4f} % against the budget of {BUDGET_PCT} %, "
            f"output common mode {found['common_mode_mv']:.1f} mV off VCM, summing nodes "
            f"{found['summing_mv']:.1f} mV off VCMI" for name, found in results.items()]


def budget_line(results):
    """The settling entry of the [dsm_integrator1.budget] table."""
    entries = [f"budget_pct = {BUDGET_PCT}"]
    for name, found in results.items():
        entries += [f"error_{name}_pct = {found['error1_pct']:.4g}",
                    f"common_mode_{name}_mv = {found['common_mode_mv']:.4g}"]
    return f"settling = {{ {', '.join(entries)} }}"
