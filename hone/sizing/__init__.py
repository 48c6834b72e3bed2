"""Sizing from the budgets."""

import sys
from pathlib import Path

from hone import spec
from hone.devices.table import TableError
from hone.ngspice import SimulationError
from hone.sizing import capacitors, comparator, ota, settling, switches


def add_command(subparsers):
    command = subparsers.add_parser("size", help="size the cells from the budgets and the device tables")
    command.add_argument("--design", default="designs/modulator.toml", help="design file")
    command.add_argument("--limits", default="signoff/modulator.limits.toml", help="limits file")
    command.add_argument("--rows", default="signoff/modulator.toml", help="configuration with the OTA rows")
    command.add_argument("--devices", default="build/devices", help="folder of the device tables")
    command.add_argument("--loop", default="build/loop.json", help="loop file with the capacitor units")
    command.add_argument("--runs", default="build/size", help="folder of the trimming runs")
    command.add_argument("--out", default="designs/modulator/sizes.toml", help="sizes file to write")
    command.set_defaults(run=run_command)


def size_ota(cell, budget, design, tables, corners, runs):
    """Size one OTA from its budget, trim its cascode bias and predict its figures."""
    print(f"hone size: {cell}, tail {budget.tail_current_a * 1e6:.0f} uA, loop UGF "
          f"{budget.ugf_hz / 1e6:.0f} MHz x {budget.ugf_guard}, swing {budget.swing_v} V x "
          f"{budget.swing_guard}, feedback factor {budget.feedback_factor}, load {budget.load_f * 1e12:.2f} pF")
    sizes = ota.size(design, tables, budget)
    print(f"hone size: trimming the cascode bias of {cell} at tt")
    sizes.predicted.update(ota.trim_bias(sizes, corners["tt"], tables, runs / cell))
    sizes.predicted.update(ota.predict(sizes, tables, budget, design, corners, runs / cell))
    print("\n".join(ota.device_rows(sizes.devices, 5)))
    for name, value in sizes.predicted.items():
        print(f"  predicted {name} = {value:.4g}")
    return sizes


def print_switches(switch_sizes):
    print("\n".join(ota.device_rows(switch_sizes.devices, 7)))
    print("\n".join(switches.summary(switch_sizes)))


def run_command(arguments):
    design = spec.load_design(arguments.design)
    limits = spec.load_limits(arguments.limits)
    corners = {corner.name: corner for corner in spec.corners(design, limits)}
    runs = Path(arguments.runs)
    try:
        tables = ota.load_tables(arguments.devices, corners)
        first_ota = size_ota("dsm_ota", ota.budget_from_rows(arguments.rows), design, tables, corners, runs)
        second_ota = size_ota("dsm_ota2", ota.budget_from_rows(arguments.rows, "ota2", **ota.SECOND), design,
                              tables, corners, runs)
        loop = capacitors.load_loop(arguments.loop)
        first = capacitors.size(loop)
        figures = first.figures
        print(f"hone size: dsm_integrator1, CS1 {figures['cs1_ff']:.1f} fF against the kT/C minimum of "
              f"{figures['cs1_ktc_min_ff']:.1f} fF, switches at {switches.SIZING_CORNER}")
        first_switches = switches.size(design, first, corners, runs / "dsm_integrator1")
        second = capacitors.size_second(loop)
        print(f"hone size: dsm_integrator2, a2 {second.figures['a2_drawn']:.4g} and a2*b "
              f"{second.figures['a2_b_drawn']:.4g} from whole units, switches at {switches.SIZING_CORNER}")
        second_switches = switches.size(design, second, corners, runs / "dsm_integrator2",
                                        cell=switches.SECOND)
        comparator_sizes = comparator.size(design, limits, tables, corners, runs / comparator.CELL)
    except (ota.SizingError, TableError, SimulationError, ValueError) as error:
        print(f"hone: error: {error}", file=sys.stderr)
        return 1
    units = first.units
    print(f"  CS1 {units['CS1']} units, CI1 {units['CI1']} units, CC {units['CC']} units, CR {units['CR']} "
          f"units, CG {first.cg_side_um:.2f} um square, noise share {figures['noise_share']:.3f}")
    print_switches(first_switches)
    units = second.units
    print(f"  CS2 {units['CS2']} units, CB {units['CB']} units, CI2 {units['CI2']} units, CC {units['CC']} "
          f"units, CR {units['CR']} units")
    print_switches(second_switches)
    print("\n".join(comparator.summary(comparator_sizes)))
    budgets = {"1": ["[dsm_integrator1.budget]", *capacitors.budget_lines(first),
                     *switches.budget_lines(first_switches)],
               "2": ["[dsm_integrator2.budget]", *capacitors.budget_lines(second),
                     *switches.budget_lines(second_switches)]}
    source = f"{arguments.design}, {arguments.rows}, {arguments.devices} and {arguments.loop}"
    tables = (ota.lines("dsm_ota", first_ota), ota.lines("dsm_ota2", second_ota),
              capacitors.capacitor_lines(first), switches.device_lines(first_switches), budgets["1"],
              capacitors.capacitor_lines(second, switches.SECOND),
              switches.device_lines(second_switches, switches.SECOND), budgets["2"],
              comparator.lines(comparator_sizes))

    # Predict settling from a transient of each largest step, with the charge kick and slewing
    settle_runs = runs / "settle"
    draft = settle_runs / "sizes.toml"
    ota.write(draft, source, tables)
    print(f"hone size: settle bench on the schematics at {', '.join(settling.CORNERS)}")
    try:
        predicted = settling.predict(draft.read_text(), corners, settle_runs)
    except (ota.SizingError, SimulationError) as error:
        print(f"hone: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(settling.summary(predicted)))
    for number, table in budgets.items():
        table.append(settling.budget_line(predicted, number))
    ota.write(arguments.out, source, tables)
    print(f"hone size: wrote {arguments.out}")
    return 0
