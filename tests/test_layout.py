"""Tests of the layout writer of the OTAs dsm_ota and dsm_ota2."""

import copy
import re
from pathlib import Path

import pytest

from hone import cli, layout
from hone.layout import ota
from hone.netlist import PORTS, load_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "modulator" / "sizes.toml"
CASES = Path(__file__).parent / "cases" / "layout"


@pytest.fixture(scope="module", params=ota.CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def tcl(cell):
    text, _ = layout.script(cell, load_sizes(SIZES), SIZES.name)
    return text


def test_one_generator_call_per_device(cell, tcl):
    calls = re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", tcl, flags=re.MULTILINE)
    names = [name for _, name in calls]
    print(f"{cell}: {len(calls)} generator calls: {' '.join(names)}")
    assert len(names) == len(set(names))
    # Each schematic device is drawn whole or in halves, plus one dummy at each end of the pair
    for device in ota.DEVICES:
        assert device in names or f"{device}_a" in names, device
    assert sorted(name for name in names if name.startswith("MPD")) == ["MPD_left", "MPD_right"]
    assert len(re.findall(r"^place_origin ", tcl, flags=re.MULTILINE)) == len(calls)


@pytest.mark.parametrize("cell", ota.CELLS)
def test_replica_branch_follows_the_sizes(cell):
    sizes = load_sizes(SIZES)
    devices = sizes[cell]["devices"]
    devices["MPR"] = dict(devices["MPR"], w=19.44, nf=2)
    devices["MNR"] = dict(devices["MNR"], w=14.84, l=2.0, nf=2)
    text, _ = layout.script(cell, sizes, SIZES.name)
    for name, expected in (("MPR", "w 9.72 l 1.00 nf 2 "), ("MNR", "w 7.42 l 2.00 nf 2 ")):
        match = re.search(rf"^magic::gencell sky130::\S+ {name} (.*)$", text, flags=re.MULTILINE)
        found = match.group(1) if match else "no generator call"
        print(f"{cell} {name}: {found}, expected {expected.strip()}")
        assert match and match.group(1).startswith(expected), name


def test_replica_port_follows_cmfb(cell, tcl):
    ports = [line.split()[-1] for line in tcl.splitlines() if line.startswith("port make")]
    labels = re.findall(r"; label (\S+) c metal\d$", tcl, flags=re.MULTILINE)
    print(f"{cell} labels in port order: {' '.join(labels)} ({' '.join(ports)})")
    assert labels == ["INP", "INN", "OUTP", "OUTN", "CMFB", "REPLICA", "IBIAS", "VDDA", "VSS"]
    assert ports == [str(number) for number in range(1, 10)]


@pytest.mark.parametrize("cell", ota.CELLS)
def test_guard_ring_is_drawn_around_the_pair(cell, monkeypatch):
    rings = []
    drawn = ota.guard_ring
    monkeypatch.setattr(ota, "guard_ring", lambda canvas, outer: rings.append(outer) or drawn(canvas, outer))
    builder = ota.OtaLayout(load_sizes(SIZES), cell)
    builder.draw()
    print(f"{cell} guard ring calls: {rings}")
    assert len(rings) == 1
    ring = rings[0]
    for device in builder.pair:
        box = device.diffusion
        assert ring.x0 < box.x0 and box.x1 < ring.x1 and ring.y0 < box.y0 and box.y1 < ring.y1, device.name


def test_every_port_is_labelled_on_metal(cell, tcl):
    for index, port in enumerate(PORTS[cell], start=1):
        match = re.search(rf"^box .*; label {port} c (metal\d)\nport make (\d+)$", tcl, flags=re.MULTILINE)
        print(f"{cell} {port}: {match.group(1) if match else 'no label'}")
        assert match, port
        assert int(match.group(2)) == index


def test_each_ota_draws_from_its_own_table():
    sizes = load_sizes(SIZES)
    for cell in ota.CELLS:
        text, _ = layout.script(cell, sizes, SIZES.name)
        device = sizes[cell]["devices"]["MP1"]
        finger = f"w {device['w'] / device['nf']:.2f} l {device['l']:.2f} "
        calls = re.findall(r"^magic::gencell sky130::\S+ MP1_\w (.*)$", text, flags=re.MULTILINE)
        print(f"{cell}: MP1 of {device['nf']} fingers of {finger.strip()}, drawn as {calls}")
        assert calls and all(call.startswith(finger) for call in calls)
        assert sum(int(re.search(r" nf (\d+) ", call).group(1)) for call in calls) == device["nf"]


def test_magic_writes_the_gds(tmp_path):
    written = layout.write(SIZES, tmp_path, cells=ota.CELLS)
    for cell in ota.CELLS:
        gds = tmp_path / "gds" / f"{cell}.gds"
        print(f"magic wrote {gds.stat().st_size} bytes of {cell}")
        assert gds in written
        assert gds.stat().st_size > 10000
        assert (tmp_path / "layout" / f"{cell}.mag").is_file()


def test_missing_device_is_named(tmp_path):
    with pytest.raises(layout.LayoutError, match="no device MPT") as error:
        layout.write(CASES / "missing_device.toml", tmp_path)
    print(error.value)
    assert not (tmp_path / "gds" / "dsm_ota.gds").exists()


@pytest.mark.parametrize("edit, message", [
    ("no table", "the sizes hold no table \\[dsm_ota2.devices\\]"),
    ("no MPT", "sizes of dsm_ota2: no device MPT"),
    ("unequal pair", "sizes of dsm_ota2: the input pair MP1 and MP2 must have the same"),
    ("short fingers", "sizes of dsm_ota2: MNB has fingers of 0.400 um, below 0.42 um"),
])
def test_bad_sizes_of_dsm_ota2_are_named(edit, message):
    sizes = copy.deepcopy(load_sizes(SIZES))
    devices = sizes["dsm_ota2"]["devices"]
    if edit == "no table":
        del sizes["dsm_ota2"]
    elif edit == "no MPT":
        del devices["MPT"]
    elif edit == "unequal pair":
        devices["MP2"] = dict(devices["MP2"], w=devices["MP2"]["w"] + 1)
    else:
        devices["MNB"] = dict(devices["MNB"], w=0.4)
    with pytest.raises(layout.LayoutError, match=message) as error:
        layout.script("dsm_ota2", sizes, "edited")
    print(f"{edit}: {error.value}")


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="no such sizes file") as error:
        layout.write(tmp_path / "nosuch.toml", tmp_path)
    print(error.value)
    code = cli.main(["layout", "--sizes", str(tmp_path / "nosuch.toml"), "--out", str(tmp_path)])
    print(f"hone layout exit code {code}")
    assert code == 2


def test_magic_without_gds_fails(tmp_path):
    script = tmp_path / "empty.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(layout.LayoutError, match="wrote no GDS") as error:
        layout.run_magic(script, tmp_path / "empty.gds")
    print(error.value)


@pytest.mark.parametrize("fingers", [24, 23, 12])
def test_lower_pmos_row_stays_clear_of_the_vbp_riser(fingers):
    """MPN and MPR move past the lower row where it outgrows MPS2, so the riser keeps its gap."""
    sizes = load_sizes(SIZES)
    devices = sizes["dsm_ota"]["devices"]
    for name in ("MPS1", "MPS2"):
        devices[name] = dict(devices[name], w=9.5 * fingers, nf=fingers)
    builder = ota.OtaLayout(sizes)
    builder.draw()
    lower = max(device.right for device in builder.pmos_bottom if device.name != "MPR")
    upper = builder.devices["MPS2"].right
    riser, mpn, mpr = builder.riser_vbp, builder.devices["MPN"], builder.devices["MPR"]
    print(f"MPS1 and MPS2 with {fingers} fingers of 9.5 um: lower row ends at {lower} nm, MPS2 at {upper} nm, "
          f"VBP riser at {riser} nm, MPN and MPR start at {mpn.left} and {mpr.left} nm")
    assert max(lower, upper) + ota.GAP // 2 <= riser <= mpr.left - ota.GAP // 2
    assert mpr.left == mpn.left
