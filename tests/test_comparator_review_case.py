"""The review's quick StrongARM latch on the comparator bench."""

from pathlib import Path

import pytest

from hone import benches, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "comparator"
# Review figures for 0.5 mV after the opposite decision, CLK 50 % to D 50 %, with 5 fF on D and DB
REVIEW_NS = {"tt": 0.35, "ss_hot": 0.43, "ff_cold": 0.27, "ss_cold": 0.78}
REVIEW_LOAD = ".param cout=5f"


@pytest.fixture(scope="module")
def corners():
    design = spec.load_design(ROOT / "designs" / "modulator.toml")
    limits = spec.load_limits(ROOT / "signoff" / "modulator.limits.toml")
    return {corner.name: corner for corner in spec.corners(design, limits)}


def review_run(corner, netlist, folder):
    """The bench with the review's 5 fF on D and DB in place of its own load."""
    text = benches.deck("comparator", corner, [netlist])
    assert ".param cout=50f" in text, "the bench no longer sets its output load as .param cout=50f"
    return ngspice.run(text.replace(".param cout=50f", REVIEW_LOAD), folder, name="comparator")


@pytest.mark.parametrize("name", list(REVIEW_NS))
def test_buffered_latch_decides_near_the_review_figures(name, corners, tmp_path):
    found = review_run(corners[name], CASES / "review_buffered.spice", tmp_path)
    # Expect the bench a little slower, since it counts to the later of D and DB and steps 1 mV
    ratio = found["delay_ns"] / REVIEW_NS[name]
    print(f"{name}: bench {found['delay_ns']:.3f} ns against the review's {REVIEW_NS[name]} ns, ratio {ratio:.2f}")
    assert 0.8 < ratio < 1.5


def test_unbuffered_latch_fails_the_bench(corners, tmp_path):
    with pytest.raises(ngspice.SimulationError) as caught:
        review_run(corners["tt"], CASES / "review_unbuffered.spice", tmp_path)
    print(f"unbuffered latch at tt: {caught.value}")
