"""Tests of the layout writer of dsm_integrator1."""

import copy
import re
from pathlib import Path

import pytest

from hone import layout
from hone.layout import integrator, mim
from hone.netlist import PORTS, load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "modulator" / "sizes.toml"
CELL = integrator.CELL


@pytest.fixture(scope="module")
def tcl():
    text, _ = layout.script(CELL, load_sizes(SIZES), SIZES.name)
    return text


def test_every_port_is_labelled_on_metal_in_order(tcl):
    ports = PORTS[CELL]
    for index, port in enumerate(ports, start=1):
        match = re.search(rf"^box .*; label {port} c (metal\d)\nport make (\d+)$", tcl, flags=re.MULTILINE)
        print(f"{port}: {match.group(1) if match else 'no label'}, "
              f"index {match.group(2) if match else '-'}, expected {index}")
        assert match, port
        assert int(match.group(2)) == index
    made = re.findall(r"^port make (\d+)$", tcl, flags=re.MULTILINE)
    print(f"{len(made)} ports made, {len(ports)} in the schematic")
    assert made == [str(number) for number in range(1, len(ports) + 1)]


def test_summing_nodes_carry_plain_labels(tcl):
    for net in ("SUMP", "SUMN"):
        labels = re.findall(rf"^box .*; label {net} c (metal\d)\n(.*)$", tcl, flags=re.MULTILINE)
        print(f"{net}: {labels}")
        assert len(labels) == 1
        layer, following = labels[0]
        assert layer == "metal2"
        assert not following.startswith("port make")


def schematic_devices(sizes):
    """Return {name: (kind, fingers)} of the transistors in the rendered schematic."""
    devices = {}
    for line in render(CELL, sizes).splitlines():
        match = re.match(r"^X(M\S+) (?:\S+ ){4}sky130_fd_pr__(\w+)_01v8 ", line)
        if match:
            fingers = re.search(r" m=(\d+)", line)
            devices[match.group(1)] = (match.group(2), int(fingers.group(1)) if fingers else 1)
    return devices


def test_one_generator_call_per_switch_finger_on_both_sides(tcl):
    sizes = load_sizes(SIZES)
    calls = re.findall(r"^magic::gencell sky130::sky130_fd_pr__(\w+)_01v8 (\S+) (.*)$", tcl,
                       flags=re.MULTILINE)
    drawn = {name: kind for kind, name, _ in calls}
    print(f"{len(calls)} generator calls")
    assert len(drawn) == len(calls)
    expected = {}
    for name, (kind, fingers) in schematic_devices(sizes).items():
        names = [name] if fingers == 1 else [f"{name}_{number}" for number in range(fingers)]
        for call in names:
            expected[call] = kind
    switch_count = len(schematic_devices(sizes))
    print(f"schematic: {switch_count} switches, {len(expected)} fingers")
    assert switch_count == 2 * 18
    assert len(expected) > switch_count
    for name, kind in sorted(expected.items()):
        print(f"  {name}: drawn as {drawn.get(name, 'nothing')}, schematic {kind}")
        assert drawn.get(name) == kind, name
    # Every call of the top cell is a switch finger; the OTA and the arrays are subcells
    assert set(drawn) == set(expected)
    for _, name, parameters in calls:
        assert parameters.startswith("w ") and " l 0.15 nf 1 " in parameters, name


def test_sides_mirror_each_other():
    builder = integrator.IntegratorLayout(load_sizes(SIZES))
    builder.draw()
    blocks = builder.blocks
    for p_unit, n_unit in zip(blocks["P"].units, blocks["N"].units):
        for half in ("nfet", "pfet"):
            p_device, n_device = getattr(p_unit, half), getattr(n_unit, half)
            if p_device is None:
                assert n_device is None
                continue
            print(f"{p_device.name} at ({p_device.x}, {p_device.y}), "
                  f"{n_device.name} at ({n_device.x}, {n_device.y})")
            assert (n_device.x, n_device.y) == (-p_device.x, p_device.y)
            assert n_device.finger_width == p_device.finger_width


def test_the_three_arrays_and_the_ota_are_placed(tcl):
    placed = re.findall(r"^getcell (\S+)(?: (\d+))? child 0 0 parent (\S+) (\S+)\nidentify (\S+)$", tcl,
                        flags=re.MULTILINE)
    for cell, turn, x, y, name in placed:
        print(f"{name}: {cell} turned {turn or 0} at {x} {y}")
    cells = sorted(cell for cell, *_ in placed)
    assert cells == sorted(["dsm_ota", integrator.MAIN, integrator.CMFB, integrator.RESONATOR])
    # No shape of the OTA is copied into the top cell
    assert "sky130::sky130_fd_pr__pfet_01v8 MP1" not in tcl


def test_array_plans_are_common_centroid():
    sizes = load_sizes(SIZES)
    units = {name: table["units"] for name, table in sizes[CELL]["capacitors"].items() if "units" in table}
    for cell, counts, nets, unit, order in integrator.array_requests(sizes):
        plan = mim.plan(counts)
        found = mim.problems(plan)
        print(f"{cell}: {plan.rows} x {plan.columns}, unit {unit} um, lanes {order}, problems {found}")
        print(plan.text())
        assert found == []
        for name, count in counts.items():
            base = name[:-1]
            expected = units.get(base, 1)
            assert count == expected, name
            assert len(plan.cells(name)) == count, name
        assert set(nets) == set(counts)
    resonator = integrator.array_requests(sizes)[2]
    print(f"resonator unit {resonator[3]} um, CG {sizes[CELL]['capacitors']['CG']}")
    assert resonator[3] == sizes[CELL]["capacitors"]["CG"]["w"]


def test_stacks_keep_off_the_lane_channels():
    main = mim.draw(mim.plan({"CS1P": 8, "CS1N": 8, "CI1P": 52, "CI1N": 52}),
                    {"CS1P": ("TOPP", "BOTTOMP"), "CS1N": ("TOPN", "BOTTOMN"), "CI1P": ("SUMN", "OUTP"),
                     "CI1N": ("SUMP", "OUTN")})
    gap = min(main.channels)
    low = main.cap_bottom[gap] + main.size
    reach = integrator.PAD_LENGTH // 2 + 300
    cases = [(low - reach, True), (low - reach + 5, False), (main.cap_bottom[gap + 1] + reach, True),
             (main.cap_bottom[gap + 1] + reach - 5, False), (integrator.PAD_LENGTH // 2 - 5, False)]
    for along, expected in cases:
        result = integrator.clear_of_lanes(main, along)
        print(f"stack at {along} nm along the bus: clear {result}, expected {expected}")
        assert result is expected


def test_missing_switch_is_named():
    sizes = copy.deepcopy(load_sizes(SIZES))
    del sizes[CELL]["devices"]["MCREPP"]
    with pytest.raises(layout.LayoutError, match="no device MCREPP") as error:
        layout.script(CELL, sizes, "edited")
    print(error.value)


def test_unequal_resonator_sides_fail():
    sizes = copy.deepcopy(load_sizes(SIZES))
    sizes[CELL]["capacitors"]["CG"]["l"] = 3.2
    with pytest.raises(layout.LayoutError, match="square unit") as error:
        layout.script(CELL, sizes, "edited")
    print(error.value)


def test_arrays_need_the_ota_drawn_first(tmp_path):
    with pytest.raises(layout.LayoutError, match="draw dsm_ota") as error:
        layout.write(SIZES, tmp_path, cells=(CELL,))
    print(error.value)
    assert not (tmp_path / "gds" / f"{CELL}.gds").exists()


def test_magic_writes_the_gds(tmp_path):
    written = layout.write(SIZES, tmp_path)
    gds = tmp_path / "gds" / f"{CELL}.gds"
    print(f"written: {[path.name for path in written]}, {gds.name} has {gds.stat().st_size} bytes")
    assert written[-1] == gds
    assert gds.stat().st_size > 100000
    for cell in (integrator.MAIN, integrator.CMFB, integrator.RESONATOR, "dsm_ota"):
        assert (tmp_path / "layout" / f"{cell}.mag").is_file(), cell


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_channel_refuses_drops_closer_than_a_strap_pitch(order):
    pitch = integrator.STRAP_PITCH
    for gap, fails in ((pitch, False), (pitch - 5, True)):
        drops = [("A", 0, 1000), ("B", gap, 2000)]
        channel = integrator.Channel()
        for drop in drops if order == "A first" else reversed(drops):
            channel.drop(*drop)
        try:
            channel.check()
            outcome = "accepted"
        except layout.LayoutError as error:
            outcome = f"refused: {error}"
        print(f"{order}, drops {gap} nm apart: {outcome}")
        assert outcome.startswith("refused") is fails
    # Two drops of one net may share a strap
    channel = integrator.Channel()
    channel.drop("A", 0, 1000)
    channel.drop("A", 0, 2000)
    channel.check()
    print(f"one net twice at one x: accepted, {len(channel.pack())} track")
    assert len(channel.pack()) == 1
