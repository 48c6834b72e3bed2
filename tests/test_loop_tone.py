"""Tests of the no-tone check of the loop-filter input."""

import math

import numpy as np
import pytest
from scipy import signal

from hone.loop.simulate import Quantizer, silva_steensgaard, tone
from hone.loop.spectrum import band_edge, power_spectrum, window
from hone.loop.tone import MARGIN_DB, ToneError, check_filter_input, ntf_power_at_bins

OSR = 32
# Use the long frame's tone, bin 223 of 65536 (prime, 87.1 kHz at 25.6 MHz)
POINTS = 65536
SIGNAL_BIN = 223

# Shape white noise of known sigma by (1 - z^-1)^2, which rises 12 dB per octave in the band. A Hann
# bin of white noise holds sigma^2 * 3N/8 on average.
SIGMA = 1e-3
NOISE_SEED = 7
DOUBLE_ZERO = ntf_power_at_bins([1, -2, 1], [1], POINTS)
KNOWN_FLOOR = SIGMA ** 2 * 3 * POINTS / 8 * DOUBLE_ZERO

# Place the design's NTF zeros at 1.1 of omega_B/sqrt(3), over the Boser-Wooley denominator with
# b/a1 = r = 2.2 at unit quantizer gain
DESIGN_GAMMA = math.tan(1.1 * math.pi / OSR / math.sqrt(3)) ** 2
FEEDBACK_RATIO = 2.2
DESIGN_NUMERATOR = [1, -2, 1 + DESIGN_GAMMA]
DESIGN_DENOMINATOR = [1, FEEDBACK_RATIO - 2, 2 + DESIGN_GAMMA - FEEDBACK_RATIO]
DESIGN_SHAPING = ntf_power_at_bins(DESIGN_NUMERATOR, DESIGN_DENOMINATOR, POINTS)


@pytest.fixture(scope="module")
def noise():
    white = np.random.default_rng(NOISE_SEED).normal(0.0, SIGMA, POINTS + 2)
    return np.convolve(white, [1, -2, 1], mode="valid")


def with_tone(noise, over_db):
    """NOISE and a tone whose Hann bin stands OVER_DB over the known shaped floor at the tone bin.

    The tone's bin adds in phase to the noise's own bin there, so the bin holds exactly that power.
    """
    noise_bin = np.fft.rfft(noise * window("hann", POINTS))[SIGNAL_BIN]
    # Give A*sin(2*pi*k*n/N + phase) the Hann bin -j*exp(j*phase)*A*N/4, in phase with the noise's
    target = math.sqrt(KNOWN_FLOOR[SIGNAL_BIN] * 10 ** (over_db / 10))
    amplitude = 4 * (target - abs(noise_bin)) / POINTS
    assert amplitude > 0
    phase = np.angle(noise_bin) + math.pi / 2
    return noise + amplitude * np.sin(2 * np.pi * SIGNAL_BIN * np.arange(POINTS) / POINTS + phase)


def db(ratio):
    return 10 * math.log10(ratio)


def test_double_zero_power():
    # Match |1 - z^-1|^4 = (2 sin(pi k/N))^4 and the design's NTF at the tone bin
    bins = np.arange(POINTS // 2 + 1)
    hand = (2 * np.sin(np.pi * bins / POINTS)) ** 4
    design_db = db(DESIGN_SHAPING[SIGNAL_BIN])
    print(f"|NTF|^2 at bin {SIGNAL_BIN}: double zero {db(DOUBLE_ZERO[SIGNAL_BIN]):.2f} dB, "
          f"design {design_db:.2f} dB")
    assert DOUBLE_ZERO == pytest.approx(hand, rel=1e-6, abs=1e-30)
    assert design_db == pytest.approx(-49.30, abs=0.01)


def test_floor_reads_known_level(noise):
    check = check_filter_input(noise, DOUBLE_ZERO, SIGNAL_BIN, OSR)
    offset = db(check.floor_power / KNOWN_FLOOR[SIGNAL_BIN])
    print(f"shaped noise alone: floor {offset:+.2f} dB off the known level, tone bin "
          f"{check.over_floor_db:+.2f} dB over the floor")
    assert abs(offset) < 1.0
    assert not check.holds_tone


# Place the tone bin 1 dB either side of the margin over the known floor
SIDES = {"just above the margin": (MARGIN_DB + 1, True), "just below the margin": (MARGIN_DB - 1, False)}


@pytest.mark.parametrize("over_db, holds_tone", SIDES.values(), ids=SIDES.keys())
def test_tone_either_side_of_margin(noise, over_db, holds_tone):
    check = check_filter_input(with_tone(noise, over_db), DOUBLE_ZERO, SIGNAL_BIN, OSR)
    placed = db(check.tone_power / KNOWN_FLOOR[SIGNAL_BIN])
    print(f"tone placed {placed:.2f} dB over the known floor reads {check.over_floor_db:.2f} dB over the "
          f"estimated floor, margin {MARGIN_DB:g} dB, holds a tone: {check.holds_tone}")
    assert placed == pytest.approx(over_db, abs=1e-6)
    assert check.holds_tone is holds_tone


def test_tone_below_band_edge_bins_is_a_tone(noise):
    # Expect a tone, although the bins near the band edge lie 12 dB per octave higher than its own
    # floor, so a check against the in-band bins would call it noise
    samples = with_tone(noise, MARGIN_DB + 6)
    check = check_filter_input(samples, DOUBLE_ZERO, SIGNAL_BIN, OSR)
    spectrum = power_spectrum(samples)
    edge = band_edge(POINTS, OSR)
    band = spectrum[2:edge + 1]
    edge_bins = spectrum[edge - 31:edge + 1].mean()
    print(f"tone bin {check.over_floor_db:.2f} dB over its own floor, "
          f"{db(check.tone_power / edge_bins):.2f} dB against the mean of the 32 band-edge bins, "
          f"{db(check.tone_power / band.max()):.2f} dB against the highest in-band bin, "
          f"{db(check.tone_power / np.median(band)):.2f} dB against the in-band median")
    assert check.holds_tone
    assert check.tone_power < edge_bins
    assert check.tone_power < band.max()


def garbled(position, value):
    samples = np.ones(POINTS)
    samples[position] = value
    return samples


def zero_at_tone():
    shaping = DOUBLE_ZERO.copy()
    shaping[SIGNAL_BIN] = 0.0
    return shaping


# Each garbled input, the arguments it changes and the start of its message
GARBLED = {
    "missing input": ({"filter_input": None}, "the loop-filter input is missing"),
    "missing NTF": ({"ntf_power": None}, r"the \|NTF\|\^2 is missing"),
    "empty input": ({"filter_input": []}, "the loop-filter input is empty"),
    "nan input": ({"filter_input": garbled(5, math.nan)}, "value 5 of the loop-filter input is nan"),
    "inf input": ({"filter_input": garbled(9, math.inf)}, "value 9 of the loop-filter input is inf"),
    "inf NTF": ({"ntf_power": np.full(POINTS // 2 + 1, math.inf)}, r"value 0 of the \|NTF\|\^2 is inf"),
    "2-D input": ({"filter_input": np.ones((2, POINTS // 2))},
                  r"must be one row, not an array of shape \(2, 32768\)"),
    "text input": ({"filter_input": ["high", "low"]}, "the loop-filter input is not numbers"),
    "NTF one bin short": ({"ntf_power": DOUBLE_ZERO[:-1]},
                          r"\|NTF\|\^2 holds 32768 bins, but a 65536-point frame has 32769"),
    "frame one short": ({"filter_input": np.ones(POINTS - 2)},
                        r"\|NTF\|\^2 holds 32769 bins, but a 65534-point frame has 32768"),
    "NTF zero at the tone": ({"ntf_power": zero_at_tone()}, r"\|NTF\|\^2 is 0.0 at bin 223"),
    "silent input": ({"filter_input": np.zeros(POINTS)}, "the neighbours of bin 223 hold no power"),
    "bin below band": ({"signal_bin": 2}, "tone bin 2 lies outside the band: with 65536 points and OSR 32 it "
                                          "must lie from 3 to 1023"),
    "bin above band": ({"signal_bin": 1024}, "tone bin 1024 lies outside the band"),
    "non-integer bin": ({"signal_bin": 223.0}, "the tone bin must be an integer, not 223.0"),
    "zero OSR": ({"osr": 0}, "the oversampling ratio must be a positive integer, not 0"),
    "unknown window": ({"window_name": "hamming"}, "unknown window 'hamming'"),
}


@pytest.mark.parametrize("changes, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_rejected(noise, changes, message):
    arguments = {"filter_input": noise, "ntf_power": DOUBLE_ZERO, "signal_bin": SIGNAL_BIN, "osr": OSR,
                 "window_name": "hann", **changes}
    with pytest.raises(ToneError, match=message) as raised:
        check_filter_input(**arguments)
    print(f"rejected: {raised.value}")


@pytest.mark.parametrize("arguments, message", [
    (([1, -2, 1], [1, -1], POINTS), "the denominator vanishes at bin 0"),
    (([1, -2, 1], [], POINTS), "the denominator is empty"),
    (([1, -2, 1], [1], 0), "the frame length must be a positive integer, not 0"),
], ids=["pole at DC", "no denominator", "no points"])
def test_bad_ntf_rejected(arguments, message):
    with pytest.raises(ToneError, match=message) as raised:
        ntf_power_at_bins(*arguments)
    print(f"rejected: {raised.value}")


def design_feedforward(samples, levels, ratio=FEEDBACK_RATIO):
    # Realise the design's NTF with STF = 1, where a1*c1 = 2 + d1 = r and a1*a2*c2 = 1 + d1 + d2 - a2*g = 1
    return silva_steensgaard(samples, 1, 1, ratio, 1, g=DESIGN_GAMMA, levels=levels)


@pytest.mark.parametrize("levels", [2, 8])
def test_feedforward_filter_input_is_shaped_error(levels):
    # Check U - V = -NTF*E sample by sample, which lets the check divide by |NTF|^2
    run = design_feedforward(tone(POINTS, SIGNAL_BIN, 0.5), levels)
    shaped = -signal.lfilter(DESIGN_NUMERATOR, DESIGN_DENOMINATOR, run.error)
    worst = np.abs(run.filter_input - shaped).max()
    print(f"{levels} levels: largest |u - v + NTF*E| {worst:.1e}")
    assert worst < 1e-12


def tone_dbc(samples, reference):
    """Power of the tone's three Hann bins in SAMPLES against those of REFERENCE, in dB."""
    tones = slice(SIGNAL_BIN - 1, SIGNAL_BIN + 2)
    return db(power_spectrum(samples)[tones].sum() / power_spectrum(reference)[tones].sum())


LOOPS = {
    "8 levels at -6 dBFS": (8, -6),
    "8 levels at -3 dBFS": pytest.param(8, -3, marks=pytest.mark.xfail(
        strict=True, reason="the 8-level quantizer overloads from about -6 dBFS up, because the design's NTF "
        "gains 6.6 out of band. At -3 dBFS 439 samples overload, E carries the tone at -41.6 dBc and its bin "
        "stands 17.8 dB over the shaped noise (the test prints it)")),
    "2 levels at -6 dBFS": pytest.param(2, -6, marks=pytest.mark.xfail(
        strict=True, reason="a 1-bit quantizer's error carries the tone at -1.6 dBc, so the tone bin stands "
        "34.7 dB over the shaped noise at its frequency, a limit of one bit (the test prints it)")),
}


# The multi-bit loop's own NTF: the design's zeros over the denominator of (1 - z^-1)^2, the loop
# a1 = a2 = 1, c1 = 2, c2 = 1 with the resonator, which gains 4 out of band
MULTIBIT_RATIO = 2.0
MULTIBIT_SHAPING = ntf_power_at_bins(DESIGN_NUMERATOR, [1, MULTIBIT_RATIO - 2, 2 + DESIGN_GAMMA - MULTIBIT_RATIO],
                                     POINTS)


@pytest.mark.parametrize("level_dbfs", [-6, -3])
def test_multibit_feedforward_filter_input_holds_no_tone(level_dbfs):
    samples = tone(POINTS, SIGNAL_BIN, 10 ** (level_dbfs / 20))
    run = design_feedforward(samples, 8, MULTIBIT_RATIO)
    check = check_filter_input(run.filter_input, MULTIBIT_SHAPING, SIGNAL_BIN, OSR)
    overloads = int(np.count_nonzero(np.abs(run.error) > Quantizer(8).step / 2 + 1e-12))
    print(f"feed-forward with c1 = 2, 8 levels at {level_dbfs} dBFS: tone bin {check.over_floor_db:+.2f} dB "
          f"over the shaped noise at bin {SIGNAL_BIN} (margin {MARGIN_DB:g} dB), tone in E "
          f"{tone_dbc(run.error, samples):.1f} dBc, {overloads} samples with |E| over half a step")
    assert overloads == 0
    assert not check.holds_tone


@pytest.mark.parametrize("levels, level_dbfs", LOOPS.values(), ids=LOOPS.keys())
def test_feedforward_filter_input_holds_no_tone(levels, level_dbfs):
    # Check U - V = -NTF*E of Delta-Sigma Converters Design, Lecture 9, section "The Silva-Steensgaard
    # Structure", against the shaped noise at the tone's own frequency
    samples = tone(POINTS, SIGNAL_BIN, 10 ** (level_dbfs / 20))
    run = design_feedforward(samples, levels)
    check = check_filter_input(run.filter_input, DESIGN_SHAPING, SIGNAL_BIN, OSR)
    overloads = int(np.count_nonzero(np.abs(run.error) > Quantizer(levels).step / 2 + 1e-12))
    print(f"feed-forward, {levels} levels at {level_dbfs} dBFS: tone bin {check.over_floor_db:+.2f} dB over "
          f"the shaped noise at bin {SIGNAL_BIN} (margin {MARGIN_DB:g} dB), tone in E "
          f"{tone_dbc(run.error, samples):.1f} dBc, in u - v {tone_dbc(run.filter_input, samples):.1f} dBc, "
          f"{overloads} samples with |E| over half a step")
    assert not check.holds_tone
