"""Saturation margins of the OTA signal path over the corners."""

import math

import pytest

from hone import netlist, spec
from hone.checks import saturation

DESIGN = "designs/modulator.toml"
LIMITS = "signoff/modulator.limits.toml"
SIZES = "designs/modulator/sizes.toml"


def _values(margin_by_device):
    values = {}
    for device, margin in margin_by_device.items():
        values[f"{device.lower()}_vds"] = -(0.2 + margin)
        values[f"{device.lower()}_vdsat"] = -0.2
    return values


def test_margin_just_below_the_limit_fails():
    found = saturation.margins(_values({"MPT": 0.049, "MP1": 0.3}), devices=("MPT", "MP1"))
    assert [item.device for item in saturation.judge(found)] == ["MPT"]


def test_margin_just_above_the_limit_passes():
    found = saturation.margins(_values({"MPT": 0.051, "MP1": 0.3}), devices=("MPT", "MP1"))
    assert saturation.judge(found) == []


# Use a limit of 1/16 V, since a margin equal to it is exact in binary
EXACT_LIMIT = 0.0625


def test_margin_exactly_at_the_limit_passes():
    found = saturation.margins({"mpt_vds": -0.3125, "mpt_vdsat": -0.25}, devices=("MPT",))
    print(f"MPT margin {found[0].margin!r} V at a limit of {EXACT_LIMIT!r} V")
    assert found[0].margin == EXACT_LIMIT
    assert saturation.judge(found, limit=EXACT_LIMIT) == []


def test_margin_just_below_an_exact_limit_fails():
    found = saturation.margins({"mpt_vds": -0.3125, "mpt_vdsat": -0.25, "mn1_vds": 0.310546875,
                                "mn1_vdsat": 0.25}, devices=("MPT", "MN1"))
    print(f"MN1 margin {found[1].margin!r} V at a limit of {EXACT_LIMIT!r} V")
    assert found[1].margin == EXACT_LIMIT - 2 ** -9
    assert [item.device for item in saturation.judge(found, limit=EXACT_LIMIT)] == ["MN1"]


@pytest.mark.parametrize("order", [("MN1", "MN2"), ("MN2", "MN1")])
def test_worst_device_in_either_order(order):
    values = _values({"MN1": 0.08, "MN2": 0.06})
    worst = saturation.worst(saturation.margins(values, devices=order))
    assert worst.device == "MN2"
    assert worst.margin == pytest.approx(0.06)


def test_missing_device_fails():
    with pytest.raises(saturation.SaturationError, match="mn2_vds"):
        saturation.margins(_values({"MN1": 0.1}), devices=("MN1", "MN2"))


def test_garbled_value_fails():
    values = _values({"MN1": 0.1})
    values["mn1_vdsat"] = math.nan
    with pytest.raises(saturation.SaturationError, match="not a finite number"):
        saturation.margins(values, devices=("MN1",))


def test_no_device_fails():
    with pytest.raises(saturation.SaturationError, match="no device"):
        saturation.margins({}, devices=())


@pytest.fixture(scope="module")
def built_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return {path.stem: path for path in netlist.write(SIZES, folder, cells=("dsm_ota", "dsm_ota2"))}


def _corners():
    design, limits = spec.load_design(DESIGN), spec.load_limits(LIMITS)
    return {corner.name: corner for corner in spec.corners(design, limits)}


@pytest.mark.parametrize("bench, cell", [("ota", "dsm_ota"), ("ota2", "dsm_ota2")])
@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold", "ss_cold"])
def test_signal_path_saturated(name, bench, cell, built_netlists, tmp_path):
    found = saturation.run(_corners()[name], built_netlists[cell], tmp_path, bench)
    for item in found:
        print(f"{cell} at {name}: {item.device} |Vds| {abs(item.vds):.3f} V, vdsat {abs(item.vdsat):.3f} V, "
              f"margin {item.margin * 1e3:.0f} mV")
    failing = saturation.judge(found)
    assert not failing, ", ".join(f"{item.device} {item.margin * 1e3:.0f} mV" for item in failing)
