"""Tests of the settle bench and the settling prediction of hone size."""

import math
from pathlib import Path

import pytest

from hone import benches, netlist, ngspice, spec
from hone.netlist import load_sizes
from hone.sizing import settling
from hone.sizing.ota import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "settle"
SIZES = ROOT / "designs" / "modulator" / "sizes.toml"
FULL_SCALE = 0.9
PERIOD = 1 / 25.6e6
# Timing of benches/settle.sp
GAP, LEAD, EDGE = 1.3e-9, 0.8e-9, 0.2e-9


@pytest.fixture(scope="module")
def corners():
    design = spec.load_design(ROOT / "designs" / "modulator.toml")
    limits = spec.load_limits(ROOT / "signoff" / "modulator.limits.toml")
    return {corner.name: corner for corner in spec.corners(design, limits)}


def stand_in(tmp_path, tau):
    path = tmp_path / "tau.spice"
    path.write_text(f".param standin_tau={tau:g}\n")
    return path


@pytest.mark.parametrize("tau", [2.5e-9, 3.0e-9])
def test_single_pole_stand_in_gives_the_hand_error(tau, corners, tmp_path):
    figures = benches.run("settle", corners["tt"], [CASES / "single_pole.spice", stand_in(tmp_path, tau)],
                          tmp_path / "run")
    # Count the conduction from the 50 % point of the P2E rise to the start of its fall
    window = PERIOD / 2 - GAP - LEAD - EDGE - EDGE / 2
    by_hand = 100 * math.exp(-window / tau)
    step = 0.5 * 0.707 * FULL_SCALE
    print(f"tau {tau * 1e9:.1f} ns: error {figures['error1_pct']:.5f} %, by hand {by_hand:.5f} %, "
          f"step {figures['step_v']:.5f} V against {step:.5f} V")
    assert figures["error1_pct"] == pytest.approx(by_hand, rel=0.02)
    assert figures["step_v"] == pytest.approx(step, rel=1e-3)
    assert figures["common_mode_mv"] < 1e-6


def test_output_that_never_steps_fails(corners, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="divide") as caught:
        benches.run("settle", corners["tt"], [CASES / "single_pole.spice", CASES / "no_step.spice"],
                    tmp_path / "run")
    print(caught.value)


@pytest.mark.parametrize("values, message", [
    ({"common_mode_mv": 1.0, "summing_mv": 1.0, "step_v": 0.2}, "printed no error1_pct"),
    ({"error1_pct": float("nan"), "common_mode_mv": 1.0, "summing_mv": 1.0, "step_v": 0.2}, "= nan"),
    ({"error1_pct": 0.01, "common_mode_mv": float("inf"), "summing_mv": 1.0, "step_v": 0.2}, "= inf"),
    ({}, "printed no"),
])
def test_missing_or_garbled_figure_fails(values, message):
    with pytest.raises(SizingError, match=message) as caught:
        settling.figures(values, "case")
    print(caught.value)


def test_bench_without_its_cell_fails(corners, tmp_path):
    with pytest.raises(ngspice.SimulationError) as caught:
        benches.run("settle", corners["tt"], [], tmp_path / "run")
    print(caught.value)


def input_headroom(corner, folder):
    """How far the OTA's input common mode may move before its tail or input pair leaves saturation."""
    deck = benches.operating_point_deck("ota", corner, [folder / "dsm_ota.spice"], {
        "tail_vds": ("MPT", "pfet", "vds"), "tail_vdsat": ("MPT", "pfet", "vdsat"),
        "input_vds": ("MP1", "pfet", "vds"), "input_vdsat": ("MP1", "pfet", "vdsat")})
    found = ngspice.run(deck, folder / f"headroom_{corner.name}", name="headroom")
    return min(abs(found["tail_vds"]) - abs(found["tail_vdsat"]),
               abs(found["input_vds"]) - abs(found["input_vdsat"]))


def test_summing_nodes_sit_at_vcmi_at_the_end_of_p2(corners, tmp_path):
    """Finding 3: the charge balance on CS1 holds the summing nodes at VCMI."""
    sizes = load_sizes(SIZES)
    (tmp_path / "dsm_ota.spice").write_text(netlist.render("dsm_ota", sizes))
    names = ("tt", "ss_hot", "ff_cold")
    results = settling.predict(SIZES.read_text(), corners, tmp_path, names)
    for name in names:
        margin = input_headroom(corners[name], tmp_path)
        offset = results[name]["summing_mv"] / 1000
        print(f"{name}: summing nodes {offset * 1000:.1f} mV off VCMI, input headroom {margin * 1000:.0f} mV")
        assert offset < margin
