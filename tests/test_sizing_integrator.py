"""Capacitor and switch sizing of the integrators."""

import math
import tomllib
from pathlib import Path

import pytest

from hone import netlist, ngspice, spec
from hone.loop import simulate, spectrum, study
from hone.sizing import capacitors, ota, switches
from hone.sizing.ota import SizingError

CASES = Path(__file__).parent / "cases" / "sizing_integrator"
DESIGN = "designs/modulator.toml"
LIMITS = "signoff/modulator.limits.toml"
# Typical cap_mim_m3_1 of the kit, as a hand copy: fF/um^2, fF/um and the change of the drawn side
MIM = capacitors.MimCoefficients(2.00e-15, 0.19e-15, -0.025)


def _corners():
    design, limits = spec.load_design(DESIGN), spec.load_limits(LIMITS)
    return design, {corner.name: corner for corner in spec.corners(design, limits)}


def _loop(**changes):
    loop = capacitors.load_loop(CASES / "loop.json")
    loop.update(changes)
    return loop


def test_ktc_minimum_by_hand():
    loop = _loop()
    noise, sqnr = capacitors.quantization_noise(loop)

    # Take the SQNR of the same frame through the bench's own estimator
    coefficients = loop["coefficients"]
    bits = simulate.boser_wooley(study.bench_input(), coefficients["a1"], coefficients["a2"],
                                 coefficients["b"], coefficients["g"]).bits
    bench = spectrum.sndr_db(bits[64:], 2048, 7, 32)
    signal_v2 = (0.5 * 0.9) ** 2 / 2
    assert sqnr == pytest.approx(bench, abs=1e-9)
    assert noise == pytest.approx(signal_v2 / 10 ** (bench / 10), rel=1e-9)

    # Allow the noise 13 dB under the quantization noise, 8kT/(C*OSR) at 125 C
    allowed = noise / 10 ** 1.3
    by_hand = 8 * 1.380649e-23 * 398.15 / (32 * allowed)
    minimum = capacitors.ktc_minimum(noise, 32)
    print(f"SQNR {sqnr:.3f} dB, quantization noise {noise:.5g} V^2, kT/C minimum {minimum * 1e15:.2f} fF, "
          f"by hand {by_hand * 1e15:.2f} fF")
    assert minimum == pytest.approx(by_hand, rel=1e-12)
    assert capacitors.sampled_noise(minimum, 32) == pytest.approx(allowed, rel=1e-12)


@pytest.mark.parametrize("factor, passes", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_cs1_against_the_ktc_minimum(factor, passes):
    loop = _loop()
    minimum = capacitors.ktc_minimum(capacitors.quantization_noise(loop)[0], loop["osr"])
    loop["unit_f"] = minimum * factor / loop["cs1"]
    print(f"CS1 {loop['cs1'] * loop['unit_f'] * 1e15:.6f} fF against {minimum * 1e15:.6f} fF")
    if passes:
        sized = capacitors.size(loop, coefficients=MIM)
        print(f"noise share {sized.figures['noise_share']:.6f}")
        assert sized.figures["noise_share"] == pytest.approx(1 / factor)
        assert sized.units == {"CS1": 8, "CI1": 52, "CC": 2, "CR": 4}
    else:
        with pytest.raises(SizingError, match="below the kT/C minimum") as caught:
            capacitors.size(loop, coefficients=MIM)
        print(caught.value)


def test_ci1_off_a1_fails():
    # Take a unit large enough for the kT/C check
    loop = _loop(ci1=53, unit_f=1e-12)
    with pytest.raises(SizingError, match="CI1 of 53 units") as caught:
        capacitors.size(loop, coefficients=MIM)
    print(caught.value)


def test_second_integrator_takes_the_loops_units():
    sized = capacitors.size_second(_loop())
    print(sized.units, sized.figures)
    assert sized.units == {"CS2": 3, "CB": 1, "CI2": 6, "CC": 2, "CR": 4}
    assert sized.figures["a2_drawn"] == pytest.approx(0.5)
    assert sized.figures["a2_b_drawn"] == pytest.approx(1 / 6)
    assert capacitors.capacitor_lines(sized, "dsm_integrator2") == [
        "[dsm_integrator2.capacitors]", "CS2 = { units = 3 }", "CB = { units = 1 }", "CI2 = { units = 6 }",
        "CC = { units = 2 }", "CR = { units = 4 }"]


@pytest.mark.parametrize("changes, message", [
    ({"ci2": 7}, "a2 = 0.4286"),
    ({"cs2": 4, "ci2": 8}, "a2_b = 0.125"),
    ({"cb": 2}, "a2_b = 0.3333"),
])
def test_second_integrator_off_its_coefficients_fails(changes, message):
    with pytest.raises(SizingError, match=message) as caught:
        capacitors.size_second(_loop(**changes))
    print(caught.value)


def test_top_plate_route_of_integrator_2_charges_cs2_and_cb():
    sized = capacitors.size_second(_loop())
    charged = switches.capacitances(sized, switches.SECOND)
    unit = _loop()["unit_f"]
    print({name: value * 1e15 for name, value in charged.items()})
    assert charged["CS2+CB"] == pytest.approx(4 * unit)
    limits = switches.switch_limits(switches.routes(switches.SECOND), charged)
    print({name: round(value) for name, value in limits.items()})
    assert limits["MTOP"] == pytest.approx(2e-9 / (4 * unit) / 2)
    assert limits["MSUM"] == pytest.approx(1000.0)
    assert limits["MBV"] == limits["MREFP"] == limits["MREFN"] == pytest.approx(1000.0)


def test_switches_of_an_unknown_cell_fail():
    design, _ = _corners()
    with pytest.raises(SizingError, match="no switches for cell dsm_integrator3") as caught:
        switches.switches(design, "dsm_integrator3")
    print(caught.value)


def test_cg_side_from_the_kit_by_hand():
    read = capacitors.mim_coefficients()
    print(f"kit: {read.area_f_per_um2 * 1e15:.3f} fF/um^2, {read.perimeter_f_per_um * 1e15:.3f} fF/um, "
          f"side change {read.side_change_um:+.3f} um")
    assert read.area_f_per_um2 == pytest.approx(MIM.area_f_per_um2)
    assert read.perimeter_f_per_um == pytest.approx(MIM.perimeter_f_per_um)
    assert read.side_change_um == pytest.approx(MIM.side_change_um)

    # Solve 2.00 s^2 + 0.76 s = CG in fF for the kit's side s, then add back 0.025 um
    target_ff = _loop()["cg_f"] * 1e15
    side = (-0.76 + math.sqrt(0.76 ** 2 + 4 * 2.00 * target_ff)) / (2 * 2.00)
    by_hand = round(side + 0.025, 2)
    drawn = capacitors.mim_side(target_ff * 1e-15, read)
    print(f"CG {target_ff:.4f} fF: side {drawn:.2f} um, by hand {side + 0.025:.4f} um")
    assert drawn == pytest.approx(by_hand)
    assert drawn == pytest.approx(3.12)
    errors = [abs(read.capacitance(drawn + step) * 1e15 - target_ff) for step in (-0.01, 0.0, 0.01)]
    assert errors[1] < min(errors[0], errors[2])


def test_mim_model_missing_fails(tmp_path):
    with pytest.raises(SizingError, match="cap_mim_m3_1 model") as caught:
        capacitors.mim_coefficients(tmp_path / "nokit")
    print(caught.value)


def test_mim_model_with_another_formula_fails(tmp_path):
    # Copy the kit's wrapper and model with the perimeter term dropped
    root = ngspice.pdk_root()
    wrapper = Path(capacitors.KIT_MODELS) / capacitors.MIM_MODEL
    model = Path("sky130A/libs.ref/sky130_fd_pr/spice") / f"{capacitors.MIM_CELL}.model.spice"
    for relative, text in ((wrapper, (root / wrapper).read_text()),
                           (model, (root / model).read_text().replace("cpmimc*((wc)+(lc))*2", "0"))):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / relative).write_text(text)
    with pytest.raises(SizingError, match="cperim is '0'") as caught:
        capacitors.mim_coefficients(tmp_path)
    print(caught.value)


@pytest.mark.parametrize("name, message", [("loop_garbled.json", "not a loop file"),
                                           ("no_such_loop.json", "no such loop file")])
def test_bad_loop_file_fails(name, message):
    with pytest.raises(SizingError, match=message) as caught:
        capacitors.load_loop(CASES / name)
    print(caught.value)


def _divider_deck(corner, pairs):
    """Each switch between its level and a 2 kohm resistor from a source 20 mV above the level."""
    lines = ["vdda vdda 0 {vdd}"]
    control = [".control", "op"]
    for number, (switch, width) in enumerate(pairs):
        level = switch.levels[0]
        lines += [f"vlow{number} low{number} 0 {level}", f"vtop{number} top{number} 0 {level + 0.02}",
                  f"rdiv{number} top{number} mid{number} 2k"]
        for name, device in switch.devices(width).items():
            gate, bulk = ("vdda", "0") if device["type"].startswith("nfet") else ("0", "vdda")
            lines.append(netlist.instance(f"{name}_{number}", f"mid{number}", gate, f"low{number}", bulk,
                                          device))
        control += [f"let divided{number} = 2000 * (v(mid{number}) - v(low{number})) / "
                    f"(v(top{number}) - v(mid{number}))", f'echo "divided{number} = $&divided{number}"']
    return "* dividers\n" + ngspice.header(corner) + "\n".join(lines + control + [".endc", ".end"]) + "\n"


def test_ron_against_a_resistor_divider(tmp_path):
    design, corners = _corners()
    pairs = [(switches.Switch("MTOP", "nfet", (design.vcmi_v,)), 1.06),
             (switches.Switch("MIN", "gate", (design.vcm_v,)), 7.32)]
    widths = {switch.name: width for switch, width in pairs}
    found = switches.measure([switch for switch, _ in pairs], widths, corners["ss_hot"], tmp_path / "op")
    divided = ngspice.run(_divider_deck(corners["ss_hot"], pairs), tmp_path / "divider", name="divider")
    for number, (switch, width) in enumerate(pairs):
        print(f"{switch.name} {width} um at {switch.levels[0]} V: operating point "
              f"{found[switch.name][0]:.1f} ohm, divider {divided[f'divided{number}']:.1f} ohm")
        assert found[switch.name][0] == pytest.approx(divided[f"divided{number}"], rel=0.05)


def _stub_reading(densities, runs):
    """Resistance of an nfet of each width as density / total width, counting the runs."""
    def reading(widths, label):
        runs.append(label)
        return {name: (densities[name] / switches.device("nfet", width)["w"], 0.8)
                for name, width in widths.items()}
    return reading


def test_bisection_takes_the_least_width():
    densities = {"ONE": 10000.0, "MANY": 50000.0}
    runs = []
    # Widths of at least 10000/2345 = 4.2644 and 50000/2345 = 21.322 um, the second in six fingers of 3.56 um
    chosen = switches.bisect({"ONE": 2345.0, "MANY": 2345.0}, _stub_reading(densities, runs))
    devices = {name: switches.device("nfet", width) for name, width in chosen.items()}
    print(f"{devices} after {len(runs)} runs")
    assert devices["ONE"]["w"] == pytest.approx(4.27) and devices["ONE"]["nf"] == 1
    assert devices["MANY"]["w"] == pytest.approx(21.36) and devices["MANY"]["nf"] == 6
    assert len(runs) == 2 + switches.STEPS


@pytest.mark.parametrize("factor, passes", [(1.0, True), (1 - 1e-9, False)])
def test_bisection_at_the_widest_width(factor, passes):
    limit = 10000.0 / switches.WIDEST_UM * factor
    reading = _stub_reading({"ONE": 10000.0}, [])
    if passes:
        chosen = switches.bisect({"ONE": limit}, reading)
        print(f"limit {limit:.6f} ohm: {switches.device('nfet', chosen['ONE'])}")
        assert switches.device("nfet", chosen["ONE"])["w"] == pytest.approx(switches.WIDEST_UM)
    else:
        with pytest.raises(SizingError, match="ONE reaches 50 ohm at 200 um") as caught:
            switches.bisect({"ONE": limit}, reading)
        print(caught.value)


@pytest.mark.parametrize("factor, narrowest", [(1.0, True), (1 - 1e-9, False)])
def test_bisection_at_the_narrowest_width(factor, narrowest):
    chosen = switches.bisect({"ONE": 10000.0 / switches.NARROWEST_UM * factor},
                             _stub_reading({"ONE": 10000.0}, []))
    print(f"factor {factor}: {chosen['ONE']:.4f} um")
    assert (chosen["ONE"] == switches.NARROWEST_UM) == narrowest


@pytest.mark.parametrize("readings", [[(100.0, 0.5), (300.0, 0.8)], [(300.0, 0.8), (100.0, 0.5)]])
def test_worst_level_in_both_orders(readings):
    print(readings, switches.worst(readings))
    assert switches.worst(readings) == (300.0, 0.8)


@pytest.mark.parametrize("refp, refn", [(900.0, 600.0), (600.0, 900.0)])
def test_charge_route_takes_the_worse_reference(refp, refn):
    route = next(route for route in switches.routes() if route.name == "charge")
    ohms = route.resistance({"MREFP": refp, "MREFN": refn, "MSUM": 500.0})
    print(f"MREFP {refp}, MREFN {refn}: {ohms} ohm")
    assert ohms == pytest.approx(1400.0)


@pytest.mark.parametrize("values, message", [
    ({"ron_mtop_0": 900.0}, "printed no ron_mtop_1"),
    ({"ron_mtop_0": 900.0, "ron_mtop_1": math.nan}, "ron_mtop_1 = nan is not a resistance"),
    ({"ron_mtop_0": -900.0, "ron_mtop_1": 900.0}, "ron_mtop_0 = -900.0 is not a resistance"),
    ({}, "printed no ron_mtop_0"),
])
def test_missing_or_garbled_operating_point_fails(values, message):
    table = [switches.Switch("MTOP", "nfet", (0.3, 0.4))]
    with pytest.raises(SizingError, match=message) as caught:
        switches.read_resistances(values, table)
    print(caught.value)


def test_operating_point_without_its_figures_fails(tmp_path, monkeypatch):
    design, corners = _corners()
    table = [switches.Switch("MTOP", "nfet", (design.vcmi_v,))]
    # Drop the echo lines from a real deck, so ngspice runs and prints nothing to read
    build = switches.deck
    monkeypatch.setattr(switches, "deck", lambda *arguments: "\n".join(
        line for line in build(*arguments).splitlines() if not line.startswith("echo")) + "\n")
    with pytest.raises(SizingError, match="printed no ron_mtop_0") as caught:
        switches.measure(table, {"MTOP": 1.0}, corners["ss_hot"], tmp_path / "op")
    print(caught.value)


def test_switch_stage_flags_cold_misses_and_writes_the_tables(tmp_path):
    design, corners = _corners()
    sized = capacitors.size(_loop(cs1=10, ci1=65, coefficients=dict(_loop()["coefficients"], a1=10 / 65)),
                            coefficients=MIM)
    result = switches.size(design, sized, corners, tmp_path / "runs", steps=2)
    for line in switches.summary(result):
        print(line)
    for name, figures in result.switches.items():
        assert figures["ron_ss_hot_ohm"] <= figures["limit_ohm"]
        assert figures["misses_ss_cold"] == (figures["ron_ss_cold_ohm"] > figures["limit_ohm"])
    assert result.switches["MIN"]["misses_ss_cold"]
    assert any(line.startswith("hone size: MIN misses") for line in switches.summary(result))

    # Write the sizes file and read the new tables back
    path = tmp_path / "sizes.toml"
    budget = ["[dsm_integrator1.budget]", *capacitors.budget_lines(sized), *switches.budget_lines(result)]
    ota.write(path, "test", (capacitors.capacitor_lines(sized), switches.device_lines(result), budget))
    table = tomllib.loads(path.read_text())["dsm_integrator1"]
    print(table["capacitors"], table["devices"]["MINN"], table["budget"]["MIN"])
    assert table["capacitors"]["CS1"] == {"units": 10}
    assert table["capacitors"]["CG"] == {"w": 3.12, "l": 3.12}
    assert set(table["devices"]) == set(result.devices)
    assert table["budget"]["MIN"]["misses_ss_cold"] is True
    assert table["budget"]["cs1_ktc_min_ff"] == pytest.approx(sized.figures["cs1_ktc_min_ff"], rel=1e-5)
