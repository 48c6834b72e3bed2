"""The hone loop command."""

import json
import math
import sys
from pathlib import Path

import sympy

from hone import spec
from hone.loop import scaling, simulate, topology, zeros

# The SNDR bench's level, -6 dBFS, for the quantizer gain
GAIN_LEVEL = 10 ** (-6 / 20)
INPUT_FAMILIES = ("sine", "dc +", "dc -")


def add_command(subparsers):
    command = subparsers.add_parser(
        "loop", help="solve, place the NTF zeros, range-scale and write the loop coefficients")
    command.add_argument("--design", default="designs/modulator.toml", help="design file")
    command.add_argument("--out", default="build/loop.json", help="loop file to write")
    command.set_defaults(run=run_command)


def gain_input():
    """The bench's -6 dBFS tone at 7/2048 of the sample rate, as the scaling sine runs it."""
    return simulate.tone(scaling.SINE_POINTS, scaling.SINE_CYCLES, GAIN_LEVEL)


def design_loop(design):
    """The loop of a design as a dictionary, ready for build/loop.json."""
    if design.topology == "silva-steensgaard":
        return feedforward_loop(design)
    plan = design.loop
    capacitors, (a1, a2, b, g), table = scaling.realise(plan, design.osr, design.full_scale_v)

    # Linearise the quantizer at the bench's tone
    gain = scaling.quantizer_gain(a1, a2, b, g, gain_input())
    transfer = topology.boser_wooley(*(sympy.Float(value) for value in (a1, gain * a2, b, g / gain)))
    loop = common(design, transfer, table, gain, a2 * g, b / a1)
    loop["coefficients"] = {"a1": a1, "a2": a2, "b": b, "g": g}
    loop["capacitors"] = capacitor_units(capacitors, {"CS2": capacitors.cs2, "CB": capacitors.cb,
                                                      "CI2": capacitors.ci2})
    return loop


def feedforward_loop(design):
    """The Silva-Steensgaard loop of a design, with its passive adder, as a dictionary."""
    plan = design.loop
    capacitors, (a1, a2, c1, c2, g), table = scaling.feedforward_realise(plan, design.osr, design.full_scale_v)

    # Linearise the quantizer at the bench's tone
    gain = scaling.feedforward_quantizer_gain(a1, a2, c1, c2, g, gain_input())
    transfer = topology.silva_steensgaard(*(sympy.Float(value) for value in (a1, a2, c1, c2, g)),
                                          gain=sympy.Float(gain))
    loop = common(design, transfer, table, gain, a2 * g, a1 * c1)
    loop["coefficients"] = {"a1": a1, "a2": a2, "c1": c1, "c2": c2, "g": g}
    adder = capacitors.adder
    loop["capacitors"] = capacitor_units(capacitors, {"CS2": capacitors.cs2, "CI2": capacitors.ci2})
    loop["adder"] = {
        "unit_f": design.adder.unit_f,
        "Cu": adder.cu, "C1": adder.c1, "C2": adder.c2,
        "reset_phase": "P1", "sum_phase": "P2",
        "comparator_input_f": design.adder.comparator_input_f,
        "attenuation": scaling.attenuation(adder, design.adder.unit_f, design.adder.comparator_input_f),
    }
    return loop


def capacitor_units(capacitors, second):
    """The capacitors key of the loop file, with integrator 2's units SECOND."""
    return {"unit_f": scaling.UNIT_CAPACITOR_F,
            "integrator1": {"CS1": capacitors.cs1, "CI1": capacitors.ci1, "CG_f": capacitors.cg_f},
            "integrator2": second, "units_per_side": capacitors.units}


def common(design, transfer, table, gain, resonator, feedback_ratio):
    """The keys that both loops write: the design, the NTF and STF at the quantizer gain, the
    realised resonator gain a2*g and feedback ratio, and the peaks."""
    plan = design.loop
    angle = zeros.zero_angle(plan.zero_share, design.osr)
    first, second = scaling.largest(table)
    ntf = topology.polynomial(transfer.ntf)
    stf = topology.polynomial(transfer.stf)

    def integrator(peak, swing_v):
        return {"peak_v": peak.value * design.full_scale_v, "ota_swing_v": swing_v,
                "share": peak.value * design.full_scale_v / swing_v, "case": peak.case}

    # Split the peaks by kind of input
    families = {}
    for family in INPUT_FAMILIES:
        first_family, second_family = scaling.largest(table, family)
        families[family.strip()] = {"integrator1_v": first_family.value * design.full_scale_v,
                                    "integrator2_v": second_family.value * design.full_scale_v}

    ratio = zeros.noise_ratio()
    return {
        "generated_by": f"hone loop --design {design.path}",
        "topology": design.topology,
        "osr": design.osr,
        "sample_rate_hz": design.sample_rate_hz,
        "band_hz": design.band_hz,
        "full_scale_v": design.full_scale_v,
        "ntf": {
            "zero_share": plan.zero_share,
            "zero_angle_rad": angle,
            "zero_frequency_hz": angle / (2 * math.pi) * design.sample_rate_hz,
            "design_resonator_gain": zeros.resonator_gain(angle),
            "design_feedback_ratio": plan.feedback_ratio,
            "zero_radius": zeros.zero_radius(resonator),
            "resonator_gain": resonator,
            "feedback_ratio": feedback_ratio,
            "quantizer_gain": gain,
            "numerator": [float(value) for value in ntf[0]],
            "denominator": [float(value) for value in ntf[1]],
            "optimum_noise_ratio": str(ratio),
            "optimum_noise_gain_db": 10 * math.log10(float(ratio)),
        },
        "stf": {"numerator": [float(value) for value in stf[0]],
                "denominator": [float(value) for value in stf[1]]},
        "swing": {"peak_share": plan.peak_share,
                  "integrator1": integrator(first, plan.ota1_swing_v),
                  "integrator2": integrator(second, plan.ota2_swing_v),
                  "inputs": families},
    }


def summary(loop):
    """Lines that hone loop prints."""
    ntf, coefficients, swing, capacitors = loop["ntf"], loop["coefficients"], loop["swing"], loop["capacitors"]
    unit_ff = capacitors["unit_f"] * 1e15
    first, second = capacitors["integrator1"], capacitors["integrator2"]
    ratio_name = "a1*c1" if "c1" in coefficients else "b/a1"
    lines = [f"hone loop: {loop['topology']}, OSR {loop['osr']}, band {loop['band_hz'] / 1e3:.4g} kHz",
             f"  NTF zeros     +-{ntf['zero_frequency_hz'] / 1e3:.4g} kHz, radius {ntf['zero_radius']:.5f}, "
             f"{ntf['zero_share']:g} x omega_B/sqrt(3)",
             f"  {ratio_name:<13} {ntf['feedback_ratio']:.4f} (design {ntf['design_feedback_ratio']:g})",
             "  coefficients  " + ", ".join(f"{name} {value:.4g}" for name, value in coefficients.items()),
             f"  quantizer     describing-function gain {ntf['quantizer_gain']:.3f}",
             "  NTF           (" + " ".join(f"{value:+.4g}" for value in ntf["numerator"]) + ") / ("
             + " ".join(f"{value:+.4g}" for value in ntf["denominator"]) + "), powers of z^-1"]
    for name in ("integrator1", "integrator2"):
        peak = swing[name]
        lines.append(f"  {name}   peak {peak['peak_v']:.3f} V, {peak['share']:.1%} of "
                     f"{peak['ota_swing_v']:g} V ({peak['case']})")
    for family, peak in swing["inputs"].items():
        lines.append(f"  peaks {family:<7} integrator1 {peak['integrator1_v']:.3f} V, "
                     f"integrator2 {peak['integrator2_v']:.3f} V")
    lines.append(f"  integrator1   CS1 {first['CS1']} units, CI1 {first['CI1']} units, "
                 f"CG {first['CG_f'] * 1e15:.1f} fF")
    lines.append("  integrator2   " + ", ".join(f"{name} {units} units" for name, units in second.items()))
    lines.append(f"  capacitors    {capacitors['units_per_side']} units of {unit_ff:g} fF per side")
    if "adder" in loop:
        adder = loop["adder"]
        lines.append(f"  adder         Cu {adder['Cu']}, C1 {adder['C1']}, C2 {adder['C2']} units of "
                     f"{adder['unit_f'] * 1e15:g} fF, reset in {adder['reset_phase']}, summing in "
                     f"{adder['sum_phase']}, attenuation {adder['attenuation']:.4f} with "
                     f"{adder['comparator_input_f'] * 1e15:g} fF of comparator input")
    return lines


def run_command(arguments):
    design = spec.load_design(arguments.design)
    try:
        loop = design_loop(design)
    except scaling.LoopError as error:
        print(f"hone: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(loop)))
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(loop, indent=2) + "\n")
    print(f"hone loop: wrote {out}")
    return 0
