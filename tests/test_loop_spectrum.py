"""Tests of the SNDR estimator."""

import math

import numpy as np
import pytest

from hone.loop import study
from hone.loop.simulate import boser_wooley, tone
from hone.loop.spectrum import SpectrumError, band_edge, band_powers, power_spectrum, sndr_db, tone_bin

# Match the SNDR bench: 2048 points, OSR 32, -6 dBFS on bin 7 after 64 lead clocks
POINTS = 2048
OSR = 32
SIGNAL_BIN = 7
AMPLITUDE = 0.5
LEAD = 64


def sine(points, signal_bin, amplitude):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(points) / points)


def test_white_noise_reads_hand_figure():
    # With a Hann window the three signal bins hold the whole tone, (A*N)^2 * 3/32, and white noise
    # of variance sigma^2 puts sigma^2 * 3N/8 into every bin. The noise bins run from bin 2 to the
    # band edge N/(2*OSR), which is N/(2*OSR) - 1 bins, less the three signal bins, so
    # M = N/(2*OSR) - 4 and SNR = (A^2/2) / (sigma^2 * 2*M/N). The noise inside the three signal bins
    # adds 12*sigma^2/(A^2*N) to the ratio, which is 1e-11 here.
    # Use 2^20 points, because the sum of M Hann bins scatters by sqrt(1.94/M) of itself (neighbouring
    # bins share 4/9 of their power variance and the next ones 1/36). That is 0.047 dB for 2^20 points
    # at OSR 32 but 1.1 dB for the bench's 2048 points.
    points, signal_bin, sigma = 2**20, 3571, 1e-3
    noise_bins = band_edge(points, OSR) - 4
    assert noise_bins == 16380
    hand = 10 * math.log10((AMPLITUDE**2 / 2) / (sigma**2 * 2 * noise_bins / points))
    noise = np.random.default_rng(7).normal(0.0, sigma, points)
    measured = sndr_db(sine(points, signal_bin, AMPLITUDE) + noise, points, signal_bin, OSR)
    print(f"white noise: SNDR {measured:.3f} dB, hand figure {hand:.3f} dB")
    assert abs(measured - hand) < 0.2


# Share of an interfering tone's power that the noise sum takes: a Hann-windowed tone on bin m holds
# 4/6 of its power in bin m and 1/6 in each neighbour, and only bins 2 to 32 count
INTERFERERS = {
    "in band": (20, 1.0),
    "on bin 1": (1, 1 / 6),
    "on bin 2": (2, 5 / 6),
    "on band edge": (32, 5 / 6),
    "past band edge": (33, 1 / 6),
}


@pytest.mark.parametrize("interferer, share", INTERFERERS.values(), ids=INTERFERERS.keys())
def test_second_tone_reads_amplitude_ratio(interferer, share):
    # Make the noise a second coherent tone, so the SNDR is 20*log10(A1/A2) - 10*log10(share) exactly
    interference = 1e-3
    samples = sine(POINTS, SIGNAL_BIN, AMPLITUDE) + sine(POINTS, interferer, interference)
    hand = 20 * math.log10(AMPLITUDE / interference) - 10 * math.log10(share)
    measured = sndr_db(samples, POINTS, SIGNAL_BIN, OSR)
    print(f"second tone on bin {interferer}: SNDR {measured:.6f} dB, hand figure {hand:.6f} dB")
    assert measured == pytest.approx(hand, abs=1e-6)


def test_offset_and_tone_above_band_stay_out():
    # Keep a DC offset (Hann bins 0 and 1) and a tone on bin 34 (bins 33 to 35) out of the noise sum
    interference = 1e-3
    samples = sine(POINTS, SIGNAL_BIN, AMPLITUDE) + sine(POINTS, 20, interference)
    shifted = samples + 0.1 + sine(POINTS, 34, 0.1)
    clean, with_offset = sndr_db(samples, POINTS, SIGNAL_BIN, OSR), sndr_db(shifted, POINTS, SIGNAL_BIN, OSR)
    print(f"SNDR {clean:.6f} dB, with offset and tone on bin 34 {with_offset:.6f} dB")
    assert with_offset == pytest.approx(clean, abs=1e-6)
    assert clean == pytest.approx(20 * math.log10(AMPLITUDE / interference), abs=1e-6)


@pytest.mark.xfail(strict=True, reason="this frame reads 54.65 dB with Hann and 54.87 dB with the "
                   "rectangular window, so the rectangular window costs nothing on it")
def test_rectangular_window_reads_lower_than_hann():
    """Expect a rectangular window to read at least 10 dB below Hann on a shaped bitstream.

    The shaped noise above the band stands some 50 dB above the in-band noise (the test prints it),
    and the rectangular window's sidelobes, which fall only 6 dB per octave, leak it into the band.
    Hann's sidelobes fall 18 dB per octave.
    """
    samples = tone(LEAD + POINTS, SIGNAL_BIN, AMPLITUDE, frame=POINTS, lead=LEAD)
    bits = boser_wooley(samples, a1=1, a2=1, b=2).bits[LEAD:]
    spectrum = power_spectrum(bits)
    edge = band_edge(POINTS, OSR)
    in_band = np.delete(spectrum[2:edge + 1], range(SIGNAL_BIN - 3, SIGNAL_BIN))
    above = 10 * math.log10(spectrum[edge + 1:].mean() / in_band.mean())
    hann = sndr_db(bits, POINTS, SIGNAL_BIN, OSR, "hann")
    rectangular = sndr_db(bits, POINTS, SIGNAL_BIN, OSR, "rectangular")
    print(f"Boser-Wooley bitstream: noise above the band {above:.1f} dB over the in-band noise, "
          f"SNDR Hann {hann:.2f} dB, rectangular {rectangular:.2f} dB")
    assert hann - rectangular >= 10


@pytest.mark.parametrize("signal_bin", [3, 31])
def test_band_edge_bins_accepted(signal_bin):
    # Hold the whole tone, (A*N)^2 * 3/32, in the three bins at either end of the allowed range
    signal, noise = band_powers(sine(POINTS, signal_bin, AMPLITUDE), POINTS, signal_bin, OSR)
    print(f"bin {signal_bin}: signal {signal:.6e}, noise {noise:.3e}")
    assert signal == pytest.approx((AMPLITUDE * POINTS) ** 2 * 3 / 32, rel=1e-9)


# Start the search at bin 10, at the squares 9 and 25, and at the least signal bin 3
@pytest.mark.parametrize("points, expected", [(2048, 7), (1728, 7), (4800, 23), (576, 3)])
def test_tone_bin_is_the_largest_prime_with_its_third_harmonic_in_band(points, expected):
    found = tone_bin(points, OSR)
    print(f"{points} points at OSR {OSR}: bin {found}, band edge {band_edge(points, OSR)}")
    assert found == expected
    assert 3 * found <= band_edge(points, OSR)


def test_bench_bin_is_the_tone_bin():
    assert study.BENCH_BIN == tone_bin(study.BENCH_FRAME, study.OSR) == SIGNAL_BIN


def test_tone_bin_below_the_least_bin_fails():
    # 512 points leave a band edge of 8, so the highest bin tried is 2, below the least signal bin 3
    with pytest.raises(SpectrumError, match="512 points at OSR 32 leave no prime bin from 3 up") as raised:
        tone_bin(512, OSR)
    print(f"rejected: {raised.value}")


def bitstream(points=POINTS):
    return np.where(np.arange(points) % 3 == 0, 1.0, -1.0)


def with_value(value):
    samples = bitstream()
    samples[5] = value
    return samples


# Each rejected input and the start of its message
REJECTED = {
    "one short": (bitstream(POINTS - 1), {}, "the bitstream holds 2047 samples, not 2048"),
    "one long": (bitstream(POINTS + 1), {}, "the bitstream holds 2049 samples, not 2048"),
    "bin below band": (bitstream(), {"signal_bin": 2},
                       "signal bin 2 lies outside the band: with 2048 points and OSR 32 it must lie from 3 to 31"),
    "bin above band": (bitstream(), {"signal_bin": 32}, "signal bin 32 lies outside the band"),
    "non-integer bin": (bitstream(), {"signal_bin": 7.0}, "the signal bin must be an integer, not 7.0"),
    "nan": (with_value(np.nan), {}, "sample 5 is nan, not a finite number"),
    "inf": (with_value(np.inf), {}, "sample 5 is inf, not a finite number"),
    "empty": ([], {}, "the bitstream is empty"),
    "2-D": (bitstream().reshape(2, POINTS // 2), {}, r"the samples must be one row, not an array of shape \(2, 1024\)"),
    "text": (["high", "low"] * (POINTS // 2), {}, "the samples are not numbers"),
    "dict": ({}, {}, "the samples are not numbers"),
    "unknown window": (bitstream(), {"window_name": "hamming"}, "unknown window 'hamming', use one of hann, rectangular"),
    "non-integer OSR": (bitstream(), {"osr": 32.0}, "the oversampling ratio must be a positive integer, not 32.0"),
    "zero OSR": (bitstream(), {"osr": 0}, "the oversampling ratio must be a positive integer, not 0"),
    "non-integer points": (bitstream(), {"points": 2048.0}, "the frame length must be a positive integer"),
}


@pytest.mark.parametrize("samples, changes, message", REJECTED.values(), ids=REJECTED.keys())
def test_rejected_input(samples, changes, message):
    arguments = {"points": POINTS, "signal_bin": SIGNAL_BIN, "osr": OSR, "window_name": "hann", **changes}
    with pytest.raises(SpectrumError, match=message) as raised:
        sndr_db(samples, **arguments)
    print(f"rejected: {raised.value}")
