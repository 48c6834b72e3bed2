"""Tests of the settle bench and the settling prediction of hone size."""

import json
import math
import re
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


STAND_INS = [CASES / "single_pole.spice", CASES / "single_pole2.spice"]
# Integrator 1's peak that the bench steps integrator 2's input to
X1_PEAK = re.compile(r"^\.param x1_peak=([\d.]+)$", re.M)


def stand_ins(tmp_path, tau1, tau2, gain2=0.5, tau1_down=None, tau2_down=None):
    """The stand-ins with their time constants, the same in both directions unless given for the step down."""
    path = tmp_path / "tau.spice"
    path.write_text(f".param standin_tau={tau1:g} standin_tau2={tau2:g} standin_gain2={gain2:g} "
                    f"standin_gain2_down={gain2:g} standin_tau_down={tau1_down or tau1:g} "
                    f"standin_tau2_down={tau2_down or tau2:g}\n")
    return [*STAND_INS, path]


def by_hand(tau):
    """The error of a single pole, counted from the 50 % point of the P2E rise to the start of its fall."""
    window = PERIOD / 2 - GAP - LEAD - EDGE - EDGE / 2
    return 100 * math.exp(-window / tau)


def bench_x1_peak():
    return float(X1_PEAK.search((ROOT / "benches" / "settle.sp").read_text())[1])


def check_directions(figures, number, up, down, step):
    """Check one integrator's figures in both directions against the hand errors of taus UP and DOWN."""
    for direction, tau, sign in (("up", up, 1), ("down", down, -1)):
        error = figures[f"error{number}_{direction}_pct"]
        moved = figures[f"step{number}_{direction}_v"]
        print(f"integrator {number} {direction}, tau {tau * 1e9:.1f} ns: error {error:.5f} %, by hand "
              f"{by_hand(tau):.5f} %, step {moved:.5f} V against {sign * step:.5f} V")
        assert error == pytest.approx(by_hand(tau), rel=0.02)
        assert moved == pytest.approx(sign * step, rel=1e-3)
        assert figures[f"common_mode{number}_{direction}_mv"] < 1e-6
    worse = max(figures[f"error{number}_up_pct"], figures[f"error{number}_down_pct"])
    print(f"error{number}_pct {figures[f'error{number}_pct']:.5f} %, the worse direction {worse:.5f} %")
    assert figures[f"error{number}_pct"] == worse
    assert figures[f"common_mode{number}_mv"] < 1e-6


@pytest.mark.parametrize("tau1, tau2", [(3.0e-9, 2.5e-9), (2.5e-9, 3.0e-9)],
                         ids=["integrator_1_worse", "integrator_2_worse"])
def test_single_pole_stand_ins_give_the_hand_errors_and_the_worse(tau1, tau2, corners, tmp_path):
    figures = benches.run("settle", corners["tt"], stand_ins(tmp_path, tau1, tau2), tmp_path / "run")
    check_directions(figures, "1", tau1, tau1, 0.5 * 0.707 * FULL_SCALE)
    check_directions(figures, "2", tau2, tau2, 0.5 * bench_x1_peak())
    worse = max(figures["error1_pct"], figures["error2_pct"])
    print(f"error_pct {figures['error_pct']:.5f} %, the worse of both {worse:.5f} %")
    assert figures["error_pct"] == worse
    assert figures["error_pct"] == pytest.approx(by_hand(max(tau1, tau2)), rel=0.02)


@pytest.mark.parametrize("number", ["1", "2"])
@pytest.mark.parametrize("up, down", [(3.0e-9, 2.5e-9), (2.5e-9, 3.0e-9)], ids=["up_worse", "down_worse"])
def test_each_integrator_takes_its_worse_direction(number, up, down, corners, tmp_path):
    taus = {"tau1": 2.0e-9, "tau2": 2.0e-9}
    taus.update({f"tau{number}": up, f"tau{number}_down": down})
    figures = benches.run("settle", corners["tt"], stand_ins(tmp_path, **taus), tmp_path / "run")
    step = 0.5 * 0.707 * FULL_SCALE if number == "1" else 0.5 * bench_x1_peak()
    check_directions(figures, number, up, down, step)
    print(f"error_pct {figures['error_pct']:.5f} %, by hand {by_hand(max(up, down)):.5f} %")
    assert figures["error_pct"] == pytest.approx(by_hand(max(up, down)), rel=0.02)


def test_every_run_keeps_the_tight_tolerance(corners, tmp_path):
    """ngspice's reset drops what the option command set, so each of the four runs must show gear and 1e-5."""
    deck = benches.deck("settle", corners["tt"], stand_ins(tmp_path, 2.5e-9, 2.5e-9))
    deck = deck.replace("\n  run\n", "\n  run\n  option\n")
    ngspice.run(deck, tmp_path / "run", name="settle")
    log = (tmp_path / "run" / "settle.log").read_text()
    methods = re.findall(r"Integration Method = (\w+)", log)
    tolerances = re.findall(r"reltol\s+\(current\)\s*=\s*(\S+)", log)
    print(f"integration methods {methods}, reltol {tolerances}")
    assert methods == ["GEAR"] * 4
    assert [float(value) for value in tolerances] == [1e-5] * 4


def test_bench_steps_integrator_2_to_the_loops_peak():
    loop = json.loads((ROOT / "build" / "loop.json").read_text())
    peak = loop["swing"]["integrator1"]["peak_v"]
    print(f"bench x1_peak {bench_x1_peak()} V, loop peak of integrator 1 {peak:.5f} V")
    assert bench_x1_peak() == pytest.approx(peak, rel=1e-3)


@pytest.mark.parametrize("case", ["no_step.spice", "no_step_down.spice", "no_step2.spice",
                                  "no_step2_down.spice"])
def test_output_that_never_steps_fails(case, corners, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="divide") as caught:
        benches.run("settle", corners["tt"], [*STAND_INS, CASES / case], tmp_path / "run")
    print(caught.value)


def test_bench_without_integrator_2_fails(corners, tmp_path):
    with pytest.raises(ngspice.SimulationError) as caught:
        benches.run("settle", corners["tt"], STAND_INS[:1], tmp_path / "run")
    print(caught.value)


GOOD = {name: 0.01 for name in settling.FIGURES}


@pytest.mark.parametrize("values, message", [
    ({name: value for name, value in GOOD.items() if name != "error1_pct"}, "printed no error1_pct"),
    ({name: value for name, value in GOOD.items() if name != "error2_pct"}, "printed no error2_pct"),
    ({name: value for name, value in GOOD.items() if name != "error_pct"}, "printed no error_pct"),
    (dict(GOOD, error2_pct=float("nan")), "error2_pct = nan"),
    (dict(GOOD, common_mode1_mv=float("inf")), "= inf"),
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


def input_headroom(corner, folder, bench):
    """How far an OTA's input common mode may move before its tail or input pair leaves saturation."""
    cell = {"ota": "dsm_ota", "ota2": "dsm_ota2"}[bench]
    deck = benches.operating_point_deck(bench, corner, [folder / f"{cell}.spice"], {
        "tail_vds": ("MPT", "pfet", "vds"), "tail_vdsat": ("MPT", "pfet", "vdsat"),
        "input_vds": ("MP1", "pfet", "vds"), "input_vdsat": ("MP1", "pfet", "vdsat")})
    found = ngspice.run(deck, folder / f"headroom_{bench}_{corner.name}", name="headroom")
    return min(abs(found["tail_vds"]) - abs(found["tail_vdsat"]),
               abs(found["input_vds"]) - abs(found["input_vdsat"]))


def test_summing_nodes_sit_at_vcmi_at_the_end_of_p2(corners, tmp_path):
    """Finding 3: the charge balance on CS1 and CS2 holds the summing nodes at VCMI."""
    sizes = load_sizes(SIZES)
    for cell in ("dsm_ota", "dsm_ota2"):
        (tmp_path / f"{cell}.spice").write_text(netlist.render(cell, sizes))
    names = ("tt", "ss_hot", "ff_cold")
    results = settling.predict(SIZES.read_text(), corners, tmp_path, names)
    for name in names:
        for number, bench in (("1", "ota"), ("2", "ota2")):
            margin = input_headroom(corners[name], tmp_path, bench)
            offset = results[name][f"summing{number}_mv"] / 1000
            print(f"{name}: summing nodes of integrator {number} {offset * 1000:.1f} mV off VCMI, input "
                  f"headroom of its OTA {margin * 1000:.0f} mV")
            assert offset < margin
