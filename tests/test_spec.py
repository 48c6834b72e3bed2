"""Tests of hone.spec and hone spec."""

import errno
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hone import spec
from hone.cli import main
from hone.ngspice import Corner

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "modulator.toml"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
CASES = ROOT / "tests" / "cases" / "spec"

BAD_DESIGNS = [
    ("absent.toml", "file"),
    ("garbled.toml", "syntax"),
    ("missing_field.toml", "modulator.osr"),
    ("missing_table.toml", "bias"),
    ("wrong_type.toml", "modulator.sample_rate_hz"),
    ("bool_number.toml", "modulator.full_scale_v"),
    ("osr_zero.toml", "modulator.osr"),
    ("osr_fraction.toml", "modulator.osr"),
    ("order_three.toml", "modulator.order"),
    ("unknown_topology.toml", "modulator.topology"),
    ("kit_nokit.toml", "modulator.kit"),
    ("negative_sample_rate.toml", "modulator.sample_rate_hz"),
    ("full_scale_above_supply.toml", "modulator.full_scale_v"),
    ("unknown_key.toml", "modulator.gain"),
    ("unknown_table.toml", "filter"),
    ("vdda_above_max.toml", "supply.vdda_v"),
    ("vcm_near_rail.toml", "bias.vcm_v"),
    ("vcmi_above_supply.toml", "bias.vcmi_v"),
    ("ibias_zero.toml", "bias.ibias_a"),
    ("corner_process.toml", "sizing_corner[1].process"),
    ("corner_res.toml", "sizing_corner[1].res"),
    ("corner_table.toml", "sizing_corner"),
    ("corner_twice.toml", "sizing_corner[2].name"),
]

BAD_LIMITS = [
    ("absent.toml", "file"),
    ("limits_garbled.toml", "syntax"),
    ("limits_no_corners.toml", "corner"),
    ("limits_nokit.toml", "kit"),
    ("limits_no_name.toml", "spec[2].name"),
    ("limits_no_figure.toml", "spec[4].figure"),
    ("limits_corner_twice.toml", "corner[3].name"),
]


def folder_state(folder):
    return sorted((str(path.relative_to(folder)), path.stat().st_size) for path in folder.rglob("*"))


def run_hone(folder, monkeypatch, capsys, *argv):
    """Run hone in an empty folder and return its exit code, output and whether it wrote anything."""
    monkeypatch.chdir(folder)
    before = folder_state(folder)
    code = main(list(argv))
    output = capsys.readouterr()
    return code, output.out, output.err, folder_state(folder) != before


def edited(text, folder, values=(), extra=""):
    """Write text with each KEY = ... line set to its new value, and extra lines at the end."""
    for key, value in dict(values).items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path = folder / "edited.toml"
    path.write_text(text + extra)
    return path


# Real files

def test_design_loads():
    design = spec.load_design(DESIGN)
    assert (design.kit, design.order, design.topology, design.osr) == ("sky130", 2, "boser-wooley", 32)
    assert design.sample_rate_hz == pytest.approx(25.6e6)
    assert design.band_hz == pytest.approx(400e3)
    assert design.full_scale_v == pytest.approx(0.9)
    assert design.vrefp_v == pytest.approx(1.25)
    assert design.vrefn_v == pytest.approx(0.35)
    assert design.vcm_v == pytest.approx(0.8)
    assert design.vcmi_v == pytest.approx(0.3)
    assert design.ibias_a == pytest.approx(10e-6)
    assert (design.vdda_min_v, design.vdda_v, design.vdda_max_v) == pytest.approx((1.62, 1.8, 1.98))
    assert design.sizing_corners == (Corner("ss_cold", "ss", 1.62, -40.0),)
    assert design.loop == spec.LoopPlan(zero_share=design.loop.zero_share,
                                         feedback_ratio=design.loop.feedback_ratio, ota1_swing_v=0.75,
                                         ota2_swing_v=0.75, peak_share=0.6, cs1_f=400e-15)


def test_limits_load():
    limits = spec.load_limits(LIMITS)
    assert limits.kit == "sky130"
    assert limits.corners == (
        Corner("tt", "tt", 1.8, 27.0, "typ", "typ"),
        Corner("ss_hot", "ss", 1.62, 125.0, "high", "high"),
        Corner("ff_cold", "ff", 1.98, -40.0, "low", "low"),
    )
    rows = {row.name: row for row in limits.specs}
    assert len(rows) == len(limits.specs) == 10
    assert (rows["sndr"].figure, rows["sndr"].min, rows["sndr"].max, rows["sndr"].unit) == \
        ("sndr.sndr_db", 58.0, None, "dB")
    assert (rows["settling"].max, rows["settling"].samples) == (0.1, None)
    assert rows["settling_mismatch"].samples == 20
    assert rows["supply_current"].at == (("vdd", (1.8,)),)
    assert rows["psrr"].stretch and rows["psrr"].corners == ("tt",)
    assert (rows["psrr"].min, rows["psrr"].max) == (None, None)
    assert not rows["area"].stretch and rows["area"].corners is None


def test_corners_join_limits_then_design():
    design = spec.load_design(DESIGN)
    limits = spec.load_limits(LIMITS)
    joined = spec.corners(design, limits)
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in joined] == [
        ("tt", "tt", 1.8, 27.0),
        ("ss_hot", "ss", 1.62, 125.0),
        ("ff_cold", "ff", 1.98, -40.0),
        ("ss_cold", "ss", 1.62, -40.0),
    ]


def test_command_prints_summary(tmp_path, monkeypatch, capsys):
    code, out, err, wrote = run_hone(tmp_path, monkeypatch, capsys,
                                     "spec", "--design", str(DESIGN), "--limits", str(LIMITS))
    assert (code, err, wrote) == (0, "", False)
    for line in ("order       2 (boser-wooley)", "OSR         32", "fs          25.6 MHz",
                 "band        400 kHz", "VREFP       1.25 V", "VREFN       0.35 V",
                 "VCM         0.8 V", "VCMI        0.3 V"):
        assert line in out.splitlines()
    for name, process, vdd, temp in (("tt", "tt", "1.8 V", "27 C"), ("ss_hot", "ss", "1.62 V", "125 C"),
                                     ("ff_cold", "ff", "1.98 V", "-40 C"),
                                     ("ss_cold", "ss", "1.62 V", "-40 C")):
        assert re.search(rf"^{name} +{process} +{vdd} +{temp} ", out, re.M), name


def test_python_module_runs(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "hone", "spec", "--design", str(DESIGN), "--limits", str(LIMITS)]
    good = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "400 kHz" in good.stdout
    command[5] = str(CASES / "osr_zero.toml")
    bad = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert (bad.returncode, bad.stdout) == (2, "")
    assert bad.stderr.startswith("hone: error: ")
    assert list(tmp_path.iterdir()) == []


def test_error_text():
    error = spec.SpecError("designs/x.toml", "modulator.osr", "must be a positive integer, not 0")
    assert (error.path, error.field, error.message) == \
        ("designs/x.toml", "modulator.osr", "must be a positive integer, not 0")
    assert str(error) == "designs/x.toml: modulator.osr: must be a positive integer, not 0"


# Bad design files

def test_case_files_name_their_fault():
    for path in sorted(CASES.glob("*.toml")):
        first = path.read_text().splitlines()[0]
        assert first.startswith("# ") and len(first) > 6, path.name
    assert not (CASES / "absent.toml").exists()


@pytest.mark.parametrize("name, field", BAD_DESIGNS, ids=[name for name, _ in BAD_DESIGNS])
def test_bad_design(name, field, tmp_path, monkeypatch, capsys):
    path = CASES / name
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(path)
    assert caught.value.field == field
    assert caught.value.path == str(path)
    code, out, err, wrote = run_hone(tmp_path, monkeypatch, capsys,
                                     "spec", "--design", str(path), "--limits", str(LIMITS))
    assert (code, out, wrote) == (2, "", False)
    assert err == f"hone: error: {caught.value}\n"
    assert f": {field}: " in err


def test_sizing_corner_repeats_limits_corner(tmp_path, monkeypatch, capsys):
    path = CASES / "corner_clash.toml"
    design = spec.load_design(path)
    limits = spec.load_limits(LIMITS)
    with pytest.raises(spec.SpecError) as caught:
        spec.corners(design, limits)
    assert (caught.value.path, caught.value.field) == (str(path), "sizing_corner[1].name")
    code, out, err, wrote = run_hone(tmp_path, monkeypatch, capsys,
                                     "spec", "--design", str(path), "--limits", str(LIMITS))
    assert (code, out, wrote) == (2, "", False)
    assert err.startswith("hone: error: ")


# Values at and just past each limit

EDGES = [
    ("osr of 1", {"osr": "1"}, None),
    ("osr of -1", {"osr": "-1"}, "modulator.osr"),
    ("osr true", {"osr": "true"}, "modulator.osr"),
    ("order of 1", {"order": "1"}, "modulator.order"),
    ("order as float", {"order": "2.0"}, "modulator.order"),
    ("silva-steensgaard without its adder", {"topology": '"silva-steensgaard"'}, "adder"),
    ("integer sample rate", {"sample_rate_hz": "25600000"}, None),
    ("sample rate of 1 Hz", {"sample_rate_hz": "1.0"}, None),
    ("sample rate of 0", {"sample_rate_hz": "0.0"}, "modulator.sample_rate_hz"),
    ("sample rate nan", {"sample_rate_hz": "nan"}, "modulator.sample_rate_hz"),
    ("sample rate inf", {"sample_rate_hz": "inf"}, "modulator.sample_rate_hz"),
    ("full scale at vdda_min", {"full_scale_v": "1.62", "vcm_v": "0.81"}, None),
    ("full scale past vdda_min", {"full_scale_v": "1.6201", "vcm_v": "0.81"}, "modulator.full_scale_v"),
    ("full scale of 0", {"full_scale_v": "0.0"}, "modulator.full_scale_v"),
    ("vdda at vdda_min", {"vdda_v": "1.62"}, None),
    ("vdda below vdda_min", {"vdda_v": "1.6199"}, "supply.vdda_v"),
    ("vdda at vdda_max", {"vdda_v": "1.98"}, None),
    ("vdda above vdda_max", {"vdda_v": "1.9801"}, "supply.vdda_v"),
    ("vdda_min above vdda_max", {"vdda_min_v": "1.99"}, "supply.vdda_max_v"),
    ("vdda_min of 0", {"vdda_min_v": "0.0"}, "supply.vdda_min_v"),
    ("vrefp at vdda_min", {"full_scale_v": "1.0", "vdda_min_v": "1.5", "vcm_v": "1.0"}, None),
    ("vrefp past vdda_min", {"full_scale_v": "1.0", "vdda_min_v": "1.5", "vcm_v": "1.001"}, "bias.vcm_v"),
    ("vrefn at 0", {"full_scale_v": "1.0", "vdda_min_v": "1.5", "vcm_v": "0.5"}, None),
    ("vrefn below 0", {"full_scale_v": "1.0", "vdda_min_v": "1.5", "vcm_v": "0.499"}, "bias.vcm_v"),
    ("vcmi at 0", {"vcmi_v": "0.0"}, None),
    ("vcmi below 0", {"vcmi_v": "-0.001"}, "bias.vcmi_v"),
    ("vcmi at vdda_min", {"vcmi_v": "1.62"}, None),
    ("vcmi past vdda_min", {"vcmi_v": "1.621"}, "bias.vcmi_v"),
    ("vcmi as string", {"vcmi_v": '"0.3"'}, "bias.vcmi_v"),
    ("ibias of 1 pA", {"ibias_a": "1e-12"}, None),
    ("ibias negative", {"ibias_a": "-10e-6"}, "bias.ibias_a"),
    ("kit as array", {"kit": '["sky130"]'}, "modulator.kit"),
    ("corner vdd of 0", {"vdd": "0.0"}, "sizing_corner[1].vdd"),
    ("corner temp as string", {"temp": '"cold"'}, "sizing_corner[1].temp"),
    ("corner name as integer", {"name": "1"}, "sizing_corner[1].name"),
    ("zero share of 0", {"zero_share": "0.0"}, None),
    ("zero share below 0", {"zero_share": "-0.001"}, "loop.zero_share"),
    ("zero share just below sqrt(3)", {"zero_share": "1.732"}, None),
    ("zero share at sqrt(3)", {"zero_share": "1.7320508075688772"}, "loop.zero_share"),
    ("zero share true", {"zero_share": "true"}, "loop.zero_share"),
    ("feedback ratio of 1e-9", {"feedback_ratio": "1e-9"}, None),
    ("feedback ratio of 0", {"feedback_ratio": "0.0"}, "loop.feedback_ratio"),
    ("integer feedback ratio", {"feedback_ratio": "2"}, None),
    ("OTA 1 swing at twice vdda_min", {"ota1_swing_v": "3.24"}, None),
    ("OTA 1 swing past twice vdda_min", {"ota1_swing_v": "3.2401"}, "loop.ota1_swing_v"),
    ("OTA 2 swing of 0", {"ota2_swing_v": "0.0"}, "loop.ota2_swing_v"),
    ("OTA 2 swing past twice vdda_min", {"ota2_swing_v": "3.2401"}, "loop.ota2_swing_v"),
    ("peak share of 1", {"peak_share": "1.0"}, None),
    ("peak share past 1", {"peak_share": "1.0001"}, "loop.peak_share"),
    ("peak share of 0", {"peak_share": "0.0"}, "loop.peak_share"),
    ("CS1 of 0", {"cs1_f": "0.0"}, "loop.cs1_f"),
    ("CS1 as string", {"cs1_f": '"400f"'}, "loop.cs1_f"),
]


@pytest.mark.parametrize("values, field", [case[1:] for case in EDGES], ids=[case[0] for case in EDGES])
def test_design_edge(values, field, tmp_path):
    path = edited(DESIGN.read_text(), tmp_path, values)
    if field is None:
        spec.load_design(path)
    else:
        with pytest.raises(spec.SpecError) as caught:
            spec.load_design(path)
        assert caught.value.field == field


@pytest.mark.parametrize("process", spec.PROCESSES)
def test_every_process_loads(process, tmp_path):
    path = edited(DESIGN.read_text(), tmp_path, {"process": f'"{process}"'})
    assert spec.load_design(path).sizing_corners[0].process == process


@pytest.mark.parametrize("passive", ["high", "low"])
def test_passives_load(passive, tmp_path):
    path = edited(DESIGN.read_text(), tmp_path, extra=f'res = "{passive}"\ncap = "{passive}"\n')
    corner = spec.load_design(path).sizing_corners[0]
    assert (corner.res, corner.cap) == (passive, passive)


@pytest.mark.parametrize("extra, field", [
    ('cap = "nominal"\n', "sizing_corner[1].cap"),
    ("params = {vddio = 3.0}\n", "sizing_corner[1].params"),
], ids=["bad cap", "unknown corner key"])
def test_bad_corner_keys(extra, field, tmp_path):
    path = edited(DESIGN.read_text(), tmp_path, extra=extra)
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(path)
    assert caught.value.field == field


@pytest.mark.parametrize("old, new, field", [
    ("[loop]\n", "[filter]\n", "filter"),
    ("cs1_f = 400e-15\n", "", "loop.cs1_f"),
    ("cs1_f = 400e-15\n", "cs1_f = 400e-15\nci1_f = 2.5e-12\n", "loop.ci1_f"),
], ids=["no loop table", "missing loop key", "unknown loop key"])
def test_bad_loop_table(old, new, field, tmp_path):
    text = DESIGN.read_text()
    assert old in text
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(edited(text.replace(old, new), tmp_path))
    assert caught.value.field == field


FEEDFORWARD = ROOT / "designs" / "feedforward.toml"


def test_feedforward_design_loads():
    design = spec.load_design(FEEDFORWARD)
    print(f"{design.topology}: adder {design.adder}")
    assert design.topology == "silva-steensgaard"
    assert design.adder == spec.AdderPlan(27e-15, 15e-15)
    assert spec.load_design(DESIGN).adder is None


@pytest.mark.parametrize("old, new, field", [
    ("unit_f = 27e-15\n", "", "adder.unit_f"),
    ("unit_f = 27e-15\n", "unit_f = 0.0\n", "adder.unit_f"),
    ("unit_f = 27e-15\n", 'unit_f = "27 fF"\n', "adder.unit_f"),
    ("comparator_input_f = 15e-15\n", "comparator_input_f = -1e-15\n", "adder.comparator_input_f"),
    ("comparator_input_f = 15e-15\n", "comparator_input_f = 15e-15\ncu_units = 1\n", "adder.cu_units"),
    ("[adder]\n", "[summer]\n", "summer"),
    ("[adder]\nunit_f = 27e-15\ncomparator_input_f = 15e-15\n", "", "adder"),
], ids=["missing unit", "zero unit", "unit as text", "negative comparator input", "unknown adder key",
        "unknown table", "no adder table"])
def test_bad_adder_table(old, new, field, tmp_path):
    text = FEEDFORWARD.read_text()
    assert old in text
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(edited(text.replace(old, new), tmp_path))
    print(caught.value)
    assert caught.value.field == field


def test_boser_wooley_design_has_no_adder(tmp_path):
    text = DESIGN.read_text() + "\n[adder]\nunit_f = 27e-15\ncomparator_input_f = 15e-15\n"
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(edited(text, tmp_path))
    print(caught.value)
    assert caught.value.field == "adder"


def test_missing_loop_table(tmp_path):
    text = DESIGN.read_text()
    start, end = text.index("[loop]\n"), text.index("cs1_f = 400e-15\n") + len("cs1_f = 400e-15\n")
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(edited(text[:start] + text[end:], tmp_path))
    assert (caught.value.field, caught.value.message) == ("loop", "missing table")


def test_corner_missing_field(tmp_path):
    text = DESIGN.read_text().replace("temp = -40\n", "")
    path = edited(text, tmp_path)
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(path)
    assert caught.value.field == "sizing_corner[1].temp"


def test_no_sizing_corners(tmp_path):
    text = DESIGN.read_text().split("# Sizing corner")[0]
    design = spec.load_design(edited(text, tmp_path))
    assert design.sizing_corners == ()
    assert spec.corners(design, spec.load_limits(LIMITS)) == spec.load_limits(LIMITS).corners


def test_folder_as_design(tmp_path):
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(tmp_path)
    assert caught.value.field == "file"


# Bad limits files

@pytest.mark.parametrize("name, field", BAD_LIMITS, ids=[name for name, _ in BAD_LIMITS])
def test_bad_limits(name, field, tmp_path, monkeypatch, capsys):
    path = CASES / name
    with pytest.raises(spec.SpecError) as caught:
        spec.load_limits(path)
    assert caught.value.field == field
    code, out, err, wrote = run_hone(tmp_path, monkeypatch, capsys,
                                     "spec", "--design", str(DESIGN), "--limits", str(path))
    assert (code, out, wrote) == (2, "", False)
    assert err == f"hone: error: {caught.value}\n"


@pytest.mark.parametrize("old, new, field", [
    ('kit = "sky130"\n', "", "kit"),
    ("min = 58", 'min = "58"', "spec[1].min"),
    ("samples = 20", "samples = 0", "spec[3].samples"),
    ("stretch = true", 'stretch = "yes"', "spec[9].stretch"),
    ('corners = ["tt"]', 'corners = ["nocorner"]', "spec[9].corners"),
    ('name = "area"', 'name = "sndr"', "spec[8].name"),
    ("vdd = 1.8\n", 'vdd = "1.8"\n', "corner[1].vdd"),
], ids=["no kit", "min as string", "samples of 0", "stretch as string", "unknown row corner",
        "row named twice", "corner vdd as string"])
def test_bad_limits_edit(old, new, field, tmp_path):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(spec.SpecError) as caught:
        spec.load_limits(path)
    assert caught.value.field == field


def test_limits_empty_corner_array(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "sky130"\ncorner = []\n')
    with pytest.raises(spec.SpecError) as caught:
        spec.load_limits(path)
    assert caught.value.field == "corner"


@pytest.mark.parametrize("option", ["--design", "--limits"])
def test_unreadable_file_names_the_reason(option, tmp_path, monkeypatch, capsys):
    # Reach the file through a file, since a folder has its own message and root reads any file
    path = CASES / "garbled.toml" / "modulator.toml"
    reason = os.strerror(errno.ENOTDIR)
    load = spec.load_design if option == "--design" else spec.load_limits
    with pytest.raises(spec.SpecError) as caught:
        load(path)
    assert (caught.value.field, caught.value.message) == ("file", reason)
    files = {"--design": DESIGN, "--limits": LIMITS, option: path}
    code, out, err, wrote = run_hone(tmp_path, monkeypatch, capsys, "spec",
                                     "--design", str(files["--design"]), "--limits", str(files["--limits"]))
    print(err.strip())
    assert (code, out, wrote) == (2, "", False)
    assert err == f"hone: error: {path}: file: {reason}\n"


def test_limits_corner_unknown_field_is_ignored(tmp_path):
    # Add params, a corner key of the sign-off format that HONE does not hold
    text = LIMITS.read_text()
    assert text.count('cap = "high"\n') == 1
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('cap = "high"\n', 'cap = "high"\nparams = {vddio = 3.0}\n'))
    limits = spec.load_limits(path)
    print(f"corner[2]: {limits.corners[1]}")
    assert limits.corners == spec.load_limits(LIMITS).corners
