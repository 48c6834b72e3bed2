"""Sizing of the folded-cascode OTA."""

import math
import re

import pytest

from hone import benches, netlist, ngspice, spec
from hone.sizing import ota

DESIGN = "designs/modulator.toml"
LIMITS = "signoff/modulator.limits.toml"
ROWS = "signoff/modulator.toml"
SIZES = "designs/modulator/sizes.toml"
DEVICES = "build/devices"
SIGNAL = {"MP1": "pfet", "MN1": "nfet", "MNC1": "nfet", "MPS1": "pfet", "MPC1": "pfet"}


def _corners():
    design, limits = spec.load_design(DESIGN), spec.load_limits(LIMITS)
    return design, {corner.name: corner for corner in spec.corners(design, limits)}


def test_budget_reads_the_ota_rows():
    budget = ota.budget_from_rows(ROWS)
    assert budget.ugf_hz == pytest.approx(120e6)
    assert budget.swing_v == pytest.approx(0.75)
    assert budget.current_a == pytest.approx(450e-6)


def test_budget_without_rows_fails(tmp_path):
    path = tmp_path / "modulator.toml"
    path.write_text('include = "signoff/modulator.limits.toml"\n')
    with pytest.raises(ota.SizingError, match="ota_gain"):
        ota.budget_from_rows(path)


def test_budget_garbled_fails(tmp_path):
    path = tmp_path / "modulator.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(ota.SizingError, match=str(path)):
        ota.budget_from_rows(path)


def test_budget_missing_file_fails(tmp_path):
    with pytest.raises(ota.SizingError):
        ota.budget_from_rows(tmp_path / "none.toml")


def test_bench_load_matches_the_budget():
    text = open("benches/ota.sp").read()
    values = dict(re.findall(r"(\w+)=([\d.]+p?)", re.search(r"^\.param vcm.*$", text, re.M)[0]))
    budget = ota.Budget()
    assert float(values["beta"]) == pytest.approx(budget.feedback_factor)
    assert float(values["cload"].rstrip("p")) * 1e-12 == pytest.approx(budget.load_f)


@pytest.mark.parametrize("width, fingers", [(10.0, 1), (10.01, 2), (0.3, 1), (85.0, 10), (427.0, 44)])
def test_fingers_split_evenly_on_the_grid(width, fingers):
    total, count = ota._fingers(width)
    assert count == fingers
    assert count == 1 or count % 2 == 0
    finger = total / count
    assert finger <= ota.MAX_FINGER_UM
    assert abs(finger * 100 - round(finger * 100)) < 1e-6


def test_headroom_against_hand_figures():
    design, _ = _corners()
    room = ota.headroom(design, ota.Budget())
    # 0.75 V x 1.1 is 0.4125 V a side: 1.62 - 1.2125 for the PMOS pair, 0.8 - 0.4125 for the NMOS pair
    assert room["pmos_stack_v"] == pytest.approx(0.4075)
    assert room["nmos_stack_v"] == pytest.approx(0.3875)
    assert room["pmos_vdsat_v"] == pytest.approx((0.4075 - 0.15) / 2)
    assert room["nmos_cascode_vdsat_v"] == pytest.approx((0.3875 - 0.15) / 2 - 0.025)


def test_settling_against_hand_figures():
    budget = ota.Budget()
    figures = ota.settling(150e6, budget)
    # 75 uA into 0.6 pF is 125 V/us; ln(2000) time constants of 1.06 ns
    assert figures["slew_rate_v_per_us"] == pytest.approx(125)
    assert figures["linear_settling_ns"] == pytest.approx(math.log(2000) / (2 * math.pi * 150e6) * 1e9)


def test_vdsat_out_of_reach_fails():
    _, corners = _corners()
    table = ota.load_tables(DEVICES, ["tt"])[("nfet", "tt")]
    with pytest.raises(ota.SizingError, match="out of reach"):
        ota.vgs_for_vdsat(table, 1.0, 5.0)


def test_sizes_file_missing_fails(tmp_path):
    with pytest.raises(ota.SizingError):
        ota.read(tmp_path / "sizes.toml")


def _operating_point(corner, netlist_path, folder):
    probes = {f"{device.lower()}_{value}": (device, kind, value)
              for device, kind in SIGNAL.items() for value in ("gm", "gds", "gmbs")}
    return ngspice.run(benches.operating_point_deck("ota", corner, [netlist_path], probes), folder, name="op")


def _gain(values):
    """Differential DC gain from the small-signal values of one half circuit."""
    nmos = (values["mnc1_gm"] + values["mnc1_gmbs"]) / values["mnc1_gds"] / (values["mn1_gds"] + values["mp1_gds"])
    pmos = (values["mpc1_gm"] + values["mpc1_gmbs"]) / values["mpc1_gds"] / values["mps1_gds"]
    return values["mp1_gm"] / (1 / nmos + 1 / pmos)


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_prediction_against_operating_point(name, tmp_path):
    design, corners = _corners()
    sizes = ota.read(SIZES)
    tables = ota.load_tables(DEVICES, corners)
    predicted = ota.predict(sizes, tables, ota.budget_from_rows(ROWS), design, corners, tmp_path / "bias")
    built = netlist.write(SIZES, tmp_path / "netlist")[0]
    values = _operating_point(corners[name], built, tmp_path / "op")
    gm_ratio = predicted[f"gm_input_ms_{name}"] * 1e-3 / values["mp1_gm"]
    gain_ratio = 10 ** (predicted[f"gain_db_{name}"] / 20) / _gain(values)
    print(f"{name}: gm predicted {predicted[f'gm_input_ms_{name}']:.3f} mS, ngspice {values['mp1_gm'] * 1e3:.3f} mS; "
          f"gain predicted {predicted[f'gain_db_{name}']:.2f} dB, ngspice {20 * math.log10(_gain(values)):.2f} dB")
    assert abs(gm_ratio - 1) <= 0.25
    assert abs(gain_ratio - 1) <= 0.25


def test_gain_formula_against_the_bench_sweep(tmp_path):
    """The half-circuit gain from the operating point agrees with the bench's DC sweep, a second simulation."""
    _, corners = _corners()
    built = netlist.write(SIZES, tmp_path / "netlist")[0]
    values = _operating_point(corners["tt"], built, tmp_path / "op")
    figures = benches.run("ota", corners["tt"], [built], tmp_path / "bench")
    formula = 20 * math.log10(_gain(values))
    print(f"tt: gain from the operating point {formula:.2f} dB, from the bench sweep {figures['gain_db']:.2f} dB")
    assert abs(10 ** ((formula - figures["gain_db"]) / 20) - 1) <= 0.25
