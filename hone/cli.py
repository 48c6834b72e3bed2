"""The hone command."""

import argparse
import sys

from hone import merge, spec
from hone.devices import command as devices
from hone.checks import command as checks
from hone import netlist
from hone import sizing
from hone.layout import command as layouts
from hone.loop import command as loops

_PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
             (1e-12, "p"), (1e-15, "f"))


def engineering(value, unit):
    """A value with an SI prefix, such as 25.6 MHz."""
    for scale, prefix in _PREFIXES:
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def spec_command(arguments):
    design = spec.load_design(arguments.design)
    limits = spec.load_limits(arguments.limits)
    all_corners = spec.corners(design, limits)

    # Build the summary before printing, so an error prints nothing
    rows = [
        ("order", f"{design.order} ({design.topology})"),
        ("OSR", f"{design.osr}"),
        ("fs", engineering(design.sample_rate_hz, "Hz")),
        ("band", engineering(design.band_hz, "Hz")),
        ("full scale", f"{design.full_scale_v:.4g} V differential peak"),
        ("VREFP", f"{design.vrefp_v:.4g} V"),
        ("VREFN", f"{design.vrefn_v:.4g} V"),
        ("VCM", f"{design.vcm_v:.4g} V"),
        ("VCMI", f"{design.vcmi_v:.4g} V"),
        ("IBIAS", engineering(design.ibias_a, "A")),
        ("VDDA", f"{design.vdda_v:.4g} V, {design.vdda_min_v:.4g} V to {design.vdda_max_v:.4g} V"),
        ("rows", f"{len(limits.specs)} in {limits.path}"),
    ]
    if design.adder:
        rows[-1:-1] = [("adder unit", engineering(design.adder.unit_f, "F")),
                       ("comparator", f"{engineering(design.adder.comparator_input_f, 'F')} on the adder node")]
    lines = [f"{name:<12}{value}" for name, value in rows]
    lines.append("")
    lines.append(f"{'corner':<12}{'process':<9}{'vdd':<8}{'temp':<8}{'res':<6}{'cap':<6}use")
    signed_off = len(limits.corners)
    for number, corner in enumerate(all_corners):
        use = "sign-off" if number < signed_off else "sizing"
        vdd, temp = f"{corner.vdd:g} V", f"{corner.temp:g} C"
        lines.append(f"{corner.name:<12}{corner.process:<9}{vdd:<8}{temp:<8}{corner.res:<6}"
                     f"{corner.cap:<6}{use}")
    print("\n".join(lines))
    return 0


def parser():
    parser = argparse.ArgumentParser(
        prog="hone", description="Second-order delta-sigma modulators from specification to sign-off")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # Add hone spec
    command = commands.add_parser("spec", help="check the design and limits files and print a summary")
    command.add_argument("--design", default="designs/modulator.toml", help="design file")
    command.add_argument("--limits", default="signoff/modulator.limits.toml", help="limits file")
    command.set_defaults(run=spec_command)
    loops.add_command(commands)
    devices.add_command(commands)
    checks.add_command(commands)
    sizing.add_command(commands)
    netlist.add_command(commands)
    layouts.add_command(commands)
    merge.add_command(commands)
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except spec.SpecError as error:
        print(f"hone: error: {error}", file=sys.stderr)
        return 2
