"""Behavioural loops and their quantizer."""

import bisect
import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Run:
    """Quantizer output and integrator states of one behavioural run, in units of full scale.

    states[n] holds each integrator's output when the quantizer decides bits[n], filter_input[n]
    is the loop-filter input u[n] - v[n], and quantizer_input[n] is the y[n] that decided bits[n].
    """

    bits: np.ndarray
    states: np.ndarray
    filter_input: np.ndarray
    quantizer_input: np.ndarray

    @property
    def error(self):
        """Quantization error E = v - y."""
        return self.bits - self.quantizer_input


class Quantizer:
    """Quantizer of LEVELS outputs spaced evenly from -1 to +1, full scale 1.

    The thresholds lie halfway between neighbouring outputs, so an even count is mid-rise with a
    threshold at 0 and an odd count has an output at 0. An input on a threshold takes the upper
    output, and inputs beyond the outer thresholds clip to -1 or +1.
    """

    def __init__(self, levels=2):
        if isinstance(levels, bool) or not isinstance(levels, (int, np.integer)) or levels < 2:
            raise ValueError(f"the quantizer needs a whole number of levels from 2 up, not {levels!r}")
        self.levels = int(levels)
        steps = self.levels - 1
        # Divide whole numbers last, so that the outputs end on -1 and +1 and the middle threshold
        # of an even count lies on 0 exactly
        self.outputs = tuple((2 * index - steps) / steps for index in range(self.levels))
        self.thresholds = tuple((2 * index - self.levels) / steps for index in range(1, self.levels))

    @property
    def step(self):
        """Spacing of the outputs, 2/(levels - 1)."""
        return 2 / (self.levels - 1)

    def __call__(self, value):
        return self.outputs[bisect.bisect_right(self.thresholds, value)]


def _inputs(u):
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0:
        raise ValueError("the input must be a non-empty row of samples")
    if not np.all(np.isfinite(u)):
        raise ValueError("the input holds a sample that is not a finite number")
    return u.tolist()


def _start(start):
    try:
        x1, x2 = (float(value) for value in start)
    except (TypeError, ValueError):
        raise ValueError(f"the start state must be two integrator states, not {start!r}") from None
    if not (math.isfinite(x1) and math.isfinite(x2)):
        raise ValueError(f"the start state {start!r} holds a state that is not a finite number")
    return x1, x2


def _run(samples, bits, first, second, sums):
    bits = np.array(bits)
    return Run(bits, np.array([first, second]).T, np.asarray(samples) - bits, np.array(sums))


def boser_wooley(u, a1, a2, b, g=0.0, start=(0.0, 0.0), *, levels=2):
    """Run the Boser-Wooley loop on input samples u, in units of full scale.

    Both integrators delay. On phase 1 the quantizer of LEVELS levels decides v[n] from x2[n]. On
    phase 2 integrator 1 takes a1*(u[n] - v[n]) and, through the resonator, -g*x2[n], and
    integrator 2 takes a2*(x1[n] - b*v[n]).
    """
    decide = Quantizer(levels)
    x1, x2 = _start(start)
    samples = _inputs(u)
    bits, first, second = [], [], []
    for sample in samples:
        v = decide(x2)
        bits.append(v)
        first.append(x1)
        second.append(x2)
        x1, x2 = x1 + a1 * (sample - v) - g * x2, x2 + a2 * (x1 - b * v)
    return _run(samples, bits, first, second, second)


def silva_steensgaard(u, a1, a2, c1, c2, start=(0.0, 0.0), *, g=0.0, levels=2):
    """Run the Silva-Steensgaard loop on input samples u, in units of full scale.

    The loop-filter input u[n] - v[n] drives integrator 1 (gain a1), whose output drives
    integrator 2 (gain a2). Both delay, and the resonator takes -g*x2[n] back into integrator 1.
    The passive adder forms y[n] = u[n] + c1*x1[n] + c2*x2[n] from the states that the last phase 2
    left, and the quantizer of LEVELS levels decides v[n] from it.
    """
    decide = Quantizer(levels)
    x1, x2 = _start(start)
    samples = _inputs(u)
    bits, first, second, sums = [], [], [], []
    for sample in samples:
        y = sample + c1 * x1 + c2 * x2
        v = decide(y)
        bits.append(v)
        first.append(x1)
        second.append(x2)
        sums.append(y)
        x1, x2 = x1 + a1 * (sample - v) - g * x2, x2 + a2 * x1
    return _run(samples, bits, first, second, sums)


def tone(points, signal_bin, amplitude, frame=None, lead=0):
    """A sine of AMPLITUDE (full scale 1) that is coherent on SIGNAL_BIN of a FRAME-point FFT.

    LEAD samples run before the frame; the tone's phase is zero at the first sample of the frame.
    """
    frame = points - lead if frame is None else frame
    n = np.arange(points) - lead
    return amplitude * np.sin(2 * np.pi * signal_bin * n / frame)
