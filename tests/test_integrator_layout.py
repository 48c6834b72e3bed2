"""Tests of the layout writer of the integrators dsm_integrator1 and dsm_integrator2."""

import copy
import re
from pathlib import Path

import pytest

from hone import layout
from hone.layout import integrator, mim, ota
from hone.netlist import load_sizes, render
from port_labels import check_port_labels

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "modulator" / "sizes.toml"
CELLS = tuple(integrator.DESIGNS)


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def tcl(cell):
    text, _ = layout.script(cell, load_sizes(SIZES), SIZES.name)
    return text


def test_every_port_is_labelled_on_metal_in_order(cell, tcl):
    check_port_labels(cell, tcl)


def test_summing_nodes_carry_plain_labels(cell, tcl):
    for net in ("SUMP", "SUMN"):
        labels = re.findall(rf"^box .*; label {net} c (metal\d)\n(.*)$", tcl, flags=re.MULTILINE)
        print(f"{cell} {net}: {labels}")
        assert len(labels) == 1
        layer, following = labels[0]
        assert layer == "metal2"
        assert not following.startswith("port make")


def schematic_devices(cell, sizes):
    """Return {name: (kind, fingers)} of the transistors in the rendered schematic."""
    devices = {}
    for line in render(cell, sizes).splitlines():
        match = re.match(r"^X(M\S+) (?:\S+ ){4}sky130_fd_pr__(\w+)_01v8 ", line)
        if match:
            fingers = re.search(r" m=(\d+)", line)
            devices[match.group(1)] = (match.group(2), int(fingers.group(1)) if fingers else 1)
    return devices


def test_one_generator_call_per_switch_finger_on_both_sides(cell, tcl):
    sizes = load_sizes(SIZES)
    calls = re.findall(r"^magic::gencell sky130::sky130_fd_pr__(\w+)_01v8 (\S+) (.*)$", tcl,
                       flags=re.MULTILINE)
    drawn = {name: kind for kind, name, _ in calls}
    print(f"{cell}: {len(calls)} generator calls")
    assert len(drawn) == len(calls)
    expected = {}
    for name, (kind, fingers) in schematic_devices(cell, sizes).items():
        names = [name] if fingers == 1 else [f"{name}_{number}" for number in range(fingers)]
        for call in names:
            expected[call] = kind
    switch_count = len(schematic_devices(cell, sizes))
    devices = integrator.device_sizes(sizes, cell)
    print(f"schematic: {switch_count} switches, {len(expected)} fingers, {len(devices)} devices a side")
    assert switch_count == 2 * len(devices)
    assert len(expected) > switch_count
    for name, kind in sorted(expected.items()):
        print(f"  {name}: drawn as {drawn.get(name, 'nothing')}, schematic {kind}")
        assert drawn.get(name) == kind, name
    # Every call of the top cell is a switch finger; the OTA and the arrays are subcells
    assert set(drawn) == set(expected)
    for _, name, parameters in calls:
        assert parameters.startswith("w ") and " l 0.15 nf 1 " in parameters, name


def test_sides_mirror_each_other(cell):
    builder = integrator.IntegratorLayout(load_sizes(SIZES), cell)
    builder.draw()
    blocks = builder.blocks
    for p_unit, n_unit in zip(blocks["P"].units, blocks["N"].units):
        for half in ("nfet", "pfet"):
            p_device, n_device = getattr(p_unit, half), getattr(n_unit, half)
            if p_device is None:
                assert n_device is None
                continue
            print(f"{cell}: {p_device.name} at ({p_device.x}, {p_device.y}), "
                  f"{n_device.name} at ({n_device.x}, {n_device.y})")
            assert (n_device.x, n_device.y) == (-p_device.x, p_device.y)
            assert n_device.finger_width == p_device.finger_width


def test_the_arrays_and_the_ota_are_placed(cell, tcl):
    design = integrator.DESIGNS[cell]
    placed = re.findall(r"^getcell (\S+)(?: (\d+))? child 0 0 parent (\S+) (\S+)\nidentify (\S+)$", tcl,
                        flags=re.MULTILINE)
    for name, turn, x, y, instance in placed:
        print(f"{cell} {instance}: {name} turned {turn or 0} at {x} {y}")
    cells = sorted(name for name, *_ in placed)
    expected = [design.ota, design.main, design.cmfb, *design.resonator_cells]
    assert cells == sorted(expected)
    # No shape of the OTA is copied into the top cell
    assert "sky130::sky130_fd_pr__pfet_01v8 MP1" not in tcl


def test_bottom_plates_climb_onto_their_buses(cell, tcl):
    design = integrator.DESIGNS[cell]
    for side in ("P", "N"):
        for key in design.climbing:
            net = integrator.side_nets(side)[key]
            found = f"# Collect {net} under the main array and climb onto its bus" in tcl
            print(f"{cell}: {net} collected and climbing: {found}")
            assert found, net
        if design.resonator:
            net = integrator.side_nets(side)["resonator"]
            found = f"# Collect {net} under its resonator array and climb onto its bus" in tcl
            print(f"{cell}: {net} collected and climbing onto its resonator array: {found}")
            assert found, net


def test_array_plans_are_common_centroid(cell):
    sizes = load_sizes(SIZES)
    units = {name: table["units"] for name, table in sizes[cell]["capacitors"].items() if "units" in table}
    requests = integrator.array_requests(sizes, cell)
    for name, counts, nets, unit, arrangement in requests:
        plan = mim.plan(counts)
        found = mim.problems(plan)
        print(f"{name}: {plan.rows} x {plan.columns}, unit {unit} um, {arrangement}, problems {found}")
        print(plan.text())
        assert found == []
        ring = [plan.grid[row][column] for row in range(plan.rows) for column in range(plan.columns)
                if row in (0, plan.rows - 1) or column in (0, plan.columns - 1)]
        print(f"{name}: {len(ring)} cells on the outer ring, all dummies: {set(ring) == {None}}")
        assert set(ring) == {None}
        for capacitor, count in counts.items():
            base = capacitor[:-1]
            assert count == units.get(base, 1), capacitor
            assert len(plan.cells(capacitor)) == count, capacitor
            centroid = plan.centroid(capacitor)
            print(f"  {capacitor}: {count} units, centroid {centroid}, array centre {plan.centre}")
        assert set(nets) == set(counts)
    design = integrator.DESIGNS[cell]
    assert [request[0] for request in requests] == [design.main, design.cmfb, *design.resonator_cells]
    for resonator in requests[2:]:
        table = sizes[cell]["capacitors"][design.resonator]
        print(f"{resonator[0]}: unit {resonator[3]} um, {design.resonator} {table}")
        assert resonator[3] == table["w"]


def test_second_main_array_joins_the_schematic_plates():
    sizes = load_sizes(SIZES)
    _, counts, nets, _, arrangement = integrator.array_requests(sizes, "dsm_integrator2")[0]
    print(f"dsm_integrator2 main array: {nets}, {arrangement}")
    assert nets == {"CS2P": ("TOPP", "BOTTOMP"), "CS2N": ("TOPN", "BOTTOMN"), "CBP": ("TOPP", "DACP"),
                    "CBN": ("TOPN", "DACN"), "CI2P": ("SUMN", "OUTP"), "CI2N": ("SUMP", "OUTN")}
    schematic = render("dsm_integrator2", sizes)
    for capacitor, (top, bottom) in nets.items():
        rows = re.findall(rf"^XC{capacitor}_\d+ {top} {bottom} ", schematic, flags=re.MULTILINE)
        print(f"  {capacitor}: {len(rows)} units from {top} to {bottom} in the schematic, "
              f"{counts[capacitor]} drawn")
        assert len(rows) == counts[capacitor]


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


@pytest.mark.parametrize("cell, device", [("dsm_integrator1", "MCREPP"), ("dsm_integrator2", "MDVP"),
                                          ("dsm_integrator2", "MBVN")])
def test_missing_switch_is_named(cell, device):
    sizes = copy.deepcopy(load_sizes(SIZES))
    del sizes[cell]["devices"][device]
    with pytest.raises(layout.LayoutError, match=f"sizes of {cell}: no device {device}") as error:
        layout.script(cell, sizes, "edited")
    print(error.value)


def test_long_switch_fails():
    sizes = copy.deepcopy(load_sizes(SIZES))
    devices = sizes["dsm_integrator2"]["devices"]
    devices["MREFN"] = dict(devices["MREFN"], l=0.18)
    with pytest.raises(layout.LayoutError, match="MREFN has l = 0.18 um; the switch rows are drawn") as error:
        layout.script("dsm_integrator2", sizes, "edited")
    print(error.value)


def test_missing_capacitor_is_named():
    sizes = copy.deepcopy(load_sizes(SIZES))
    del sizes["dsm_integrator2"]["capacitors"]["CB"]
    message = "the capacitors need units of CS2, CB, CI2, CC and CR"
    with pytest.raises(layout.LayoutError, match=message) as error:
        layout.script("dsm_integrator2", sizes, "edited")
    print(error.value)


def test_unequal_resonator_sides_fail():
    sizes = copy.deepcopy(load_sizes(SIZES))
    sizes["dsm_integrator1"]["capacitors"]["CG"]["l"] = 3.2
    with pytest.raises(layout.LayoutError, match="square unit") as error:
        layout.script("dsm_integrator1", sizes, "edited")
    print(error.value)


@pytest.mark.parametrize("cell", CELLS)
def test_arrays_need_the_ota_drawn_first(cell, tmp_path):
    ota_cell = integrator.DESIGNS[cell].ota
    with pytest.raises(layout.LayoutError, match=f"draw {ota_cell} into") as error:
        layout.write(SIZES, tmp_path, cells=(cell,))
    print(error.value)
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


def test_magic_writes_the_gds_and_leaves_the_placed_cells_alone(tmp_path):
    layout.write(SIZES, tmp_path, cells=ota.CELLS)
    drawn = {path.name: path.read_text() for path in (tmp_path / "layout").glob("*.mag")}
    print(f"the OTAs left {len(drawn)} .mag files")
    written = layout.write(SIZES, tmp_path, cells=CELLS)
    for cell in CELLS:
        design = integrator.DESIGNS[cell]
        gds = tmp_path / "gds" / f"{cell}.gds"
        print(f"{cell}: {gds.name} has {gds.stat().st_size} bytes")
        assert gds in written
        assert gds.stat().st_size > 100000
        for name in (design.main, design.cmfb, *design.resonator_cells):
            assert (tmp_path / "layout" / f"{name}.mag").is_file(), name
    folder = tmp_path / "layout"
    rewritten = sorted(name for name, text in drawn.items() if (folder / name).read_text() != text)
    print(f"files of the OTAs that the integrators rewrote: {rewritten}")
    assert rewritten == []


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


def side_mirror():
    """Map each net of side P of an integrator onto the same net of side N, and back."""
    pairs = {net: other for key, net in integrator.side_nets("P").items()
             if (other := integrator.side_nets("N")[key]) != net}
    return pairs | {other: net for net, other in pairs.items()}


def neighbours(order, ends):
    """Return {net: (lower neighbour, upper neighbour)} of ORDER with ENDS beyond it; None is a gap."""
    row = [ends[0], *order, ends[1]]
    return {net: (row[index], row[index + 2]) for index, net in enumerate(order) if net is not None}


def test_first_main_array_mirrors_its_sides():
    design = integrator.DESIGNS["dsm_integrator1"]
    mirror = side_mirror()
    lanes = design.main_order
    left, right = design.main_buses
    print(f"lanes {lanes}, top-plate buses {left}, bottom-plate buses {right}, shield {design.main_shield}")
    assert design.main_shield
    # Lanes lie between the rows of units; buses between the VSS ring and the VSS shield
    for order, ends in ((lanes, ("row", "row")), (left, ("VSS", "VSS")), (right, ("VSS", "VSS"))):
        found = neighbours(order, ends)
        for net, (lower, upper) in found.items():
            other = mirror.get(net, net)
            expected = (mirror.get(upper, upper), mirror.get(lower, lower))
            print(f"  {net} between {lower} and {upper}, {other} between {found[other]}")
            assert found[other] == expected, net
    # Keep the outputs apart, a VSS lane between them
    assert lanes[lanes.index("OUTP") + 1:lanes.index("OUTN")] == ("VSS",)


def test_resonator_arrays_mirror_above_their_blocks():
    builder = integrator.IntegratorLayout(load_sizes(SIZES), "dsm_integrator1")
    builder.draw()
    boxes = {side: placed.box for side, placed in builder.resonators.items()}
    print(f"resonator arrays: {boxes}, block tops {[block.top for block in builder.blocks.values()]}")
    p, n = boxes["P"], boxes["N"]
    assert (n.x0, n.x1, n.y0, n.y1) == (-p.x1, -p.x0, p.y0, p.y1)
    assert p.x0 >= builder.band_inner
    assert p.y0 > max(block.top for block in builder.blocks.values())
    assert p.y1 < builder.main_bottom - integrator.BAR_DROP - integrator.TRACK_PITCH


# Allow each side this much more of one kind of coupling than the other: an eighth of the 39 fF by which
# the first landing's summing nodes differed to VSS, where the step down read 0.107 % against 0.081 % up
SIDE_TOLERANCE_FF = 5


def wiring(path):
    """Sum the wiring capacitors of a merged netlist in fF, by the pair of nets they join."""
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make build")
    pairs = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            if len(words) != 4:
                pytest.fail(f"{path}: can't read {line!r}")
            key = frozenset(word.upper() for word in words[1:3])
            pairs[key] = pairs.get(key, 0) + float(words[3]) * 1e15
    if not pairs:
        pytest.fail(f"{path} holds no wiring capacitors")
    return pairs


def test_extracted_sides_of_the_first_integrator_couple_alike():
    pairs = wiring(ROOT / "build" / "merged" / "dsm_integrator1.spice")
    found = {}
    for side in ("P", "N"):
        net = integrator.side_nets(side)
        other = integrator.side_nets("N" if side == "P" else "P")
        # The top plate joins the summing node in P2, so both make up the node that the OTA settles
        node = (net["summing"], net["top"])
        found[side] = {
            "summing node to VSS": sum(pairs.get(frozenset((part, "VSS")), 0) for part in node),
            "summing node to its own output": sum(pairs.get(frozenset((part, net["output"])), 0)
                                                  for part in node),
            "summing node to the other output": sum(pairs.get(frozenset((part, other["output"])), 0)
                                                    for part in node),
            "output to VSS": pairs.get(frozenset((net["output"], "VSS")), 0),
        }
    for kind in found["P"]:
        p, n = found["P"][kind], found["N"][kind]
        print(f"{kind}: side P {p:.2f} fF, side N {n:.2f} fF")
        assert p > 1 and n > 1, kind
        assert abs(p - n) <= SIDE_TOLERANCE_FF, kind


@pytest.mark.parametrize("unit_um, message", [
    (5.6, None),
    (5.7, "no room between the band and the TOP lines"),
    (10.0, "no room between the switches and the bars under the main array"),
])
def test_resonator_arrays_need_room_above_their_blocks(unit_um, message):
    sizes = copy.deepcopy(load_sizes(SIZES))
    sizes["dsm_integrator1"]["capacitors"]["CG"].update(w=unit_um, l=unit_um)
    if message is None:
        layout.script("dsm_integrator1", sizes, "edited")
        print(f"CG of {unit_um} um: drawn")
        return
    with pytest.raises(layout.LayoutError, match=message) as error:
        layout.script("dsm_integrator1", sizes, "edited")
    print(f"CG of {unit_um} um: {error.value}")
