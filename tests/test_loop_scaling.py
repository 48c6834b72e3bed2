"""Range scaling, capacitor ratios and the hone loop command."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
import sympy

from hone import spec
from hone.cli import main
from hone.loop import command, scaling, simulate, topology

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "modulator.toml"
CASES = ROOT / "tests" / "cases" / "spec"


@pytest.fixture(scope="module")
def design():
    return spec.load_design(DESIGN)


@pytest.fixture(scope="module")
def loop(design):
    return command.design_loop(design)


def plan(design, **changes):
    return dataclasses.replace(design.loop, **changes)


def test_scaled_peaks_sit_on_their_targets(design):
    scaled = scaling.scale(design.loop, design.osr, design.full_scale_v)
    first, second = scaling.peaks(*scaled, scaling.SCALING_SPREAD)
    target1, target2 = scaling.targets(design.loop, design.full_scale_v)
    print(f"a1 {scaled[0]:.4f}, a2 {scaled[1]:.4f}: peaks {first.value:.4f} and {second.value:.4f} "
          f"of full scale, targets {target1:.4f} and {target2:.4f}")
    # 0.6 of 0.75 V over 0.9 V of full scale
    assert target1 == target2 == pytest.approx(0.5)
    # Rounding flips a rare bit of the scaled loop, and the 1-bit loop carries that on
    assert (first.value, second.value) == pytest.approx((target1, target2), rel=1e-4)


def test_scaling_keeps_the_bitstream():
    # Scaling x1 by 0.2 and x2 by 0.1 turns a1 = a2 = 1, b = 2, g into 0.2, 0.5, 0.4 and 2g
    u = simulate.tone(4096, 7, 0.5, frame=2048)
    gamma = 0.0032
    reference = simulate.boser_wooley(u, 1, 1, 2, gamma)
    scaled = simulate.boser_wooley(u, 0.2, 0.5, 0.4, 2 * gamma)
    assert np.array_equal(reference.bits, scaled.bits)
    assert scaled.states[:, 0] == pytest.approx(0.2 * reference.states[:, 0], rel=1e-9, abs=1e-12)
    assert scaled.states[:, 1] == pytest.approx(0.1 * reference.states[:, 1], rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_peaks_pick_the_larger_case(order):
    small, large = np.full(2048, 0.3), np.full(2048, 0.7)
    inputs = {"small": small, "large": large} if order == "small first" else {"large": large, "small": small}
    first, second = scaling.peaks(1, 1, 2, 0, spreads=(1.0,), inputs=inputs)
    assert first.case.startswith("large") and second.case.startswith("large")
    expected = np.abs(simulate.boser_wooley(large, 1, 1, 2).states).max(axis=0)
    assert (first.value, second.value) == pytest.approx(tuple(expected), rel=1e-12)


@pytest.mark.parametrize("order", ["sine first", "dc first"])
def test_largest_by_input_family(order):
    rows = [scaling.CasePeak("sine", "sine run", 0.4, 0.2), scaling.CasePeak("dc +0.7", "dc run", 0.3, 0.5)]
    table = rows if order == "sine first" else rows[::-1]
    first, second = scaling.largest(table)
    assert (first, second) == (scaling.Peak(0.4, "sine run"), scaling.Peak(0.5, "dc run"))
    assert scaling.largest(table, "dc") == (scaling.Peak(0.3, "dc run"), scaling.Peak(0.5, "dc run"))
    with pytest.raises(scaling.LoopError, match="no scaling run"):
        scaling.largest(table, "ramp")


def test_scaling_sine_is_the_bench_tone():
    # The bench's tone is 7/2048 of the sample rate, bin 56 of 16384
    for name, u in scaling.scaling_inputs().items():
        if name.startswith("sine"):
            spectrum = np.abs(np.fft.rfft(u))
            print(f"{name}: largest bin {spectrum.argmax()} of {u.size}")
            assert spectrum.argmax() / u.size == 7 / 2048


def test_case_label_names_the_spread_of_b(monkeypatch):
    used, original = [], simulate.boser_wooley

    def recorded(u, a1, a2, b, g=0.0, start=(0.0, 0.0)):
        used.append(b)
        return original(u, a1, a2, b, g, start)

    monkeypatch.setattr(simulate, "boser_wooley", recorded)
    table = scaling.case_peaks(1, 1, 2, 0, spreads=(0.99, 1.01), inputs={"dc": np.full(512, 0.5)})
    cases = [row.case for row in table]
    print(list(zip(cases, used)))
    assert cases == ["dc, b x 0.99, resonator off", "dc, b x 1.01, resonator off"] * 2
    assert used == pytest.approx([1.98, 2.02] * 2, rel=1e-15)


def test_peaks_take_the_resonator_off_too():
    u = {"dc": np.full(4096, 0.708)}
    first, second = scaling.peaks(1, 1, 2, 0.05, spreads=(1.0,), inputs=u)
    on = np.abs(simulate.boser_wooley(u["dc"], 1, 1, 2, 0.05).states).max(axis=0)
    off = np.abs(simulate.boser_wooley(u["dc"], 1, 1, 2, 0.0).states).max(axis=0)
    assert first.value == pytest.approx(max(on[0], off[0]), rel=1e-12)
    assert second.value == pytest.approx(max(on[1], off[1]), rel=1e-12)


def test_peaks_against_pydsm():
    """Second simulation: pydsm runs the same loop from its ABCD matrix and records the states.

    Rounding in the two simulators differs, and a 1-bit loop carries one flipped bit on, so the
    bitstreams part after some 15000 samples. The first PREFIX samples must agree exactly and the
    maxima of the whole run within 1 %.
    """
    from pydsm.delsig import simulateDSM

    prefix = 8192
    a1, a2, b, g = 0.151, 0.476, 0.3, 0.0068
    # x1' = x1 - g x2 + a1 u - a1 v, x2' = a2 x1 + x2 - a2 b v, y = x2
    abcd = np.array([[1.0, -g, a1, -a1], [a2, 1.0, 0.0, -a2 * b], [0.0, 1.0, 0.0, 0.0]])
    for name, u in scaling.scaling_inputs().items():
        bits, states, xmax, _ = simulateDSM(u, abcd, nlev=2, store_xn=True, store_xmax=True)
        run = simulate.boser_wooley(np.append(u, 0.0), a1, a2, b, g)
        # pydsm stores each state after its update, so it runs one sample ahead
        hone_prefix = np.abs(run.states[1:prefix + 1]).max(axis=0)
        pydsm_prefix = np.abs(states[:, :prefix]).max(axis=1)
        print(f"{name}: maxima pydsm {xmax.ravel()}, hone {np.abs(run.states).max(axis=0)}")
        assert np.array_equal(bits[:prefix], run.bits[:prefix]), name
        assert pydsm_prefix == pytest.approx(hone_prefix, rel=1e-9), name
        assert xmax.ravel() == pytest.approx(np.abs(run.states).max(axis=0), rel=0.01), name


def test_candidates_stay_under_the_targets(design):
    scaled = scaling.scale(design.loop, design.osr, design.full_scale_v)
    options = scaling.candidates(design.loop, design.osr, scaled)
    assert options
    units = [capacitors.units for capacitors in options]
    assert units == sorted(units)
    for capacitors in options:
        a1, a2, b, g = scaling.coefficients(capacitors)
        assert capacitors.cs1 >= 8
        assert scaling.LEAST_USE * scaled[0] <= a1 <= scaled[0]
        assert scaling.LEAST_USE * scaled[0] * scaled[1] <= a1 * a2 <= scaled[0] * scaled[1]
        assert abs(b / a1 / design.loop.feedback_ratio - 1) <= scaling.RATIO_TOLERANCE
        assert a2 * g == pytest.approx(scaling.resonator_gain(design.loop, design.osr), rel=1e-12)


@pytest.mark.parametrize("units, least", [(8, 8), (8.0001, 9)], ids=["at 8 units", "just past 8 units"])
def test_least_sampling_capacitor(design, units, least):
    changed = plan(design, cs1_f=units * scaling.UNIT_CAPACITOR_F)
    scaled = scaling.scale(changed, design.osr, design.full_scale_v)
    options = scaling.candidates(changed, design.osr, scaled)
    assert min(capacitors.cs1 for capacitors in options) == least


# CS1 = 9 takes CI1 = ceil(9/2) = 5, so a1 = 1.8 sits exactly on 0.9 of a target of 2 in binary
@pytest.mark.parametrize("target, kept", [(2.0, True), (math.nextafter(2.0, 3.0), False)],
                         ids=["a1 at the least use", "a1 just past the least use"])
def test_least_use_of_a1(design, target, kept):
    assert scaling.LEAST_USE * 2.0 == 9 / 5
    options = scaling.candidates(design.loop, design.osr, (target, 0.5, 0.0, 0.0))
    pairs = sorted({(capacitors.cs1, capacitors.ci1) for capacitors in options})
    print(f"a1 target {target!r}: CS1 and CI1 {pairs}")
    assert ((9, 5) in pairs) == kept
    assert (8, 4) in pairs and (10, 5) in pairs


@pytest.mark.parametrize("limit, fails", [(1.0, False), (1.0 - 1e-9, True)],
                         ids=["peak at the limit", "peak just past the limit"])
def test_stability_limit(design, monkeypatch, limit, fails):
    gamma = scaling.resonator_gain(design.loop, design.osr)
    first, second = scaling.peaks(1.0, 1.0, design.loop.feedback_ratio, gamma, scaling.SCALING_SPREAD)
    monkeypatch.setattr(scaling, "STABLE_PEAK", max(first.value, second.value) * limit)
    if fails:
        with pytest.raises(scaling.LoopError, match="unstable"):
            scaling.scale(design.loop, design.osr, design.full_scale_v)
    else:
        scaling.scale(design.loop, design.osr, design.full_scale_v)


@pytest.mark.parametrize("over, chosen", [(1.0, 0), (1.0 + 1e-9, 1)],
                         ids=["first set at the target", "first set just past the target"])
def test_realise_takes_the_first_set_within_the_targets(design, monkeypatch, over, chosen):
    scaled = scaling.scale(design.loop, design.osr, design.full_scale_v)
    options = scaling.candidates(design.loop, design.osr, scaled)
    target1, target2 = scaling.targets(design.loop, design.full_scale_v)
    first_set = scaling.coefficients(options[0])

    # Put the first set's peaks at or past the targets and every other set's well inside
    def planted(a1, a2, b, g, spreads=scaling.RATIO_SPREAD, inputs=None):
        share = over if (a1, a2, b, g) == first_set else 0.5
        return [scaling.CasePeak("planted", "planted", target1 * share, target2 * share)]

    monkeypatch.setattr(scaling, "scale", lambda *arguments: scaled)
    monkeypatch.setattr(scaling, "case_peaks", planted)
    capacitors, _, _ = scaling.realise(design.loop, design.osr, design.full_scale_v)
    assert capacitors == options[chosen]


def test_unstable_loop_fails(design):
    with pytest.raises(scaling.LoopError, match="unstable"):
        scaling.scale(plan(design, feedback_ratio=1.0), design.osr, design.full_scale_v)


def test_no_capacitor_set_fails(design):
    # A 10 mV swing of OTA 2 needs a2 near 0.007, so CI2 would exceed the largest array
    with pytest.raises(scaling.LoopError, match="no capacitor set"):
        scaling.realise(plan(design, ota2_swing_v=0.01), design.osr, design.full_scale_v)


# The loop file

@pytest.mark.parametrize("path", [DESIGN, ROOT / "designs" / "feedforward.toml"], ids=["boser-wooley", "feedforward"])
def test_loop_meets_the_swing_targets(path):
    loop = command.design_loop(spec.load_design(path))
    for name in ("integrator1", "integrator2"):
        peak = loop["swing"][name]
        print(f"{name}: {peak['peak_v']:.4f} V, {peak['share']:.2%} of {peak['ota_swing_v']} V")
        assert 0 < peak["share"] <= 0.6


def test_loop_against_hand_figures(loop):
    coefficients, ntf, capacitors = loop["coefficients"], loop["ntf"], loop["capacitors"]
    first, second = capacitors["integrator1"], capacitors["integrator2"]
    # Zeros at zero_share times 400 kHz/sqrt(3), 254 kHz for 1.1
    share = ntf["zero_share"]
    assert ntf["zero_frequency_hz"] == pytest.approx(share * 400e3 / math.sqrt(3), rel=1e-12)
    assert ntf["design_resonator_gain"] == pytest.approx(math.tan(share * math.pi / 32 / math.sqrt(3)) ** 2,
                                                         rel=1e-12)
    assert ntf["resonator_gain"] == pytest.approx(coefficients["a2"] * coefficients["g"], rel=1e-12)
    # Ratios of whole units, CG one smaller capacitor
    assert coefficients["a1"] == first["CS1"] / first["CI1"]
    assert coefficients["a2"] == second["CS2"] / second["CI2"]
    assert coefficients["b"] == second["CB"] / second["CS2"]
    assert first["CG_f"] == pytest.approx(coefficients["g"] * first["CI1"] * 53e-15, rel=1e-12)
    # 400 fF of CS1 needs 8 units of 53 fF
    assert first["CS1"] == 8
    # The architecture's plan: a1 of about 0.16 and a2 of about 0.5
    assert coefficients["a1"] == pytest.approx(0.16, rel=0.1)
    assert coefficients["a2"] == pytest.approx(0.5, rel=0.1)


def test_loop_realises_the_committed_capacitors_and_peaks(loop):
    capacitors, swing = loop["capacitors"], loop["swing"]
    units = {**capacitors["integrator1"], **capacitors["integrator2"]}
    cg = units.pop("CG_f")
    print(f"units {units}, CG {cg:.4g} F, peaks {swing['inputs']}")
    assert units == {"CS1": 8, "CI1": 52, "CS2": 3, "CB": 1, "CI2": 6}
    assert cg == pytest.approx(21.5e-15, abs=0.05e-15)
    assert (swing["integrator1"]["peak_v"], swing["integrator2"]["peak_v"]) == \
        pytest.approx((0.439, 0.397), rel=0.01)
    # Hold each input family too, since a sine off the bench's bin moves only its own peaks
    expected = {"sine": (0.439, 0.397), "dc +": (0.437, 0.397), "dc -": (0.437, 0.397)}
    for family, peaks in expected.items():
        found = swing["inputs"][family]
        assert (found["integrator1_v"], found["integrator2_v"]) == pytest.approx(peaks, rel=0.01), family


def test_loop_ntf_at_the_quantizer_gain(loop):
    # NTF = (1 - 2w + (1 + a2 g)w^2) / (1 + (k a2 b - 2)w + (1 + a2 g + k a1 a2 - k a2 b)w^2)
    a1, a2, b, g = (loop["coefficients"][name] for name in ("a1", "a2", "b", "g"))
    k = loop["ntf"]["quantizer_gain"]
    assert loop["ntf"]["numerator"] == pytest.approx([1, -2, 1 + a2 * g], rel=1e-12)
    assert loop["ntf"]["denominator"] == pytest.approx(
        [1, k * a2 * b - 2, 1 + a2 * g + k * a1 * a2 - k * a2 * b], rel=1e-12)
    assert loop["stf"]["numerator"] == pytest.approx([0, 0, k * a1 * a2], rel=1e-12)
    # The describing-function gain of a sign quantizer is E|x2|/E[x2^2] for its own input
    x2 = simulate.boser_wooley(command.gain_input(), a1, a2, b, g).states[:, 1]
    assert k == pytest.approx(np.abs(x2).sum() / np.dot(x2, x2), rel=1e-9)


def test_hone_loop_writes_the_loop_file(tmp_path, capsys, loop):
    out = tmp_path / "two" / "levels" / "loop.json"
    code = main(["loop", "--design", str(DESIGN), "--out", str(out)])
    printed = capsys.readouterr()
    print(printed.out)
    assert (code, printed.err) == (0, "")
    written = json.loads(out.read_text())
    assert written == json.loads(json.dumps(loop))
    assert printed.out.splitlines()[0] == "hone loop: boser-wooley, OSR 32, band 400 kHz"
    assert f"hone loop: wrote {out}" in printed.out


@pytest.mark.parametrize("name, field", [("osr_zero.toml", "modulator.osr"),
                                         ("garbled.toml", "syntax"),
                                         ("absent.toml", "file")])
def test_hone_loop_bad_design(name, field, tmp_path, capsys):
    out = tmp_path / "loop.json"
    code = main(["loop", "--design", str(CASES / name), "--out", str(out)])
    printed = capsys.readouterr()
    assert (code, printed.out) == (2, "")
    assert f": {field}: " in printed.err
    assert not out.exists()


def test_hone_loop_silva_steensgaard_without_its_adder_exits_2(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text().replace('topology = "boser-wooley"', 'topology = "silva-steensgaard"'))
    code = main(["loop", "--design", str(design), "--out", str(tmp_path / "loop.json")])
    printed = capsys.readouterr()
    assert code == 2
    assert ": adder: missing table, which the silva-steensgaard loop needs" in printed.err
    assert not (tmp_path / "loop.json").exists()


def test_hone_loop_unstable_design_exits_1(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text().replace("feedback_ratio = ", "feedback_ratio = 1.0 #", 1))
    code = main(["loop", "--design", str(design), "--out", str(tmp_path / "loop.json")])
    printed = capsys.readouterr()
    assert code == 1
    assert printed.err.startswith("hone: error: the loop with b/a1 = 1 is unstable")
    assert not (tmp_path / "loop.json").exists()


def test_symbolic_and_behavioural_loops_agree(loop):
    """The sympy STF and NTF against the difference equations of hone.loop.simulate with a linear
    quantizer of unit gain, v = x2 + e, as impulse responses over twelve clocks."""
    a1, a2, b, g = (loop["coefficients"][name] for name in ("a1", "a2", "b", "g"))
    transfer = topology.boser_wooley(*(sympy.Float(value, 30) for value in (a1, a2, b, g)))
    clocks = 12

    def series(expression):
        expansion = sympy.series(expression, topology.w, 0, clocks).removeO()
        return [float(expansion.coeff(topology.w, power)) for power in range(clocks)]

    def response(u, e):
        x1, x2, v = 0.0, 0.0, []
        for n in range(clocks):
            v.append(x2 + e[n])
            x1, x2 = x1 + a1 * (u[n] - v[n]) - g * x2, x2 + a2 * (x1 - b * v[n])
        return v

    impulse, silence = [1.0] + [0.0] * (clocks - 1), [0.0] * clocks
    print(f"STF impulse response {response(impulse, silence)}")
    assert response(impulse, silence) == pytest.approx(series(transfer.stf), rel=1e-9, abs=1e-12)
    assert response(silence, impulse) == pytest.approx(series(transfer.ntf), rel=1e-9, abs=1e-12)
