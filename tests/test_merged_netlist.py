"""The merged OTA netlist against Magic's own."""

import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hone import benches, spec
from project_copy import build, copy, require_tools

ROOT = Path(__file__).resolve().parents[1]
CELL = "dsm_ota"
MERGED = ROOT / "build" / "merged" / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
WIDER_WIRE = ROOT / "tests" / "cases" / "merged_netlist" / "wider_wire.patch"
FIGURES = ("current_ua", "loop_ugf_mhz", "phase_margin_deg", "gain_db", "swing_v")
# Allow 0.01 %, well above the six digits that the bench prints
TOLERANCE = 1e-4


def _netlist(path):
    """Device lines and wiring capacitors in farads of a flat netlist."""
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make build")
    devices, capacitors = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        where = f"{path}:{number}"
        if words[0][:1].lower() == "x":
            devices.append(line.strip())
        elif words[0][:1].lower() == "c" and len(words) == 4:
            try:
                capacitors.append(float(words[3]))
            except ValueError:
                pytest.fail(f"{where}: can't read the capacitance of {line!r}")
        else:
            pytest.fail(f"{where}: can't read {line!r}")
    if not devices or not capacitors:
        pytest.fail(f"{path}: {len(devices)} devices and {len(capacitors)} capacitors, need both")
    return devices, capacitors


def _corner(name):
    corners = {corner.name: corner for corner in spec.load_limits(LIMITS).corners}
    if name not in corners:
        pytest.fail(f"{LIMITS} has no corner {name}")
    return corners[name]


def test_merged_netlist_simulates_as_magic_netlist(tmp_path):
    # Check both netlists come from one extraction
    _, merged_capacitors = _netlist(MERGED)
    _, extracted_capacitors = _netlist(EXTRACTED)
    merged_total, extracted_total = sum(merged_capacitors) * 1e15, sum(extracted_capacitors) * 1e15
    print(f"wiring: {merged_total:.6g} fF merged, {extracted_total:.6g} fF extracted")
    assert math.isclose(merged_total, extracted_total, rel_tol=1e-9), \
        f"{MERGED} holds other wiring than {EXTRACTED}, run make build"

    # Run the OTA bench on both
    corner = _corner("ss_hot")
    netlists = {"merged": MERGED, "extracted": EXTRACTED}

    def run(name):
        return benches.run("ota", corner, [netlists[name]], tmp_path / name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = dict(zip(netlists, pool.map(run, netlists)))
    for name, values in figures.items():
        print(f"{name} at {corner.name}: "
              + ", ".join(f"{figure} {values[figure]:.6g}" for figure in FIGURES if figure in values))

    # Compare each figure
    problems = []
    for figure in FIGURES:
        missing = [name for name in netlists if figure not in figures[name]]
        if missing:
            problems.append(f"{figure} not printed on the {' and '.join(missing)} netlist")
            continue
        merged, extracted = figures["merged"][figure], figures["extracted"][figure]
        difference = abs(merged - extracted) / abs(extracted) if extracted else abs(merged)
        print(f"{figure}: merged {merged:.6g}, extracted {extracted:.6g}, {100 * difference:.2g} % apart")
        if difference > TOLERANCE:
            problems.append(f"{figure} is {merged:.6g} merged and {extracted:.6g} extracted")
    assert not problems, "; ".join(problems)


def test_wider_wire_changes_merged_wiring(tmp_path):
    require_tools()
    if not WIDER_WIRE.is_file():
        pytest.fail(f"{WIDER_WIRE} is missing")

    # Copy the repository once and the copy again, so both builds start from the same sources
    reference, wider = tmp_path / "reference", tmp_path / "wider"
    copy(ROOT, reference)
    copy(reference, wider)
    print(f"copied {ROOT} to {reference} and {wider}")

    # Widen the wire in one copy
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(WIDER_WIRE)], cwd=wider,
                             capture_output=True, text=True)
    assert patched.returncode == 0, f"{WIDER_WIRE} does not apply:\n{patched.stdout}{patched.stderr}"

    # Build both copies
    print("running make build in both copies")
    with ThreadPoolExecutor(max_workers=2) as pool:
        reference_netlist, wider_netlist = pool.map(lambda folder: build(folder, CELL), (reference, wider))
    reference_devices, reference_capacitors = _netlist(reference_netlist)
    wider_devices, wider_capacitors = _netlist(wider_netlist)

    # Compare devices and wiring
    reference_total, wider_total = sum(reference_capacitors) * 1e15, sum(wider_capacitors) * 1e15
    print(f"devices: {len(reference_devices)} reference, {len(wider_devices)} with the wider wire")
    print(f"wiring: {reference_total:.6g} fF reference, {wider_total:.6g} fF with the wider wire")
    assert wider_devices == reference_devices, "the wider wire changed the merged device lines"
    assert wider_total != reference_total, \
        f"the wider wire left the merged wiring at {reference_total:.6g} fF"
