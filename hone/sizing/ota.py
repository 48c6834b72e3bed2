"""Folded-cascode OTA sizing."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hone import netlist, ngspice
from hone.devices import load_table

# Channel lengths by role, in um. Sources are long for output resistance; the NMOS cascode is short
# because its gate capacitance sits on the folding node, whose pole sets the phase margin.
LENGTHS = {"input": 0.35, "source": 1.0, "pmos_cascode": 0.75, "nmos_cascode": 0.6, "mirror": 2.0,
           "pmos_triode": 1.0, "nmos_triode": 2.0}
MAX_FINGER_UM = 10.0
GRID_UM = 0.01
CASCODE_SHARE_V = 0.025
COLD_MARGIN_V = 0.05
BIAS_MARGIN_V = 0.06
ROWS = ("gain", "loop_ugf", "phase_margin", "swing", "current")


class SizingError(RuntimeError):
    """A budget that the sizing cannot meet or read."""


@dataclass(frozen=True)
class Budget:
    """What the first integrator asks of its OTA."""

    # Take 200 uA: with 150 uA the settle bench read 0.45 % at ss_hot on the extracted integrator, whose
    # wiring loads each output with about 250 fF more than the OTA bench's 0.6 pF
    tail_current_a: float = 200e-6
    cascode_ratio: float = 1.0  # cascode branch current over half the tail, so slewing is symmetric
    bias_current_a: float = 10e-6
    load_f: float = 0.6e-12
    feedback_factor: float = 0.83
    ugf_hz: float = 120e6
    swing_v: float = 0.75
    current_a: float = 450e-6
    ugf_guard: float = 1.3  # covers extraction and the spread of gm/Id over the corners
    swing_guard: float = 1.1
    saturation_margin_v: float = 0.075
    window_s: float = 18e-9
    settling_error: float = 0.0005
    slewed_step_v: float = 0.37  # per side, three times the largest final step of integrator 1
    replica_current_a: float = 15e-6


# What the second integrator asks of dsm_ota2, beside its rows. Within its 250 uA line, a tail of 120 uA
# with cascode branches of 0.8 times half the tail and half the replica current gave 9 % more loop UGF at
# ss_hot on the schematic OTA bench than 110 uA with equal branches, at less current. Its feedback factor is
# CI2/(CI2 + CS2 + CB + input and wiring), 318/(318 + 159 + 53 + 130) fF. Its load is CI2 in series with
# the rest, 165 fF, with CC of 106 fF nearly whole behind the CMFB gate and about 90 fF of wiring, 0.36 pF
# in all. Its largest final step is 0.185 V a side, a2 times x1 at its peak plus a2*b times full scale,
# and it slews three times that. Its input pair sits near weak inversion, where width buys little gm, so
# its UGF guard is 1.1.
SECOND = dict(tail_current_a=120e-6, cascode_ratio=0.8, load_f=0.36e-12, feedback_factor=0.48,
              slewed_step_v=0.55, replica_current_a=7.5e-6, ugf_guard=1.1)


@dataclass
class Sizes:
    """Device sizes of dsm_ota with the figures the sizing predicts."""

    devices: dict
    currents: dict
    predicted: dict = field(default_factory=dict)


def budget_from_rows(config_path, prefix="ota", **changes):
    """Read the rows PREFIX_gain and the others of the project's signoff configuration into a budget."""
    path = Path(config_path)
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    missing = [f"{prefix}_{name}" for name in ROWS if f"{prefix}_{name}" not in rows]
    if missing:
        raise SizingError(f"{path}: no [[spec]] rows {', '.join(missing)}")
    try:
        values = dict(ugf_hz=rows[f"{prefix}_loop_ugf"]["min"] * 1e6, swing_v=rows[f"{prefix}_swing"]["min"],
                      current_a=rows[f"{prefix}_current"]["max"] * 1e-6)
    except KeyError as error:
        raise SizingError(f"{path}: an OTA row has no {error}") from error
    values.update(changes)
    return Budget(**values)


def _fingers(width_um):
    """Split a width into an even number of equal fingers on the grid, or one finger."""
    if width_um <= MAX_FINGER_UM:
        finger = max(0.42, round(width_um / GRID_UM) * GRID_UM)
        return round(finger, 2), 1
    count = math.ceil(width_um / MAX_FINGER_UM)
    count += count % 2
    finger = round(width_um / count / GRID_UM) * GRID_UM
    return round(finger * count, 2), count


def _device(kind, width_um, length_um):
    width_um, fingers = _fingers(width_um)
    return {"type": f"{kind}_01v8", "w": width_um, "l": length_um, "nf": fingers}


def vgs_for_vdsat(table, length_um, vdsat):
    """Bisect the table for the gate voltage whose vdsat is the target."""
    low, high = table.vgs_range(length_um)
    if not table.at_vgs(length_um, low).vdsat <= vdsat <= table.at_vgs(length_um, high).vdsat:
        raise SizingError(f"vdsat {vdsat:.3f} V is out of reach of {table.device} at L = {length_um} um")
    for _ in range(60):
        middle = (low + high) / 2
        if table.at_vgs(length_um, middle).vdsat < vdsat:
            low = middle
        else:
            high = middle
    return table.at_vgs(length_um, (low + high) / 2)


def headroom(design, budget):
    """Voltage left for each two-device stack at the edge of the swing, and the vdsat of each device."""
    per_side = budget.swing_v * budget.swing_guard / 2
    pmos = design.vdda_min_v - (design.vcm_v + per_side)
    nmos = design.vcm_v - per_side
    margins = 2 * budget.saturation_margin_v
    # Give the NMOS cascode less vdsat than its share: its gate capacitance is cheap at L = 0.6 um
    nmos_source = (nmos - margins) / 2
    return {"pmos_stack_v": pmos, "nmos_stack_v": nmos, "pmos_vdsat_v": (pmos - margins) / 2,
            "nmos_source_vdsat_v": nmos_source, "nmos_cascode_vdsat_v": nmos_source - CASCODE_SHARE_V}


def loop_ugf(gm, budget, output_capacitance):
    return budget.feedback_factor * gm / (2 * math.pi * (budget.load_f + output_capacitance))


def size(design, tables, budget, worst="ss_hot", cold="ss_cold"):
    """Size every device of dsm_ota from the budget and the gm/Id tables.

    tables maps (device, corner) to a device table. worst is the corner whose gm/Id and vdsat bind,
    cold the one whose threshold leaves the tail least headroom.
    """
    tail = budget.tail_current_a
    cascode = budget.cascode_ratio * tail / 2
    bottom = tail / 2 + cascode
    bias = budget.bias_current_a
    room = headroom(design, budget)
    if min(room["pmos_vdsat_v"], room["nmos_cascode_vdsat_v"]) < 0.05:
        raise SizingError(f"the swing target leaves too little headroom: {room}")
    pfet, nfet = tables[("pfet", worst)], tables[("nfet", worst)]

    # Size sources and cascodes for their vdsat at the worst corner
    density = {}
    for role, table, vdsat in (("source", pfet, room["pmos_vdsat_v"]),
                               ("pmos_cascode", pfet, room["pmos_vdsat_v"]),
                               ("nmos_source", nfet, room["nmos_source_vdsat_v"]),
                               ("nmos_cascode", nfet, room["nmos_cascode_vdsat_v"])):
        length = LENGTHS["source" if role == "nmos_source" else role]
        density[role] = vgs_for_vdsat(table, length, vdsat).id_per_um

    widths = {
        "MPT": tail / density["source"], "MPS": cascode / density["source"],
        "MPC": cascode / density["pmos_cascode"], "MN": bottom / density["nmos_source"],
        "MNC": cascode / density["nmos_cascode"],
    }

    # Size the input pair for the loop UGF at the worst corner, with the guard, into the load and the
    # drain capacitance of the output cascodes
    output_capacitance = sum(table.at_id_per_um(LENGTHS[role], density[role]).cdd_per_um * widths[name]
                             for table, role, name in ((nfet, "nmos_cascode", "MNC"),
                                                       (pfet, "pmos_cascode", "MPC")))
    gm_needed = (budget.ugf_hz * budget.ugf_guard * 2 * math.pi * (budget.load_f + output_capacitance)
                 / budget.feedback_factor)
    input_length = LENGTHS["input"]
    low, high = pfet.gm_id_range(input_length)
    gm_id_needed = gm_needed / (tail / 2)
    if gm_id_needed > high:
        raise SizingError(f"the loop UGF needs gm/Id {gm_id_needed:.1f} 1/V of the input pair at {worst}, "
                          f"above the {high:.1f} 1/V it reaches; raise the tail current")
    input_point = pfet.at_gm_id(input_length, max(gm_id_needed, low))
    input_width = (tail / 2) / input_point.id_per_um

    # Widen the input pair until the tail keeps its margin at the cold corner
    cold_pfet = tables[("pfet", cold)]
    tail_vdsat = cold_pfet.at_id_per_um(LENGTHS["source"], density["source"]).vdsat
    source_gate = design.vdda_min_v - design.vcmi_v - tail_vdsat - COLD_MARGIN_V
    input_width = max(input_width, (tail / 2) / cold_pfet.at_vgs(input_length, source_gate).id_per_um)

    devices = {
        "MNB": _device("nfet", 4.0, LENGTHS["mirror"]),
        "MNP": _device("nfet", 4.0, LENGTHS["mirror"]),
        "MNC": _device("nfet", 4.0, LENGTHS["mirror"]),
        "MPB": _device("pfet", bias / density["source"], LENGTHS["source"]),
        "MPN": _device("pfet", bias / density["source"], LENGTHS["source"]),
        "MPCD": _device("pfet", bias / density["pmos_cascode"], LENGTHS["pmos_cascode"]),
        "MNCD": _device("nfet", bias / density["nmos_cascode"], LENGTHS["nmos_cascode"]),
        "MPT": _device("pfet", widths["MPT"], LENGTHS["source"]),
        "MP1": _device("pfet", input_width, input_length),
        "MP2": _device("pfet", input_width, input_length),
    }
    for side in ("1", "2"):
        devices[f"MN{side}"] = _device("nfet", widths["MN"], LENGTHS["source"])
        devices[f"MNC{side}"] = _device("nfet", widths["MNC"], LENGTHS["nmos_cascode"])
        devices[f"MPS{side}"] = _device("pfet", widths["MPS"], LENGTHS["source"])
        devices[f"MPC{side}"] = _device("pfet", widths["MPC"], LENGTHS["pmos_cascode"])
    # Feed the replica from whole fingers of the tail, so its mirror matches the PMOS sources
    source_finger = devices["MPT"]["w"] / devices["MPT"]["nf"] * density["source"]
    replica = max(1, round(budget.replica_current_a / source_finger)) * source_finger
    devices["MPR"] = _device("pfet", replica / density["source"], LENGTHS["source"])
    devices["MNRC"] = _device("nfet", replica / density["nmos_cascode"], LENGTHS["nmos_cascode"])
    devices["MNR"] = _device("nfet", replica / density["nmos_source"], LENGTHS["source"])
    # Start the triode devices of the cascode bias at one finger; trim_bias sets them
    devices["MPCT"] = _device("pfet", 2.0, LENGTHS["pmos_triode"])
    devices["MNCT"] = _device("nfet", 2.0, LENGTHS["nmos_triode"])

    currents = {"tail_ua": tail * 1e6, "cascode_ua": cascode * 1e6, "bottom_ua": bottom * 1e6,
                "bias_ua": bias * 1e6, "replica_ua": replica * 1e6}
    sizes = Sizes(devices, currents)
    sizes.predicted.update(room)
    return sizes


def _point(table, device, current, vds):
    """The table point of a device at its current and drain voltage, and its gm and gds."""
    point = table.at_id_per_um(device["l"], current / device["w"], vds=vds)
    return point, point.gm_per_um * device["w"], point.gds_per_um * device["w"]


def drain_voltages(design, corner, drops, input_gate_source):
    """|Vds| of the signal-path devices at zero differential output, from the cascode bias drops."""
    fold, top = drops["nmos_drop"], drops["pmos_drop"]
    return {"MP1": design.vcmi_v + input_gate_source - fold, "MN1": fold, "MNC1": design.vcm_v - fold,
            "MPS1": top, "MPC1": corner.vdd - top - design.vcm_v}


def predict(sizes, tables, budget, design, corners, folder, typical="tt", worst="ss_hot"):
    """Small-signal figures of the sized OTA from the tables, at the typical and the worst corner.

    One ngspice run of the cascode bias at each corner gives the drain voltages of the sources.
    """
    devices, currents = sizes.devices, sizes.currents
    half, cascode = currents["tail_ua"] * 5e-7, currents["cascode_ua"] * 1e-6
    bottom = currents["bottom_ua"] * 1e-6
    figures = {}
    for name in (typical, worst):
        pfet, nfet = tables[("pfet", name)], tables[("nfet", name)]
        gate_source = pfet.at_id_per_um(devices["MP1"]["l"], half / devices["MP1"]["w"]).vgs
        drops = ngspice.run(bias_deck(sizes, corners[name]), Path(folder) / f"bias_{name}", name="bias")
        vds = drain_voltages(design, corners[name], drops, gate_source)
        _, gm_in, gds_in = _point(pfet, devices["MP1"], half, vds["MP1"])
        point_nc, gm_nc, gds_nc = _point(nfet, devices["MNC1"], cascode, vds["MNC1"])
        _, _, gds_nb = _point(nfet, devices["MN1"], bottom, vds["MN1"])
        point_pc, gm_pc, gds_pc = _point(pfet, devices["MPC1"], cascode, vds["MPC1"])
        _, _, gds_ps = _point(pfet, devices["MPS1"], cascode, vds["MPS1"])
        # Count the body effect of the cascodes, whose sources sit above their bulk
        gmb_nc = point_nc.gmb_per_um * devices["MNC1"]["w"]
        gmb_pc = point_pc.gmb_per_um * devices["MPC1"]["w"]
        nmos_side = ((gm_nc + gmb_nc) / gds_nc) / (gds_nb + gds_in)
        pmos_side = ((gm_pc + gmb_pc) / gds_pc) / gds_ps
        output = 1 / (1 / nmos_side + 1 / pmos_side)
        output_capacitance = (point_nc.cdd_per_um * devices["MNC1"]["w"]
                              + point_pc.cdd_per_um * devices["MPC1"]["w"])
        figures[f"gm_input_ms_{name}"] = gm_in * 1e3
        figures[f"gain_db_{name}"] = 20 * math.log10(gm_in * output)
        figures[f"loop_ugf_mhz_{name}"] = loop_ugf(gm_in, budget, output_capacitance) / 1e6
    input_capacitance = tables[("pfet", typical)].at_id_per_um(
        devices["MP1"]["l"], half / devices["MP1"]["w"]).cgg_per_um * devices["MP1"]["w"]
    figures["input_capacitance_ff"] = input_capacitance * 1e15
    figures.update(settling(figures[f"loop_ugf_mhz_{worst}"] * 1e6, budget))
    return figures


def settling(ugf_hz, budget):
    """Slewing and linear settling of the largest step against the integration window."""
    slew_rate = budget.cascode_ratio * budget.tail_current_a / 2 / budget.load_f
    slewing = budget.slewed_step_v / slew_rate
    linear = math.log(1 / budget.settling_error) / (2 * math.pi * ugf_hz)
    return {"slew_rate_v_per_us": slew_rate * 1e-6, "slewing_ns": slewing * 1e9,
            "linear_settling_ns": linear * 1e9, "window_ns": budget.window_s * 1e9}


def bias_deck(sizes, corner):
    """A deck of the two cascode bias branches alone, fed from IBIAS as in the cell."""
    devices = sizes.devices

    def line(name, drain, gate, source, bulk):
        return netlist.instance(name, drain, gate, source, bulk, devices[name])

    body = "\n".join([
        "vdda vdda 0 {vdd}", "ibias vdda ibias 10u",
        line("MNB", "ibias", "ibias", "0", "0"), line("MNP", "vbp", "ibias", "0", "0"),
        line("MNC", "vbpc", "ibias", "0", "0"), line("MPB", "vbp", "vbp", "vdda", "vdda"),
        line("MPCD", "vbpc", "vbpc", "pbc", "vdda"), line("MPCT", "pbc", "vbpc", "vdda", "vdda"),
        line("MPN", "vbnc", "vbp", "vdda", "vdda"), line("MNCD", "vbnc", "vbnc", "nbc", "0"),
        line("MNCT", "nbc", "vbnc", "0", "0"),
        ".control", "op", "let pmos_drop = v(vdda) - v(pbc)", "let nmos_drop = v(nbc)",
        'echo "pmos_drop = $&pmos_drop"', 'echo "nmos_drop = $&nmos_drop"', ".endc", ".end",
    ])
    return f"* cascode bias of dsm_ota\n{ngspice.header(corner)}{body}\n"


def trim_bias(sizes, corner, tables, folder, steps=14):
    """Set the triode widths so each cascode leaves its source device vdsat plus the margin at a corner.

    Bisects each width over a fixed count of ngspice runs, one run folder a step.
    """
    margin = BIAS_MARGIN_V
    pfet, nfet = tables[("pfet", corner.name)], tables[("nfet", corner.name)]
    cascode = sizes.currents["cascode_ua"] * 1e-6
    bottom = sizes.currents["bottom_ua"] * 1e-6
    targets = {
        "MPCT": ("pmos_drop", pfet.at_id_per_um(sizes.devices["MPS1"]["l"],
                                                cascode / sizes.devices["MPS1"]["w"]).vdsat + margin),
        "MNCT": ("nmos_drop", nfet.at_id_per_um(sizes.devices["MN1"]["l"],
                                                bottom / sizes.devices["MN1"]["w"]).vdsat + margin),
    }
    results = {}
    for name, (figure, target) in targets.items():
        kind = sizes.devices[name]["type"].split("_")[0]
        length = sizes.devices[name]["l"]
        # A wider triode device drops less, so bisect the width on a log scale
        low, high = math.log(0.42), math.log(40.0)
        for step in range(steps):
            middle = (low + high) / 2
            sizes.devices[name] = _device(kind, math.exp(middle), length)
            value = ngspice.run(bias_deck(sizes, corner), Path(folder) / f"{name}_{step}", name="bias")[figure]
            if value > target:
                low = middle
            else:
                high = middle
        sizes.devices[name] = _device(kind, math.exp((low + high) / 2), length)
        results[f"{figure}_target_v"] = target
    return results


def read(path, cell="dsm_ota"):
    """Read one OTA's part of a sizes file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())[cell]
        return Sizes(dict(table["devices"]), {name: table[name] for name in
                                                ("tail_ua", "cascode_ua", "bottom_ua", "bias_ua",
                                                 "replica_ua")},
                     dict(table.get("predicted", {})))
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"{path}: no {cell} sizes ({error})") from error


def load_tables(folder, corners):
    return {(device, corner): load_table(folder, device, corner) for device in ("nfet", "pfet")
            for corner in corners}


def device_table(cell, devices):
    """The [CELL.devices] table of the sizes file."""
    return [f"[{cell}.devices]"] + [f'{name} = {{ type = "{device["type"]}", w = {device["w"]:.2f}, '
                                    f'l = {device["l"]:.2f}, nf = {device["nf"]} }}'
                                    for name, device in devices.items()]


def device_rows(devices, width):
    """Printed rows of DEVICES, the names WIDTH characters wide."""
    return [f"  {name:<{width}} {device['type']:<10} W {device['w']:8.2f} um  L {device['l']:.2f} um  "
            f"nf {device['nf']}" for name, device in devices.items()]


def lines(cell, sizes):
    """The tables of one OTA in the sizes file."""
    result = [f"[{cell}]"]
    result += [f"{name} = {value:.6g}" for name, value in sizes.currents.items()]
    result += ["", *device_table(cell, sizes.devices)]
    result += ["", "# Figures predicted from the gm/Id tables, for the record", f"[{cell}.predicted]"]
    result += [f"{name} = {value:.6g}" for name, value in sizes.predicted.items()]
    return result


def write(path, source, tables=()):
    """Write the sizes file that hone netlist and hone layout read, one table of lines after another."""
    text = [
        "# Sizes of the modulator cells.",
        f"# Generated by `hone size` from {source}; rerun it rather than editing this file.",
    ]
    for table in tables:
        text += ["", *table]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")
