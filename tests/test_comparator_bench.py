"""Tests of the comparator bench on ideal stand-ins of dsm_comparator."""

import math
import re
from pathlib import Path

import pytest

from hone import benches, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "comparator"
BENCH = ROOT / "benches" / "comparator.sp"
LATCH = CASES / "ideal_latch.spice"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w.])", re.I)


@pytest.fixture(scope="module")
def corner():
    design = spec.load_design(ROOT / "designs" / "modulator.toml")
    limits = spec.load_limits(ROOT / "signoff" / "modulator.limits.toml")
    return next(corner for corner in spec.corners(design, limits) if corner.name == "tt")


def spice_number(text):
    """A SPICE number with its scale suffix, as 0.36p."""
    match = NUMBER.fullmatch(text.strip())
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1)


def bench_parameters():
    """Every .param of the bench, with its expressions worked out in the order they stand."""
    values = {}
    for line in BENCH.read_text().splitlines():
        if not line.startswith(".param "):
            continue
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            if value.startswith("{"):
                # Scale each suffixed number by hand, since Python reads 1n as a name
                expression = NUMBER.sub(lambda match: repr(spice_number(match[0])), value[1:-1])
                values[name] = eval(expression, {"__builtins__": {}}, dict(values))
            else:
                values[name] = spice_number(value)
    return values


def bisection_resolution():
    """Width of the bench's last bracket, from its search range and its number of trials."""
    text = BENCH.read_text()
    low = float(re.search(r"^set low = (\S+)$", text, re.M)[1])
    high = float(re.search(r"^set high = (\S+)$", text, re.M)[1])
    trials = int(re.search(r"^repeat (\d+)$", text, re.M)[1])
    return (high - low) / 2**trials


def holding_edge():
    """Time from the holding switch closing to the 50 % point of the stand-in's state, ln(2)*ron*cstate."""
    text = LATCH.read_text()
    on_resistance = spice_number(re.search(r"^\.model ideal sw .*\bron=(\S+)", text, re.M)[1])
    capacitance = spice_number(re.search(r"^\.param cstate=(\S+)$", text, re.M)[1])
    return math.log(2) * on_resistance * capacitance


def figures_file(folder, **figures):
    """A netlist that sets the stand-in's standin_ parameters to FIGURES."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "figures.spice"
    settings = " ".join(f"standin_{name}={value:g}" for name, value in figures.items())
    path.write_text(f".param {settings}\n")
    return path


def run_latch(corner, folder, **figures):
    """Run the bench on the ideal latch with its standin_ parameters set to FIGURES."""
    return benches.run("comparator", corner, [LATCH, figures_file(folder, **figures)], folder / "run")


def failure(corner, netlists, folder, message):
    """Run the bench on NETLISTS, which must fail with MESSAGE, and return the run's log."""
    with pytest.raises(ngspice.SimulationError, match=message) as caught:
        benches.run("comparator", corner, netlists, folder)
    print(caught.value)
    return (folder / "comparator.log").read_text()


@pytest.mark.parametrize("offset", [3e-3, -3e-3], ids=["positive", "negative"])
def test_threshold_and_delay_of_a_known_latch(offset, corner, tmp_path):
    delay = 2e-9
    figures = run_latch(corner, tmp_path, offset=offset, delay_up=delay, delay_down=delay)
    resolution = bisection_resolution()
    error = figures["threshold_mv"] / 1000 - offset
    print(f"threshold {figures['threshold_mv']:.5f} mV, by hand {offset * 1000:.5f} mV, off by "
          f"{error * 1e6:.2f} uV against a resolution of {resolution * 1e6:.2f} uV")
    assert abs(error) <= resolution
    by_hand = (delay + holding_edge()) * 1e9
    print(f"delay {figures['delay_ns']:.5f} ns, by hand {by_hand:.5f} ns")
    assert figures["delay_ns"] == pytest.approx(by_hand, rel=0.02)


@pytest.mark.parametrize("stand_in, figures, message", [
    ("never_decides.spice", {}, r"measure\s+up_d\s"),
    ("ideal_latch.spice", {"rises": 0}, r"measure\s+up_d\s"),
    ("ideal_latch.spice", {"falls": 0}, r"measure\s+down_d\s"),
], ids=["never_decides", "decides_low_only", "decides_high_only"])
def test_latch_that_misses_a_decision_fails(stand_in, figures, message, corner, tmp_path):
    netlists = [CASES / stand_in]
    if figures:
        netlists.append(figures_file(tmp_path, **figures))
    failure(corner, netlists, tmp_path / "run", message)


@pytest.mark.parametrize("delay_up, delay_down", [(3e-9, 1.5e-9), (1.5e-9, 3e-9)],
                         ids=["up_slower", "down_slower"])
def test_delay_is_the_slower_decision(delay_up, delay_down, corner, tmp_path):
    figures = run_latch(corner, tmp_path, offset=3e-3, delay_up=delay_up, delay_down=delay_down)
    for name, delay in (("up", delay_up), ("down", delay_down)):
        by_hand = (delay + holding_edge()) * 1e9
        print(f"delay_{name}_ns {figures[f'delay_{name}_ns']:.5f} ns, by hand {by_hand:.5f} ns")
        assert figures[f"delay_{name}_ns"] == pytest.approx(by_hand, rel=0.02)
    slower = max(figures["delay_up_ns"], figures["delay_down_ns"])
    print(f"delay_ns {figures['delay_ns']:.5f} ns, the slower of both {slower:.5f} ns")
    assert figures["delay_ns"] == slower


def test_hysteresis_above_1_mv_fails(corner, tmp_path):
    path = figures_file(tmp_path, offset=3e-3, hysteresis=4e-3)
    failure(corner, [LATCH, path], tmp_path / "run", r"measure\s+down_d\s")


def test_opposite_hysteresis_above_1_mv_fails(corner, tmp_path):
    path = figures_file(tmp_path, offset=3e-3, hysteresis=-4e-3)
    log = failure(corner, [LATCH, path], tmp_path / "run", "did not repeat")
    assert "delay_ns =" not in log


def test_missing_netlist_fails(corner, tmp_path):
    failure(corner, [], tmp_path / "none", "unknown subckt")
    failure(corner, [CASES / "absent.spice"], tmp_path / "absent", "Could not find include file")


def test_garbled_netlist_fails(corner, tmp_path):
    lines = LATCH.read_text().splitlines(keepends=True)
    cut = tmp_path / "cut.spice"
    cut.write_text("".join(lines[:len(lines) // 2]))
    assert ".subckt" in cut.read_text() and ".ends" not in cut.read_text()
    failure(corner, [cut], tmp_path / "cut", r"Mismatch of \.subckt")

    ports = " INP INN CLK D DB VDDD VSS\n"
    text = LATCH.read_text()
    assert ports in text
    short = tmp_path / "short.spice"
    short.write_text(text.replace(ports, " INP INN CLK D VDDD VSS\n"))
    log = failure(corner, [short], tmp_path / "short", "incomplete or empty netlist")
    assert 'Too many parameters for subcircuit type "dsm_comparator"' in log


def test_kickback_of_a_known_charge(corner, tmp_path):
    charge, duration = 10e-15, 0.5e-9
    figures = run_latch(corner, tmp_path, offset=3e-3, kick_charge=charge, kick_time=duration)
    parameters = bench_parameters()
    resistance, capacitance = parameters["rsource"], parameters["cload"]
    # Take the peak of a current pulse into the source's resistance and capacitance, at the end of the pulse
    by_hand = 1000 * charge / duration * resistance * (1 - math.exp(-duration / (resistance * capacitance)))
    print(f"kickback {figures['kickback_mv']:.4f} mV, by hand {by_hand:.4f} mV from {charge * 1e15:g} fC "
          f"over {duration * 1e9:g} ns into {resistance:.1f} Ohm and {capacitance * 1e12:g} pF")
    assert figures["kickback_mv"] == pytest.approx(by_hand, rel=0.1)
    # Check that equal charges on both sides cancel
    print(f"kickback_differential {figures['kickback_differential_mv']:.4f} mV")
    assert figures["kickback_differential_mv"] < 0.01 * figures["kickback_mv"]


def test_current_of_a_known_load(corner, tmp_path):
    current = 50e-6
    figures = run_latch(corner, tmp_path, offset=3e-3, current=current)
    print(f"current {figures['current_ua']:.4f} uA, by hand {current * 1e6:.4f} uA")
    assert figures["current_ua"] == pytest.approx(current * 1e6, rel=0.01)
