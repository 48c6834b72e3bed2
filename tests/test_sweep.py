"""Tests of the ngspice sweeps behind the device tables."""

import math
import re

import pytest

from hone import ngspice
from hone.devices import sweep

CORNER = ngspice.Corner("tt", "tt", 1.8, 27)
COLUMNS = ["v-sweep"] + [f"@m.xm1.msky130_fd_pr__nfet_01v8[{value}]" for value in sweep.RAW]


def sweep_text(columns, rows=3):
    """A wrdata file of an nfet sweep with these column names and rows of made-up values."""
    lines = [" " + " ".join(columns)]
    for row in range(rows):
        values = (0.2 + 0.1 * row + 1e-3 * column for column in range(len(columns)))
        lines.append(" " + " ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


# Drain voltages

def test_drain_voltage_at_vdd_is_kept():
    kept = sweep.drain_voltages(CORNER, (0.4, 1.8))
    print(f"VDD = 1.8 V: |Vds| {kept}")
    assert kept == (0.4, 1.8)


def test_drain_voltage_on_the_vdd_tolerance_is_kept_and_above_it_dropped():
    # Compute the bound as the sweep does, so the value sits on it to the last bit
    bound = CORNER.vdd * (1 + 1e-9)
    above = math.nextafter(bound, math.inf)
    print(f"VDD = 1.8 V: |Vds| {bound!r} kept, {above!r} dropped")
    assert sweep.drain_voltages(CORNER, (0.4, bound)) == (0.4, bound)
    assert sweep.drain_voltages(CORNER, (0.4, above)) == (0.4,)


@pytest.mark.parametrize("first", [0.0, -0.4])
def test_drain_voltage_not_above_zero_is_refused(first):
    print(f"first |Vds| {first} V")
    message = f"|Vds| values ({first}, 0.4) must be positive and not empty"
    with pytest.raises(ValueError, match=re.escape(message)):
        sweep.drain_voltages(CORNER, (0.4, first))


# Sweep files

def test_sweep_file_reads_by_column(tmp_path):
    path = tmp_path / "vds1_length1.txt"
    path.write_text(sweep_text(COLUMNS))
    values = sweep._read_sweep(path, "nfet", 1, 3)
    print(f"sweep {values['sweep']} V, id {values['id']}")
    assert list(values["sweep"]) == pytest.approx([0.2, 0.3, 0.4])
    assert list(values["id"]) == pytest.approx([0.201, 0.301, 0.401])
    assert list(values["capbd"]) == pytest.approx([0.214, 0.314, 0.414])


WRONG_COLUMNS = {
    "empty file": "",
    "missing column": sweep_text(COLUMNS[:-1]),
    "columns of another length": sweep_text([name.replace("xm1", "xm2") for name in COLUMNS]),
    "misnamed column": sweep_text([name.replace("[gmbs]", "[gmb]") for name in COLUMNS]),
}


@pytest.mark.parametrize("text", WRONG_COLUMNS.values(), ids=WRONG_COLUMNS.keys())
def test_sweep_file_with_wrong_columns_fails(tmp_path, text):
    path = tmp_path / "vds1_length1.txt"
    path.write_text(text)
    message = re.escape(f"{path}: columns are not {' '.join(COLUMNS)}")
    with pytest.raises(ngspice.SimulationError, match=message):
        sweep._read_sweep(path, "nfet", 1, 3)
    header = text.partition("\n")[0].split()
    unexpected, missing = set(header) - set(COLUMNS), set(COLUMNS) - set(header)
    print(f"{len(unexpected)} unexpected and {len(missing)} missing columns")


def test_sweep_file_with_missing_rows_fails(tmp_path):
    path = tmp_path / "vds1_length1.txt"
    path.write_text(sweep_text(COLUMNS, rows=2))
    message = re.escape(f"{path}: expected 3 finite rows of 15 values")
    with pytest.raises(ngspice.SimulationError, match=message):
        sweep._read_sweep(path, "nfet", 1, 3)
    print("2 rows of 3")



def test_sweep_file_missing_fails(tmp_path):
    path = tmp_path / "vds1_length1.txt"
    with pytest.raises(ngspice.SimulationError, match=re.escape(f"{path}: sweep data missing")):
        sweep._read_sweep(path, "nfet", 1, 3)
    print(f"{path.name} absent")


def test_sweep_file_with_garbled_value_fails(tmp_path):
    path = tmp_path / "vds1_length1.txt"
    path.write_text(sweep_text(COLUMNS).replace("3.0000000000e-01", "3.0000000000e-0x", 1))
    with pytest.raises(ngspice.SimulationError, match=re.escape(f"{path}: unparsed value")):
        sweep._read_sweep(path, "nfet", 1, 3)
    print(f"{path.name} with one garbled value")
