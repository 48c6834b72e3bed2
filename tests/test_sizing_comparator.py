"""Tests of the comparator sizing."""

import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hone import benches, netlist, ngspice, spec
from hone.netlist import load_sizes
from hone.sizing import comparator, ota
from hone.sizing.ota import SizingError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "modulator" / "sizes.toml"
TARGET = comparator.OFFSET_SIGMA_V
BUDGET = 2.5e-9
MISMATCH_SAMPLES = 20
WORKERS = 2


@pytest.fixture(scope="module")
def design():
    return spec.load_design(ROOT / "designs" / "modulator.toml")


@pytest.fixture(scope="module")
def limits():
    return spec.load_limits(ROOT / "signoff" / "modulator.limits.toml")


@pytest.fixture(scope="module")
def corners(design, limits):
    return {corner.name: corner for corner in spec.corners(design, limits)}


@pytest.fixture(scope="module")
def committed():
    return load_sizes(SIZES)[comparator.CELL]


def limits_with(rows):
    return spec.Limits("sky130", (), tuple(rows), "limits.toml")


# Budget

def test_budget_is_half_the_delay_row(limits):
    budget = comparator.budget_from_limits(limits)
    print(f"budget {budget * 1e9:.3f} ns from the comparator_delay row")
    assert budget == pytest.approx(BUDGET)


@pytest.mark.parametrize("rows, message", [
    ([], "no \\[\\[spec\\]\\] row comparator_delay"),
    ([spec.Spec("comparator_delay", "comparator.delay_ns", min=1)], "has no max"),
], ids=["no_row", "no_max"])
def test_budget_without_its_row_fails(rows, message):
    with pytest.raises(SizingError, match=message):
        comparator.budget_from_limits(limits_with(rows))


# Input pair from the offset target

def sigmas(input_sigmas, latch_sigma=0.0):
    found = {("input", round(comparator.INPUT_FINGER_UM * fingers, 2)): sigma
             for fingers, sigma in zip(comparator.INPUT_FINGERS, input_sigmas)}
    for kind in ("nfet", "pfet"):
        found.update({(f"latch_{kind}", width): latch_sigma for width in comparator.LATCH_WIDTHS_UM})
    return found


def test_input_pair_just_past_the_target_takes_the_next_step():
    ladder = [TARGET * 1.001, TARGET * 0.999, TARGET * 0.5, TARGET * 0.4, TARGET * 0.3, TARGET * 0.2]
    picked = comparator.pick_input(sigmas(ladder), gain=10)
    print(f"sigmas {[f'{value * 1e3:.3f}' for value in ladder]} mV: picked {picked} fingers")
    assert picked == comparator.INPUT_FINGERS[1]


def test_input_pair_at_the_target_is_the_fewest_fingers_that_hold_it():
    ladder = [TARGET, TARGET * 0.9, TARGET * 0.5, TARGET * 0.4, TARGET * 0.3, TARGET * 0.2]
    picked = comparator.pick_input(sigmas(ladder), gain=10)
    print(f"picked {picked} fingers with the first step at the target")
    assert picked == comparator.INPUT_FINGERS[0]


def test_latch_offset_over_the_gain_counts_against_the_target():
    ladder = [TARGET * 0.9, TARGET * 0.7] + [TARGET * 0.5] * 4
    # Put 0.6 of the target on each latch pair at a gain of 1, which lifts the first step past it
    picked = comparator.pick_input(sigmas(ladder, latch_sigma=TARGET * 0.6), gain=1.0)
    print(f"latch pairs at 0.6 of the target: picked {picked} fingers")
    assert picked == comparator.INPUT_FINGERS[2]


def test_no_input_pair_within_the_target_fails():
    with pytest.raises(SizingError, match="holds the offset sigma"):
        comparator.pick_input(sigmas([TARGET * 1.01] * len(comparator.INPUT_FINGERS)), gain=10)


# Latch from the decision-time budget

def test_latch_just_past_the_budget_takes_the_next_width():
    delays = {comparator.LATCH_WIDTHS_UM[0]: BUDGET * 1.001, comparator.LATCH_WIDTHS_UM[1]: BUDGET * 0.999}
    measured = []

    def measure(trial, latch):
        measured.append(latch)
        return delays.get(latch, BUDGET * 0.5)

    picked = comparator.pick_latch(4, BUDGET, lambda trial: 0.0, measure)
    print(f"bench delays {delays}: picked {picked} um after measuring {measured}")
    assert picked == comparator.LATCH_WIDTHS_UM[1]


def test_latch_over_budget_by_prediction_is_not_measured():
    predicted = {comparator.LATCH_WIDTHS_UM[0]: BUDGET * 1.001}
    measured = []

    def predict(trial):
        return predicted.get(trial["MNLN"]["w"], BUDGET * 0.999)

    def measure(trial, latch):
        measured.append(latch)
        return BUDGET

    picked = comparator.pick_latch(4, BUDGET, predict, measure)
    print(f"picked {picked} um, measured {measured}")
    assert picked == comparator.LATCH_WIDTHS_UM[1]
    assert measured == [comparator.LATCH_WIDTHS_UM[1]]


def test_no_latch_within_the_budget_fails():
    with pytest.raises(SizingError, match="within the budget"):
        comparator.pick_latch(4, BUDGET, lambda trial: 0.0, lambda trial, latch: BUDGET * 1.01)


@pytest.mark.parametrize("delays", [(1.2, 0.8), (0.8, 1.2)], ids=["ss_hot_slower", "ss_cold_slower"])
def test_worst_delay_over_the_corners_in_both_orders(delays):
    figures = {name: {"delay_ns": delay} for name, delay in zip(comparator.SIZING_CORNERS, delays)}
    worst = comparator.worst_measured(figures)
    print(f"bench delays {figures}: worst {worst * 1e9:.2f} ns")
    assert worst == pytest.approx(max(delays) * 1e-9)


@pytest.mark.parametrize("delays", [(1.2e-9, 0.8e-9), (0.8e-9, 1.2e-9)], ids=["ss_hot_slower", "ss_cold_slower"])
def test_worst_prediction_over_the_corners_in_both_orders(delays, monkeypatch):
    by_corner = dict(zip(comparator.SIZING_CORNERS, delays))
    monkeypatch.setattr(comparator, "decision_time",
                        lambda tables, corner, trial, vcm: {"delay_s": by_corner[corner.name]})
    corners = {name: ngspice.Corner(name, "tt", 1.8, 27) for name in comparator.SIZING_CORNERS}
    worst = comparator.worst_predicted(None, corners, None, 0.8)
    print(f"predicted {by_corner}: worst {worst * 1e9:.2f} ns")
    assert worst == max(delays)


# Garbled runs

@pytest.mark.parametrize("value", [None, math.nan], ids=["missing", "nan"])
def test_bench_without_a_figure_fails(value):
    values = {name: 1.0 for name in comparator.FIGURES}
    values["delay_ns"] = value
    values = {name: number for name, number in values.items() if number is not None}
    with pytest.raises(SizingError, match="delay_ns"):
        comparator.bench_figures(values, "run")


def test_mismatch_run_missing_a_pair_fails(monkeypatch, corners, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: {"input_4_0_d": 1e-3})
    with pytest.raises(SizingError, match="printed no"):
        comparator.offset_sigmas(corners["tt"], 5e-6, tmp_path)


def test_noise_run_without_its_density_fails(monkeypatch, corners, committed, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: {"gm_pair": 1e-3})
    with pytest.raises(SizingError, match="input_density"):
        comparator.input_noise(corners["tt"], committed["devices"], 0.8, 1e-10, tmp_path)


# Second simulations of the predicted figures

def test_predicted_delay_against_the_bench(design, corners, committed, tmp_path):
    tables = ota.load_tables(ROOT / "build" / "devices", corners)
    corner = corners["ss_cold"]
    model = comparator.decision_time(tables, corner, committed["devices"], design.vcm_v)["delay_s"]
    bench = comparator.run_bench(committed["devices"], corner, tmp_path)["delay_ns"] * 1e-9
    print(f"ss_cold: predicted {model * 1e9:.3f} ns, bench on the schematic {bench * 1e9:.3f} ns")
    assert 1 / 1.5 < model / bench < 1.5


def test_offset_sigma_against_the_bench_thresholds(corners, committed, tmp_path):
    path = tmp_path / f"{comparator.CELL}.spice"
    path.write_text(netlist.render(comparator.CELL, {comparator.CELL: committed}))

    def threshold(seed):
        found = benches.run("comparator", corners["tt"], [path], tmp_path / f"sample{seed}", seed=seed,
                            mismatch=True)
        print(f"  sample {seed}: threshold {found['threshold_mv']:.3f} mV")
        return found["threshold_mv"]

    print(f"comparator bench at tt, {MISMATCH_SAMPLES} mismatch samples on the schematic")
    with ThreadPoolExecutor(WORKERS) as pool:
        thresholds = list(pool.map(threshold, range(1, MISMATCH_SAMPLES + 1)))
    measured = statistics.stdev(thresholds)
    predicted = committed["predicted"]["offset_sigma_mv"]
    print(f"threshold sigma {measured:.2f} mV over {MISMATCH_SAMPLES} samples, predicted {predicted:.2f} mV")
    assert 1 / 1.6 < predicted / measured < 1.6


def test_noise_density_against_the_channel_noise_by_hand(design, corners, committed, tmp_path):
    corner = corners["tt"]
    found = comparator.input_noise(corner, committed["devices"], design.vcm_v, 1e-10, tmp_path)
    gm = found["gm_pair_us"] * 1e-6
    temperature = corner.temp + 273.15
    # Bound the channel noise factor between long-channel 2/3 and short-channel 2, both devices
    low, high = (math.sqrt(2 * 4 * comparator.BOLTZMANN * temperature * gamma / gm) * 1e9
                 for gamma in (2 / 3, 2))
    density = found["density_nv_per_hz"]
    print(f"gm {gm * 1e3:.3f} mS: .noise {density:.3f} nV/rtHz, by hand {low:.3f} to {high:.3f} nV/rtHz")
    assert low < density < high
