"""Tests of hone netlist."""

from pathlib import Path

import pytest

from hone import netlist
from hone.cli import main

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "modulator" / "sizes.toml"
CASES = ROOT / "tests" / "cases" / "netlist"


def written_files(folder):
    return sorted(path for path in folder.rglob("*") if path.is_file())


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "no such sizes file"),
    ("garbled.toml", "garbled.toml"),
    ("missing_device.toml", "sizes of dsm_ota"),
])
def test_bad_sizes_exit_two(name, message, tmp_path, capsys):
    out = tmp_path / "out"
    code = main(["netlist", "--sizes", str(CASES / name), "--out", str(out)])
    error = capsys.readouterr().err
    print(f"exit {code}: {error.strip()}")
    assert code == 2
    assert error.startswith("hone: error: ") and message in error
    assert written_files(tmp_path) == []


def test_good_sizes_into_new_nested_folder(tmp_path, capsys):
    out = tmp_path / "first" / "second"
    code = main(["netlist", "--sizes", str(SIZES), "--out", str(out)])
    print(f"exit {code}: {capsys.readouterr().out.strip()}")
    assert code == 0
    assert written_files(tmp_path) == sorted(out / f"{cell}.spice" for cell in netlist.CELLS)


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_netlist_ends_like_its_template(cell, tmp_path):
    template = (netlist.TEMPLATES / f"{netlist.TEMPLATE[cell]}.spice.j2").read_text()
    text = netlist.write(SIZES, tmp_path, cells=(cell,))[0].read_text()
    print(repr(text[-20:]))
    assert template.endswith("\n")
    assert text.endswith("\n") and not text.endswith("\n\n")
    assert text.splitlines()[-1] == template.splitlines()[-1].replace("{{ cell }}", cell) == f".ends {cell}"


def test_second_ota_is_the_first_with_its_own_name_and_sizes():
    sizes = netlist.load_sizes(SIZES)
    first, second = (netlist.render(cell, sizes) for cell in ("dsm_ota", "dsm_ota2"))
    header = next(line for line in second.splitlines() if line.startswith(".subckt"))
    print(header)
    assert header == ".subckt dsm_ota2 INP INN OUTP OUTN CMFB REPLICA IBIAS VDDA VSS"
    assert [line.split()[:5] for line in first.splitlines() if line.startswith("X")] == \
        [line.split()[:5] for line in second.splitlines() if line.startswith("X")]
    assert first != second


def test_fingers_as_one_finger_width_with_m_and_mult():
    device = {"type": "pfet_01v8", "w": 60.4, "l": 0.35, "nf": 8}
    line = netlist.instance("MP1", "FOLDN", "INP", "TAIL", "TAIL", device)
    print(line)
    assert line == "XMP1 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=7.550 l=0.350 m=8 mult=8"


def test_one_finger_has_no_multiplier():
    device = {"type": "nfet_01v8", "w": 3.064, "l": 2.0, "nf": 1}
    line = netlist.instance("MNCT", "NBC", "VBNC", "VSS", "VSS", device)
    print(line)
    assert line == "XMNCT NBC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=3.060 l=2.000"
