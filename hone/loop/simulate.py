"""Behavioural loops with a 1-bit quantizer."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Run:
    """Bitstream and integrator states of one behavioural run, in units of full scale.

    states[n] holds each integrator's output when the quantizer decides bits[n], and filter_input[n]
    is the loop-filter input u[n] - v[n].
    """

    bits: np.ndarray
    states: np.ndarray
    filter_input: np.ndarray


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


def boser_wooley(u, a1, a2, b, g=0.0, start=(0.0, 0.0)):
    """Run the Boser-Wooley loop on input samples u, in units of full scale.

    Both integrators delay. On phase 1 the quantizer decides v[n] from x2[n]. On phase 2 integrator 1
    takes a1*(u[n] - v[n]) and, through the resonator, -g*x2[n], and integrator 2 takes
    a2*(x1[n] - b*v[n]).
    """
    x1, x2 = _start(start)
    bits, first, second = [], [], []
    for sample in _inputs(u):
        v = 1.0 if x2 >= 0.0 else -1.0
        bits.append(v)
        first.append(x1)
        second.append(x2)
        x1, x2 = x1 + a1 * (sample - v) - g * x2, x2 + a2 * (x1 - b * v)
    bits = np.array(bits)
    return Run(bits, np.array([first, second]).T, np.asarray(u, dtype=float) - bits)


def silva_steensgaard(u, a1, a2, c1, c2, start=(0.0, 0.0)):
    """Run the Silva-Steensgaard loop on input samples u, in units of full scale.

    The passive adder sums the input, c1*x1 and c2*x2 into the quantizer. The loop-filter input
    u[n] - v[n] drives integrator 1 (gain a1), whose output drives integrator 2 (gain a2); both delay.
    """
    x1, x2 = _start(start)
    bits, first, second = [], [], []
    for sample in _inputs(u):
        v = 1.0 if sample + c1 * x1 + c2 * x2 >= 0.0 else -1.0
        bits.append(v)
        first.append(x1)
        second.append(x2)
        x1, x2 = x1 + a1 * (sample - v), x2 + a2 * x1
    bits = np.array(bits)
    return Run(bits, np.array([first, second]).T, np.asarray(u, dtype=float) - bits)


def tone(points, signal_bin, amplitude, frame=None, lead=0):
    """A sine of AMPLITUDE (full scale 1) that is coherent on SIGNAL_BIN of a FRAME-point FFT.

    LEAD samples run before the frame; the tone's phase is zero at the first sample of the frame.
    """
    frame = points - lead if frame is None else frame
    n = np.arange(points) - lead
    return amplitude * np.sin(2 * np.pi * signal_bin * n / frame)
