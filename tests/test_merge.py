"""Tests of the finger merge of extracted netlists."""

from pathlib import Path

import pytest

from hone import merge
from hone.cli import main

CASES = Path(__file__).resolve().parent / "cases" / "merge"


def _merged(name):
    text = merge.merge((CASES / name).read_text(), name)
    print(text)
    return text


def _devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def _parameters(words):
    return dict(word.split("=") for word in words[6:])


# Expect the mean of each side, with the swapped finger's areas taken on the group's other side
@pytest.mark.parametrize("name, terminals, drain_side, source_side", [
    ("swapped_fingers.spice", ["X0", "D", "G", "S", "B"], ("0.7", "4.6"), ("0.35", "2.35")),
    ("swapped_first.spice", ["X0", "S", "G", "D", "B"], ("0.35", "2.35"), ("0.7", "4.6")),
], ids=["second_swapped", "first_swapped"])
def test_swapped_fingers_merge_on_the_first_finger_sides(name, terminals, drain_side, source_side):
    devices = _devices(_merged(name))
    assert len(devices) == 1
    words = devices[0]
    assert words[:6] == terminals + ["sky130_fd_pr__nfet_01v8"]
    assert _parameters(words) == {"ad": drain_side[0], "pd": drain_side[1], "as": source_side[0],
                                  "ps": source_side[1], "w": "2", "l": "0.5", "m": "2", "mult": "2"}


def test_other_lines_pass_unchanged():
    lines = _merged("swapped_fingers.spice").splitlines()
    source = (CASES / "swapped_fingers.spice").read_text().splitlines()
    assert [line for line in lines if not line.startswith("X")] == \
        [line for line in source if not line.startswith("X")]


def test_commented_fingers_pass_unchanged():
    commented = _merged("commented_fingers.spice").splitlines()
    comments = [line for line in (CASES / "commented_fingers.spice").read_text().splitlines()
                if line.startswith("*")]
    assert [line for line in commented if line.startswith("*")] == comments
    assert [line for line in commented if not line.startswith("*")] == \
        [line for line in _merged("swapped_fingers.spice").splitlines() if not line.startswith("*")]


def test_unlike_fingers_stay_apart():
    devices = _devices(_merged("unlike_fingers.spice"))
    assert [words[0] for words in devices] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert all(_parameters(words)["m"] == "1" for words in devices)
    assert [(_parameters(words)["w"], _parameters(words)["l"], words[2], words[4], words[5][-3:])
            for words in devices] == [
        ("2", "0.5", "G", "B", "1v8"), ("2.01", "0.5", "G", "B", "1v8"), ("2", "0.51", "G", "B", "1v8"),
        ("2", "0.5", "H", "B", "1v8"), ("2", "0.5", "G", "C", "1v8"), ("2", "0.5", "G", "B", "lvt")]


def test_continuation_line_is_joined():
    devices = _devices(_merged("continued_line.spice"))
    assert len(devices) == 1
    assert _parameters(devices[0])["m"] == "2"


def test_scaled_perimeters_merge_as_numbers():
    devices = _devices(_merged("scaled_perimeter.spice"))
    parameters = _parameters(devices[0])
    assert len(devices) == 1
    assert float(parameters["pd"]) == pytest.approx((1059.2 + 941.8) / 2)
    assert float(parameters["ps"]) == pytest.approx((800 + 600) / 2)


@pytest.mark.parametrize("text, value", [("1.0592k", 1059.2), ("2.5MEG", 2.5e6), ("3u", 3e-6), ("-4e-1", -0.4)])
def test_spice_number_with_a_scale(text, value):
    print(text, merge._number(text, "case"))
    assert merge._number(text, "case") == pytest.approx(value)


@pytest.mark.parametrize("name, message", [
    ("garbled_device.spice", "'2u0' is not a number"),
    ("short_device.spice", "can't read the transistor line"),
    ("no_devices.spice", "no kit transistor"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(merge.MergeError, match=message) as error:
        merge.merge((CASES / name).read_text(), name)
    print(error.value)


def test_finger_with_m_already_fails():
    line = "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2\n"
    with pytest.raises(merge.MergeError, match="has m"):
        merge.merge(line)


def _extracted_pair(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "pair.spice").write_text((CASES / "swapped_fingers.spice").read_text())
    return extracted


def test_command_writes_the_merged_copy(tmp_path, capsys):
    extracted = _extracted_pair(tmp_path)
    code = main(["merge", "pair", "--extracted", str(extracted), "--out", str(tmp_path / "merged")])
    output = capsys.readouterr().out
    print(f"exit {code}: {output.strip()}")
    assert code == 0
    assert "2 fingers as 1 devices" in output
    assert (tmp_path / "merged" / "pair.spice").read_text() == _merged("swapped_fingers.spice")


def test_command_makes_a_nested_output_folder(tmp_path, capsys):
    extracted = _extracted_pair(tmp_path)
    out = tmp_path / "two" / "levels"
    code = main(["merge", "pair", "--extracted", str(extracted), "--out", str(out)])
    printed = capsys.readouterr()
    print(f"exit {code}: {printed.out.strip()} {printed.err.strip()}")
    assert (code, printed.err) == (0, "")
    assert (out / "pair.spice").read_text() == _merged("swapped_fingers.spice")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    code = main(["merge", "absent", "--extracted", str(tmp_path), "--out", str(tmp_path / "merged")])
    error = capsys.readouterr().err
    print(f"exit {code}: {error.strip()}")
    assert code == 2
    assert "no such extracted netlist" in error
    assert not (tmp_path / "merged").exists()
