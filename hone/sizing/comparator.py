"""Sizing of the dynamic latch comparator."""

import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from hone import benches, netlist, ngspice
from hone.sizing.ota import SizingError, device_rows, device_table
from hone.sizing.settling import read_figures

CELL = "dsm_comparator"
ROW = "comparator_delay"
# Hold the decision time to half the row, the guard band that extraction and mismatch eat into
GUARD = 0.5
SIZING_CORNERS = ("ss_hot", "ss_cold")
REPORT_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
# The corners of the SNDR bench, whose noise sources these figures size
NOISE_CORNERS = ("tt", "ss_hot", "ff_cold")
# A comparator offset moves integrator 2's output by itself, so 3 sigma of it may spend 30 mV of
# the 75 mV of differential swing between the 60 % range scaling and the 70 % swing row. A pair
# wider than this target needs would kick integrator 2 harder at every clock edge.
OFFSET_SIGMA_V = 10e-3
INPUT_STEP_V = 1e-3
# Draw every device at the least length, since the decision time and not the gain sets the sizes
LENGTH_UM = 0.15
INPUT_FINGER_UM = 2.0
INPUT_FINGERS = (2, 4, 6, 8, 12, 16)
DUMMY_FINGERS = 2
LATCH_WIDTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0)
# Sample each pair size 40 times, which holds a sigma to about 11 %
MISMATCH_PAIRS = 40
MISMATCH_SEED = 1
# Small devices whose size no budget sets: the resets have the whole reset phase, and the
# buffers and SR latch drive the 50 fF of D and DB
FIXED = {
    "MRLN": ("pfet", 1.0), "MRLP": ("pfet", 1.0), "MRXP": ("pfet", 1.0), "MRXN": ("pfet", 1.0),
    "MB1NN": ("nfet", 0.5), "MB1NP": ("pfet", 1.0), "MB2NN": ("nfet", 1.0), "MB2NP": ("pfet", 2.0),
    "MB1PN": ("nfet", 0.5), "MB1PP": ("pfet", 1.0), "MB2PN": ("nfet", 1.0), "MB2PP": ("pfet", 2.0),
    "MSDN1": ("nfet", 2.0), "MSDN2": ("nfet", 2.0), "MSDP1": ("pfet", 2.0), "MSDP2": ("pfet", 2.0),
    "MSBN1": ("nfet", 2.0), "MSBN2": ("nfet", 2.0), "MSBP1": ("pfet", 2.0), "MSBP2": ("pfet", 2.0),
}
# The comparator bench's load on D and DB
OUTPUT_LOAD_F = 50e-15
BOLTZMANN = 1.380649e-23
# Read the white density at 1 GHz, far above the flicker corner of the small input pair
NOISE_FREQUENCY_HZ = 1e9
# Hold the pair's drains 0.3 V below VDDD, midway through the fall by Vthn that integration lasts
DRAIN_DROP_V = 0.3
FIGURES = ("threshold_mv", "delay_up_ns", "delay_down_ns", "delay_ns", "kickback_mv", "current_ua")


@dataclass
class Sizes:
    devices: dict
    predicted: dict = field(default_factory=dict)
    noise: dict = field(default_factory=dict)


def budget_from_limits(limits):
    """The decision-time budget in seconds: the comparator_delay row times the guard band."""
    for row in limits.specs:
        if row.name == ROW:
            if row.max is None:
                raise SizingError(f"{limits.path}: row {ROW} has no max")
            return row.max * 1e-9 * GUARD
    raise SizingError(f"{limits.path}: no [[spec]] row {ROW}")


def device(kind, width_um, fingers=1):
    return {"type": f"{kind}_01v8", "w": round(width_um, 2), "l": LENGTH_UM, "nf": fingers}


def devices(input_fingers, latch_um):
    """Every device of the comparator for an input pair of INPUT_FINGERS fingers a side and a latch width."""
    pair = INPUT_FINGER_UM * input_fingers
    result = {"MTAIL": device("nfet", pair, input_fingers), "MINP": device("nfet", pair, input_fingers),
              "MINN": device("nfet", pair, input_fingers),
              "MDUM": device("nfet", INPUT_FINGER_UM * DUMMY_FINGERS, DUMMY_FINGERS)}
    for name, kind in (("MNLN", "nfet"), ("MNLP", "nfet"), ("MPLN", "pfet"), ("MPLP", "pfet")):
        result[name] = device(kind, latch_um)
    result.update({name: device(kind, width) for name, (kind, width) in FIXED.items()})
    return result


def width(devices_table, name):
    return devices_table[name]["w"]


# Offset from the kit's mismatch model

def mismatch_deck(corner, density_a_per_um):
    """Pairs of diode-connected devices at one current density: each input ladder step and latch width."""
    lines = [f"* offset of the comparator pairs\n{ngspice.header(corner, MISMATCH_SEED, mismatch=True)}",
             "vdd vdd 0 {vdd}"]
    groups = [("input", "nfet", INPUT_FINGER_UM, fingers) for fingers in INPUT_FINGERS]
    groups += [(f"latch_{kind}", kind, latch, 1) for kind in ("nfet", "pfet") for latch in LATCH_WIDTHS_UM]
    names, control = [], [".control", "op"]
    for group, kind, finger, fingers in groups:
        total = round(finger * fingers, 2)
        current = density_a_per_um * total
        multiple = f" m={fingers} mult={fingers}" if fingers > 1 else ""
        for pair in range(MISMATCH_PAIRS):
            name = f"{group}_{total:g}_{pair}".replace(".", "p")
            for side in ("a", "b"):
                node = f"{name}_{side}"
                if kind == "nfet":
                    lines += [f"i{node} vdd {node} {current:.6g}",
                              f"x{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w={finger:.3f} "
                              f"l={LENGTH_UM:.3f}{multiple}"]
                else:
                    lines += [f"i{node} {node} 0 {current:.6g}",
                              f"x{node} {node} {node} vdd vdd sky130_fd_pr__pfet_01v8 w={finger:.3f} "
                              f"l={LENGTH_UM:.3f}{multiple}"]
            control += [f"let {name}_d = v({name}_a) - v({name}_b)", f'echo "{name}_d = $&{name}_d"']
            names.append((group, total, f"{name}_d"))
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", names


def offset_sigmas(corner, density_a_per_um, folder):
    """Sigma of the gate-voltage difference of each pair group, keyed by (group, width um)."""
    text, names = mismatch_deck(corner, density_a_per_um)
    values = ngspice.run(text, folder, name="mismatch")
    differences = {}
    for group, total, name in names:
        if name not in values or not math.isfinite(values[name]):
            raise SizingError(f"{folder}: the mismatch run printed no {name}")
        differences.setdefault((group, total), []).append(values[name])
    return {key: statistics.pstdev(found) for key, found in differences.items()}


# Decision time from the device tables

def operating_points(tables, corner, devices_table, vcm):
    """Currents, capacitances and transconductances of the comparator's phases at one corner."""
    nfet, pfet = tables[("nfet", corner.name)], tables[("pfet", corner.name)]
    vdd = corner.vdd
    middle = vdd / 2
    pair = width(devices_table, "MINP")
    tail = width(devices_table, "MTAIL")
    source_top = min(vcm - 0.3, 1.0)
    low, high = 0.1, source_top
    # Solve the tail node where the tail carries both halves of the input pair
    for _ in range(40):
        source = (low + high) / 2
        half = pair * nfet.at_vgs(LENGTH_UM, vcm - source, 1.1).id_per_um
        tail_current = tail * nfet.at_vgs(LENGTH_UM, vdd, source).id_per_um
        if tail_current > 2 * half:
            high = source
        else:
            low = source
    input_point = nfet.at_vgs(LENGTH_UM, vcm - source, 1.1)
    n_middle = nfet.at_vgs(LENGTH_UM, middle, middle)
    p_middle = pfet.at_vgs(LENGTH_UM, middle, middle)
    n_on = nfet.at_vgs(LENGTH_UM, vdd, middle)
    p_on = pfet.at_vgs(LENGTH_UM, vdd, middle)
    return dict(vdd=vdd, half_a=half, input=input_point, n_middle=n_middle, p_middle=p_middle,
                n_on=n_on, p_on=p_on, tail_v=source)


def gate_delay(load_f, current_a, vdd):
    return load_f * vdd / 2 / current_a


def decision_time(tables, corner, devices_table, vcm, step_v=INPUT_STEP_V):
    """Predicted time from the clock edge to both outputs switched, for a differential step, and its parts."""
    points = operating_points(tables, corner, devices_table, vcm)
    n, p = points["n_middle"], points["p_middle"]
    w = {name: width(devices_table, name) for name in devices_table}
    half = points["half_a"]
    drain_x = w["MINP"] * points["input"].cdd_per_um + w["MNLN"] * n.cdd_per_um + w["MRXP"] * p.cdd_per_um
    latch = (w["MNLN"] * (n.cdd_per_um + n.cgg_per_um) + w["MPLN"] * (p.cdd_per_um + p.cgg_per_um)
             + w["MRLN"] * p.cdd_per_um + w["MB1NN"] * n.cgg_per_um + w["MB1NP"] * p.cgg_per_um)
    # Discharge the drains of the pair until the latch NMOS turn on, then the outputs until the PMOS do
    pull_down = drain_x * n.vth / half
    integrate = latch * abs(p.vth) / half
    initial = step_v * points["input"].gm_id * abs(p.vth)
    regeneration_s = latch / (w["MNLN"] * n.gm_per_um + w["MPLN"] * p.gm_per_um)
    regenerate = regeneration_s * math.log(points["vdd"] / 2 / initial)
    # Drive the buffers and the SR latch, each stage at the weaker of its two devices
    n_on, p_on = points["n_on"], points["p_on"]
    vdd = points["vdd"]
    stages = []
    for first, second, load in (("MB1NN", "MB1NP", w["MB2NN"] * n.cgg_per_um + w["MB2NP"] * p.cgg_per_um),
                                ("MB2NN", "MB2NP", w["MSDN1"] * n.cgg_per_um + w["MSDP1"] * p.cgg_per_um)):
        current = min(w[first] * n_on.id_per_um, w[second] * p_on.id_per_um)
        stages.append(gate_delay(load + w[first] * n.cdd_per_um + w[second] * p.cdd_per_um, current, vdd))
    nand_load = (OUTPUT_LOAD_F + w["MSBN2"] * n.cgg_per_um + w["MSBP2"] * p.cgg_per_um
                 + w["MSDN1"] * n.cdd_per_um + (w["MSDP1"] + w["MSDP2"]) * p.cdd_per_um)
    # Count the series NMOS pair of each NAND at half the current of one device
    nand_current = min(w["MSDN1"] * n_on.id_per_um / 2, w["MSDP1"] * p_on.id_per_um)
    stages += [gate_delay(nand_load, nand_current, vdd)] * 2
    total = pull_down + integrate + regenerate + sum(stages)
    return {"delay_s": total, "integrate_s": pull_down + integrate, "regeneration_s": regeneration_s,
            "logic_s": sum(stages), "half_a": half, "gm_id": points["input"].gm_id,
            "vthn": n.vth, "vthp": abs(p.vth)}


def input_offset(sigmas, devices_table, gain):
    """Input-referred offset sigma: the input pair, and both latch pairs over the integration gain."""
    pair = sigmas[("input", round(width(devices_table, "MINP"), 2))]
    latch_n = sigmas[("latch_nfet", round(width(devices_table, "MNLN"), 2))]
    latch_p = sigmas[("latch_pfet", round(width(devices_table, "MPLN"), 2))]
    return math.sqrt(pair ** 2 + (latch_n ** 2 + latch_p ** 2) / gain ** 2)


# Noise of the integrating state

def noise_deck(corner, devices_table, vcm, drain_v):
    """The tail and input pair at the start of integration, drains held, differential current out."""
    lines = [f"* input-referred noise of the comparator's integrating state\n{ngspice.header(corner)}",
             "vdd vdd 0 {vdd}", f"vcm cm 0 {vcm}", "vinp inp cm dc 0 ac 1", "einn inn cm inp cm -1",
             f"vdrainp drainp 0 {drain_v:.4f}", f"vdrainn drainn 0 {drain_v:.4f}",
             "vsensep drainp xp 0", "vsensen drainn xn 0",
             netlist.instance("MTAIL", "tail", "vdd", "0", "0", devices_table["MTAIL"]),
             netlist.instance("MINP", "xp", "inp", "tail", "0", devices_table["MINP"]),
             netlist.instance("MINN", "xn", "inn", "tail", "0", devices_table["MINN"]),
             "hdrainp outp 0 vsensep 1", "hdrainn outn 0 vsensen 1",
             ".control", "op",
             "let gm_pair = @m.xminp.msky130_fd_pr__nfet_01v8[gm]",
             'echo "gm_pair = $&gm_pair"',
             f"noise v(outp,outn) vinp dec 10 {NOISE_FREQUENCY_HZ / 10:g} {NOISE_FREQUENCY_HZ:g}",
             "setplot noise1",
             "let density = inoise_spectrum[length(inoise_spectrum)-1]",
             'echo "input_density = $&density"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_noise(corner, devices_table, vcm, integrate_s, folder):
    """Differential input-referred noise density at 1 GHz, and its rms over the integration window.

    The source drives INP up and INN down by its value, so the differential density is twice the
    density referred to it. An integration over T passes white noise in a bandwidth of 1/(2 T).
    """
    values = ngspice.run(noise_deck(corner, devices_table, vcm, corner.vdd - DRAIN_DROP_V), folder, name="noise")
    for name in ("gm_pair", "input_density"):
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise SizingError(f"{folder}: the noise run printed no usable {name}")
    density = 2 * values["input_density"]
    rms = density * math.sqrt(1 / (2 * integrate_s))
    return {"density_nv_per_hz": density * 1e9, "gm_pair_us": values["gm_pair"] * 1e6,
            "integration_ns": integrate_s * 1e9, "rms_uv": rms * 1e6}


# The bench on the schematic

def bench_figures(values, where):
    """The comparator bench's figures."""
    return read_figures(values, FIGURES, "comparator", where)


def run_bench(devices_table, corner, folder):
    """Run benches/comparator.sp on the schematic of these devices at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(netlist.render(CELL, {CELL: {"devices": devices_table}}))
    try:
        values = benches.run("comparator", corner, [path], folder / "run")
    except ngspice.SimulationError as error:
        raise SizingError(f"comparator bench at {corner.name}: {error}") from error
    return bench_figures(values, folder)


def worst_predicted(tables, corners, trial, vcm):
    """The longest predicted delay over the sizing corners, in seconds."""
    return max(decision_time(tables, corners[name], trial, vcm)["delay_s"] for name in SIZING_CORNERS)


def worst_measured(figures):
    """The longest bench delay over the corners of FIGURES, a mapping corner -> bench figures, in seconds."""
    return max(found["delay_ns"] for found in figures.values()) * 1e-9


def pick_input(sigmas, gain, target_v=OFFSET_SIGMA_V):
    """The fewest input fingers a side whose offset sigma, with the narrowest latch, holds the target."""
    for fingers in INPUT_FINGERS:
        if input_offset(sigmas, devices(fingers, LATCH_WIDTHS_UM[0]), gain) <= target_v:
            return fingers
    raise SizingError(f"no input pair up to {INPUT_FINGERS[-1]} fingers holds the offset sigma to "
                      f"{target_v * 1e3:g} mV")


def pick_latch(fingers, budget_s, predict, measure):
    """The narrowest latch that the prediction and then the bench both hold within the budget.

    predict(devices) and measure(devices, latch) each return the worst delay over the sizing corners
    in seconds. The bench has the last word, so a latch that it finds over the budget gives way to the
    next one.
    """
    for latch in LATCH_WIDTHS_UM:
        trial = devices(fingers, latch)
        if predict(trial) > budget_s:
            continue
        if measure(trial, latch) <= budget_s:
            return latch
    raise SizingError(f"no latch up to {LATCH_WIDTHS_UM[-1]:g} um decides 1 mV within the budget of "
                      f"{budget_s * 1e9:.2f} ns at {', '.join(SIZING_CORNERS)}")


def size(design, limits, tables, corners, folder):
    """Pick the input pair from the offset target and the latch from the decision-time budget."""
    folder = Path(folder)
    vcm = design.vcm_v
    budget_s = budget_from_limits(limits)
    typical = corners["tt"]
    reference = devices(INPUT_FINGERS[0], LATCH_WIDTHS_UM[0])
    density = operating_points(tables, typical, reference, vcm)["half_a"] / width(reference, "MINP")
    print(f"hone size: {CELL}, offset of the pairs from the kit's mismatch model, "
          f"{MISMATCH_PAIRS} pairs of each size at tt")
    sigmas = offset_sigmas(typical, density, folder / "mismatch")
    typical_times = decision_time(tables, typical, reference, vcm)
    gain = typical_times["gm_id"] * typical_times["vthn"]
    fingers = pick_input(sigmas, gain)

    # Keep each corner's bench figures of the latch that the bench last ran
    measured = {}

    def predict(trial):
        return worst_predicted(tables, corners, trial, vcm)

    def measure(trial, latch):
        print(f"hone size: {CELL}, {fingers} input fingers a side, latch {latch:g} um, comparator bench "
              f"on the schematic at {', '.join(SIZING_CORNERS)}")
        measured.clear()
        measured.update({name: run_bench(trial, corners[name], folder / f"bench_{latch:g}_{name}")
                         for name in SIZING_CORNERS})
        return worst_measured(measured)

    chosen = devices(fingers, pick_latch(fingers, budget_s, predict, measure))
    predicted = {"budget_ns": budget_s * 1e9, "offset_sigma_mv": input_offset(sigmas, chosen, gain) * 1e3,
                 "integration_gain": gain}
    for name in REPORT_CORNERS:
        model = decision_time(tables, corners[name], chosen, vcm)
        predicted[f"delay_ns_{name}"] = model["delay_s"] * 1e9
        predicted[f"regeneration_ps_{name}"] = model["regeneration_s"] * 1e12
    for name, found in measured.items():
        predicted[f"bench_delay_ns_{name}"] = found["delay_ns"]
        predicted[f"bench_kickback_mv_{name}"] = found["kickback_mv"]
    noise = {}
    for name in NOISE_CORNERS:
        integrate = decision_time(tables, corners[name], chosen, vcm)["integrate_s"]
        found = input_noise(corners[name], chosen, vcm, integrate, folder / f"noise_{name}")
        noise.update({f"{key}_{name}": value for key, value in found.items()})
    return Sizes(chosen, predicted, noise)


def summary(sizes):
    """Lines with the devices, the predicted delay at 1 mV and the offset sigma."""
    result = device_rows(sizes.devices, 6)
    predicted = sizes.predicted
    for name in REPORT_CORNERS:
        line = f"  {CELL} at {name:<8} predicted delay at 1 mV {predicted[f'delay_ns_{name}']:.3f} ns"
        if f"bench_delay_ns_{name}" in predicted:
            line += (f", bench on the schematic {predicted[f'bench_delay_ns_{name}']:.3f} ns, kickback "
                     f"{predicted[f'bench_kickback_mv_{name}']:.1f} mV")
        result.append(line + f", budget {predicted['budget_ns']:.2f} ns")
    result.append(f"  {CELL} offset sigma {predicted['offset_sigma_mv']:.2f} mV against "
                  f"{OFFSET_SIGMA_V * 1e3:g} mV, input noise {sizes.noise['rms_uv_tt']:.0f} uV rms at tt")
    return result


def lines(sizes):
    """The tables of the comparator in the sizes file."""
    result = device_table(CELL, sizes.devices)
    result += ["", "# Figures predicted from the device tables, the mismatch run and the bench on the schematic",
               f"[{CELL}.predicted]"]
    result += [f"{name} = {value:.6g}" for name, value in sizes.predicted.items()]
    result += ["", "# Input-referred noise of the integrating state from .noise, for the noise sources of the SNDR bench",
               f"[{CELL}.noise]"]
    result += [f"{name} = {value:.6g}" for name, value in sizes.noise.items()]
    return result
