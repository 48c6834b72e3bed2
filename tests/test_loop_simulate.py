"""Tests of the behavioural loops."""

import math

import numpy as np
import pytest

from hone.loop.simulate import Quantizer, boser_wooley, silva_steensgaard, tone
from hone.loop.spectrum import power_spectrum, sndr_db

OSR = 32
AMPLITUDE = 0.5
# Use the long frame's tone, bin 223 of 65536 (prime, 87.1 kHz at 25.6 MHz)
LONG_POINTS = 65536
LONG_BIN = 223
# Match the SNDR bench: bin 7 of 2048 after 64 lead clocks
POINTS = 2048
SIGNAL_BIN = 7
LEAD = 64
# Place the resonator's NTF zeros at 1 +- j*sqrt(gamma), an angle of omega_B/sqrt(3)
GAMMA = math.tan(math.pi / OSR / math.sqrt(3)) ** 2


def simulate_dsm():
    # Import pydsm here, so that a missing pydsm fails these tests and no others
    from pydsm.delsig import simulateDSM

    return simulateDSM


def long_tone(phase):
    return AMPLITUDE * np.sin(2 * np.pi * LONG_BIN * np.arange(LONG_POINTS) / LONG_POINTS + phase)


def tone_amplitude(samples, signal_bin):
    """Amplitude of a coherent tone from its three Hann bins, which hold (A*N)^2 * 3/32."""
    return math.sqrt(power_spectrum(samples)[signal_bin - 1:signal_bin + 2].sum() * 32 / 3) / len(samples)


def test_silva_steensgaard_matches_pydsm():
    simulate = simulate_dsm()
    samples = tone(LONG_POINTS, LONG_BIN, AMPLITUDE)
    bits = silva_steensgaard(samples, a1=1, a2=1, c1=2, c2=1).bits
    reference = simulate(samples, ([1, 1], [0, 0], 1))[0]
    differing = int(np.count_nonzero(bits != reference))
    ours, theirs = (sndr_db(stream, LONG_POINTS, LONG_BIN, OSR) for stream in (bits, reference))
    print(f"Silva-Steensgaard against pydsm: {differing} of {LONG_POINTS} bits differ, "
          f"SQNR {ours:.2f} dB against {theirs:.2f} dB")
    assert differing == 0


NTFS = {
    "double zero at 1": (0.0, ([1, 1], [0, 0], 1)),
    "resonator zeros": (GAMMA, (np.roots([1, -2, 1 + GAMMA]), np.roots([1, 0, GAMMA]), 1)),
}


@pytest.mark.parametrize("g, ntf", NTFS.values(), ids=NTFS.keys())
def test_boser_wooley_sqnr_matches_pydsm(g, ntf):
    # Average over 8 tone phases, because one 65536-point frame scatters by about 0.3 dB over the
    # phase. Spread them over half a turn, because the tone half a turn on is the negated tone and
    # the 1-bit loop answers it with the negated bitstream.
    simulate = simulate_dsm()
    ours, theirs = [], []
    for phase in np.pi * np.arange(8) / 8:
        samples = long_tone(phase)
        ours.append(sndr_db(boser_wooley(samples, a1=1, a2=1, b=2, g=g).bits, LONG_POINTS, LONG_BIN, OSR))
        theirs.append(sndr_db(simulate(samples, ntf)[0], LONG_POINTS, LONG_BIN, OSR))
    print(f"Boser-Wooley {' '.join(f'{value:.2f}' for value in ours)} dB, mean {np.mean(ours):.2f} dB")
    print(f"pydsm        {' '.join(f'{value:.2f}' for value in theirs)} dB, mean {np.mean(theirs):.2f} dB")
    assert abs(np.mean(ours) - np.mean(theirs)) < 0.5


def neighbourhood(spectrum, signal_bin):
    """Bins within 20 of the tone, without its three bins.

    The shaped noise rises 12 dB per octave, so near bin 223 of 65536 it changes by about 3 dB over
    these 40 bins and their largest bin stands for the local floor. Near bin 7 of 2048 the span
    starts at bin 2, past the DC bins.
    """
    low = max(signal_bin - 21, 2)
    return np.concatenate([spectrum[low:signal_bin - 1], spectrum[signal_bin + 2:signal_bin + 22]])


SILVA_FRAMES = {
    "bench frame": (POINTS, SIGNAL_BIN, LEAD),
    "long frame": pytest.param(LONG_POINTS, LONG_BIN, 0, marks=pytest.mark.xfail(
        strict=True, reason="the tone bins stand 30 dB above the largest neighbour, because the quantizer "
        "error carries the tone at 0.37 of full scale and the NTF passes 4.6e-4 of it (the test prints both)")),
}


@pytest.mark.parametrize("points, signal_bin, lead", SILVA_FRAMES.values(), ids=SILVA_FRAMES.keys())
def test_silva_steensgaard_filter_input_holds_no_tone(points, signal_bin, lead):
    # Check U - V = -(1 - z^-1)^2 E of Delta-Sigma Converters Design, Lecture 9, section
    # "The Silva-Steensgaard Structure"
    samples = tone(lead + points, signal_bin, AMPLITUDE, frame=points, lead=lead)
    run = silva_steensgaard(samples, a1=1, a2=1, c1=2, c2=1)
    spectrum = power_spectrum(run.filter_input[lead:])
    tone_bins = spectrum[signal_bin - 1:signal_bin + 2]
    largest = neighbourhood(spectrum, signal_bin).max()
    print(f"Silva-Steensgaard filter input, bin {signal_bin} of {points}: tone bins "
          f"{' '.join(f'{10 * math.log10(value):.1f}' for value in tone_bins)} dB, "
          f"largest neighbour {10 * math.log10(largest):.1f} dB")
    # Show the tone that the quantizer error E = v - (u + c1*x1 + c2*x2) carries through the NTF
    error = (run.bits - samples - 2 * run.states[:, 0] - run.states[:, 1])[lead:]
    ntf = (2 * math.sin(math.pi * signal_bin / points)) ** 2
    print(f"tone amplitude in the filter input {tone_amplitude(run.filter_input[lead:], signal_bin):.3e}, "
          f"in the quantizer error {tone_amplitude(error, signal_bin):.3f}, |NTF| {ntf:.2e}")
    assert tone_bins.max() <= largest


def test_boser_wooley_filter_input_carries_tone():
    # Compare with U - V = (1 - z^-2)U - (1 - z^-1)^2 E of Delta-Sigma Converters Design, Lecture 9,
    # section "Alternative 2nd order modulators", which scales the tone by |1 - z^-2| = 2 sin(omega)
    samples = tone(LONG_POINTS, LONG_BIN, AMPLITUDE)
    filter_input = boser_wooley(samples, a1=1, a2=1, b=2).filter_input
    spectrum = power_spectrum(filter_input)
    above = 10 * math.log10(spectrum[LONG_BIN - 1:LONG_BIN + 2].min() / neighbourhood(spectrum, LONG_BIN).max())
    measured = tone_amplitude(filter_input, LONG_BIN)
    hand = 2 * math.sin(2 * math.pi * LONG_BIN / LONG_POINTS) * AMPLITUDE
    print(f"Boser-Wooley filter input: tone bins {above:.1f} dB above the largest neighbour, "
          f"amplitude {measured:.5f} against {hand:.5f}")
    assert above > 40
    assert measured == pytest.approx(hand, rel=0.02)


def test_boser_wooley_equations():
    # Step x1' = x1 + a1*(u - v) - g*x2 and x2' = x2 + a2*(x1 - b*v), with v = +1 where x2 >= 0
    run = boser_wooley([0.5, 0.25, -0.5, 0.75], a1=0.5, a2=2, b=1, g=0.25)
    # n = 0: x2 = 0 decides +1, x1' = 0.5*(0.5 - 1) = -0.25, x2' = 2*(0 - 1) = -2
    # n = 1: x2 = -2 decides -1, x1' = -0.25 + 0.5*1.25 + 0.25*2 = 0.875, x2' = -2 + 2*(-0.25 + 1) = -0.5
    # n = 2: x2 = -0.5 decides -1, x1' = 0.875 + 0.5*0.5 + 0.25*0.5 = 1.25,
    #        x2' = -0.5 + 2*(0.875 + 1) = 3.25
    # n = 3: x2 = 3.25 decides +1
    states = [[0, 0], [-0.25, -2], [0.875, -0.5], [1.25, 3.25]]
    bits = [1, -1, -1, 1]
    print(f"Boser-Wooley bits {run.bits.tolist()}, states {run.states.tolist()}")
    assert run.states.tolist() == states
    assert run.bits.tolist() == bits
    assert run.filter_input.tolist() == [-0.5, 1.25, 0.5, -0.25]


def test_silva_steensgaard_equations():
    # Step v = +1 where u + c1*x1 + c2*x2 >= 0, x1' = x1 + a1*(u - v) and x2' = x2 + a2*x1
    run = silva_steensgaard([0.0, 0.5, -0.25, 0.5], a1=0.5, a2=0.25, c1=2, c2=1)
    # n = 0: 0 decides +1, x1' = 0.5*(0 - 1) = -0.5, x2' = 0
    # n = 1: 0.5 - 1 = -0.5 decides -1, x1' = -0.5 + 0.5*1.5 = 0.25, x2' = 0.25*(-0.5) = -0.125
    # n = 2: -0.25 + 0.5 - 0.125 = 0.125 decides +1, x1' = 0.25 - 0.5*1.25 = -0.375,
    #        x2' = -0.125 + 0.25*0.25 = -0.0625
    # n = 3: 0.5 - 0.75 - 0.0625 = -0.3125 decides -1
    states = [[0, 0], [-0.5, 0], [0.25, -0.125], [-0.375, -0.0625]]
    bits = [1, -1, 1, -1]
    print(f"Silva-Steensgaard bits {run.bits.tolist()}, states {run.states.tolist()}")
    assert run.states.tolist() == states
    assert run.bits.tolist() == bits
    assert run.filter_input.tolist() == [-1, 1.5, -1.25, 1.5]


TINY = 2.0**-40
DECISIONS = {
    "Boser-Wooley at 0": (lambda: boser_wooley([0.0], 1, 1, 2, start=(0.0, 0.0)), 1),
    "Boser-Wooley just below 0": (lambda: boser_wooley([0.0], 1, 1, 2, start=(0.0, -TINY)), -1),
    "Boser-Wooley just above 0": (lambda: boser_wooley([0.0], 1, 1, 2, start=(0.0, TINY)), 1),
    "Silva-Steensgaard at 0": (lambda: silva_steensgaard([0.0], 1, 1, 2, 1), 1),
    "Silva-Steensgaard just below 0": (lambda: silva_steensgaard([-TINY], 1, 1, 2, 1), -1),
    "Silva-Steensgaard just above 0": (lambda: silva_steensgaard([TINY], 1, 1, 2, 1), 1),
}


@pytest.mark.parametrize("run, bit", DECISIONS.values(), ids=DECISIONS.keys())
def test_quantizer_decision(run, bit):
    decided = run().bits[0]
    print(f"decided {decided:+.0f}")
    assert decided == bit


LOOPS = {
    "Boser-Wooley": lambda samples, start=(0.0, 0.0): boser_wooley(samples, 1, 1, 2, GAMMA, start=start),
    "Silva-Steensgaard": lambda samples, start=(0.0, 0.0): silva_steensgaard(samples, 1, 1, 2, 1, start=start),
}


@pytest.mark.parametrize("loop", LOOPS.values(), ids=LOOPS.keys())
def test_start_state_carried(loop):
    # Resume a run from its state at sample 1000 and expect the same states and bits
    samples = tone(LEAD + POINTS, SIGNAL_BIN, AMPLITUDE, frame=POINTS, lead=LEAD)
    whole = loop(samples)
    resumed = loop(samples[1000:], start=tuple(whole.states[1000]))
    print(f"state at sample 1000 {whole.states[1000].tolist()}, resumed run starts at {resumed.states[0].tolist()}")
    assert np.array_equal(resumed.states, whole.states[1000:])
    assert np.array_equal(resumed.bits, whole.bits[1000:])


BAD_INPUTS = {
    "empty": ([], {}, "the input must be a non-empty row of samples"),
    "nan": ([0.0, math.nan, 0.0], {}, "not a finite number"),
    "inf": ([0.0, math.inf, 0.0], {}, "not a finite number"),
    "2-D": ([[0.0, 0.1], [0.2, 0.3]], {}, "the input must be a non-empty row of samples"),
    "nan start": ([0.0, 0.1], {"start": (math.nan, 0.0)}, "not a finite number"),
    "short start": ([0.0, 0.1], {"start": (0.0,)}, "two integrator states"),
}


@pytest.mark.parametrize("loop", LOOPS.values(), ids=LOOPS.keys())
@pytest.mark.parametrize("samples, changes, message", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_rejected(loop, samples, changes, message):
    with pytest.raises(ValueError, match=message) as raised:
        loop(samples, **changes)
    print(f"rejected: {raised.value}")


def test_tone_coherent_after_lead():
    samples = tone(LEAD + POINTS, SIGNAL_BIN, AMPLITUDE, frame=POINTS, lead=LEAD)
    frame = samples[LEAD:]
    spectrum = np.abs(np.fft.rfft(frame))
    others = np.delete(spectrum, SIGNAL_BIN).max()
    print(f"tone: first frame sample {frame[0]}, bin {SIGNAL_BIN} {spectrum[SIGNAL_BIN]:.6f}, "
          f"largest other bin {others:.2e}")
    # Start the frame at phase zero and the lead before it
    assert frame[0] == 0.0
    assert samples[LEAD - 1] == pytest.approx(-AMPLITUDE * math.sin(2 * np.pi * SIGNAL_BIN / POINTS), rel=1e-12)
    # Hold the whole tone, A*N/2, in one bin of the unwindowed frame
    assert spectrum[SIGNAL_BIN] == pytest.approx(AMPLITUDE * POINTS / 2, rel=1e-12)
    assert others < 1e-9
    # Take the frame as the points after the lead unless told
    assert np.array_equal(tone(LEAD + POINTS, SIGNAL_BIN, AMPLITUDE, lead=LEAD), samples)
    assert np.array_equal(tone(POINTS, SIGNAL_BIN, AMPLITUDE), frame)


# Place the design's NTF zeros at 1.1 of omega_B/sqrt(3), over the Boser-Wooley denominator with
# b/a1 = r = 2.2 at unit quantizer gain, 1 + (r - 2)z^-1 + (2 + gamma - r)z^-2
DESIGN_GAMMA = math.tan(1.1 * math.pi / OSR / math.sqrt(3)) ** 2
FEEDBACK_RATIO = 2.2
DESIGN_ZEROS = np.roots([1, -2, 1 + DESIGN_GAMMA])
DESIGN_POLES = np.roots([1, FEEDBACK_RATIO - 2, 2 + DESIGN_GAMMA - FEEDBACK_RATIO])


def design_feedforward(samples, levels):
    # Realise the design's NTF with STF = 1, where a1*c1 = 2 + d1 = r and a1*a2*c2 = 1 + d1 + d2 - a2*g = 1
    return silva_steensgaard(samples, 1, 1, FEEDBACK_RATIO, 1, g=DESIGN_GAMMA, levels=levels)


def test_silva_steensgaard_equations_with_resonator():
    # Step y = u + c1*x1 + c2*x2, v = +1 where y >= 0, x1' = x1 + a1*(u - v) - g*x2, x2' = x2 + a2*x1
    run = silva_steensgaard([0.25, -0.5, 0.5, 0.0], a1=0.5, a2=0.5, c1=1, c2=0.5, g=0.25, levels=2)
    # n = 0: y = 0.25 decides +1, x1' = 0.5*(0.25 - 1) = -0.375, x2' = 0
    # n = 1: y = -0.5 - 0.375 = -0.875 decides -1, x1' = -0.375 + 0.5*0.5 = -0.125,
    #        x2' = 0.5*(-0.375) = -0.1875
    # n = 2: y = 0.5 - 0.125 - 0.09375 = 0.28125 decides +1,
    #        x1' = -0.125 + 0.5*(0.5 - 1) - 0.25*(-0.1875) = -0.328125, x2' = -0.1875 + 0.5*(-0.125) = -0.25
    # n = 3: y = -0.328125 - 0.125 = -0.453125 decides -1
    print(f"Silva-Steensgaard with g: bits {run.bits.tolist()}, states {run.states.tolist()}, "
          f"y {run.quantizer_input.tolist()}")
    assert run.states.tolist() == [[0, 0], [-0.375, 0], [-0.125, -0.1875], [-0.328125, -0.25]]
    assert run.bits.tolist() == [1, -1, 1, -1]
    assert run.quantizer_input.tolist() == [0.25, -0.875, 0.28125, -0.453125]
    assert run.filter_input.tolist() == [-0.75, 0.5, -0.5, 1]
    assert run.error.tolist() == [0.75, -0.125, 0.71875, -0.546875]


def test_silva_steensgaard_equations_with_eight_levels():
    # Decide among -1, -5/7, ..., 5/7, 1 with thresholds at 0, +-2/7, +-4/7 and +-6/7
    run = silva_steensgaard([0.5, 0.125, -0.75, 0.0], a1=0.5, a2=0.5, c1=1, c2=0.5, g=0.25, levels=8)
    # n = 0: y = 0.5 lies from 2/7 to 4/7 and decides 3/7, x1' = 0.5*(0.5 - 3/7) = 1/28, x2' = 0
    # n = 1: y = 0.125 + 1/28 = 9/56 lies from 0 to 2/7 and decides 1/7,
    #        x1' = 1/28 + 0.5*(0.125 - 1/7) = 3/112, x2' = 0.5/28 = 1/56
    # n = 2: y = -0.75 + 3/112 + 0.5/56 = -5/7 lies from -6/7 to -4/7 and decides -5/7,
    #        x1' = 3/112 + 0.5*(-0.75 + 5/7) - 0.25/56 = 1/224, x2' = 1/56 + 0.5*3/112 = 1/32
    # n = 3: y = 1/224 + 0.5/32 = 9/448 lies from 0 to 2/7 and decides 1/7
    print(f"Silva-Steensgaard with 8 levels: bits {[f'{7 * value:+.0f}/7' for value in run.bits]}, "
          f"states {run.states.tolist()}")
    assert run.states == pytest.approx(np.array([[0, 0], [1 / 28, 0], [3 / 112, 1 / 56], [1 / 224, 1 / 32]]),
                       abs=1e-15)
    assert run.bits.tolist() == pytest.approx([3 / 7, 1 / 7, -5 / 7, 1 / 7], abs=1e-15)
    assert run.quantizer_input.tolist() == pytest.approx([0.5, 9 / 56, -5 / 7, 9 / 448], abs=1e-15)
    assert run.filter_input.tolist() == pytest.approx([1 / 14, -1 / 56, -1 / 28, -1 / 7], abs=1e-15)


def test_boser_wooley_equations_with_eight_levels():
    # Decide v from x2 with the 8-level quantizer, then step as in the 1-bit loop
    run = boser_wooley([0.5, 0.5, 0.5], a1=0.5, a2=0.5, b=1, levels=8)
    # n = 0: x2 = 0 sits on the middle threshold and decides 1/7, x1' = 0.5*(0.5 - 1/7) = 5/28,
    #        x2' = 0.5*(0 - 1/7) = -1/14
    # n = 1: x2 = -1/14 decides -1/7, x1' = 5/28 + 0.5*(0.5 + 1/7) = 1/2,
    #        x2' = -1/14 + 0.5*(5/28 + 1/7) = 5/56
    # n = 2: x2 = 5/56 decides 1/7
    print(f"Boser-Wooley with 8 levels: bits {[f'{7 * value:+.0f}/7' for value in run.bits]}, "
          f"states {run.states.tolist()}")
    assert run.states == pytest.approx(np.array([[0, 0], [5 / 28, -1 / 14], [1 / 2, 5 / 56]]), abs=1e-15)
    assert run.bits.tolist() == pytest.approx([1 / 7, -1 / 7, 1 / 7], abs=1e-15)
    assert np.array_equal(run.quantizer_input, run.states[:, 1])


def test_quantizer_levels():
    # Space the outputs evenly from -1 to +1 and put the thresholds halfway between them
    two, three, eight = Quantizer(2), Quantizer(3), Quantizer(8)
    print(f"8 levels: outputs {[f'{7 * value:+.0f}/7' for value in eight.outputs]}, "
          f"thresholds {[f'{7 * value:+.0f}/7' for value in eight.thresholds]}")
    assert (two.outputs, two.thresholds) == ((-1.0, 1.0), (0.0,))
    assert (three.outputs, three.thresholds) == ((-1.0, 0.0, 1.0), (-0.5, 0.5))
    assert eight.outputs == pytest.approx([value / 7 for value in range(-7, 8, 2)], abs=1e-15)
    assert eight.thresholds == pytest.approx([value / 7 for value in range(-6, 7, 2)], abs=1e-15)
    assert (eight.outputs[0], eight.outputs[-1], eight.thresholds[3]) == (-1.0, 1.0, 0.0)
    assert eight.step == pytest.approx(2 / 7)


NEAR = 1e-12
# Each decision threshold of the 8-level quantizer, with the output just below and just above it
THRESHOLDS = {f"{2 * index - 8:+d}/7": ((2 * index - 8) / 7, (2 * index - 9) / 7, (2 * index - 7) / 7)
              for index in range(1, 8)}


@pytest.mark.parametrize("threshold, below, above", THRESHOLDS.values(), ids=THRESHOLDS.keys())
def test_quantizer_threshold(threshold, below, above):
    # Start from rest, so the first y of the feed-forward loop is the input itself
    decided = [silva_steensgaard([value], 1, 1, 2, 1, levels=8).bits[0]
               for value in (threshold - NEAR, threshold, threshold + NEAR)]
    print(f"threshold {7 * threshold:+.0f}/7: just below {7 * decided[0]:+.3f}/7, "
          f"on it {7 * decided[1]:+.3f}/7, just above {7 * decided[2]:+.3f}/7")
    assert decided == pytest.approx([below, above, above], abs=1e-15)


CLIPPED = {
    "far below": (-5.0, -1.0),
    "just past the lowest output": (-1.0 - NEAR, -1.0),
    "just past the highest output": (1.0 + NEAR, 1.0),
    "far above": (5.0, 1.0),
}


@pytest.mark.parametrize("levels", [2, 8])
@pytest.mark.parametrize("value, expected", CLIPPED.values(), ids=CLIPPED.keys())
def test_quantizer_clips(levels, value, expected):
    decided = Quantizer(levels)(value)
    print(f"{levels} levels: {value} decides {decided}")
    assert decided == expected


@pytest.mark.parametrize("loop", [lambda levels: silva_steensgaard([0.0], 1, 1, 2, 1, levels=levels),
                                  lambda levels: boser_wooley([0.0], 1, 1, 2, levels=levels)],
                         ids=["Silva-Steensgaard", "Boser-Wooley"])
@pytest.mark.parametrize("levels", [1, 0, -2, 8.0, 2.5, True, "8"])
def test_bad_level_count_rejected(loop, levels):
    with pytest.raises(ValueError, match="the quantizer needs a whole number of levels from 2 up") as raised:
        loop(levels)
    print(f"rejected: {raised.value}")


FEEDFORWARD_PYDSM = {
    # Use the existing tests' -6 dBFS tone with one bit
    "2 levels at 0.5 of full scale": (2, 0.5),
    # Keep the 8-level quantizer out of overload, which starts between 0.47 and 0.5 of full scale
    "8 levels at 0.4 of full scale": (8, 0.4),
}


@pytest.mark.parametrize("levels, amplitude", FEEDFORWARD_PYDSM.values(), ids=FEEDFORWARD_PYDSM.keys())
def test_feedforward_sqnr_matches_pydsm(levels, amplitude):
    # Average over 8 tone phases as in the Boser-Wooley comparison. pydsm's quantizer puts out the odd
    # integers up to levels - 1, so its input is ours times levels - 1.
    simulate = simulate_dsm()
    scale = levels - 1
    ours, theirs, worst = [], [], 0.0
    for phase in np.pi * np.arange(8) / 8:
        samples = amplitude / AMPLITUDE * long_tone(phase)
        run = design_feedforward(samples, levels)
        bits, _, _, sums = simulate(scale * samples, (DESIGN_ZEROS, DESIGN_POLES, 1), nlev=levels,
                                    store_y=True)
        ours.append(sndr_db(run.bits, LONG_POINTS, LONG_BIN, OSR))
        theirs.append(sndr_db(bits / scale, LONG_POINTS, LONG_BIN, OSR))
        worst = max(worst, np.abs(run.error).max(), np.abs(bits - sums).max() / scale)
    step = Quantizer(levels).step
    print(f"feed-forward, {levels} levels, amplitude {amplitude} ({20 * math.log10(amplitude):.1f} dBFS), "
          f"largest |E| {worst:.6f} against half a step {step / 2:.6f}")
    print(f"ours  {' '.join(f'{value:.2f}' for value in ours)} dB, mean {np.mean(ours):.2f} dB")
    print(f"pydsm {' '.join(f'{value:.2f}' for value in theirs)} dB, mean {np.mean(theirs):.2f} dB")
    assert abs(np.mean(ours) - np.mean(theirs)) < 0.5
    if levels > 2:
        assert worst <= step / 2 + 1e-12
