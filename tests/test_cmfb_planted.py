"""A planted CMFB with too much gain against the integrator's own rows."""

import tomllib
from pathlib import Path

from hone import benches, spec
from project_copy import patched_build

ROOT = Path(__file__).resolve().parents[1]
PATCH = Path(__file__).parent / "cases" / "settle" / "cmfb_gain.patch"
CORNER = "ss_hot"


def rows():
    """Limits of the integrator's own rows in the signoff configuration."""
    table = tomllib.loads((ROOT / "signoff" / "modulator.toml").read_text())
    limits = {row["name"]: row.get("max") for row in table["spec"]}
    return limits["integrator1_settling"], limits["integrator1_common_mode"]


def planted(folder):
    """The settle figures of a copy with the planted CMFB, rebuilt through make build."""
    merged = patched_build(ROOT, folder, PATCH, "dsm_integrator1")
    second = folder / "build" / "merged" / "dsm_integrator2.spice"
    design = spec.load_design(ROOT / "designs" / "modulator.toml")
    limits = spec.load_limits(ROOT / "signoff" / "modulator.limits.toml")
    corner = {corner.name: corner for corner in spec.corners(design, limits)}[CORNER]
    found = benches.run("settle", corner, [merged, second], folder / "settle")
    print(f"planted CMFB at {CORNER}: error {found['error1_pct']:.4f} %, "
          f"common mode {found['common_mode1_mv']:.2f} mV")
    return found


def test_integrator_rows_catch_the_planted_cmfb(tmp_path):
    settling, common_mode = rows()
    found = planted(tmp_path)
    assert found["error1_pct"] > settling or found["common_mode1_mv"] > common_mode
