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
from hone.devices import TableError, default_jobs, drain_voltages, load_table
from hone.devices.command import add_command, command_line
from hone.devices.sweep import COLUMNS, VDS_VALUES, deck, table_text

CASES = Path(__file__).parent / "cases" / "devices"
FIELDS = ("gm_id", "vgs", "id_per_um", "gm_per_um", "gds_per_um", "gmb_per_um", "vth", "vdsat",
          "cgg_per_um", "cgs_per_um", "cgd_per_um", "cdd_per_um", "intrinsic_gain")


def tabulated(table, length, index, vds=0.4):
    """Figures of one tabulated point under the operating point names."""
    curve = table.curve(length, vds)
    return {name: float(curve[name][index]) for name in FIELDS}


def assert_between(point, low, high, where):
    for name in FIELDS:
        value = getattr(point, name)
        bottom, top = sorted((getattr(low, name), getattr(high, name)))
        margin = 1e-9 * max(abs(bottom), abs(top))
        assert bottom - margin <= value <= top + margin, f"{where}: {name} = {value} not in {bottom}..{top}"


def synthetic_table(folder, curves):
    """Write a table whose curves (|Vds|, length, gm/Id) have the given gm/Id, and return its path."""
    vds_values = sorted({vds for vds, _, _ in curves})
    header = {"format": 2, "generator": "tests/test_devices.py", "device": "sky130_fd_pr__nfet_01v8",
              "corner": {"name": "tt"}, "vds": vds_values, "width_um": 10.0}
    written = []
    for vds, length, gm_id in curves:
        count = len(gm_id)
        ramp = np.linspace(1.0, 2.0, count)
        current = np.geomspace(1e-9, 1e-4, count)
        columns = {name: list(ramp) for name in COLUMNS}
        columns.update(vgs=list(np.linspace(0.2, 1.8, count)), id=list(current), gm=list(current * gm_id),
                       gm_id=list(gm_id), id_per_um=list(current / 10))
        written.append({"vds": vds, "length_um": length, **columns})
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
    assert header["format"] == 2 and header["vds"] == [0.15, 0.4, 1.1] and header["width_um"] == 10.0
    assert table.vds_values == (0.15, 0.4, 1.1)


def test_tabulated_points_at_vgs(table):
    for vds in table.vds_values:
        for length in table.lengths_um:
            for index, vgs in enumerate(table.curve(length, vds)["vgs"]):
                point = asdict(table.at_vgs(length, float(vgs), vds=vds))
                expected = tabulated(table, length, index, vds)
                print(f"{table.device} L = {length:g} um |Vds| = {vds:g} V Vgs = {vgs:.2f} V")
                assert point["vds"] == vds
                for name in FIELDS:
                    assert point[name] == pytest.approx(expected[name], rel=1e-9, abs=0), name


def test_tabulated_points_at_gm_id(table):
    for vds in table.vds_values:
        for length in table.lengths_um:
            curve = table.curve(length, vds)
            for index in curve["branch"]:
                point = asdict(table.at_gm_id(length, float(curve["gm_id"][index]), vds=vds))
                expected = tabulated(table, length, index, vds)
                print(f"{table.device} L = {length:g} um |Vds| = {vds:g} V "
                      f"gm/Id = {curve['gm_id'][index]:.3f}")
                for name in FIELDS:
                    assert point[name] == pytest.approx(expected[name], rel=1e-9, abs=0), name


def test_tabulated_points_at_id_per_um(table):
    for vds in table.vds_values:
        for length in table.lengths_um:
            for index, density in enumerate(table.curve(length, vds)["id_per_um"]):
                point = asdict(table.at_id_per_um(length, float(density), vds=vds))
                expected = tabulated(table, length, index, vds)
                print(f"{table.device} L = {length:g} um |Vds| = {vds:g} V Id/W = {density:.3e} A/um")
                for name in FIELDS:
                    assert point[name] == pytest.approx(expected[name], rel=1e-9, abs=0), name


def test_default_vds_is_the_old_sweep(table):
    for length in (0.5, 0.75, 1.0):
        print(f"{table.device} L = {length:g} um at the default |Vds|")
        assert table.at_vgs(length, 0.9) == table.at_vgs(length, 0.9, vds=0.4)
        assert table.at_gm_id(length, 10.0) == table.at_gm_id(length, 10.0, vds=0.4)
        assert table.at_id_per_um(length, 1e-6) == table.at_id_per_um(length, 1e-6, vds=0.4)
        assert table.gm_id_range(length) == table.gm_id_range(length, 0.4)


@pytest.mark.parametrize("length", [0.5, 0.75])
def test_between_neighbours_in_vds(table, length):
    for low, high in zip(table.vds_values[:-1], table.vds_values[1:]):
        for share in (0.25, 0.5):
            vds = low + share * (high - low)
            for method, position in (("at_vgs", 0.9), ("at_id_per_um", 1e-6), ("at_gm_id", 12.0)):
                lookup = getattr(table, method)
                point, first, second = (lookup(length, position, vds=value) for value in (vds, low, high))
                print(f"{table.device} L = {length:g} um |Vds| = {vds:.4g} V {method}({position:g})")
                assert point.vds == pytest.approx(vds, rel=1e-12)
                assert_between(point, first, second, f"{method} at |Vds| = {vds} V")
                for name in FIELDS:
                    blend = (1 - share) * getattr(first, name) + share * getattr(second, name)
                    assert getattr(point, name) == pytest.approx(blend, rel=1e-9, abs=0), name


def test_vds_limits(table):
    for vds in (0.15, 0.15 * (1 + 1e-10), 1.1, 1.1 * (1 - 1e-10)):
        print(f"{table.device} |Vds| = {vds!r} V inside")
        table.at_vgs(0.5, 0.9, vds=vds)
    for vds in (0.15 * (1 - 1e-6), 1.1 * (1 + 1e-6), 0.1, 1.4, -0.4):
        print(f"{table.device} |Vds| = {vds:.7g} V outside")
        message = re.escape(f"|Vds| = {vds:.7g} V is outside the swept range 0.15 to 1.1 V of {table.device}")
        for method, position in (("at_vgs", 0.9), ("at_id_per_um", 1e-6), ("at_gm_id", 10.0)):
            with pytest.raises(ValueError, match=message):
                getattr(table, method)(0.75, position, vds=vds)
        for method in ("gm_id_range", "vgs_range", "id_per_um_range"):
            with pytest.raises(ValueError, match=message):
                getattr(table, method)(0.75, vds)


def test_untabulated_vds_curve_is_refused(table):
    with pytest.raises(ValueError, match=re.escape("|Vds| = 0.2 V is not a tabulated |Vds|")):
        table.curve(0.5, 0.2)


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
    synthetic_table(tmp_path, [(0.4, 1.0, first), (0.4, 2.0, second)])
    table = load_table(tmp_path, "nfet", "tt")
    print(f"{order}: {table.gm_id_range(1.5)}")
    assert table.gm_id_range(1.5) == pytest.approx((2.0, 25.0))
    assert table.gm_id_range(1.0) == pytest.approx((first.min(), first.max()))
    with pytest.raises(ValueError, match="outside the reachable range 2 to 25"):
        table.at_gm_id(1.5, 26.0)


@pytest.mark.parametrize("order", ["wide range at 0.2 V", "wide range at 0.6 V"])
def test_range_between_vds_is_the_overlap(tmp_path, order):
    wide, narrow = np.linspace(30.0, 2.0, 15), np.linspace(25.0, 1.0, 15)
    first, second = (wide, narrow) if order == "wide range at 0.2 V" else (narrow, wide)
    synthetic_table(tmp_path, [(0.2, 1.0, first), (0.6, 1.0, second)])
    table = load_table(tmp_path, "nfet", "tt")
    print(f"{order}: {table.gm_id_range(1.0, 0.4)}")
    assert table.gm_id_range(1.0, 0.4) == pytest.approx((2.0, 25.0))
    assert table.gm_id_range(1.0, 0.2) == pytest.approx((first.min(), first.max()))
    message = re.escape("outside the reachable range 2 to 25 1/V of sky130_fd_pr__nfet_01v8 at tt, "
                        "L = 1 um, |Vds| = 0.4 V")
    with pytest.raises(ValueError, match=message):
        table.at_gm_id(1.0, 26.0, vds=0.4)


@pytest.mark.parametrize("order", ["late start at L = 1", "late start at L = 2"])
def test_vgs_range_between_lengths_is_the_overlap(tmp_path, order):
    gm_id = np.linspace(30.0, 2.0, 15)
    path = synthetic_table(tmp_path, [(0.4, 1.0, gm_id), (0.4, 2.0, gm_id)])
    # Start one curve's sweep at 0.3 V, the other at 0.2 V
    data = json.loads(path.read_text())
    late = 0 if order == "late start at L = 1" else 1
    data["curves"][late]["vgs"] = list(np.linspace(0.3, 1.8, 15))
    path.write_text(json.dumps(data))
    table = load_table(tmp_path, "nfet", "tt")
    print(f"{order}: Vgs from {table.vgs_range(1.5)[0]:g} to {table.vgs_range(1.5)[1]:g} V at L = 1.5 um")
    assert table.vgs_range(1.5) == pytest.approx((0.3, 1.8))
    table.at_vgs(1.5, 0.3)
    with pytest.raises(ValueError, match=re.escape("Vgs = 0.25 V is outside the swept range 0.3 to 1.8 V")):
        table.at_vgs(1.5, 0.25)


def test_hump_branch_is_kept_per_vds(tmp_path):
    # Give the curve at 0.2 V a hump and the one at 0.6 V none
    hump = np.array([20.0, 24.0, 28.0, 26.0, 18.0, 16.0, 17.0, 17.5, 15.0, 10.0, 5.0, 2.0])
    smooth = np.linspace(28.0, 2.0, 12)
    synthetic_table(tmp_path, [(0.2, 1.0, hump), (0.6, 1.0, smooth)])
    table = load_table(tmp_path, "nfet", "tt")
    print(f"branches {list(table.curve(1.0, 0.2)['branch'])} and {list(table.curve(1.0, 0.6)['branch'])}")
    assert list(table.curve(1.0, 0.2)["branch"]) == [2, 3, 4, 7, 8, 9, 10, 11]
    assert list(table.curve(1.0, 0.6)["branch"]) == list(range(12))
    vgs = table.curve(1.0, 0.2)["vgs"]
    for gm_id in (17.5, 16.0):
        at_hump = table.at_gm_id(1.0, gm_id, vds=0.2).vgs
        at_smooth = table.at_gm_id(1.0, gm_id, vds=0.6).vgs
        middle = table.at_gm_id(1.0, gm_id, vds=0.4).vgs
        print(f"gm/Id = {gm_id}: Vgs {at_hump:.4f} V at 0.2 V, {at_smooth:.4f} V at 0.6 V, "
              f"{middle:.4f} V between")
        assert at_hump >= vgs[7]
        assert middle == pytest.approx(0.5 * (at_hump + at_smooth), rel=1e-12)


def test_hump_maps_to_strong_inversion(tmp_path):
    # Rise to a peak, fall, rise again in a hump, then fall toward strong inversion
    gm_id = np.array([20.0, 24.0, 28.0, 26.0, 18.0, 16.0, 17.0, 17.5, 15.0, 10.0, 5.0, 2.0])
    synthetic_table(tmp_path, [(0.4, 1.0, gm_id)])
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


def one_vds_table(folder, vds=0.4):
    """Write the committed nfet table as a format 1 table of its curves at one |Vds|."""
    data = json.loads((CASES / "nfet_tt.json").read_text())
    header = {key: value for key, value in data["header"].items() if key != "format"}
    header["vds"] = vds
    curves = [{key: value for key, value in curve.items() if key != "vds"}
              for curve in data["curves"] if curve["vds"] == vds]
    path = Path(folder) / "nfet_tt.json"
    path.write_text(json.dumps({"header": header, "curves": curves}))
    return path


def test_one_vds_table_reads_at_its_vds(tmp_path):
    one_vds_table(tmp_path)
    old = load_table(tmp_path, "nfet", "tt")
    new = load_table(CASES, "nfet", "tt")
    print(f"format 1 table at |Vds| = {old.vds_values} V")
    assert old.vds_values == (0.4,) and old.lengths_um == (0.5, 1.0)
    for length in (0.5, 0.75, 1.0):
        assert old.at_vgs(length, 0.9) == new.at_vgs(length, 0.9)
        assert old.at_gm_id(length, 10.0, vds=0.4) == new.at_gm_id(length, 10.0, vds=0.4)
        assert old.at_id_per_um(length, 1e-6) == new.at_id_per_um(length, 1e-6)
    for vds in (0.15, 0.4 * (1 + 1e-6)):
        print(f"format 1 table at |Vds| = {vds:.7g} V")
        message = re.escape(f"|Vds| = {vds:.7g} V is outside the swept range 0.4 to 0.4 V")
        with pytest.raises(ValueError, match=message):
            old.at_vgs(0.5, 0.9, vds=vds)


@pytest.mark.parametrize("damage", ["no gm column", "text in vgs", "falling vgs", "other corner",
                                    "other device", "no curves", "negative current", "falling current",
                                    "infinite gain", "unknown format", "vds not a list", "falling vds list",
                                    "empty vds list", "curve at an unlisted vds", "curve without vds",
                                    "length missing at a vds", "length twice at a vds",
                                    "format 1 with a vds list"])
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
    elif damage == "unknown format":
        data["header"]["format"] = 3
    elif damage == "vds not a list":
        data["header"]["vds"] = 0.4
    elif damage == "falling vds list":
        data["header"]["vds"] = [0.15, 1.1, 0.4]
    elif damage == "empty vds list":
        data["header"]["vds"] = []
    elif damage == "curve at an unlisted vds":
        curve["vds"] = 0.3
    elif damage == "curve without vds":
        del curve["vds"]
    elif damage == "length missing at a vds":
        del data["curves"][-1]
    elif damage == "length twice at a vds":
        data["curves"][1]["length_um"] = curve["length_um"]
    elif damage == "format 1 with a vds list":
        del data["header"]["format"]
    path = tmp_path / "nfet_tt.json"
    path.write_text(json.dumps(data))
    print(damage)
    with pytest.raises(TableError, match=re.escape(str(path))) as error:
        load_table(tmp_path, "nfet", "tt")
    print(error.value)


def test_equal_currents_are_refused(tmp_path):
    data = json.loads((CASES / "nfet_tt.json").read_text())
    curve = data["curves"][0]
    curve["id_per_um"][6] = curve["id_per_um"][5]
    path = tmp_path / "nfet_tt.json"
    path.write_text(json.dumps(data))
    print(f"Id/W {curve['id_per_um'][5]:g} A/um at points 5 and 6")
    message = f"{path}: curve 0 (L = 0.5 um): id_per_um does not rise with vgs"
    with pytest.raises(TableError, match=re.escape(message)):
        load_table(tmp_path, "nfet", "tt")


def test_lookup_divides_only_device_columns_by_width():
    data = json.loads((CASES / "nfet_tt.json").read_text())
    width = data["header"]["width_um"]
    table = load_table(CASES, "nfet", "tt")
    per_device = {"gm_per_um": "gm", "gds_per_um": "gds", "gmb_per_um": "gmb"}
    as_written = {name: name for name in FIELDS if name not in per_device} | {"intrinsic_gain": "gain"}
    for curve in data["curves"]:
        length, vds = curve["length_um"], curve["vds"]
        for index in (0, 16, len(curve["vgs"]) - 1):
            point = table.at_vgs(length, curve["vgs"][index], vds=vds)
            # Set abs to 0, since approx otherwise passes any two capacitances in fF
            for name, column in as_written.items():
                assert getattr(point, name) == pytest.approx(curve[column][index], rel=1e-9, abs=0), name
            for name, column in per_device.items():
                expected = curve[column][index] / width
                assert getattr(point, name) == pytest.approx(expected, rel=1e-9, abs=0), name
        print(f"L = {length:g} um |Vds| = {vds:g} V: cgs {point.cgs_per_um:.4e} F/um at Vgs = "
              f"{point.vgs:g} V")


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="device nokit_nfet is not one of nfet, pfet"):
        load_table(CASES, "nokit_nfet", "tt")


def test_table_text_is_json():
    data = json.loads((CASES / "pfet_tt.json").read_text())
    print("table_text round trip")
    assert json.loads(table_text(data["header"], data["curves"])) == data


def test_deck_has_one_instance_a_length_and_one_sweep_a_vds():
    corner = ngspice.Corner("tt", "tt", 1.8, 27)
    text = deck("pfet", corner, (0.5, 1.0), vds_values=(0.15, 0.4), vgs_step=0.05)
    print("pfet deck at tt")
    assert "vd d 0 -0.15" in text
    assert "xm1 d g 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1" in text
    assert "xm2 d g 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1" in text
    assert text.count("dc vg -0.2 -1.8 -0.05") == 2
    lines = text.splitlines()
    first, second = lines.index("alter vd dc = -0.15"), lines.index("alter vd dc = -0.4")
    assert first < second
    assert lines[first + 2].startswith("wrdata vds1_length1.txt @m.xm1.msky130_fd_pr__pfet_01v8[id]")
    assert lines[second + 3].startswith("wrdata vds2_length2.txt @m.xm2.msky130_fd_pr__pfet_01v8[id]")
    assert "print points1" in lines and "print points2" in lines


def test_vds_list_stops_at_vdd():
    for vdd, kept in ((1.8, VDS_VALUES), (1.4, VDS_VALUES), (1.4 * (1 - 1e-6), VDS_VALUES[:-1]),
                      (0.1, (0.1,))):
        corner = ngspice.Corner("tt", "tt", vdd, 27)
        print(f"VDD = {vdd:.7g} V: |Vds| {drain_voltages(corner)}")
        assert drain_voltages(corner) == kept
    assert drain_voltages(ngspice.Corner("tt", "tt", 1.8, 27), (0.4, 0.15, 0.4)) == (0.15, 0.4)
    message = re.escape("no |Vds| of 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.1, 1.4 V fits below VDD = 0.09 V "
                        "of corner tt")
    with pytest.raises(ValueError, match=message):
        drain_voltages(ngspice.Corner("tt", "tt", 0.09, 27))
    with pytest.raises(ValueError, match="must be positive and not empty"):
        drain_voltages(ngspice.Corner("tt", "tt", 1.8, 27), ())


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


def test_command_vds_is_repeatable_and_recorded():
    parser = argparse.ArgumentParser(prog="hone")
    add_command(parser.add_subparsers(dest="command"))
    assert parser.parse_args(["devices"]).vds is None
    arguments = parser.parse_args(["devices", "--vds", "0.15", "--vds", "1.1"])
    print(command_line(arguments))
    assert arguments.vds == [0.15, 1.1]
    assert command_line(arguments) == "hone devices --out build/devices --vds 0.15 --vds 1.1"
    for wrong in ("0", "-0.4", "high"):
        with pytest.raises(SystemExit):
            parser.parse_args(["devices", "--vds", wrong])


@pytest.mark.parametrize("vds", [0.4, 0.15])
def test_operating_point_matches_table(tmp_path, vds):
    table = load_table(CASES, "nfet", "tt")
    corner = ngspice.Corner(**table.header["corner"])
    length = 0.5
    vgs = float(table.curve(length, vds)["vgs"][10])
    width = table.width_um
    name = "@m.xm.msky130_fd_pr__nfet_01v8"
    text = (f"* nfet operating point\n{ngspice.header(corner)}"
            f"vg g 0 {vgs:g}\nvd d 0 {vds:g}\n"
            f"xm d g 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} nf=1\n"
            f".control\nop\nlet drain_current = {name}[id]\nlet transconductance = {name}[gm]\n"
            f"let output_conductance = {name}[gds]\n"
            f"print drain_current transconductance output_conductance\n.endc\n.end\n")
    values = ngspice.run(text, tmp_path / "op", name="op")
    current = abs(values["drain_current"])
    gm = values["transconductance"]
    gds = values["output_conductance"]
    point = table.at_vgs(length, vgs, vds=vds)
    print(f"|Vds| = {vds:g} V, Vgs = {vgs:g} V: Id/W {current / width:.4e} A/um against "
          f"{point.id_per_um:.4e}, gm/W {gm / width:.4e} S/um against {point.gm_per_um:.4e}, "
          f"gds/W {gds / width:.4e} S/um against {point.gds_per_um:.4e}")
    assert current / width == pytest.approx(point.id_per_um, rel=0.02)
    assert gm / width == pytest.approx(point.gm_per_um, rel=0.02)
    assert gds / width == pytest.approx(point.gds_per_um, rel=0.02)
    # Size from the simulated gm/Id and compare the current density it gives
    sized = table.at_gm_id(length, gm / current, vds=vds)
    print(f"gm/Id = {gm / current:.3f}: Vgs {sized.vgs:.4f} V, Id/W {sized.id_per_um:.4e} A/um")
    assert sized.id_per_um == pytest.approx(current / width, rel=0.02)
    assert sized.vgs == pytest.approx(vgs, rel=0.02)
