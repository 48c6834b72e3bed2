"""Batch ngspice runs."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.tech/combined"

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()@#]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.I)
_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|could not find a valid modelname|^\s*\S+\s+failed!?\s*$|measure .* failed",
    re.I)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no usable result."""


@dataclass(frozen=True)
class Corner:
    """A process, supply and temperature point of the kit."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT_LIBRARY).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT_LIBRARY}")
    return Path(root)


def model_lines(corner, mismatch=False):
    """Cards that load the sky130 device models of a corner."""
    folder = pdk_root() / KIT_LIBRARY
    passive = {"typ": "nom", "high": "high", "low": "low"}
    if corner.res not in passive or corner.cap not in passive:
        raise SimulationError(f"corner {corner.name}: res and cap are typ, high or low")
    rescap = "res_typical__cap_typical" if corner.res == "typ" else f"res_{corner.res}__cap_{corner.cap}"
    switch = 1 if mismatch else 0
    lines = [
        f".param mc_mm_switch={switch} mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {folder}/continuous/parameters_fet_{corner.process}.spice",
        f".include {folder}/continuous/parameters_res_{passive[corner.res]}.spice",
        f".include {folder}/continuous/parameters_cap_{passive[corner.cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {folder}/continuous/models_{part}.spice")
    lines += [
        f".include {folder}/corners/{corner.process}.spice",
        f".include {folder}/corners/{corner.process}/specialized_cells.spice",
        f".include {folder}/rescap/{rescap}.spice",
        f".include {folder}/rescap/{rescap}__lin.spice",
    ]
    return lines


def header(corner, seed=1, mismatch=False):
    """Models, temperature and supply parameter of a corner."""
    lines = model_lines(corner, mismatch)
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """Write the start-up file that pins ngspice to one thread."""
    text = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
    Path(folder, ".spiceinit").write_text(text)


def parse_values(text):
    """Figures printed as 'name = number'."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def errors(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run(deck_text, folder, name="run", timeout_s=1800):
    """Run one deck in its own folder with one thread and return its printed figures.

    The time-out only guards against a hung process; a run that hits it fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} did not finish") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    found = errors(text)
    if result.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail} (log {log})")
    return parse_values(text)
