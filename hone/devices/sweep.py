"""ngspice sweeps of the gm/Id tables."""

import json
import math
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from hone import ngspice

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
POLARITY = {"nfet": 1.0, "pfet": -1.0}
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0)
VDS = 0.4
VDS_VALUES = (0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.1, 1.4)
VGS_START = 0.2
VGS_STEP = 0.01
WIDTH_UM = 10.0
GENERATOR = "hone devices"
FORMAT = 2

# Instance values of BSIM4 that the table is built from
RAW = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd",
       "cgso", "cgdo", "cgbo", "capbd")

COLUMNS = ("vgs", "id", "gm", "gds", "gmb", "gm_id", "id_per_um", "gain", "vth", "vdsat",
           "cgg_per_um", "cgs_per_um", "cgd_per_um", "cdd_per_um")

UNITS = {
    "vds": "V", "length_um": "um", "vgs": "V", "id": "A", "gm": "S", "gds": "S", "gmb": "S", "gm_id": "1/V",
    "id_per_um": "A/um", "gain": "V/V", "vth": "V", "vdsat": "V", "cgg_per_um": "F/um",
    "cgs_per_um": "F/um", "cgd_per_um": "F/um", "cdd_per_um": "F/um",
}

NOTES = (
    "Each curve is a DC sweep of |Vgs| at one |Vds| of the header list and one length, with source "
    "and bulk at 0 V.",
    "Values of the pfet are magnitudes (vgs, id, vth, vdsat).",
    "id, gm, gds, gmb, vth and vdsat are BSIM4 instance values at the internal nodes, so they leave out "
    "the drop across the kit's source and drain diffusion resistance.",
    "Capacitances are the BSIM4 intrinsic values plus the overlap capacitances cgso, cgdo and cgbo. "
    "cdd adds capbd of an instance with ad = as = pd = ps = 0, so the drain area junction of a "
    "layout comes on top.",
)


def default_jobs():
    """Worker count: the cores of the machine, at most 2."""
    return min(os.cpu_count() or 1, 2)


def table_path(folder, device, corner_name):
    return Path(folder) / f"{device}_{corner_name}.json"


def _kit_files(corner):
    root = str(ngspice.pdk_root())
    files = []
    for line in ngspice.model_lines(corner):
        if line.startswith(".include "):
            files.append(line.split(None, 1)[1].replace(root, "$PDK_ROOT", 1))
    return files


def _simulator():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ngspice.SimulationError("ngspice is not on PATH") from error
    for word in result.stdout.split():
        if word.startswith("ngspice-"):
            return word
    raise ngspice.SimulationError("ngspice --version printed no version")


def drain_voltages(corner, vds_values=VDS_VALUES):
    """The |Vds| values of a sweep that fit below the corner's VDD, ascending."""
    values = tuple(sorted(set(float(value) for value in vds_values)))
    if not values or values[0] <= 0:
        raise ValueError(f"|Vds| values {values} must be positive and not empty")
    kept = tuple(value for value in values if value <= corner.vdd * (1 + 1e-9))
    if not kept:
        raise ValueError(f"no |Vds| of {', '.join(f'{value:g}' for value in values)} V fits below "
                         f"VDD = {corner.vdd:g} V of corner {corner.name}")
    return kept


def _grid(vdd, start, step):
    count = int(math.floor((vdd - start) / step + 1e-9))
    if count < 1:
        raise ValueError(f"Vgs sweep from {start:g} V in steps of {step:g} V does not fit below "
                         f"VDD = {vdd:g} V")
    return count + 1, start + count * step


def table_text(header, curves):
    """JSON of a table with one line per column, so a table reads and diffs well."""
    lines = ["{", ' "header": ' + json.dumps(header, indent=1).replace("\n", "\n ") + ",", ' "curves": [']
    for number, curve in enumerate(curves):
        fields = [f'   "{name}": {json.dumps(value)}' for name, value in curve.items()]
        end = "," if number < len(curves) - 1 else ""
        lines += ["  {", ",\n".join(fields), "  }" + end]
    lines += [" ]", "}", ""]
    return "\n".join(lines)


def instance(device, number):
    return f"@m.xm{number}.m{DEVICES[device]}"


def sweep_file(vds_number, length_number):
    return f"vds{vds_number}_length{length_number}.txt"


def deck(device, corner, lengths_um, vds_values=VDS_VALUES, vgs_start=VGS_START, vgs_step=VGS_STEP,
         width_um=WIDTH_UM):
    """DC sweeps of the gate of every length of a device at one corner, one for each |Vds|."""
    sign = POLARITY[device]
    _, stop = _grid(corner.vdd, vgs_start, vgs_step)
    lines = [f"* gm/Id sweep of {DEVICES[device]} at {corner.name}", ngspice.header(corner)]
    lines += [f"vg g 0 {sign * vgs_start:g}", f"vd d 0 {sign * vds_values[0]:g}"]
    for number, length in enumerate(lengths_um, start=1):
        lines.append(f"xm{number} d g 0 0 {DEVICES[device]} w={width_um:g} l={length:g} nf=1")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(g)"]
    for number in range(1, len(lengths_um) + 1):
        name = instance(device, number)
        lines.append("save " + " ".join(f"{name}[{value}]" for value in RAW))
    for vds_number, vds in enumerate(vds_values, start=1):
        lines.append(f"alter vd dc = {sign * vds:g}")
        lines.append(f"dc vg {sign * vgs_start:g} {sign * stop:.6g} {sign * vgs_step:g}")
        for number in range(1, len(lengths_um) + 1):
            name = instance(device, number)
            lines.append(f"wrdata {sweep_file(vds_number, number)} "
                         + " ".join(f"{name}[{value}]" for value in RAW))
        lines += [f"let points{vds_number} = length(v(g))", f"print points{vds_number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _read_sweep(path, device, number, points):
    """Columns of one wrdata file, checked against the names the deck asked for."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ngspice.SimulationError(f"{path}: sweep data missing ({error.strerror})") from error
    lines = text.splitlines()
    expected = ["v-sweep"] + [f"{instance(device, number)}[{value}]" for value in RAW]
    if not lines or lines[0].split() != expected:
        raise ngspice.SimulationError(f"{path}: columns are not {' '.join(expected)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: unparsed value ({error})") from error
    if data.shape != (points, len(expected)) or not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path}: expected {points} finite rows of {len(expected)} values")
    values = {name: data[:, column] for column, name in enumerate(RAW, start=1)}
    values["sweep"] = data[:, 0]
    return values


def curve(value, vds, length_um, width_um):
    """The table columns of one |Vds| and length from the BSIM4 instance values."""
    current = np.abs(value["id"])
    columns = {
        "vgs": np.abs(value["sweep"]),
        "id": current,
        "gm": value["gm"],
        "gds": value["gds"],
        "gmb": value["gmbs"],
        "gm_id": value["gm"] / current,
        "id_per_um": current / width_um,
        "gain": value["gm"] / value["gds"],
        "vth": np.abs(value["vth"]),
        "vdsat": np.abs(value["vdsat"]),
        # Add overlaps, since BSIM4 reports intrinsic charges only
        "cgg_per_um": (value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]) / width_um,
        "cgs_per_um": (value["cgso"] - value["cgs"]) / width_um,
        "cgd_per_um": (value["cgdo"] - value["cgd"]) / width_um,
        "cdd_per_um": (value["cdd"] + value["cgdo"] + value["capbd"]) / width_um,
    }
    result = {"vds": float(vds), "length_um": float(length_um)}
    for name in COLUMNS:
        result[name] = [float(f"{number:.7g}") for number in columns[name]]
    return result


def sweep(device, corner, lengths_um, run_folder, vds_values=VDS_VALUES, vgs_start=VGS_START,
          vgs_step=VGS_STEP, width_um=WIDTH_UM):
    """Run one device at one corner in its own folder and return its curves, |Vds| by |Vds|."""
    points, _ = _grid(corner.vdd, vgs_start, vgs_step)
    for stale in Path(run_folder).glob("*length*.txt"):
        stale.unlink()
    text = deck(device, corner, lengths_um, vds_values, vgs_start, vgs_step, width_um)
    printed = ngspice.run(text, run_folder, name="sweep")
    curves = []
    for vds_number, vds in enumerate(vds_values, start=1):
        count = printed.get(f"points{vds_number}")
        if count != points:
            raise ngspice.SimulationError(f"{run_folder}: sweep at |Vds| = {vds:g} V gave {count} points, "
                                          f"expected {points}")
        for number, length in enumerate(lengths_um, start=1):
            raw = _read_sweep(Path(run_folder) / sweep_file(vds_number, number), device, number, points)
            curves.append(curve(raw, vds, length, width_um))
    return curves


def characterise(corners, out_folder, jobs=None, devices=tuple(DEVICES), lengths_um=LENGTHS_UM,
                 vds_values=VDS_VALUES, vgs_start=VGS_START, vgs_step=VGS_STEP, width_um=WIDTH_UM,
                 run_folder=None, command=GENERATOR):
    """Sweep every device at every corner and write one table each; return the table paths."""
    out_folder = Path(out_folder)
    run_folder = Path(run_folder) if run_folder is not None else out_folder / "runs"
    jobs = default_jobs() if jobs is None else jobs
    if jobs < 1:
        raise ValueError(f"jobs = {jobs} must be at least 1")
    lengths_um = tuple(sorted(float(length) for length in lengths_um))
    if len(set(lengths_um)) != len(lengths_um) or not lengths_um:
        raise ValueError(f"lengths {lengths_um} must be distinct and not empty")
    for device in devices:
        if device not in DEVICES:
            raise ValueError(f"device {device} is not one of {', '.join(DEVICES)}")
    for corner in corners:
        drain_voltages(corner, vds_values)
    simulator = _simulator()
    out_folder.mkdir(parents=True, exist_ok=True)
    cases = [(device, corner) for corner in corners for device in devices]

    def work(case):
        device, corner = case
        started = time.monotonic()
        drains = drain_voltages(corner, vds_values)
        curves = sweep(device, corner, lengths_um, run_folder / f"{device}_{corner.name}", drains,
                       vgs_start, vgs_step, width_um)
        header = {
            "format": FORMAT,
            "generator": GENERATOR,
            "command": command,
            "simulator": simulator,
            "device": DEVICES[device],
            "type": device,
            "corner": asdict(corner),
            "models": _kit_files(corner),
            "vds": list(drains),
            "width_um": width_um,
            "nf": 1,
            "vgs_start": vgs_start,
            "vgs_step": vgs_step,
            "units": UNITS,
            "notes": list(NOTES),
        }
        path = table_path(out_folder, device, corner.name)
        path.write_text(table_text(header, curves))
        seconds = time.monotonic() - started
        print(f"devices: {device} {corner.name}: {len(drains)} |Vds| x {len(lengths_um)} lengths x "
              f"{len(curves[0]['vgs'])} points in {seconds:.1f} s, {path}", flush=True)
        return path

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, cases))
