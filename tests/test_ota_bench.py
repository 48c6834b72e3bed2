"""The OTA bench against hand figures of an ideal stand-in."""

import math

import numpy as np
import pytest

from hone import benches, ngspice

STAND_IN = "tests/cases/ota_bench/ideal_ota.spice"
OFFSETS = {"plus_3mv": "tests/cases/ota_bench/offset_plus_3mv.spice",
           "minus_3mv": "tests/cases/ota_bench/offset_minus_3mv.spice"}
CORNER = ngspice.Corner("tt", "tt", 1.8, 27)
GM, RO, VSAT, POLE, BETA, LOAD = 1e-3, 1e6, 1e-3, 1e9, 0.83, 0.6e-12


def _hand_loop():
    """UGF and phase margin of beta*gm*ro/((1 + s ro C)(1 + s/pole)), found by bisection."""
    def loop(frequency):
        s = 2j * math.pi * frequency
        return BETA * GM * RO / ((1 + s * RO * LOAD) * (1 + s / (2 * math.pi * POLE)))
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(np.angle(loop(low)))


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_bench")
    values = benches.run("ota", CORNER, [STAND_IN], folder)
    print(values)
    return values


def test_dc_gain(figures):
    # gm*ro = 1000 is 60 dB
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.1)


def test_loop_ugf_and_phase_margin(figures):
    ugf, margin = _hand_loop()
    print(f"hand: UGF {ugf / 1e6:.1f} MHz, phase margin {margin:.2f} degrees")
    assert figures["loop_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)


def test_swing(figures):
    # The gain of 1000*vsat*tanh(v/vsat) halves where tanh = 1/sqrt(2), at 0.707 V of output
    assert figures["swing_v"] == pytest.approx(1000 * VSAT / math.sqrt(2), rel=0.01)


def test_current(figures):
    # 1.8 V across 6 kOhm
    assert figures["current_ua"] == pytest.approx(300.0, rel=0.001)


@pytest.mark.parametrize("offset", OFFSETS, ids=list(OFFSETS))
def test_swing_and_gain_under_offset(figures, offset, tmp_path):
    # Shift the output's zero by 3 mV, past the 2.5 mV half span of a sweep about zero input
    shifted = benches.run("ota", CORNER, [STAND_IN, OFFSETS[offset]], tmp_path)
    print(f"{offset}: input_zero {shifted['input_zero']:.6g} V, swing_v {shifted['swing_v']:.6g} V, "
          f"gain_db {shifted['gain_db']:.6g}")
    assert shifted["swing_v"] == pytest.approx(figures["swing_v"], rel=0.01)
    assert shifted["gain_db"] == pytest.approx(figures["gain_db"], abs=0.01)
