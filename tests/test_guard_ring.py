"""Tests of the guard ring check."""

import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hone import cli
from hone.checks import guard_ring

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "guard_ring" / "make_cases.py"


def _load_cases():
    spec = importlib.util.spec_from_file_location("guard_ring_cases", CASES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_cases = _load_cases()
CELL = make_cases.CELL

GAP = "the p+ tap ring around the input pair has a gap at "
NEAR_RING = "the closed p+ tap ring at (12.410, -4.010) to (25.530, 3.210) um does not contain it"
FIVE_GAPS = GAP + ("(10.000, -2.808) to (10.410, -2.258) um, (10.000, -1.742) to (10.410, -1.192) um, "
                   "(10.000, -0.675) to (10.410, -0.125) um, (10.000, 0.392) to (10.410, 0.942) um "
                   "and 1 more places")

# Expect each variant to pass or to fail with this text
EXPECTED = {
    "good": (True, None),
    "one_contact": (True, None),
    "drawing_labels": (True, None),
    "rings_vss_inner": (True, None),
    "rings_vss_outer": (True, None),
    "near_dummies": (True, None),
    "far_dummies": (True, None),
    "no_ring": (False, "no p+ tap ring encloses the input pair: the cell has no p+ tap"),
    "gap": (False, GAP + "(10.000, -1.025) to (10.410, 0.225) um"),
    "narrow_gap": (False, GAP + "(10.000, -0.405) to (10.410, -0.395) um"),
    "gap_at_limit": (False, GAP + "(10.000, -2.850) to (10.410, 2.050) um"),
    "gap_past_limit": (False, "at (1.680, -1.000) to (6.020, 1.000) um: no p+ tap forms a loop"),
    "vdda": (False, "is on net VDDA, not VSS"),
    "uncontacted": (False, "is not contacted: no licon 66/44 ties it to li1"),
    "beside": (False, NEAR_RING),
    "beside_near_first": (False, NEAR_RING),
    "beside_far_first": (False, NEAR_RING),
    "no_inp": (False, "no input pair: no INP label in the top cell"),
    "inn_off_gate": (False, "no input pair: net INN reaches no pfet gate"),
    "rings_vdda_inner": (False, "is on net VDDA, not VSS"),
    "rings_uncontacted_inner": (False, "is not contacted"),
    "dummy_overlap_y_at_limit": (True, None),
    "dummy_overlap_y_past_limit": (True, None),
    "dummy_above_at_limit": (True, None),
    "dummy_above_past_limit": (True, None),
    "dummy_overlap_x_at_limit": (True, None),
    "dummy_overlap_x_past_limit": (True, None),
    "dummy_right_at_limit": (True, None),
    "dummy_right_past_limit": (True, None),
    "dummy_left_at_limit": (True, None),
    "dummy_left_past_limit": (True, None),
    "dummy_below_at_limit": (True, None),
    "dummy_below_past_limit": (True, None),
    "dummy_gate_biased": (True, None),
    "five_gaps": (False, "um and 1 more places"),
    "met4_label": (True, None),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    written = make_cases.write_cases(folder)
    print(f"wrote {len(written)} guard ring cases into {folder}")
    return written


def _command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "hone.checks.guard_ring", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_every_variant_has_an_expectation():
    assert set(EXPECTED) == set(make_cases.VARIANTS)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_variant(cases, name):
    ok, text = EXPECTED[name]
    path, _ = cases[name]
    result = guard_ring.check(path, CELL)
    print(f"{name}: ok={result.ok} {result.messages}")
    assert result.ok is ok
    if ok:
        assert result.messages == []
    else:
        assert len(result.messages) == 1
        assert text in result.messages[0]


def test_good_figures(cases):
    path, outer = cases["good"]
    result = guard_ring.check(path, CELL)
    print(f"good: {result}")
    assert result.ok
    assert result.pair_diffusions == 2
    assert result.dummy_diffusions == 2
    assert result.ring_bbox == pytest.approx(outer, abs=1e-6)
    assert result.ring_contacts == 74
    assert result.ring_nets == ["VSS"]


@pytest.mark.parametrize("name, count", [("near_dummies", 2), ("far_dummies", 0)])
def test_dummy_spacing(cases, name, count):
    result = guard_ring.check(cases[name][0], CELL)
    print(f"{name}: {result.dummy_diffusions} dummy diffusions")
    assert result.ok
    assert result.dummy_diffusions == count


def _row_and_extra(name, path):
    """The dummy row and the extra diffusion, in database units as read back from the GDS."""
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(*guard_ring.DRAWING["diff"])
    region = db.Region(layout.cell(CELL).begin_shapes_rec(layer)).merged()
    corner = db.DPoint(*make_cases.VARIANTS[name].extra_dummy).to_itype(layout.dbu)
    extra = [polygon.bbox() for polygon in region.each() if polygon.bbox().p1 == corner]
    assert len(extra) == 1
    row = db.Box()
    for polygon in region.each():
        if polygon.bbox() != extra[0]:
            row += polygon.bbox()
    return row, extra[0], round(guard_ring.DUMMY_SPACING_UM / layout.dbu)


# Expect the extra dummy on the row at each limit of the check and off it 1 nm past,
# where the slack in database units is what the check compares with zero
@pytest.mark.parametrize("name, figure, slack, count", [
    ("dummy_overlap_y_at_limit", "y overlap", 0, 3),
    ("dummy_overlap_y_past_limit", "y overlap", -2, 2),
    ("dummy_above_at_limit", "spacing", 0, 3),
    ("dummy_above_past_limit", "spacing", -1, 2),
    ("dummy_overlap_x_at_limit", "x overlap", 0, 3),
    ("dummy_overlap_x_past_limit", "x overlap", -2, 2),
    ("dummy_right_at_limit", "right spacing", 0, 3),
    ("dummy_right_past_limit", "right spacing", -1, 2),
    ("dummy_left_at_limit", "left spacing", 0, 3),
    ("dummy_left_past_limit", "left spacing", -1, 2),
    ("dummy_below_at_limit", "below spacing", 0, 3),
    ("dummy_below_past_limit", "below spacing", -1, 2),
])
def test_dummy_row_limits(cases, name, figure, slack, count):
    path = cases[name][0]
    row, extra, spacing = _row_and_extra(name, path)
    # Take twice the overlap less the size across it, and the spacing less the gap
    figures = {
        "y overlap": 2 * (min(extra.top, row.top) - max(extra.bottom, row.bottom)) - extra.height(),
        "spacing": row.top + spacing - extra.bottom,
        "x overlap": 2 * (min(extra.right, row.right) - max(extra.left, row.left)) - extra.width(),
        "right spacing": row.right + spacing - extra.left,
        "left spacing": extra.right - (row.left - spacing),
        "below spacing": extra.top - (row.bottom - spacing),
    }
    result = guard_ring.check(path, CELL)
    print(f"{name}: {figure} slack {figures[figure]} dbu, {result.dummy_diffusions} dummy diffusions")
    assert figures[figure] == slack
    assert result.ok
    assert result.dummy_diffusions == count


# Expect a dummy gate on another net to leave that diffusion out of the row, with no message
def test_dummy_gate_on_another_net(cases):
    result = guard_ring.check(cases["dummy_gate_biased"][0], CELL)
    print(f"dummy_gate_biased: {result.dummy_diffusions} dummy diffusions, {result.messages}")
    assert result.ok
    assert result.dummy_diffusions == 1


def test_five_gaps_are_named_four_and_counted(cases):
    result = guard_ring.check(cases["five_gaps"][0], CELL)
    print(f"five_gaps: {result.messages}")
    assert result.messages == [FIVE_GAPS]


def test_ring_reaches_vss_through_met4(cases):
    path = cases["met4_label"][0]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    layers = {(layout.get_info(index).layer, layout.get_info(index).datatype)
              for index in layout.layer_indexes()
              for shape in top.shapes(index).each(db.Shapes.STexts)
              if guard_ring.net_name(shape.text_string) == "VSS"}
    result = guard_ring.check(path, CELL)
    print(f"met4_label: VSS labels on {sorted(layers)}, ring nets {result.ring_nets}")
    assert layers == {(71, 5)}
    assert result.ok
    assert result.ring_nets == ["VSS"]


def test_outer_ring_is_reported_when_it_passes(cases):
    path, inner = cases["rings_vss_outer"]
    result = guard_ring.check(path, CELL)
    print(f"rings_vss_outer: ring {result.ring_bbox}, inner ring {inner}")
    assert result.ok
    assert result.ring_bbox[0] < inner[0] and result.ring_bbox[2] > inner[2]
    assert result.ring_nets == ["VSS"]


def test_missing_gds(tmp_path):
    result = guard_ring.check(tmp_path / "absent.gds", CELL)
    print(f"missing: {result.messages}")
    assert not result.ok
    assert "is missing" in result.messages[0]


@pytest.mark.parametrize("content", ["random", "empty", "truncated"])
def test_garbled_gds(cases, tmp_path, content):
    path = tmp_path / f"{content}.gds"
    if content == "random":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif content == "empty":
        path.write_bytes(b"")
    else:
        path.write_bytes(cases["good"][0].read_bytes()[:3000])
    result = guard_ring.check(path, CELL)
    print(f"{content}: {result.messages}")
    assert not result.ok
    assert "cannot be read" in result.messages[0]


def test_unknown_cell(cases):
    result = guard_ring.check(cases["good"][0], "nocell")
    print(f"unknown cell: {result.messages}")
    assert not result.ok
    assert result.messages == [f"cell nocell is not in {cases['good'][0]} (top cells: {CELL})"]


def test_module_command(cases, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(11).randbytes(2048))
    runs = [
        ("good", (cases["good"][0], "--cell", CELL), 0, "guard ring: PASS"),
        ("gap", (cases["gap"][0], "--cell", CELL), 1, "guard ring: FAIL: the p+ tap ring around"),
        ("vdda", (cases["vdda"][0], "--cell", CELL), 1, "guard ring: FAIL: the p+ tap ring at"),
        ("missing", (tmp_path / "absent.gds", "--cell", CELL), 1, "guard ring: FAIL: GDS file"),
        ("garbled", (garbled, "--cell", CELL), 1, "cannot be read"),
        ("unknown cell", (cases["good"][0], "--cell", "nocell"), 1, "cell nocell is not in"),
    ]
    for name, arguments, status, text in runs:
        run = _command(*arguments)
        print(f"python -m hone.checks.guard_ring, {name}: exit {run.returncode}")
        print(run.stdout, run.stderr)
        assert run.returncode == status
        assert text in run.stdout
    assert "input pair: 2 pfet diffusions on INP and INN, 2 dummy diffusions" in _command(*runs[0][1]).stdout


def test_hone_check_command(cases, capsys):
    good = str(cases["good"][0])
    uncontacted = str(cases["uncontacted"][0])
    runs = [
        ("good", [good, "--cell", CELL], 0),
        ("uncontacted", [uncontacted, "--cell", CELL], 1),
        ("unknown cell", [good, "--cell", "nocell"], 1),
    ]
    for name, arguments, status in runs:
        code = cli.main(["check", "guard-ring", *arguments])
        output = capsys.readouterr().out
        with capsys.disabled():
            print(f"hone check guard-ring, {name}: exit {code}")
        assert code == status
        assert ("guard ring: PASS" in output) is (status == 0)


def test_built_ota():
    path = ROOT / "build" / "gds" / "dsm_ota.gds"
    result = guard_ring.check(path, "dsm_ota")
    print("\n".join(guard_ring.report(result, path, "dsm_ota")))
    assert result.ok, result.messages


@pytest.mark.parametrize("pair", [("INP", "INN"), ("INN", "INP"), ("inp", "inn")])
def test_pair_named_in_either_order(cases, pair):
    result = guard_ring.check(cases["good"][0], CELL, pair)
    print(f"pair {pair}: ok={result.ok} {result.messages}")
    assert result.ok, result.messages
    assert result.pair_diffusions == 2


def test_pair_net_without_a_label_fails(cases):
    result = guard_ring.check(cases["good"][0], CELL, ("INP", "SUMN"))
    print(f"pair INP SUMN: {result.messages}")
    assert not result.ok
    assert result.messages == ["no input pair: no SUMN label in the top cell"]


def test_module_command_takes_the_pair(cases):
    run = _command(cases["good"][0], "--cell", CELL, "--pair", "INN", "INP")
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert "input pair: 2 pfet diffusions on INN and INP, 2 dummy diffusions" in run.stdout
    run = _command(cases["good"][0], "--cell", CELL, "--pair", "INP")
    print(f"one pair net: exit {run.returncode}")
    assert run.returncode != 0


def test_built_integrator():
    """The ring around the OTA's input pair, found through the summing nodes of dsm_integrator1."""
    path = ROOT / "build" / "gds" / "dsm_integrator1.gds"
    pair = ("SUMP", "SUMN")
    result = guard_ring.check(path, "dsm_integrator1", pair)
    print("\n".join(guard_ring.report(result, path, "dsm_integrator1", pair)))
    assert result.ok, result.messages
