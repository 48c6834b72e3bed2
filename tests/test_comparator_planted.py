"""A planted comparator whose SR latch loads the latch outputs directly."""

from pathlib import Path

import pytest

from hone import benches, ngspice, spec
from project_copy import patched_build

ROOT = Path(__file__).resolve().parents[1]
PATCH = Path(__file__).parent / "cases" / "comparator" / "unbuffered.patch"
CORNER = "tt"


def test_comparator_bench_fails_the_unbuffered_sr_latch(tmp_path):
    merged = patched_build(ROOT, tmp_path, PATCH, "dsm_comparator")
    text = merged.read_text()
    # Check that the extracted SR latch takes the latch outputs, so the bench runs the planted circuit
    devices = [line.split() for line in text.splitlines() if line.startswith("X") and "nfet" in line]
    gates = {fields[2].lower() for fields in devices if {fields[1], fields[3]} & {"D", "DB"}}
    print(f"gates of the NMOS devices on D and DB: {sorted(gates)}")
    assert {"latn", "latp"} <= gates
    design = spec.load_design(ROOT / "designs" / "modulator.toml")
    limits = spec.load_limits(ROOT / "signoff" / "modulator.limits.toml")
    corner = {corner.name: corner for corner in spec.corners(design, limits)}[CORNER]
    with pytest.raises(ngspice.SimulationError) as caught:
        benches.run("comparator", corner, [merged], tmp_path / "comparator")
    print(f"planted comparator at {CORNER}: {caught.value}")
