"""Tests of the gm/Id device tables."""

import argparse
import json
import os
import re
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from hone import ngspice
from hone.devices import TableError, default_jobs, load_table
from hone.devices.command import add_command
from hone.devices.sweep import COLUMNS, deck, table_text

CASES = Path(__file__).parent / "cases" / "devices"
FIELDS = ("gm_id", "vgs", "id_per_um", "gm_per_um", "gds_per_um", "gmb_per_um", "vth", "vdsat",
          "cgg_per_um", "cgs_per_um", "cgd_per_um", "cdd_per_um", "intrinsic_gain")


def tabulated(table, length, index):
    """Figures of one tabulated point under the operating point names."""
    curve = table.curve(length)
    return {name: float(curve[name][index]) for name in FIELDS}


def assert_between(point, low, high, where):
    for name in FIELDS:
        value = getattr(point, name)
        bottom, top = sorted((getattr(low, name), getattr(high, name)))
        margin = 1e-9 * max(abs(bottom), abs(top))
        assert bottom - margin <= value <= top + margin, f"{where}: {name} = {value} not in {bottom}..{top}"


def synthetic_table(folder, curves):
    """Write a table whose curves have the given gm/Id, and return its path."""
    header = {"generator": "tests/test_devices.py", "device": "sky130_fd_pr__nfet_01v8",
              "corner": {"name": "tt"}, "vds": 0.4, "width_um": 10.0}
    written = []
    for length, gm_id in curves:
        count = len(gm_id)
        ramp = np.linspace(1.0, 2.0, count)
        current = np.geomspace(1e-9, 1e-4, count)
        columns = {name: list(ramp) for name in COLUMNS}
        columns.update(vgs=list(np.linspace(0.2, 1.8, count)), id=list(current), gm=list(current * gm_id),
                       gm_id=list(gm_id), id_per_um=list(current / 10))
        written.append({"length_um": length, **columns})
    path = Path(folder) / "nfet_tt.json"
    path.write_text(json.dumps({"header": header, "curves": written}))
    return path


@pytest.fixture(scope="module", params=["nfet", "pfet"])
def table(request):
    return load_table(CASES, request.param, "tt")


def test_case_header_names_generator(table):
    header = table.header
    print(f"{table.device}: {header['command']}")
    assert header["generator"] == "hone devices"
    assert header["command"].startswith("hone devices --out tests/cases/devices")
    assert table.lengths_um == (0.5, 1.0)
    assert header["vds"] == 0.4 and header["width_um"] == 10.0


def test_tabulated_points_at_vgs(table):
    for length in table.lengths_um:
        for index, vgs in enumerate(table.curve(length)["vgs"]):
            point = asdict(table.at_vgs(length, float(vgs)))
            expected = tabulated(table, length, index)
            print(f"{table.device} L = {length:g} um Vgs = {vgs:.2f} V")
            for name in FIELDS:
                assert point[name] == pytest.approx(expected[name], rel=1e-9), name


def test_tabulated_points_at_gm_id(table):
    for length in table.lengths_um:
        curve = table.curve(length)
        for index in curve["branch"]:
            point = asdict(table.at_gm_id(length, float(curve["gm_id"][index])))
            expected = tabulated(table, length, index)
            print(f"{table.device} L = {length:g} um gm/Id = {curve['gm_id'][index]:.3f}")
            for name in FIELDS:
                assert point[name] == pytest.approx(expected[name], rel=1e-9), name


def test_tabulated_points_at_id_per_um(table):
    for length in table.lengths_um:
        for index, density in enumerate(table.curve(length)["id_per_um"]):
            point = asdict(table.at_id_per_um(length, float(density)))
            expected = tabulated(table, length, index)
            print(f"{table.device} L = {length:g} um Id/W = {density:.3e} A/um")
            for name in FIELDS:
                assert point[name] == pytest.approx(expected[name], rel=1e-9), name


def test_between_neighbours_at_id_per_um(table):
    densities = table.curve(1.0)["id_per_um"]
    for first, second in zip(densities[:-1], densities[1:]):
        middle = float(np.sqrt(first * second))
        print(f"{table.device} L = 1 um Id/W = {middle:.3e} A/um")
        assert_between(table.at_id_per_um(1.0, middle), table.at_id_per_um(1.0, first),
                       table.at_id_per_um(1.0, second), f"Id/W {middle}")


def test_id_per_um_limits(table):
    low, high = table.id_per_um_range(0.75)
    for density in (low * (1 - 1e-6), high * (1 + 1e-6)):
        print(f"{table.device} L = 0.75 um Id/W = {density:.7g} A/um")
        message = re.escape(f"Id/W = {density:.7g} A/um is outside the swept range {low:.7g} to {high:.7g}")
        with pytest.raises(ValueError, match=message):
            table.at_id_per_um(0.75, density)


def test_between_neighbours_in_gm_id(table):
    for length in table.lengths_um:
        curve = table.curve(length)
        branch = curve["branch"]
        for first, second in zip(branch[:-1], branch[1:]):
            middle = 0.5 * (curve["gm_id"][first] + curve["gm_id"][second])
            print(f"{table.device} L = {length:g} um gm/Id = {middle:.3f}")
            assert_between(table.at_gm_id(length, middle), table.at_gm_id(length, curve["gm_id"][first]),
                           table.at_gm_id(length, curve["gm_id"][second]), f"gm/Id {middle}")


def test_between_neighbours_at_vgs(table):
    vgs = table.curve(0.5)["vgs"]
    for first, second in zip(vgs[:-1], vgs[1:]):
        middle = 0.5 * (first + second)
        print(f"{table.device} L = 0.5 um Vgs = {middle:.3f} V")
        assert_between(table.at_vgs(0.5, middle), table.at_vgs(0.5, first), table.at_vgs(0.5, second),
                       f"Vgs {middle}")


def test_between_neighbours_in_length(table):
    low, high = table.gm_id_range(0.75)
    for gm_id in np.linspace(low, high, 9):
        print(f"{table.device} L = 0.75 um gm/Id = {gm_id:.3f}")
        assert_between(table.at_gm_id(0.75, gm_id), table.at_gm_id(0.5, gm_id), table.at_gm_id(1.0, gm_id),
                       f"gm/Id {gm_id} at L = 0.75 um")
        assert table.at_gm_id(0.75, gm_id).length_um == 0.75
    for vgs in (0.4, 0.9, 1.5):
        print(f"{table.device} L = 0.75 um Vgs = {vgs:.2f} V")
        assert_between(table.at_vgs(0.75, vgs), table.at_vgs(0.5, vgs), table.at_vgs(1.0, vgs),
                       f"Vgs {vgs} at L = 0.75 um")
    for density in (1e-7, 1e-6, 1e-5):
        print(f"{table.device} L = 0.75 um Id/W = {density:.0e} A/um")
        assert_between(table.at_id_per_um(0.75, density), table.at_id_per_um(0.5, density),
                       table.at_id_per_um(1.0, density), f"Id/W {density} at L = 0.75 um")


def test_gm_id_limits(table):
    for length in (0.5, 0.75, 1.0):
        low, high = table.gm_id_range(length)
        print(f"{table.device} L = {length:g} um gm/Id from {low:.4g} to {high:.4g}")
        table.at_gm_id(length, low)
        table.at_gm_id(length, high)
        for outside in (high * (1 + 1e-6), low * (1 - 1e-6)):
            message = f"gm/Id = {outside:.7g} 1/V is outside the reachable range {low:.7g} to {high:.7g}"
            with pytest.raises(ValueError, match=re.escape(message)):
                table.at_gm_id(length, outside)


def test_peak_is_the_largest_tabulated_gm_id(table):
    for length in table.lengths_um:
        print(f"{table.device} L = {length:g} um")
        assert table.gm_id_range(length)[1] == pytest.approx(table.curve(length)["gm_id"].max(), rel=1e-12)


def test_length_limits(table):
    for length in (0.5 * (1 - 1e-6), 1.0 * (1 + 1e-6), 0.15, 4.0):
        print(f"{table.device} L = {length:.7g} um")
        message = re.escape(f"L = {length:.7g} um is outside the table lengths 0.5 to 1 um")
        with pytest.raises(ValueError, match=message):
            table.at_gm_id(length, 10.0)
        with pytest.raises(ValueError, match=message):
            table.at_vgs(length, 0.9)


def test_vgs_limits(table):
    for vgs in (0.2 * (1 - 1e-6), 1.8 * (1 + 1e-6)):
        print(f"{table.device} Vgs = {vgs:.7g} V")
        message = re.escape(f"Vgs = {vgs:.7g} V is outside the swept range 0.2 to 1.8 V")
        with pytest.raises(ValueError, match=message):
            table.at_vgs(0.5, vgs)


@pytest.mark.parametrize("order", ["wide range at L = 1", "wide range at L = 2"])
def test_range_between_lengths_is_the_overlap(tmp_path, order):
    wide, narrow = np.linspace(30.0, 2.0, 15), np.linspace(25.0, 1.0, 15)
    first, second = (wide, narrow) if order == "wide range at L = 1" else (narrow, wide)
    synthetic_table(tmp_path, [(1.0, first), (2.0, second)])
    table = load_table(tmp_path, "nfet", "tt")
    print(f"{order}: {table.gm_id_range(1.5)}")
    assert table.gm_id_range(1.5) == pytest.approx((2.0, 25.0))
    assert table.gm_id_range(1.0) == pytest.approx((first.min(), first.max()))
    with pytest.raises(ValueError, match="outside the reachable range 2 to 25"):
        table.at_gm_id(1.5, 26.0)


def test_hump_maps_to_strong_inversion(tmp_path):
    # Rise to a peak, fall, rise again in a hump, then fall toward strong inversion
    gm_id = np.array([20.0, 24.0, 28.0, 26.0, 18.0, 16.0, 17.0, 17.5, 15.0, 10.0, 5.0, 2.0])
    synthetic_table(tmp_path, [(1.0, gm_id)])
    table = load_table(tmp_path, "nfet", "tt")
    curve = table.curve(1.0)
    print(f"branch {[int(index) for index in curve['branch']]}")
    assert list(curve["branch"]) == [2, 3, 4, 7, 8, 9, 10, 11]
    assert table.gm_id_range(1.0) == pytest.approx((2.0, 28.0))
    for value, index in ((17.5, 7), (16.0, None), (22.0, None), (28.0, 2)):
        point = table.at_gm_id(1.0, value)
        print(f"gm/Id = {value}: Vgs = {point.vgs:.4f} V")
        if index is not None:
            assert point.vgs == pytest.approx(curve["vgs"][index])
        assert point.vgs >= curve["vgs"][2]
    # Place a gm/Id inside the hump between the hump top and the next point toward strong inversion
    assert curve["vgs"][7] < table.at_gm_id(1.0, 16.0).vgs < curve["vgs"][8]
    with pytest.raises(ValueError, match="gm/Id = 28.1 1/V is outside"):
        table.at_gm_id(1.0, 28.1)


def test_missing_table_names_path(tmp_path):
    path = tmp_path / "nfet_tt.json"
    print(f"missing {path.name}")
    with pytest.raises(TableError, match=re.escape(str(path))):
        load_table(tmp_path, "nfet", "tt")


def test_garbled_table_names_path(tmp_path):
    path = tmp_path / "pfet_tt.json"
    path.write_text('{"header": {"generator": "hone devices", ')
    print(f"garbled {path.name}")
    with pytest.raises(TableError, match=re.escape(f"{path}: not JSON")):
        load_table(tmp_path, "sky130_fd_pr__pfet_01v8", "tt")


@pytest.mark.parametrize("damage", ["no gm column", "text in vgs", "falling vgs", "other corner", "other device",
                                    "no curves", "negative current", "falling current",
                                    "infinite gain"])
def test_damaged_table_names_path(tmp_path, damage):
    data = json.loads((CASES / "nfet_tt.json").read_text())
    curve = data["curves"][0]
    if damage == "no gm column":
        del curve["gm"]
    elif damage == "text in vgs":
        curve["vgs"][3] = "0.35"
    elif damage == "falling vgs":
        curve["vgs"][3], curve["vgs"][4] = curve["vgs"][4], curve["vgs"][3]
    elif damage == "other corner":
        data["header"]["corner"]["name"] = "ss_hot"
    elif damage == "other device":
        data["header"]["device"] = "sky130_fd_pr__pfet_01v8"
    elif damage == "no curves":
        data["curves"] = []
    elif damage == "negative current":
        curve["id"][5] = -curve["id"][5]
    elif damage == "falling current":
        curve["id_per_um"][6] = curve["id_per_um"][5] * 0.5
    elif damage == "infinite gain":
        curve["gain"][5] = float("inf")
    path = tmp_path / "nfet_tt.json"
    path.write_text(json.dumps(data))
    print(damage)
    with pytest.raises(TableError, match=re.escape(str(path))):
        load_table(tmp_path, "nfet", "tt")


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="device nokit_nfet is not one of nfet, pfet"):
        load_table(CASES, "nokit_nfet", "tt")


def test_table_text_is_json():
    data = json.loads((CASES / "pfet_tt.json").read_text())
    print("table_text round trip")
    assert json.loads(table_text(data["header"], data["curves"])) == data


def test_deck_has_one_instance_a_length():
    corner = ngspice.Corner("tt", "tt", 1.8, 27)
    text = deck("pfet", corner, (0.5, 1.0), vds=0.4, vgs_step=0.05)
    print("pfet deck at tt")
    assert "vd1 d1 0 -0.4" in text and "vd2 d2 0 -0.4" in text
    assert "xm1 d1 g 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1" in text
    assert "xm2 d2 g 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1" in text
    assert "dc vg -0.2 -1.8 -0.05" in text


def test_command_jobs_default_and_limit():
    parser = argparse.ArgumentParser(prog="hone")
    add_command(parser.add_subparsers(dest="command"))
    arguments = parser.parse_args(["devices"])
    print(f"default jobs {arguments.jobs}, out {arguments.out}")
    assert arguments.jobs == default_jobs() == min(os.cpu_count(), 2)
    assert arguments.out == "build/devices"
    assert parser.parse_args(["devices", "--jobs", "4"]).jobs == 4
    with pytest.raises(SystemExit):
        parser.parse_args(["devices", "--jobs", "0"])


def test_operating_point_matches_table(tmp_path):
    table = load_table(CASES, "nfet", "tt")
    corner = ngspice.Corner(**table.header["corner"])
    length = 0.5
    vgs = float(table.curve(length)["vgs"][10])
    width = table.width_um
    name = "@m.xm.msky130_fd_pr__nfet_01v8"
    text = (f"* nfet operating point\n{ngspice.header(corner)}"
            f"vg g 0 {vgs:g}\nvd d 0 {table.vds:g}\n"
            f"xm d g 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} nf=1\n"
            f".control\nop\nlet drain_current = {name}[id]\nlet transconductance = {name}[gm]\n"
            f"print drain_current transconductance\n.endc\n.end\n")
    values = ngspice.run(text, tmp_path / "op", name="op")
    current = abs(values["drain_current"])
    gm = values["transconductance"]
    point = table.at_vgs(length, vgs)
    print(f"Vgs = {vgs:g} V: Id/W {current / width:.4e} A/um against {point.id_per_um:.4e}, "
          f"gm/W {gm / width:.4e} S/um against {point.gm_per_um:.4e}")
    assert current / width == pytest.approx(point.id_per_um, rel=0.02)
    assert gm / width == pytest.approx(point.gm_per_um, rel=0.02)
    # Size from the simulated gm/Id and compare the current density it gives
    sized = table.at_gm_id(length, gm / current)
    print(f"gm/Id = {gm / current:.3f}: Vgs {sized.vgs:.4f} V, Id/W {sized.id_per_um:.4e} A/um")
    assert sized.id_per_um == pytest.approx(current / width, rel=0.02)
    assert sized.vgs == pytest.approx(vgs, rel=0.02)
