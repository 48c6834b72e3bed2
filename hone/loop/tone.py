"""Tone in the loop-filter input."""

import math
from dataclasses import dataclass

import numpy as np

from hone.loop import spectrum

# Call the tone bin a tone when it stands more than this over the shaped noise at its own
# frequency. A bin of Gaussian noise is exponentially distributed, so noise alone crosses 10 dB in
# exp(-10) of frames, about one in 22000, and somewhat more often since the floor is itself an
# estimate. The 1-bit loop's tone stands over 30 dB.
MARGIN_DB = 10.0
# Take the local floor from this many bins on each side of the tone, which holds its scatter to
# about 0.8 dB
NEIGHBOUR_BINS = 32


class ToneError(ValueError):
    """Inputs from which the tone check cannot decide."""


@dataclass(frozen=True)
class ToneCheck:
    """The tone bin of the loop-filter input against the shaped noise expected in that bin.

    tone_power is the power of the tone's centre bin and floor_power the shaped noise at the same
    bin, both in the units of hone.loop.spectrum.power_spectrum.
    """

    signal_bin: int
    tone_power: float
    floor_power: float

    @property
    def over_floor_db(self):
        if self.tone_power == 0:
            return -math.inf
        return 10 * math.log10(self.tone_power / self.floor_power)

    @property
    def holds_tone(self):
        return self.over_floor_db > MARGIN_DB


def _row(values, name):
    if values is None:
        raise ToneError(f"the {name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ToneError(f"the {name} is not numbers: {error}") from None
    if values.ndim != 1:
        raise ToneError(f"the {name} must be one row, not an array of shape {values.shape}")
    if values.size == 0:
        raise ToneError(f"the {name} is empty")
    if not np.all(np.isfinite(values)):
        bad = int(np.flatnonzero(~np.isfinite(values))[0])
        raise ToneError(f"value {bad} of the {name} is {values[bad]}, not a finite number")
    return values


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value <= 0:
        raise ToneError(f"the {name} must be a positive integer, not {value!r}")
    return int(value)


def ntf_power_at_bins(numerator, denominator, points):
    """|NTF|^2 at bins 0 to POINTS/2 of a POINTS-point FFT.

    NUMERATOR and DENOMINATOR hold the coefficients of z^-1, lowest power first.
    """
    points = _whole(points, "frame length")
    numerator, denominator = _row(numerator, "numerator"), _row(denominator, "denominator")
    delay = np.exp(-2j * np.pi * np.arange(points // 2 + 1) / points)
    below = np.abs(np.polyval(denominator[::-1], delay)) ** 2
    if not np.all(below > 0):
        raise ToneError(f"the denominator vanishes at bin {int(np.flatnonzero(~(below > 0))[0])}")
    return np.abs(np.polyval(numerator[::-1], delay)) ** 2 / below


def check_filter_input(filter_input, ntf_power, signal_bin, osr, window_name="hann"):
    """Compare the tone bin of the loop-filter input u - v with the shaped noise at that bin.

    With STF = 1 the filter input is -NTF*E exactly, so dividing its spectrum by NTF_POWER, |NTF|^2
    at each bin, gives the spectrum of the quantization error E. The floor is the local level of that
    spectrum around SIGNAL_BIN, shaped back by |NTF|^2 at SIGNAL_BIN. The neighbours leave out the
    tone's three bins and bins 0 and 1.
    """
    samples = _row(filter_input, "loop-filter input")
    shaping = _row(ntf_power, "|NTF|^2")
    points, osr = samples.size, _whole(osr, "oversampling ratio")
    if shaping.size != points // 2 + 1:
        raise ToneError(f"|NTF|^2 holds {shaping.size} bins, but a {points}-point frame has "
                        f"{points // 2 + 1}")
    if window_name not in spectrum.WINDOWS:
        raise ToneError(f"unknown window {window_name!r}, use one of {', '.join(spectrum.WINDOWS)}")
    edge = spectrum.band_edge(points, osr)
    low, high = spectrum.FIRST_NOISE_BIN + spectrum.SIGNAL_BINS, edge - spectrum.SIGNAL_BINS
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise ToneError(f"the tone bin must be an integer, not {signal_bin!r}")
    if not low <= signal_bin <= high:
        raise ToneError(f"tone bin {signal_bin} lies outside the band: with {points} points and OSR "
                        f"{osr} it must lie from {low} to {high}")

    # Whiten the neighbours
    neighbours = [number for number in range(signal_bin - NEIGHBOUR_BINS, signal_bin + NEIGHBOUR_BINS + 1)
                  if spectrum.FIRST_NOISE_BIN <= number <= points // 2
                  and abs(number - signal_bin) > spectrum.SIGNAL_BINS]
    used = [signal_bin, *neighbours]
    if not np.all(shaping[used] > 0):
        bad = next(number for number in used if not shaping[number] > 0)
        raise ToneError(f"|NTF|^2 is {shaping[bad]} at bin {bad}, so the floor cannot be whitened there")
    power = spectrum.power_spectrum(samples, window_name)
    whitened = power[neighbours] / shaping[neighbours]

    # Take the median over ln 2, the mean of exponentially distributed bins, so that a spur among
    # the neighbours does not lift the floor
    floor = float(np.median(whitened) / math.log(2) * shaping[signal_bin])
    if not floor > 0:
        raise ToneError(f"the neighbours of bin {signal_bin} hold no power, so the floor is unknown")
    return ToneCheck(int(signal_bin), float(power[signal_bin]), floor)
