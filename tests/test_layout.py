"""Tests of the layout writer of dsm_ota."""

import re
from pathlib import Path

import pytest

from hone import cli, layout
from hone.layout import ota
from hone.netlist import PORTS, load_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "modulator" / "sizes.toml"
CASES = Path(__file__).parent / "cases" / "layout"


@pytest.fixture(scope="module")
def tcl():
    text, _ = layout.script("dsm_ota", load_sizes(SIZES), SIZES.name)
    return text


def test_one_generator_call_per_device(tcl):
    calls = re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", tcl, flags=re.MULTILINE)
    names = [name for _, name in calls]
    print(f"{len(calls)} generator calls: {' '.join(names)}")
    assert len(names) == len(set(names))
    # Each schematic device is drawn whole or in halves, plus one dummy at each end of the pair
    for device in ota.DEVICES:
        assert device in names or f"{device}_a" in names, device
    assert sorted(name for name in names if name.startswith("MPD")) == ["MPD_left", "MPD_right"]
    assert len(re.findall(r"^place_origin ", tcl, flags=re.MULTILINE)) == len(calls)


def test_replica_branch_follows_the_sizes():
    sizes = load_sizes(SIZES)
    devices = sizes["dsm_ota"]["devices"]
    devices["MPR"] = dict(devices["MPR"], w=19.44, nf=2)
    devices["MNR"] = dict(devices["MNR"], w=14.84, l=2.0)
    text, _ = layout.script("dsm_ota", sizes, SIZES.name)
    for name, expected in (("MPR", "w 9.72 l 1.00 nf 2 "), ("MNR", "w 7.42 l 2.00 nf 2 ")):
        match = re.search(rf"^magic::gencell sky130::\S+ {name} (.*)$", text, flags=re.MULTILINE)
        print(f"{name}: {match.group(1) if match else 'no generator call'}, expected {expected.strip()}")
        assert match and match.group(1).startswith(expected), name


def test_replica_port_follows_cmfb(tcl):
    ports = [line.split()[-1] for line in tcl.splitlines() if line.startswith("port make")]
    labels = re.findall(r"; label (\S+) c metal\d$", tcl, flags=re.MULTILINE)
    print(f"labels in port order: {' '.join(labels)} ({' '.join(ports)})")
    assert labels == ["INP", "INN", "OUTP", "OUTN", "CMFB", "REPLICA", "IBIAS", "VDDA", "VSS"]
    assert ports == [str(number) for number in range(1, 10)]


def test_guard_ring_is_drawn_around_the_pair(monkeypatch):
    rings = []
    drawn = ota.guard_ring
    monkeypatch.setattr(ota, "guard_ring", lambda canvas, outer: rings.append(outer) or drawn(canvas, outer))
    builder = ota.OtaLayout(load_sizes(SIZES))
    builder.draw()
    print(f"guard ring calls: {rings}")
    assert len(rings) == 1
    ring = rings[0]
    for device in builder.pair:
        box = device.diffusion
        assert ring.x0 < box.x0 and box.x1 < ring.x1 and ring.y0 < box.y0 and box.y1 < ring.y1, device.name


def test_every_port_is_labelled_on_metal(tcl):
    for index, port in enumerate(PORTS["dsm_ota"], start=1):
        match = re.search(rf"^box .*; label {port} c (metal\d)\nport make (\d+)$", tcl, flags=re.MULTILINE)
        print(f"{port}: {match.group(1) if match else 'no label'}")
        assert match, port
        assert int(match.group(2)) == index


def test_magic_writes_the_gds(tmp_path):
    written = layout.write(SIZES, tmp_path, cells=("dsm_ota",))
    gds = tmp_path / "gds" / "dsm_ota.gds"
    print(f"magic wrote {gds.stat().st_size} bytes")
    assert written == [gds]
    assert gds.stat().st_size > 10000
    assert (tmp_path / "layout" / "dsm_ota.mag").is_file()


def test_missing_device_is_named(tmp_path):
    with pytest.raises(layout.LayoutError, match="no device MPT") as error:
        layout.write(CASES / "missing_device.toml", tmp_path)
    print(error.value)
    assert not (tmp_path / "gds" / "dsm_ota.gds").exists()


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


@pytest.mark.parametrize("fingers, fits", [(24, True), (23, False)])
def test_lower_pmos_row_stays_clear_of_the_vbp_riser(fingers, fits):
    sizes = load_sizes(SIZES)
    devices = sizes["dsm_ota"]["devices"]
    for name in ("MPS1", "MPS2"):
        devices[name] = dict(devices[name], w=9.5 * fingers, nf=fingers)
    print(f"MPS1 and MPS2 with {fingers} fingers of 9.5 um: expected {'a layout' if fits else 'LayoutError'}")
    if fits:
        builder = ota.OtaLayout(sizes)
        builder.draw()
        lower = max(device.right for device in builder.pmos_bottom if device.name != "MPR")
        print(f"lower row ends at {lower} nm, MPR starts at {builder.devices['MPR'].left} nm")
        assert lower + ota.GAP <= builder.devices["MPR"].left
    else:
        with pytest.raises(ota.LayoutError, match="VBP riser"):
            ota.OtaLayout(sizes).draw()
