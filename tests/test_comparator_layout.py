"""Tests of the layout writer of the comparator dsm_comparator."""

import copy
import re
import tomllib
from pathlib import Path

import pytest

from hone import layout
from hone.layout import comparator
from hone.layout.canvas import Rect
from hone.netlist import load_sizes
from port_labels import check_port_labels

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "modulator" / "sizes.toml"
CELL = comparator.CELL


def comparator_sizes():
    return tomllib.loads(SIZES.read_text())


def resized(sizes, name, **values):
    """Set VALUES on device NAME, keeping its finger width where only nf changes."""
    device = sizes[CELL]["devices"][name]
    if "nf" in values and "w" not in values:
        values["w"] = round(device["w"] / device["nf"] * values["nf"], 2)
    sizes[CELL]["devices"][name] = dict(device, **values)


@pytest.fixture(scope="module")
def tcl():
    text, _ = layout.script(CELL, comparator_sizes(), SIZES.name)
    return text


def test_the_cell_is_drawn_by_hone_layout():
    print(f"hone layout draws {', '.join(layout.CELLS)}; {CELL} by {layout.builder(CELL).__name__}")
    assert CELL in layout.CELLS
    assert layout.builder(CELL) is comparator


def test_every_finger_is_drawn_once_as_its_device(tcl):
    calls = re.findall(r"^magic::gencell sky130::sky130_fd_pr__(\w+)_01v8 (\S+) w (\S+) l (\S+) nf (\d+) ", tcl,
                       flags=re.MULTILINE)
    drawn = {name: (kind, width, length, fingers) for kind, name, width, length, fingers in calls}
    print(f"{CELL}: {len(calls)} generator calls")
    assert len(drawn) == len(calls)
    expected = {}
    for name, device in comparator_sizes()[CELL]["devices"].items():
        finger = f"{device['w'] / device['nf']:.2f}"
        names = [name] if device["nf"] == 1 else [f"{name}_{number}" for number in range(device["nf"])]
        for call in names:
            expected[call] = (device["type"][:4], finger, f"{device['l']:.2f}", "1")
    for name, values in sorted(expected.items()):
        print(f"  {name}: drawn as {drawn.get(name, 'nothing')}, sizes {values}")
        assert drawn.get(name) == values, name
    assert set(drawn) == set(expected)


def test_every_port_is_labelled_on_metal_in_order(tcl):
    check_port_labels(CELL, tcl)


@pytest.mark.parametrize("fingers", range(2, 9))
def test_input_row_is_common_centroid_between_dummies(fingers):
    sizes = comparator_sizes()
    for name in ("MINP", "MINN"):
        resized(sizes, name, nf=fingers)
    builder = comparator.ComparatorLayout(sizes)
    builder.draw()
    row = sorted(builder.rows["pair"] + builder.rows["dummies"], key=lambda mos: mos.x)
    names = [mos.name.split("_")[0] for mos in row]
    ends = sizes[CELL]["devices"]["MDUM"]["nf"] // 2
    print(f"MINP and MINN of {fingers} fingers: {' '.join(names)}")
    assert names[:ends] == ["MDUM"] * ends and names[-ends:] == ["MDUM"] * ends
    assert "MDUM" not in names[ends:-ends]
    # Check that no gate has more than two fingers side by side
    assert all(len(set(names[index:index + 3])) > 1 for index in range(ends, len(names) - ends - 2))
    dummy, finger = builder.rows["dummies"][0], builder.rows["pair"][0]
    assert (dummy.finger_width, dummy.length) == (finger.finger_width, finger.length)
    centroids = {name: sum(mos.x for mos in row if mos.name.startswith(name)) / fingers for name in ("MINP", "MINN")}
    gaps = [second.x - first.x for first, second in zip(row, row[1:])]
    allowed = 0 if fingers % 2 == 0 else max(gaps) / fingers
    print(f"  centroids MINP {centroids['MINP']:.1f} nm, MINN {centroids['MINN']:.1f} nm, "
          f"allowed apart {allowed:.1f} nm")
    assert abs(centroids["MINP"] - centroids["MINN"]) <= allowed
    if fingers % 2 == 0:
        assert [mos.x for mos in row] == [-mos.x for mos in reversed(row)]


def test_halves_mirror_each_other():
    builder = comparator.ComparatorLayout(comparator_sizes())
    canvas = builder.draw()
    pairs = builder.halves_mirror()
    for north, south in pairs:
        if north is None:
            assert south is None
            continue
        print(f"{north.name} at ({north.x}, {north.y}), {south.name} at ({south.x}, {south.y})")
        assert (south.x, south.y) == (-north.x, north.y)
        assert (south.kind, south.finger_width, south.length) == (north.kind, north.finger_width, north.length)
    drawn = [pair for pair in pairs if pair[0]]
    assert len(drawn) == sum(comparator_sizes()[CELL]["devices"][name]["nf"] for name, _ in comparator.MIRRORED)
    # Above the strip, everything but the tracks and their vias is its own mirror image
    bottom = builder.rail_y["strip"] - 170
    shapes = {(layer, rect) for layer, rect in canvas.shapes if rect.y0 >= bottom and layer not in ("metal3", "via2")}
    mirrored = {(layer, Rect(-rect.x1, rect.y0, -rect.x0, rect.y1)) for layer, rect in shapes}
    print(f"latch rows: {len(shapes)} shapes, {len(shapes - mirrored)} without a mirror image")
    assert shapes == mirrored
    # A net and its mirror run tracks of one length
    lengths = {net: x1 - x0 for track in builder.tracks["latch"] for net, x0, x1 in track}
    for net, length in sorted(lengths.items()):
        other = comparator.mirror_net(net)
        print(f"  track {net}: {length} nm, {other}: {lengths[other]} nm")
        assert lengths[other] == length


@pytest.mark.parametrize("pair", [2, 5, 8])
@pytest.mark.parametrize("fingers, length", [(1, 0.15), (4, 0.15), (3, 0.5)])
def test_the_floorplan_takes_the_range_of_sizes(pair, fingers, length):
    sizes = comparator_sizes()
    for name in ("MINP", "MINN"):
        resized(sizes, name, nf=pair, l=length)
    resized(sizes, "MDUM", l=length, w=round(sizes[CELL]["devices"]["MINP"]["w"] / pair * 4, 2), nf=4)
    for name in comparator.DEVICES:
        if name not in ("MINP", "MINN", "MDUM"):
            resized(sizes, name, nf=fingers, l=length)
    canvas = comparator.ComparatorLayout(sizes).draw()
    box = canvas.bbox()
    print(f"pair of {pair} fingers, others of {fingers}, l = {length} um: "
          f"{box.width / 1000:.2f} x {box.height / 1000:.2f} um")
    calls = [instance.name for instance in canvas.instances]
    assert len(calls) == 2 * pair + 4 + (len(comparator.DEVICES) - 3) * fingers


@pytest.mark.parametrize("device", ["MTAIL", "MDUM", "MRXN", "MSBP2"])
def test_missing_device_is_named(device):
    sizes = comparator_sizes()
    del sizes[CELL]["devices"][device]
    with pytest.raises(layout.LayoutError, match=f"sizes of {CELL}: no device {device}") as error:
        layout.script(CELL, sizes, "edited")
    print(error.value)


@pytest.mark.parametrize("device, values, message", [
    ("MB2NP", {"w": 0.3}, "MB2NP has fingers of 0.300 um, below 0.42 um"),
    ("MSDN1", {"l": 0.1}, "MSDN1 has l = 0.1 um, below 0.15 um"),
    ("MTAIL", {"nf": 0}, "MTAIL needs a whole nf of at least 1"),
    ("MRLP", {"type": "nfet_01v8"}, "MRLP must be a pfet_01v8"),
    ("MINN", {"w": 4.2}, "the input pair MINP and MINN must have the same"),
    ("MDUM", {"nf": 3, "w": 6.0}, "MDUM needs an even nf"),
    ("MDUM", {"w": 3.0}, "MDUM needs the finger width and length of the input pair"),
    ("MNLP", {"w": 2.5}, "MNLN and MNLP must have the same"),
    ("MB1PP", {"l": 0.18}, "MB1NP and MB1PP must have the same"),
])
def test_bad_value_is_named(device, values, message):
    sizes = comparator_sizes()
    sizes[CELL]["devices"][device] = dict(sizes[CELL]["devices"][device], **values)
    with pytest.raises(layout.LayoutError, match=message) as error:
        layout.script(CELL, sizes, "edited")
    print(f"{device} with {values}: {error.value}")


def test_single_finger_pair_fails():
    sizes = comparator_sizes()
    for name in ("MINP", "MINN"):
        resized(sizes, name, nf=1)
    with pytest.raises(layout.LayoutError, match="MINP and MINN need nf of at least 2") as error:
        layout.script(CELL, sizes, "edited")
    print(error.value)


def test_missing_table_is_named():
    sizes = copy.deepcopy(load_sizes(SIZES))
    sizes.pop(CELL, None)
    with pytest.raises(layout.LayoutError, match=rf"the sizes hold no table \[{CELL}.devices\]") as error:
        layout.script(CELL, sizes, "edited")
    print(error.value)


def test_magic_writes_the_gds(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text())
    written = layout.write(path, tmp_path, cells=[CELL])
    gds = tmp_path / "gds" / f"{CELL}.gds"
    print(f"magic wrote {gds.stat().st_size} bytes of {CELL}")
    assert written == [gds]
    assert gds.stat().st_size > 10000
