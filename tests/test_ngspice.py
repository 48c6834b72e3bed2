"""Tests of the ngspice corner cards and failed runs."""

from pathlib import Path

import pytest

from hone import ngspice
from hone.ngspice import Corner, SimulationError

CASES = Path(__file__).parent / "cases" / "ngspice"
CORNER = Corner("tt", "tt", 1.8, 27)


def parameters(lines):
    """Values of the first .param card, by name."""
    card = next(line for line in lines if line.startswith(".param "))
    return dict(item.split("=") for item in card.split()[1:])


@pytest.mark.parametrize("res, cap", [("medium", "typ"), ("typ", "medium")])
def test_bad_passive_corner_refused(res, cap):
    corner = Corner("odd", "tt", 1.8, 27, res=res, cap=cap)
    with pytest.raises(SimulationError, match="corner odd: res and cap are typ, high or low") as caught:
        ngspice.model_lines(corner)
    print(caught.value)


@pytest.mark.parametrize("mismatch, switch", [(False, "0"), (True, "1")])
def test_mismatch_switch(mismatch, switch):
    found = parameters(ngspice.header(CORNER, mismatch=mismatch).splitlines())
    print(f"mc_mm_switch={found['mc_mm_switch']}")
    assert found["mc_mm_switch"] == switch


def _failure(folder, name):
    """The message of a run of a case deck that must fail."""
    with pytest.raises(SimulationError) as caught:
        ngspice.run((CASES / f"{name}.sp").read_text(), folder, name=name)
    print(caught.value)
    return str(caught.value)


def test_failure_names_error_line(tmp_path):
    message = _failure(tmp_path, "unknown_command")
    assert "frobnicate: no such command available in ngspice" in message
    assert "exit code" not in message


def test_failure_without_error_line_names_exit_code(tmp_path):
    message = _failure(tmp_path, "quit_code")
    assert f"{tmp_path / 'quit_code.sp'}: exit code 3 (log " in message
