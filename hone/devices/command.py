"""The hone devices command."""

import argparse
import sys
import time

from hone import spec
from hone.devices.sweep import DEVICES, LENGTHS_UM, VDS_VALUES, VGS_STEP, characterise, default_jobs
from hone.ngspice import SimulationError


def _positive_integer(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive integer")
    return value


def _positive_number(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def add_command(subparsers):
    command = subparsers.add_parser(
        "devices", help="gm/Id tables of nfet_01v8 and pfet_01v8 from ngspice sweeps at every corner")
    command.add_argument("--out", default="build/devices", help="folder of the tables")
    command.add_argument("--runs", help="folder of the ngspice run folders (default OUT/runs)")
    command.add_argument("--jobs", type=_positive_integer, default=default_jobs(),
                         help="parallel ngspice runs (default: cores, at most 2)")
    command.add_argument("--corner", action="append", help="corner name, repeatable (default: all)")
    command.add_argument("--device", action="append", choices=list(DEVICES),
                         help="device type, repeatable (default: both)")
    command.add_argument("--length", action="append", type=_positive_number,
                         help="gate length in um, repeatable (default: "
                              f"{', '.join(f'{length:g}' for length in LENGTHS_UM)})")
    command.add_argument("--vds", action="append", type=_positive_number,
                         help="|Vds| of a sweep in V, repeatable (default: "
                              f"{', '.join(f'{vds:g}' for vds in VDS_VALUES)}; values above the "
                              "corner's VDD are left out)")
    command.add_argument("--vgs-step", type=_positive_number, default=VGS_STEP,
                         help="|Vgs| step of the sweep in V")
    command.add_argument("--design", default="designs/modulator.toml", help="design file")
    command.add_argument("--limits", default="signoff/modulator.limits.toml", help="limits file")
    command.set_defaults(run=run_command)
    return command


def command_line(arguments):
    """The hone devices command that reproduces a run, for the table headers."""
    words = ["hone", "devices", "--out", arguments.out]
    if arguments.runs:
        words += ["--runs", arguments.runs]
    for name in arguments.corner or ():
        words += ["--corner", name]
    for name in arguments.device or ():
        words += ["--device", name]
    for length in arguments.length or ():
        words += ["--length", f"{length:g}"]
    for vds in arguments.vds or ():
        words += ["--vds", f"{vds:g}"]
    if arguments.vgs_step != VGS_STEP:
        words += ["--vgs-step", f"{arguments.vgs_step:g}"]
    return " ".join(words)


def run_command(arguments):
    design = spec.load_design(arguments.design)
    limits = spec.load_limits(arguments.limits)
    corners = spec.corners(design, limits)
    if arguments.corner:
        known = {corner.name: corner for corner in corners}
        unknown = [name for name in arguments.corner if name not in known]
        if unknown:
            print(f"hone: error: corner {', '.join(unknown)} is not one of {', '.join(known)}",
                  file=sys.stderr)
            return 2
        corners = [known[name] for name in dict.fromkeys(arguments.corner)]
    devices = tuple(dict.fromkeys(arguments.device)) if arguments.device else tuple(DEVICES)
    lengths = tuple(dict.fromkeys(arguments.length)) if arguments.length else LENGTHS_UM
    drains = tuple(sorted(set(arguments.vds))) if arguments.vds else VDS_VALUES
    print(f"devices: {len(devices)} devices x {len(corners)} corners, {len(lengths)} lengths, "
          f"|Vds| = {', '.join(f'{vds:g}' for vds in drains)} V, {arguments.jobs} workers", flush=True)
    started = time.monotonic()
    try:
        paths = characterise(corners, arguments.out, arguments.jobs, devices=devices, lengths_um=lengths,
                             vds_values=drains, vgs_step=arguments.vgs_step, run_folder=arguments.runs,
                             command=command_line(arguments))
    except (SimulationError, ValueError) as error:
        print(f"hone: error: {error}", file=sys.stderr)
        return 1
    print(f"devices: {len(paths)} tables in {time.monotonic() - started:.1f} s", flush=True)
    return 0
