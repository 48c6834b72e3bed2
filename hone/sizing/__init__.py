"""Sizing from the budgets."""

import sys
from pathlib import Path

from hone import spec
from hone.devices.table import TableError
from hone.ngspice import SimulationError
from hone.sizing import capacitors, ota, settling, switches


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


def run_command(arguments):
    design = spec.load_design(arguments.design)
    limits = spec.load_limits(arguments.limits)
    corners = {corner.name: corner for corner in spec.corners(design, limits)}
    try:
        budget = ota.budget_from_rows(arguments.rows)
        tables = ota.load_tables(arguments.devices, corners)
        print(f"hone size: dsm_ota, tail {budget.tail_current_a * 1e6:.0f} uA, loop UGF "
              f"{budget.ugf_hz / 1e6:.0f} MHz x {budget.ugf_guard}, swing {budget.swing_v} V x "
              f"{budget.swing_guard}")
        sizes = ota.size(design, tables, budget)
        print("hone size: trimming the cascode bias at tt")
        sizes.predicted.update(ota.trim_bias(sizes, corners["tt"], tables, Path(arguments.runs)))
        sizes.predicted.update(ota.predict(sizes, tables, budget, design, corners, Path(arguments.runs)))
        integrator = capacitors.size(capacitors.load_loop(arguments.loop))
        figures = integrator.figures
        print(f"hone size: dsm_integrator1, CS1 {figures['cs1_ff']:.1f} fF against the kT/C minimum of "
              f"{figures['cs1_ktc_min_ff']:.1f} fF, switches at {switches.SIZING_CORNER}")
        switch_sizes = switches.size(design, integrator, corners, Path(arguments.runs) / "dsm_integrator1")
    except (ota.SizingError, TableError, SimulationError, ValueError) as error:
        print(f"hone: error: {error}", file=sys.stderr)
        return 1
    for name, device in sizes.devices.items():
        print(f"  {name:<5} {device['type']:<10} W {device['w']:8.2f} um  L {device['l']:.2f} um  "
              f"nf {device['nf']}")
    for name, value in sizes.predicted.items():
        print(f"  predicted {name} = {value:.4g}")
    units = integrator.units
    print(f"  CS1 {units['CS1']} units, CI1 {units['CI1']} units, CC {units['CC']} units, CR {units['CR']} "
          f"units, CG {integrator.cg_side_um:.2f} um square, noise share {figures['noise_share']:.3f}")
    for name, device in switch_sizes.devices.items():
        print(f"  {name:<7} {device['type']:<10} W {device['w']:8.2f} um  L {device['l']:.2f} um  "
              f"nf {device['nf']}")
    print("\n".join(switches.summary(switch_sizes)))
    budget_table = ["[dsm_integrator1.budget]", *capacitors.budget_lines(integrator),
                    *switches.budget_lines(switch_sizes)]
    source = f"{arguments.design}, {arguments.rows}, {arguments.devices} and {arguments.loop}"

    # Predict settling from a transient of the largest step, with the charge kick and slewing
    runs = Path(arguments.runs) / "settle"
    draft = runs / "sizes.toml"
    tables = (capacitors.capacitor_lines(integrator), switches.device_lines(switch_sizes), budget_table)
    ota.write(draft, sizes, source, tables)
    print(f"hone size: settle bench on the schematic at {', '.join(settling.CORNERS)}")
    try:
        predicted = settling.predict(draft.read_text(), corners, runs)
    except (ota.SizingError, SimulationError) as error:
        print(f"hone: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(settling.summary(predicted)))
    budget_table.append(settling.budget_line(predicted))
    ota.write(arguments.out, sizes, source, tables)
    print(f"hone size: wrote {arguments.out}")
    return 0
