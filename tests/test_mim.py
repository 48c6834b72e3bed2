"""Tests of the common-centroid MIM array planner and drawer."""

import math
import re
from pathlib import Path

import pytest

from hone.layout import LayoutError, mim

CASES = Path(__file__).parent / "cases" / "mim"

REQUESTS = {
    "integrator 1": {"CS1P": 8, "CS1N": 8, "CI1P": 52, "CI1N": 52},
    "CMFB": {"CC1P": 2, "CC1N": 2, "CC2P": 1, "CC2N": 1},
    "integrator 2": {"CS2P": 3, "CS2N": 3, "CI2P": 6, "CI2N": 6, "CBP": 1, "CBN": 1},
    "odd counts": {"A": 3, "B": 5, "C": 7},
    "one odd capacitor": {"A": 7},
    "CG": {"CGP": 1, "CGN": 1},
    "one unit": {"X": 1},
}


def nets_of(plan):
    return {name: (f"{name}_T", f"{name}_B") for name in plan.names}


def report(plan):
    """Print the grid and each centroid against the centre, in grid steps."""
    print(plan.text())
    for name in plan.names:
        row, column = plan.centroid(name)
        print(f"  {name}: centroid ({row:.3f}, {column:.3f}), centre {plan.centre}, "
              f"{math.dist((row, column), plan.centre):.3f} steps off")


@pytest.mark.parametrize("request_name", REQUESTS)
def test_plans_are_common_centroid_inside_a_ring(request_name):
    counts = REQUESTS[request_name]
    plan = mim.plan(counts)
    print(f"{request_name}: {plan.rows} x {plan.columns} units")
    report(plan)
    found = mim.problems(plan)
    print(f"  problems: {found}")
    assert found == []
    for name, units in counts.items():
        assert len(plan.cells(name)) == units, name
    assert all(cell is None for cell in plan.grid[0] + plan.grid[-1])
    assert all(row[0] is None and row[-1] is None for row in plan.grid)


def test_planner_output_parses_back():
    plan = mim.plan(REQUESTS["integrator 1"])
    parsed = mim.Plan.parse(plan.text())
    print(f"{plan.rows} x {plan.columns} written and read back")
    assert parsed.grid == plan.grid
    assert dict(parsed.counts) == REQUESTS["integrator 1"]


def test_planted_plans_are_caught():
    valid = mim.Plan.parse((CASES / "valid.txt").read_text())
    report(valid)
    print(f"  valid.txt: {mim.problems(valid)}")
    assert mim.problems(valid) == []
    # Accept C and D at exactly one grid step apart, the limit
    apart = math.dist(valid.centroid("C"), valid.centroid("D"))
    print(f"  C and D lie {apart:.3f} steps apart")
    assert apart == 1

    moved = mim.Plan.parse((CASES / "off_centre.txt").read_text())
    report(moved)
    found = mim.problems(moved)
    print(f"  off_centre.txt: {found}")
    assert any("centroid of D lies 1.118 grid steps" in problem for problem in found)

    ringless = mim.Plan.parse((CASES / "no_ring.txt").read_text())
    found = mim.problems(ringless)
    print(f"  no_ring.txt: {found}")
    assert "A at row 2, column 3 lies on the edge, with no dummy beyond it" in found


def test_edited_plans_are_caught():
    plan = mim.plan(REQUESTS["integrator 1"])
    # Drop the top row of dummies
    topless = mim.Plan(plan.counts, plan.grid[:-1])
    found = mim.problems(topless)
    print(f"without the top row: {len(found)} problems, first: {found[0]}")
    assert len(found) == plan.columns - 2

    # Swap the CS1P unit nearest the centre with the CI1P unit furthest to one side
    grid = [list(row) for row in plan.grid]
    near = min(plan.cells("CS1P"), key=lambda cell: math.dist(cell, plan.centre))
    far = max((cell for cell in plan.cells("CI1P") if cell[1] > plan.centre[1]),
              key=lambda cell: math.dist(cell, near))
    grid[near[0]][near[1]], grid[far[0]][far[1]] = "CI1P", "CS1P"
    moved = mim.Plan(plan.counts, tuple(tuple(row) for row in grid))
    found = mim.problems(moved)
    print(f"CS1P moved from {near} to {far}: centroid {moved.centroid('CS1P')}, problems {found}")
    assert any("CS1P" in problem for problem in found)


@pytest.mark.parametrize("text", ["", "# only a comment\n", ". . .\n. A\n. . .\n"])
def test_garbled_plans_are_caught(text):
    found = mim.problems(mim.Plan.parse(text))
    print(f"{text!r}: {found}")
    assert found == ["the grid is not a rectangle"]


def test_a_count_twice_in_the_grid_is_caught():
    plan = mim.plan(REQUESTS["CMFB"])
    wrong = mim.Plan((("CC1P", 3),) + plan.counts[1:], plan.grid)
    found = mim.problems(wrong)
    print(found)
    assert "CC1P has 2 units in the grid, not 3" in found


@pytest.mark.parametrize("counts, message", [
    ({}, "non-empty mapping"),
    ([("A", 2)], "non-empty mapping"),
    ({"A": 0}, "at least 1 unit"),
    ({"A": -3}, "at least 1 unit"),
    ({"A": 1.5}, "whole number"),
    ({"A": True}, "whole number"),
    ({"A B": 2}, "not a plain identifier"),
    ({"A": 1, "B": 1, "C": 1}, "no common-centroid arrangement"),
])
def test_bad_requests_raise(counts, message):
    with pytest.raises(LayoutError, match=message) as error:
        mim.plan(counts)
    print(f"{counts}: {error.value}")


@pytest.mark.parametrize("nets, message", [
    ({"CGP": ("A", "B"), "CGN": ("C", "D"), "CGX": ("E", "F")}, "CGX, which the plan doesn't hold"),
    ({"CGP": ("A", "B")}, "no top and bottom net for CGN"),
    ({"CGP": ("A", "B"), "CGN": ("C",)}, "pair"),
    ({"CGP": ("A", "B"), "CGN": ("B", "D")}, "top plate of one capacitor and a bottom plate"),
    ({"CGP": ("A", "VSS"), "CGN": ("C", "D")}, "the net of the dummies"),
    ({"CGP": ("A", "B"), "CGN": ("C", "D x")}, "not a plain identifier"),
])
def test_bad_nets_raise(nets, message):
    plan = mim.plan(REQUESTS["CG"])
    with pytest.raises(LayoutError, match=message) as error:
        mim.draw(plan, nets)
    print(f"{nets}: {error.value}")


@pytest.mark.parametrize("unit, message", [
    (1.9, "outside the generator's 2 to 30 um"),
    (30.01, "outside the generator's 2 to 30 um"),
    (3.105, "10 nm step"),
    ("5", "number of um"),
])
def test_bad_unit_sizes_raise(unit, message):
    plan = mim.plan(REQUESTS["CG"])
    with pytest.raises(LayoutError, match=message) as error:
        mim.draw(plan, nets_of(plan), unit=unit)
    print(f"unit {unit!r}: {error.value}")


def test_a_plan_with_problems_is_not_drawn():
    ringless = mim.Plan.parse((CASES / "no_ring.txt").read_text())
    with pytest.raises(LayoutError, match="lies on the edge") as error:
        mim.draw(ringless, nets_of(ringless))
    print(error.value)


def test_one_generator_call_per_unit_and_every_pin_labelled():
    plan = mim.plan(REQUESTS["integrator 1"])
    layout = mim.draw(plan, nets_of(plan))
    tcl = layout.canvas.tcl("mim_test", "test", "../gds/mim_test.gds")
    calls = re.findall(rf"^magic::gencell sky130::{mim.DEVICE} (\S+) w 5.00 l 5.00$", tcl, flags=re.MULTILINE)
    print(f"{len(calls)} generator calls for {plan.rows} x {plan.columns} cells")
    assert len(calls) == len(set(calls)) == plan.rows * plan.columns
    pins = layout.pins()
    expected = [f"{name}_T" for name in plan.names] + [f"{name}_B" for name in plan.names] + ["VSS"]
    print(f"pins: {list(pins)}")
    assert list(pins) == expected
    box = layout.bbox()
    for index, (net, rect) in enumerate(pins.items(), start=1):
        match = re.search(rf"^{re.escape(rect.tcl_box())}; label {net} c metal4\nport make {index}$", tcl,
                          flags=re.MULTILINE)
        print(f"  {net}: {rect} on {mim.PIN_LAYER}, label {'found' if match else 'missing'}")
        assert match, net
        assert box.x0 <= rect.x0 and rect.x1 <= box.x1 and box.y0 <= rect.y0 and rect.y1 <= box.y1
    # Put the top nets at the left edge, the bottom nets at the right, both from bottom to top
    for name in plan.names:
        top, bottom = pins[f"{name}_T"], pins[f"{name}_B"]
        assert top.x1 < box.width // 4 and bottom.x0 > 3 * box.width // 4
        assert (top.y0, top.y1) == (bottom.y0, bottom.y1) == (0, box.height)
    assert pins["VSS"].y1 > box.height - 1000


def test_magic_draws_a_small_array(tmp_path):
    plan = mim.plan(REQUESTS["CG"])
    written = mim.write("mim_test", plan, nets_of(plan), tmp_path, unit=3.1)
    print(f"magic wrote {written.gds} ({written.gds.stat().st_size} bytes), "
          f"bbox {written.bbox.width / 1000:.2f} x {written.bbox.height / 1000:.2f} um")
    assert written.gds == tmp_path / "gds" / "mim_test.gds"
    assert written.gds.stat().st_size > 5000
    assert (tmp_path / "layout" / "mim_test.mag").is_file()
    assert "w 3.10 l 3.10" in written.tcl.read_text()
    assert set(written.pins) == {"CGP_T", "CGP_B", "CGN_T", "CGN_B", "VSS"}


INTEGRATOR_NETS = {"CS1P": ("TOPP", "BOTTOMP"), "CS1N": ("TOPN", "BOTTOMN"), "CI1P": ("SUMN", "OUTP"),
                   "CI1N": ("SUMP", "OUTN")}
MIRRORED_LANES = ("BOTTOMP", "TOPP", "SUMN", "OUTP", "VSS", "OUTN", "SUMP", "TOPN", "BOTTOMN")
BUSES = (("TOPP", None, "SUMN", "SUMP", None, "TOPN"), ("OUTN", "BOTTOMN", "BOTTOMP", "OUTP"))


def integrator_array(**arrangement):
    return mim.draw(mim.plan(REQUESTS["integrator 1"]), INTEGRATOR_NETS, **arrangement)


def test_bus_orders_set_the_buses_innermost_first_and_leave_a_gap():
    plain = integrator_array(order=MIRRORED_LANES)
    layout = integrator_array(order=MIRRORED_LANES, buses=BUSES)
    pitch = mim.BUS + mim.BUS_SPACE
    left, right = layout.left_bus, layout.right_bus
    print(f"left buses {left}, right buses {right}")
    assert [left[net] for net in ("TOPP", "SUMN", "SUMP", "TOPN")] == [left["TOPP"] - k * pitch
                                                                       for k in (0, 2, 3, 5)]
    assert [right[net] for net in BUSES[1]] == [right["OUTN"] + k * pitch for k in range(4)]
    # Keep the lanes of the lane order whatever the buses
    assert layout.segments.keys() == plain.segments.keys()
    for gap, lanes in layout.segments.items():
        assert [[piece.net for piece in lane] for lane in lanes] == [[net] for net in MIRRORED_LANES]
    print(f"width {plain.width} nm with the lanes' buses, {layout.width} nm with the gaps")
    assert layout.width == plain.width + 2 * pitch


@pytest.mark.parametrize("buses, message", [
    ((("TOPP", "TOPN", "SUMN"), BUSES[1]), "not each of"),
    ((("TOPP", "TOPN", "SUMN", "SUMP", "SUMP"), BUSES[1]), "not each of"),
    ((BUSES[0], ("OUTN", "BOTTOMN", "BOTTOMP", "TOPP")), "right bus order"),
    (((None, "TOPP", "TOPN", "SUMN", "SUMP"), BUSES[1]), "begin and end with a net"),
    ((BUSES[0], ("OUTN", "BOTTOMN", "BOTTOMP", "OUTP", None)), "begin and end with a net"),
    ((BUSES[0],), "(left, right) pair"),
    ("TOPP", "(left, right) pair"),
    ((BUSES[0], "OUTN"), "sequence of net names"),
])
def test_bad_bus_orders_raise(buses, message):
    with pytest.raises(LayoutError, match=re.escape(message)) as error:
        integrator_array(order=MIRRORED_LANES, buses=buses)
    print(f"{buses}: {error.value}")


def test_shield_buses_keep_the_ring_spacing_from_the_outermost_buses():
    plain = integrator_array(order=MIRRORED_LANES, buses=BUSES)
    layout = integrator_array(order=MIRRORED_LANES, buses=BUSES, shield=True)
    left, right = layout.shields()
    print(f"shields {left} and {right}, width {plain.width} nm without and {layout.width} nm with them")
    assert plain.shields() == []
    assert layout.width == plain.width + 2 * (mim.BUS + mim.WIDE_SPACE)
    assert (left.x0, left.y0, left.y1) == (0, 0, layout.height)
    assert right.x1 == layout.width and (right.y0, right.y1) == (0, layout.height)
    outermost_left = layout.bus_rect("TOPN")
    outermost_right = layout.bus_rect("OUTP")
    ring_left = layout.ring_column(0).x0
    innermost_left = layout.bus_rect("TOPP")
    ring_right = layout.ring_column(layout.plan.columns - 1).x1
    innermost_right = layout.bus_rect("OUTN")
    gaps = {"left shield": outermost_left.x0 - left.x1, "right shield": right.x0 - outermost_right.x1,
            "left ring": ring_left - innermost_left.x1,
            "right ring": innermost_right.x0 - ring_right}
    print(f"gaps in nm: {gaps}")
    assert gaps["left shield"] == gaps["right shield"] == mim.WIDE_SPACE
    assert gaps["left ring"] == gaps["right ring"] == mim.WIDE_SPACE
    # Leave the shields unlabelled, for the parent to tie
    assert set(layout.pins()) == {"TOPP", "TOPN", "SUMN", "SUMP", "BOTTOMP", "BOTTOMN", "OUTP", "OUTN", "VSS"}


def test_ground_in_the_lane_order_spans_the_ring_columns_in_every_channel():
    layout = integrator_array(order=MIRRORED_LANES)
    last = layout.plan.columns - 1
    anchors = [mim.centre((layout.plate_span(column)[0], layout.strip_span(column)[1]))
               for column in (0, last)]
    index = MIRRORED_LANES.index("VSS")
    for gap, lanes in layout.segments.items():
        (piece,) = lanes[index]
        print(f"channel {gap}: {piece.net} lane from {piece.x0} to {piece.x1} nm, vias at {piece.vias}")
        assert piece.net == "VSS"
        assert piece.vias == tuple(anchors)
        assert piece.x0 < anchors[0] and piece.x1 > anchors[1]
    assert layout.lanes == len(MIRRORED_LANES)


@pytest.mark.parametrize("order, message", [
    (MIRRORED_LANES + ("VSS",), "more than once"),
    (MIRRORED_LANES[:4] + ("GND",) + MIRRORED_LANES[5:], "GND, which no capacitor joins"),
    (tuple(net for net in MIRRORED_LANES if net != "OUTN"), "leaves out OUTN"),
])
def test_bad_lane_orders_with_the_ground_raise(order, message):
    with pytest.raises(LayoutError, match=message) as error:
        integrator_array(order=order)
    print(f"{order}: {error.value}")
