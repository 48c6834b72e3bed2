"""The Silva-Steensgaard loop: its solution, range scaling, passive adder and loop file."""

import dataclasses
import json
import math
from pathlib import Path

import pytest
import sympy

from hone import ngspice, spec
from hone.cli import main
from hone.loop import command, scaling, topology

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "feedforward.toml"
BOSER_WOOLEY = ROOT / "designs" / "modulator.toml"
w = topology.w


@pytest.fixture(scope="module")
def design():
    return spec.load_design(DESIGN)


@pytest.fixture(scope="module")
def loop(design):
    return command.design_loop(design)


def target_ntf(resonator, ratio):
    """The NTF that the design asks for: zeros from the resonator, the Boser-Wooley denominator rule."""
    return (1 - 2 * w + (1 + resonator) * w ** 2) / (1 + (ratio - 2) * w + (2 + resonator - ratio) * w ** 2)


# Solution

def test_fir_solution():
    solved = topology.solve_silva_steensgaard(1, 1)
    transfer = topology.silva_steensgaard(solved.a1, solved.a2, solved.c1, solved.c2, solved.g)
    print(f"solution {solved}, NTF {transfer.ntf}, STF {transfer.stf}")
    assert (solved.a1, solved.a2, solved.c1, solved.c2, solved.g) == (1, 1, 2, 1, 0)
    assert sympy.simplify(transfer.ntf - (1 - w) ** 2) == 0
    assert transfer.stf == 1


def test_solution_gives_the_design_ntf_for_any_gains():
    a1, a2, resonator, ratio = sympy.symbols("a1 a2 gamma r", positive=True)
    solved = topology.solve_silva_steensgaard(a1, a2, resonator, (ratio - 2, 2 + resonator - ratio))
    transfer = topology.silva_steensgaard(solved.a1, solved.a2, solved.c1, solved.c2, solved.g)
    print(f"c1 = {solved.c1}, c2 = {solved.c2}, g = {solved.g}")
    assert sympy.simplify(transfer.ntf - target_ntf(resonator, ratio)) == 0
    assert sympy.simplify(transfer.stf - 1) == 0


def test_range_scaling_keeps_the_ntf_and_stf():
    a1, a2, c1, c2, g, k1, k2 = sympy.symbols("a1 a2 c1 c2 g k1 k2", positive=True)
    before = topology.silva_steensgaard(a1, a2, c1, c2, g)
    after = topology.silva_steensgaard(k1 * a1, a2 * k2 / k1, c1 / k1, c2 / k2, g * k1 / k2)
    assert sympy.simplify(after.ntf - before.ntf) == 0
    assert sympy.simplify(after.stf - before.stf) == 0


@pytest.mark.parametrize("zero", ["a1", "a2"])
def test_solver_refuses_zero_gains(zero):
    gains = {"a1": 1, "a2": 1, zero: 0}
    with pytest.raises(ValueError, match="must not be zero"):
        topology.solve_silva_steensgaard(gains["a1"], gains["a2"])


def test_realised_loop_gives_the_design_ntf_and_unit_stf(loop):
    coefficients = loop["coefficients"]
    a1, a2, c1, c2, g = (sympy.nsimplify(coefficients[name], rational=True) for name in ("a1", "a2", "c1", "c2", "g"))
    transfer = topology.silva_steensgaard(a1, a2, c1, c2, g)
    numerator, denominator = topology.polynomial(transfer.ntf)
    resonator, ratio = a2 * g, a1 * c1
    print(f"realised a2*g {float(resonator):.6g}, a1*c1 {float(ratio):.6g}, a1*a2*c2 {float(a1 * a2 * c2):.6g}")
    assert numerator == [1, -2, 1 + resonator]
    assert denominator == [1, ratio - 2, 1 - ratio + resonator + a1 * a2 * c2]
    assert transfer.stf == 1
    # Hold the zeros and the denominator's rule within the adder's ratio tolerance
    assert float(resonator) == pytest.approx(loop["ntf"]["design_resonator_gain"], rel=1e-9)
    assert float(ratio) == pytest.approx(2.2, rel=scaling.RATIO_TOLERANCE)
    assert float(a1 * a2 * c2) == pytest.approx(1, rel=scaling.RATIO_TOLERANCE)


def test_symbolic_and_behavioural_loops_agree(loop):
    """The sympy STF and NTF against the difference equations with a linear quantizer of unit gain,
    v = u + c1*x1 + c2*x2 + e, as impulse responses over twelve clocks."""
    a1, a2, c1, c2, g = (loop["coefficients"][name] for name in ("a1", "a2", "c1", "c2", "g"))
    transfer = topology.silva_steensgaard(*(sympy.Float(value, 30) for value in (a1, a2, c1, c2, g)))
    clocks = 12

    def series(expression):
        expansion = sympy.series(expression, w, 0, clocks).removeO()
        return [float(expansion.coeff(w, power)) for power in range(clocks)]

    def response(u, e):
        x1, x2, v = 0.0, 0.0, []
        for n in range(clocks):
            v.append(u[n] + c1 * x1 + c2 * x2 + e[n])
            x1, x2 = x1 + a1 * (u[n] - v[n]) - g * x2, x2 + a2 * x1
        return v

    impulse, silence = [1.0] + [0.0] * (clocks - 1), [0.0] * clocks
    print(f"NTF impulse response {response(silence, impulse)}")
    assert response(impulse, silence) == pytest.approx(series(transfer.stf), rel=1e-9, abs=1e-12)
    assert response(silence, impulse) == pytest.approx(series(transfer.ntf), rel=1e-9, abs=1e-12)


# Range scaling and the capacitors

def test_scaled_peaks_sit_on_their_targets(design):
    a1, a2, c1, c2, g = scaling.feedforward_scale(design.loop, design.osr, design.full_scale_v)
    first, second = scaling.feedforward_peaks(a1, a2, c1, c2, g, scaling.SCALING_SPREAD)
    target1, target2 = scaling.targets(design.loop, design.full_scale_v)
    print(f"scaled a1 {a1:.4f}, a2 {a2:.4f}, c1 {c1:.4f}, c2 {c2:.4f}, g {g:.5f}: peaks {first.value:.4f} "
          f"and {second.value:.4f} against {target1:.4f} and {target2:.4f}")
    # Allow 1 %: the resonator's poles at radius 1.002 grow the rounding of the scaled sum, so the
    # scaled and unscaled bitstreams of a sine part after about 12000 samples
    assert first.value == pytest.approx(target1, rel=0.01)
    assert second.value == pytest.approx(target2, rel=0.01)


def test_loop_against_hand_figures(loop):
    coefficients, capacitors, adder = loop["coefficients"], loop["capacitors"], loop["adder"]
    first, second = capacitors["integrator1"], capacitors["integrator2"]
    assert coefficients["a1"] == first["CS1"] / first["CI1"]
    assert coefficients["a2"] == second["CS2"] / second["CI2"]
    assert set(second) == {"CS2", "CI2"}
    assert first["CG_f"] == pytest.approx(coefficients["g"] * first["CI1"] * 53e-15, rel=1e-12)
    assert coefficients["c1"] == adder["C1"] / adder["Cu"]
    assert coefficients["c2"] == adder["C2"] / adder["Cu"]
    assert (adder["reset_phase"], adder["sum_phase"]) == ("P1", "P2")
    hand = 1 / (1 + coefficients["c1"] + coefficients["c2"]
                + adder["comparator_input_f"] / (adder["Cu"] * adder["unit_f"]))
    print(f"attenuation {adder['attenuation']:.6f}, by hand {hand:.6f}")
    assert adder["attenuation"] == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("error, cu", [(0.999, 1), (1.001, 2)], ids=["just_inside", "just_outside"])
def test_adder_units_hold_the_ratio_tolerance(error, cu):
    # Put c1 so that one unit of Cu rounds it off by just under or just over the tolerance
    c1 = 8 / (1 + scaling.RATIO_TOLERANCE * error)
    adder = scaling.adder_units(c1, 10.0)
    print(f"c1 {c1:.5f}: Cu {adder.cu}, C1 {adder.c1}, C2 {adder.c2}")
    assert adder.cu == cu


def test_adder_out_of_reach_fails():
    with pytest.raises(scaling.LoopError, match="no adder"):
        scaling.adder_units(1.5, 10.0, most=1)


def test_unstable_loop_fails(design):
    with pytest.raises(scaling.LoopError, match="unstable"):
        scaling.feedforward_scale(dataclasses.replace(design.loop, feedback_ratio=0.5), design.osr,
                                  design.full_scale_v)


def test_attenuation_against_a_transient_of_the_adder(loop, tmp_path):
    """Reset the common node, step the bottom plates by known voltages, and read the shared charge."""
    adder = loop["adder"]
    unit = adder["unit_f"]
    steps = {"u": 0.10, "x1": 0.03, "x2": -0.02}
    capacitances = {"u": adder["Cu"] * unit, "x1": adder["C1"] * unit, "x2": adder["C2"] * unit}
    lines = ["* passive adder: reset, then the bottom plates step", ".model reset sw vt=0.5 vh=0 ron=1 roff=1e15",
             "vreset control 0 pwl(0 1 1n 1 1.1n 0)", "sreset common 0 control 0 reset",
             f"cparasitic common 0 {adder['comparator_input_f']:g}"]
    for name, step in steps.items():
        lines += [f"v{name} bottom_{name} 0 pwl(0 0 2n 0 2.1n {step:g})",
                  f"c{name} common bottom_{name} {capacitances[name]:g}"]
    lines += [".tran 0.01n 4n", ".control", "run", "meas tran summed find v(common) at=3.5n", ".endc", ".end"]
    found = ngspice.run("\n".join(lines) + "\n", tmp_path, name="adder")
    coefficients = loop["coefficients"]
    y = steps["u"] + coefficients["c1"] * steps["x1"] + coefficients["c2"] * steps["x2"]
    print(f"common node {found['summed'] * 1e3:.4f} mV, attenuation {adder['attenuation']:.5f} times y "
          f"{y * 1e3:.4f} mV = {adder['attenuation'] * y * 1e3:.4f} mV")
    assert found["summed"] == pytest.approx(adder["attenuation"] * y, rel=1e-3)


# The loop file

def test_hone_loop_writes_the_feedforward_file(tmp_path, capsys, loop):
    out = tmp_path / "feedforward" / "loop.json"
    code = main(["loop", "--design", str(DESIGN), "--out", str(out)])
    printed = capsys.readouterr()
    print(printed.out)
    assert (code, printed.err) == (0, "")
    written = json.loads(out.read_text())
    assert written == json.loads(json.dumps(loop))
    boser_wooley = command.design_loop(spec.load_design(BOSER_WOOLEY))
    print(f"keys beyond the Boser-Wooley file: {sorted(set(written) - set(boser_wooley))}")
    assert set(written) - set(boser_wooley) == {"adder"}
    assert printed.out.splitlines()[0] == "hone loop: silva-steensgaard, OSR 32, band 400 kHz"


def test_hone_loop_needs_the_adder_table(tmp_path, capsys):
    text = DESIGN.read_text()
    design = tmp_path / "design.toml"
    design.write_text(text[:text.index("[adder]")] + text[text.index("# Sizing corner"):])
    code = main(["loop", "--design", str(design), "--out", str(tmp_path / "loop.json")])
    printed = capsys.readouterr()
    print(printed.err)
    assert code == 2
    assert ": adder: missing table" in printed.err
    assert not (tmp_path / "loop.json").exists()


def test_hone_loop_unstable_feedforward_design_exits_1(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text().replace("feedback_ratio = 2.2", "feedback_ratio = 0.5"))
    code = main(["loop", "--design", str(design), "--out", str(tmp_path / "loop.json")])
    printed = capsys.readouterr()
    print(printed.err)
    assert code == 1
    assert printed.err.startswith("hone: error: the feed-forward loop with a1*c1 = 0.5 is unstable")
    assert not (tmp_path / "loop.json").exists()
