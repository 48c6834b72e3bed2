"""Sizing of the folded-cascode OTA."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hone import benches, netlist, ngspice, spec
from hone.sizing import ota

ROOT = Path(__file__).resolve().parents[1]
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


def test_budget_of_ota2_reads_its_own_rows():
    budget = ota.budget_from_rows(ROWS, "ota2", **ota.SECOND)
    print(budget)
    assert budget.ugf_hz == pytest.approx(90e6)
    assert budget.swing_v == pytest.approx(0.75)
    assert budget.current_a == pytest.approx(250e-6)
    assert budget.tail_current_a == pytest.approx(120e-6)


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


@pytest.mark.parametrize("bench, budget", [("ota", ota.Budget()), ("ota2", ota.Budget(**ota.SECOND))])
def test_bench_load_matches_the_budget(bench, budget):
    text = open(f"benches/{bench}.sp").read()
    values = dict(re.findall(r"(\w+)=([\d.]+p?)", re.search(r"^\.param vcm.*$", text, re.M)[0]))
    print(f"{bench}: beta {values['beta']}, load {values['cload']}")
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
    # 100 uA into 0.6 pF is 166.7 V/us; ln(2000) time constants of 1.06 ns
    assert figures["slew_rate_v_per_us"] == pytest.approx(100 / 0.6)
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


def _first_difference(committed, fresh):
    """The first line that differs between two texts, as (number, committed line, fresh line)."""
    committed, fresh = committed.splitlines(keepends=True), fresh.splitlines(keepends=True)
    for number in range(max(len(committed), len(fresh))):
        old = committed[number] if number < len(committed) else "<end of file>"
        new = fresh[number] if number < len(fresh) else "<end of file>"
        if old != new:
            return number + 1, old, new
    return None


def test_committed_sizes_match_a_fresh_sizing(tmp_path):
    out = tmp_path / "sizes.toml"
    command = [sys.executable, "-m", "hone", "size", "--design", DESIGN, "--rows", ROWS, "--devices", DEVICES,
               "--runs", str(tmp_path / "runs"), "--out", str(out)]
    print("running", " ".join(command[1:]))
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(run.stdout[-2000:], run.stderr[-2000:])
    assert run.returncode == 0, f"hone size failed with exit {run.returncode}: {run.stderr.strip()}"
    difference = _first_difference((ROOT / SIZES).read_text(), out.read_text())
    if difference:
        number, old, new = difference
        pytest.fail(f"{SIZES} line {number} differs from a fresh sizing: committed {old!r}, sized {new!r}. "
                    "Run `make size` and commit the file.")


@pytest.mark.parametrize("committed, fresh, expected", [
    ("a\nb\n", "a\nb\n", None),
    ("a\nb\n", "a\nc\n", (2, "b\n", "c\n")),
    ("a\n", "a\nb\n", (2, "<end of file>", "b\n")),
    ("a\nb\n", "a\n", (2, "b\n", "<end of file>")),
    ("a\nb\n", "a\nb", (2, "b\n", "b")),
])
def test_first_difference(committed, fresh, expected):
    assert _first_difference(committed, fresh) == expected


def test_predicted_gain_by_hand(tmp_path, monkeypatch):
    """Predict the gain at fixed cascode drops and compare it with the gain worked out from the table."""
    design, corners = _corners()
    sizes = ota.read(SIZES)
    tables = ota.load_tables(DEVICES, corners)
    drop = 0.2
    monkeypatch.setattr(ota.ngspice, "run", lambda *arguments, **options: {"pmos_drop": drop, "nmos_drop": drop})
    predicted = ota.predict(sizes, tables, ota.budget_from_rows(ROWS), design, corners, tmp_path)

    # Read each device of the tt half circuit at its current and |Vds|
    pfet, nfet = tables[("pfet", "tt")], tables[("nfet", "tt")]
    devices = sizes.devices
    half, cascode, bottom = 100e-6, 100e-6, 200e-6
    assert (sizes.currents["tail_ua"], sizes.currents["cascode_ua"], sizes.currents["bottom_ua"]) == (200, 100, 200)
    gate_source = pfet.at_id_per_um(devices["MP1"]["l"], half / devices["MP1"]["w"]).vgs
    vdd = corners["tt"].vdd
    bias = {"MP1": (pfet, half, design.vcmi_v + gate_source - drop), "MN1": (nfet, bottom, drop),
            "MNC1": (nfet, cascode, design.vcm_v - drop), "MPS1": (pfet, cascode, drop),
            "MPC1": (pfet, cascode, vdd - drop - design.vcm_v)}
    gm, gmb, ro = {}, {}, {}
    for name, (table, current, vds) in bias.items():
        width = devices[name]["w"]
        point = table.at_id_per_um(devices[name]["l"], current / width, vds=vds)
        gm[name], gmb[name], ro[name] = point.gm_per_um * width, point.gmb_per_um * width, 1 / (point.gds_per_um * width)

    # Boost the resistance below each cascode by its intrinsic gain, gm ro
    below = ro["MN1"] * ro["MP1"] / (ro["MN1"] + ro["MP1"])
    nmos_side = (gm["MNC1"] + gmb["MNC1"]) * ro["MNC1"] * below
    pmos_side = (gm["MPC1"] + gmb["MPC1"]) * ro["MPC1"] * ro["MPS1"]
    output = nmos_side * pmos_side / (nmos_side + pmos_side)
    gain = gm["MP1"] * output
    print(f"tt at {drop} V drops: gm {gm['MP1'] * 1e3:.4f} mS, rout {output / 1e6:.3f} Mohm, "
          f"gain by hand {20 * math.log10(gain):.2f} dB, predicted {predicted['gain_db_tt']:.2f} dB")
    assert 10 ** (predicted["gain_db_tt"] / 20) == pytest.approx(gain, rel=0.01)
    assert predicted["gm_input_ms_tt"] * 1e-3 == pytest.approx(gm["MP1"], rel=0.01)


def test_input_pair_meets_the_ugf_where_it_binds():
    """At 220 MHz the loop UGF, not the cold tail margin, sets the input width."""
    design, corners = _corners()
    tables = ota.load_tables(DEVICES, corners)
    budget = ota.budget_from_rows(ROWS, ugf_hz=220e6)
    sizes = ota.size(design, tables, budget)
    device = sizes.devices["MP1"]
    # Need gm = 2 pi f C / beta at the guarded UGF, with the output cascodes' drain capacitance in C
    cascode = budget.tail_current_a / 2
    output = sum(tables[(kind, "ss_hot")].at_id_per_um(sizes.devices[name]["l"], cascode / sizes.devices[name]["w"])
                 .cdd_per_um * sizes.devices[name]["w"] for name, kind in (("MNC1", "nfet"), ("MPC1", "pfet")))
    gm_needed = 220e6 * budget.ugf_guard * 2 * math.pi * (budget.load_f + output) / budget.feedback_factor
    print(f"output capacitance {output * 1e15:.1f} fF")
    point = tables[("pfet", "ss_hot")].at_id_per_um(device["l"], budget.tail_current_a / 2 / device["w"])
    gm = point.gm_per_um * device["w"]
    print(f"MP1 {device['w']:.2f} um: gm at ss_hot {gm * 1e3:.4f} mS, needed {gm_needed * 1e3:.4f} mS")
    assert device["w"] > ota.size(design, tables, ota.budget_from_rows(ROWS)).devices["MP1"]["w"] * 1.2
    assert gm == pytest.approx(gm_needed, rel=0.01)
