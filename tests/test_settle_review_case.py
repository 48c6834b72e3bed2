"""The settle bench against the design review's run of the first landing."""

import copy
from pathlib import Path

import pytest

from hone import benches, netlist, spec
from hone.sizing import ota as ota_sizing

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = Path(__file__).parent / "cases" / "settle" / "review_case.spice"
# The bench also holds integrator 2, which this case stands in for with an ideal single pole
SECOND = Path(__file__).parent / "cases" / "settle" / "single_pole2.spice"
DEVICES = ROOT / "build" / "devices"
# Tail of the OTA that the review ran, which the design has since raised
REVIEW_TAIL_A = 150e-6
# Review case and the timing of benches/settle.sp
SAMPLING_PF, INTEGRATING_PF, REVIEW_STEP_V = 0.4, 2.5, 0.77
FULL_SCALE, STEP_SHARE = 0.9, 0.707
# Review figures at ss_hot, read 18 ns after the step
REVIEW_ERROR_PCT = 0.011
REVIEW_RINGING_PCT = (0.17, 0.6)
REVIEW_HALVED_TAIL_PCT = 0.51
FACTOR = 2
FIGURES = ("error1_pct", "common_mode1_mv", "summing1_mv", "step1_up_v")


def corners():
    design = spec.load_design(ROOT / "designs" / "modulator.toml")
    limits = spec.load_limits(ROOT / "signoff" / "modulator.limits.toml")
    return design, {corner.name: corner for corner in spec.corners(design, limits)}


@pytest.fixture(scope="module")
def review_ota(tmp_path_factory):
    """Devices of dsm_ota sized as the review ran it, with a tail of 150 uA."""
    design, by_name = corners()
    tables = ota_sizing.load_tables(DEVICES, by_name)
    budget = ota_sizing.budget_from_rows(ROOT / "signoff" / "modulator.toml", tail_current_a=REVIEW_TAIL_A)
    sizes = ota_sizing.size(design, tables, budget)
    ota_sizing.trim_bias(sizes, by_name["tt"], tables, tmp_path_factory.mktemp("trim"))
    print(f"review OTA: tail {sizes.currents['tail_ua']:.0f} uA, MPT {sizes.devices['MPT']['w']:.2f} um")
    return sizes.devices


def settle(folder, devices, gain, tail_share=1.0):
    """One settle run at ss_hot on the review case with the review's OTA."""
    corner = corners()[1]["ss_hot"]
    sizes = {"dsm_ota": {"devices": copy.deepcopy(devices)}}
    sizes["dsm_ota"]["devices"]["MPT"]["w"] *= tail_share
    ota = folder / "dsm_ota.spice"
    ota.write_text(netlist.render("dsm_ota", sizes))
    settings = folder / "settings.spice"
    settings.write_text(f".param cmfb_gain={gain:g}\n")
    values = benches.run("settle", corner, [ota, STAND_IN, SECOND, settings], folder / "run")
    found = {name: values[name] for name in FIGURES}
    print(f"CMFB gain {gain:g}, tail width x{tail_share:g}: "
          + ", ".join(f"{name} {value:.5g}" for name, value in found.items()))
    return found


@pytest.fixture(scope="module")
def gain_1(tmp_path_factory, review_ota):
    return settle(tmp_path_factory.mktemp("gain_1"), review_ota, 1)


@pytest.fixture(scope="module")
def gain_half(tmp_path_factory, review_ota):
    return settle(tmp_path_factory.mktemp("gain_half"), review_ota, 0.5)


def within_factor(value, low, high=None):
    high = low if high is None else high
    return low / FACTOR <= value <= high * FACTOR


def test_bench_step_is_the_reviews(gain_1):
    # Input at +0.707 of full scale while the DAC adds full scale
    bottom_plate_step = STEP_SHARE * FULL_SCALE / 2 + FULL_SCALE / 2
    output_step = 2 * SAMPLING_PF / INTEGRATING_PF * bottom_plate_step
    print(f"bottom-plate step {bottom_plate_step:.4f} V against the review's {REVIEW_STEP_V} V, "
          f"output step {gain_1['step1_up_v']:.5f} V against {output_step:.5f} V by charge")
    assert bottom_plate_step == pytest.approx(REVIEW_STEP_V, abs=0.005)
    assert gain_1["step1_up_v"] == pytest.approx(output_step, rel=0.01)


@pytest.mark.parametrize("case", ["gain_1", "gain_half"])
def test_settling_with_a_stable_common_mode(case, request):
    # Expect slightly larger errors than the review's, since the bench reads at the end of P2E, about
    # 17.4 ns after the step rather than 18 ns
    found = request.getfixturevalue(case)
    print(f"{case}: error {found['error1_pct']:.5f} % against the review's {REVIEW_ERROR_PCT} % "
          f"within a factor of {FACTOR}")
    assert within_factor(found["error1_pct"], REVIEW_ERROR_PCT)


# Read these figures as a sample of a limit cycle, not of the review's ringing. At gain 4 the schematic OTA's
# common-mode loop oscillates rail to rail with a period of 1.3 ns to 1.8 ns, CMG between 0 and 1.62 V and the
# output common mode between 0.49 V and 1.25 V, where the review saw a period of about 80 ns between 0.71 V
# and 0.82 V. Six more 1 GOhm loads on ports that ideal sources drive moved the figures to 3.8 % and 54 mV.
def test_common_mode_and_error_with_a_gain_of_4(gain_1, gain_half, review_ota, tmp_path):
    found = settle(tmp_path, review_ota, 4)
    stable = max(gain_1["common_mode1_mv"], gain_half["common_mode1_mv"])
    low, high = REVIEW_RINGING_PCT
    print(f"gain 4: common mode {found['common_mode1_mv']:.2f} mV against {stable:.2f} mV at gains 1 and 0.5, "
          f"error {found['error1_pct']:.4f} % against the review's {low} % to {high} % "
          f"within a factor of {FACTOR}")
    assert found["common_mode1_mv"] > 3 * stable
    assert within_factor(found["error1_pct"], low, high)


def test_halved_tail(review_ota, tmp_path):
    found = settle(tmp_path, review_ota, 1, tail_share=0.5)
    print(f"tail width halved: error {found['error1_pct']:.4f} % against the review's {REVIEW_HALVED_TAIL_PCT} % "
          f"within a factor of {FACTOR}")
    assert within_factor(found["error1_pct"], REVIEW_HALVED_TAIL_PCT)
