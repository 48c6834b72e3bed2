"""SNDR of a bitstream."""

import numpy as np


class SpectrumError(ValueError):
    """Samples or bins that the SNDR estimator cannot use."""


WINDOWS = ("hann", "rectangular")
# Bins on each side of the tone that hold its signal, three in all with Hann
SIGNAL_BINS = 1
FIRST_NOISE_BIN = 2


def band_edge(points, osr):
    """Last bin of the signal band, N/(2*OSR)."""
    return points // (2 * osr)


def window(name, points):
    """Periodic window of POINTS samples, as a coherent FFT needs."""
    if name == "hann":
        return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    if name == "rectangular":
        return np.ones(points)
    raise SpectrumError(f"unknown window {name!r}, use one of {', '.join(WINDOWS)}")


def _checked(samples, points, signal_bin, osr):
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points <= 0:
        raise SpectrumError(f"the frame length must be a positive integer, not {points!r}")
    if isinstance(osr, bool) or not isinstance(osr, (int, np.integer)) or osr <= 0:
        raise SpectrumError(f"the oversampling ratio must be a positive integer, not {osr!r}")
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the samples are not numbers: {error}") from None
    if samples.ndim != 1:
        raise SpectrumError(f"the samples must be one row, not an array of shape {samples.shape}")
    if samples.size == 0:
        raise SpectrumError("the bitstream is empty")
    if samples.size != points:
        raise SpectrumError(f"the bitstream holds {samples.size} samples, not {points}")
    if not np.all(np.isfinite(samples)):
        bad = int(np.flatnonzero(~np.isfinite(samples))[0])
        raise SpectrumError(f"sample {bad} is {samples[bad]}, not a finite number")
    edge = band_edge(points, osr)
    low, high = FIRST_NOISE_BIN + SIGNAL_BINS, edge - SIGNAL_BINS
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise SpectrumError(f"the signal bin must be an integer, not {signal_bin!r}")
    if not low <= signal_bin <= high:
        raise SpectrumError(f"signal bin {signal_bin} lies outside the band: with {points} points and "
                            f"OSR {osr} it must lie from {low} to {high}, so that its three bins sit "
                            f"between bin {FIRST_NOISE_BIN} and the band edge at bin {edge}")
    return samples


def power_spectrum(samples, window_name="hann"):
    """|FFT|^2 of the windowed samples, bins 0 to N/2."""
    samples = np.asarray(samples, dtype=float)
    return np.abs(np.fft.rfft(samples * window(window_name, samples.size))) ** 2


def band_powers(samples, points, signal_bin, osr, window_name="hann"):
    """Signal and noise power in the band, in the same arbitrary units.

    The signal is the three bins around SIGNAL_BIN. The noise and distortion are the other bins from
    bin 2 to the band edge N/(2*OSR), so bins 0 and 1 with the DC offset and the window's skirt around
    it stay out.
    """
    samples = _checked(samples, points, signal_bin, osr)
    spectrum = power_spectrum(samples, window_name)
    signal = spectrum[signal_bin - SIGNAL_BINS:signal_bin + SIGNAL_BINS + 1].sum()
    band = spectrum[FIRST_NOISE_BIN:band_edge(points, osr) + 1].sum()
    return signal, band - signal


def sndr_db(samples, points, signal_bin, osr, window_name="hann"):
    """SNDR in dB of one coherent frame, as the SNDR bench defines it."""
    signal, noise = band_powers(samples, points, signal_bin, osr, window_name)
    if not noise > 0:
        raise SpectrumError("the band holds no noise, so the SNDR is unbounded")
    if not signal > 0:
        raise SpectrumError(f"signal bin {signal_bin} holds no power")
    return float(10 * np.log10(signal / noise))


def tone_bin(points, osr):
    """The largest prime bin whose second and third harmonics fall in the band, as the bench uses."""
    lowest = FIRST_NOISE_BIN + SIGNAL_BINS
    for candidate in range(band_edge(points, osr) // 3, lowest - 1, -1):
        if all(candidate % factor for factor in range(2, int(candidate ** 0.5) + 1)):
            return candidate
    raise SpectrumError(f"{points} points at OSR {osr} leave no prime bin from {lowest} up whose third "
                        "harmonic falls in the band")
