"""Range scaling and capacitor ratios of the Boser-Wooley loop."""

import math
from dataclasses import dataclass

import numpy as np

from hone.loop import simulate, zeros

# A 5 um x 5 um cap_mim_m3_1 at typical: 2.0 fF/um^2 over 25 um^2 and 0.19 fF/um of perimeter
UNIT_CAPACITOR_F = 53e-15
SINE_POINTS = 16384
DC_POINTS = 8192
# The SNDR bench's tone, 7/2048 of the sample rate
SINE_CYCLES = 56
SINE_PHASES = 4
SCALING_LEVEL = 10 ** (-3 / 20)
DC_STEPS = (-0.005, 0.0, 0.005)
# Capacitor ratio error of b that every peak covers
RATIO_SPREAD = (0.99, 1.0, 1.01)
# Largest error of the realised b/a1 against the design's ratio. The mean SNDR of the ideal loop
# moves by less than 0.1 dB between b/a1 of 2.1 and 2.3, so 5 % costs little and saves units.
RATIO_TOLERANCE = 0.05
# Spread of b over which the scaling takes its peaks, the tolerance and the ratio error together
SCALING_SPREAD = tuple(1 + step / 200 for step in range(-12, 13))
# Least use of each target by the realised peaks, so that no integrator is scaled far down
LEAST_USE = 0.9
# Largest capacitor of integrator 2, whose noise the first integrator shapes
MOST_UNITS = 64
# A stable loop with a1 = a2 = 1 keeps both states within a few times full scale
STABLE_PEAK = 50.0


class LoopError(ValueError):
    """A loop that HONE cannot scale or realise."""


@dataclass(frozen=True)
class Peak:
    """The largest settled output of one integrator and the case that gave it, in full-scale units."""

    value: float
    case: str


@dataclass(frozen=True)
class CasePeak:
    """The largest |x1| and |x2| of one scaling run, in full-scale units."""

    input: str
    case: str
    first: float
    second: float


@dataclass(frozen=True)
class Capacitors:
    """Capacitors of both integrators per side, in unit capacitors, with CG in farads."""

    cs1: int
    ci1: int
    cs2: int
    cb: int
    ci2: int
    cg_f: float

    @property
    def units(self):
        return self.cs1 + self.ci1 + self.cs2 + self.cb + self.ci2


def scaling_inputs():
    """The inputs whose settled peaks set the scaling: -3 dBFS sines and DC near +-0.708 of full scale.

    The sine runs at SINE_PHASES start phases and the DC at three levels around 0.708, because one
    run's peak depends on the limit cycle that it happens to enter.
    """
    time = np.arange(SINE_POINTS) / SINE_POINTS
    inputs = {}
    for phase in range(SINE_PHASES):
        inputs[f"sine -3 dBFS, phase {phase}/{SINE_PHASES}"] = SCALING_LEVEL * np.sin(
            2 * np.pi * (SINE_CYCLES * time + phase / SINE_PHASES))
    for step in DC_STEPS:
        level = SCALING_LEVEL * (1 + step)
        inputs[f"dc +{level:.4f}"] = np.full(DC_POINTS, level)
        inputs[f"dc -{level:.4f}"] = np.full(DC_POINTS, -level)
    return inputs


def _case_peaks(run, spread_name, g, spreads, inputs):
    """One CasePeak for each input, spread and resonator setting, from run(u, spread, resonator)."""
    inputs = scaling_inputs() if inputs is None else inputs
    table = []
    for resonator in (g, 0.0):
        for spread in spreads:
            for name, u in inputs.items():
                case = f"{name}, {spread_name} x {spread:g}, resonator {'on' if resonator else 'off'}"
                states = np.abs(run(u, spread, resonator).states)
                if not np.all(np.isfinite(states)):
                    raise LoopError(f"the loop diverges for {case}")
                largest = states.max(axis=0)
                table.append(CasePeak(name, case, float(largest[0]), float(largest[1])))
    return table


def case_peaks(a1, a2, b, g, spreads=RATIO_SPREAD, inputs=None):
    """The largest |x1| and |x2| of each scaling input, with the resonator on and off and with b
    moved by each of SPREADS, one CasePeak a run.

    The same layout runs with ZOPT high and low, so both must stay inside the swing. The spread of
    b covers capacitor ratio error, which moves a peak by up to 17 % at 1 % of b.
    """
    return _case_peaks(lambda u, spread, resonator: simulate.boser_wooley(u, a1, a2, b * spread, resonator),
                       "b", g, spreads, inputs)


def feedforward_case_peaks(a1, a2, c1, c2, g, spreads=RATIO_SPREAD, inputs=None):
    """The same runs for the Silva-Steensgaard loop, with c1 moved by each of SPREADS.

    a1*c1 sets the first denominator coefficient as a2*b does in the Boser-Wooley loop, so the adder's
    ratio error on c1 takes the place of the error on b.
    """
    return _case_peaks(lambda u, spread, resonator: simulate.silva_steensgaard(u, a1, a2, c1 * spread, c2,
                                                                               g=resonator),
                       "c1", g, spreads, inputs)


def largest(table, prefix=""):
    """The largest x1 and x2 peaks over the runs whose input name starts with PREFIX."""
    first, second = Peak(0.0, ""), Peak(0.0, "")
    for row in table:
        if not row.input.startswith(prefix):
            continue
        if row.first > first.value:
            first = Peak(row.first, row.case)
        if row.second > second.value:
            second = Peak(row.second, row.case)
    if not first.case:
        raise LoopError(f"no scaling run has an input starting with {prefix!r}")
    return first, second


def peaks(a1, a2, b, g, spreads=RATIO_SPREAD, inputs=None):
    """The largest |x1| and |x2| over the scaling runs of case_peaks."""
    return largest(case_peaks(a1, a2, b, g, spreads, inputs))


def resonator_gain(plan, osr):
    """a2*g for the design's zero placement."""
    return zeros.resonator_gain(zeros.zero_angle(plan.zero_share, osr))


def targets(plan, full_scale_v):
    """The largest allowed peak of each integrator, in full-scale units."""
    return (plan.peak_share * plan.ota1_swing_v / full_scale_v,
            plan.peak_share * plan.ota2_swing_v / full_scale_v)


def scale(plan, osr, full_scale_v):
    """Coefficients (a1, a2, b, g) that put both integrator peaks on their targets.

    Scaling x1 by s1 and x2 by s2 gives a1 = s1, a2 = s2/s1, b = r*s1 and g = gamma*s1/s2. The
    quantizer only reads the sign of x2, so the bitstream, b/a1 and a2*g stay as they were. The
    peaks are taken over SCALING_SPREAD of b, so that every capacitor set within RATIO_TOLERANCE
    of the ratio keeps its peaks under the targets with its own ratio error.
    """
    gamma = resonator_gain(plan, osr)
    first, second = peaks(1.0, 1.0, plan.feedback_ratio, gamma, SCALING_SPREAD)
    for name, peak in (("x1", first), ("x2", second)):
        if peak.value > STABLE_PEAK:
            raise LoopError(f"the loop with b/a1 = {plan.feedback_ratio:g} is unstable: {name} reaches "
                            f"{peak.value:.3g} times full scale for {peak.case}")
    target1, target2 = targets(plan, full_scale_v)
    s1, s2 = target1 / first.value, target2 / second.value
    return s1, s2 / s1, plan.feedback_ratio * s1, gamma * s1 / s2


def integrator_units(plan, a1_target, product_target):
    """Whole units (CS1, CI1, CS2, CI2) whose a1 and a1*a2 lie at or below their targets and at least
    LEAST_USE of them, from the least CS1 that the design's cs1_f allows up to twice it."""
    least_cs1 = math.ceil(plan.cs1_f / UNIT_CAPACITOR_F - 1e-9)
    for cs1 in range(least_cs1, 2 * least_cs1 + 1):
        ci1 = math.ceil(cs1 / a1_target - 1e-9)
        a1 = cs1 / ci1
        if a1 < LEAST_USE * a1_target:
            continue
        for cs2 in range(1, MOST_UNITS + 1):
            ci2 = math.ceil(cs2 * a1 / product_target - 1e-9)
            if a1 * cs2 / ci2 < LEAST_USE * product_target or ci2 > MOST_UNITS:
                continue
            yield cs1, ci1, cs2, ci2


def candidates(plan, osr, scaled):
    """Whole-unit capacitor sets whose ratios stay at or below the scaled a1 and a1*a2, cheapest first.

    Integrator 1 takes a1 = CS1/CI1 for both its input and its DAC. Integrator 2 takes a2 = CS2/CI2
    and a2*b = CB/CI2, so b/a1 = CB/(CS2*a1) must stay within RATIO_TOLERANCE of the design's ratio.
    CG is one smaller capacitor, g*CI1 units.
    """
    a1_target, a2_target, _, _ = scaled
    gamma = resonator_gain(plan, osr)
    found = []
    for cs1, ci1, cs2, ci2 in integrator_units(plan, a1_target, a1_target * a2_target):
        a1, a2 = cs1 / ci1, cs2 / ci2
        for cb in range(1, MOST_UNITS + 1):
            error = cb / (cs2 * a1) / plan.feedback_ratio - 1
            if abs(error) <= RATIO_TOLERANCE:
                found.append((Capacitors(cs1, ci1, cs2, cb, ci2, gamma / a2 * ci1 * UNIT_CAPACITOR_F),
                              abs(error)))
    found.sort(key=lambda item: (item[0].units, item[1]))
    return [capacitors for capacitors, _ in found]


def coefficients(capacitors):
    """(a1, a2, b, g) that a set of capacitors realises."""
    a1 = capacitors.cs1 / capacitors.ci1
    a2 = capacitors.cs2 / capacitors.ci2
    return a1, a2, capacitors.cb / capacitors.cs2, capacitors.cg_f / (capacitors.ci1 * UNIT_CAPACITOR_F)


def realise(plan, osr, full_scale_v):
    """The cheapest capacitor set whose simulated peaks stay within both targets.

    Returns the capacitors, their coefficients and the CasePeak table of their scaling runs.
    """
    options = candidates(plan, osr, scale(plan, osr, full_scale_v))
    if not options:
        raise LoopError(f"no capacitor set with integrator 2 capacitors of at most {MOST_UNITS} units "
                        f"realises b/a1 = {plan.feedback_ratio:g} within {RATIO_TOLERANCE:.0%}")
    return first_within_targets(plan, full_scale_v, options, coefficients, case_peaks)


def first_within_targets(plan, full_scale_v, options, realised_by, peaks_of):
    """The first of OPTIONS whose coefficients, realised_by(option), keep the largest peaks of
    peaks_of(*coefficients) within both targets, with those coefficients and the peak table."""
    target1, target2 = targets(plan, full_scale_v)
    for capacitors in options:
        realised = realised_by(capacitors)
        table = peaks_of(*realised)
        first, second = largest(table)
        if first.value <= target1 and second.value <= target2:
            return capacitors, realised, table
    raise LoopError(f"none of {len(options)} capacitor sets keeps both peaks at or below "
                    f"{plan.peak_share:.0%} of the OTA swing")


def quantizer_gain(a1, a2, b, g, u):
    """Describing-function gain of the 1-bit quantizer, sum(v*x2)/sum(x2^2), for input u."""
    run = simulate.boser_wooley(u, a1, a2, b, g)
    x2 = run.states[:, 1]
    power = float(np.dot(x2, x2))
    if not power > 0:
        raise LoopError("the quantizer input stays at zero")
    return float(np.dot(run.bits, x2)) / power


# The Silva-Steensgaard loop

@dataclass(frozen=True)
class Adder:
    """The passive adder in whole units of its own unit capacitor: Cu for the input, C1 and C2 for
    the integrator outputs."""

    cu: int
    c1: int
    c2: int


@dataclass(frozen=True)
class FeedForwardCapacitors:
    """Capacitors of both integrators per side in unit capacitors, CG in farads, and the adder."""

    cs1: int
    ci1: int
    cs2: int
    ci2: int
    cg_f: float
    adder: Adder

    @property
    def units(self):
        return self.cs1 + self.ci1 + self.cs2 + self.ci2


def feedforward_peaks(a1, a2, c1, c2, g, spreads=RATIO_SPREAD, inputs=None):
    """The largest |x1| and |x2| over the scaling runs of feedforward_case_peaks."""
    return largest(feedforward_case_peaks(a1, a2, c1, c2, g, spreads, inputs))


def feedforward_scale(plan, osr, full_scale_v):
    """Coefficients (a1, a2, c1, c2, g) of the Silva-Steensgaard loop that put both peaks on their targets.

    The unscaled loop has a1 = a2 = 1, c1 = r, c2 = 1 and a2*g = gamma, which gives the denominator
    of the Boser-Wooley loop with b/a1 = r. Scaling x1 by k1 and x2 by k2 gives a1 = k1,
    a2 = k2/k1, g = gamma*k1/k2, c1 = r/k1 and c2 = 1/k2, and leaves the NTF, the STF of 1 and the
    quantizer input as they were.
    """
    gamma = resonator_gain(plan, osr)
    ratio = plan.feedback_ratio
    first, second = feedforward_peaks(1.0, 1.0, ratio, 1.0, gamma, SCALING_SPREAD)
    for name, peak in (("x1", first), ("x2", second)):
        if peak.value > STABLE_PEAK:
            raise LoopError(f"the feed-forward loop with a1*c1 = {ratio:g} is unstable: {name} reaches "
                            f"{peak.value:.3g} times full scale for {peak.case}")
    target1, target2 = targets(plan, full_scale_v)
    k1, k2 = target1 / first.value, target2 / second.value
    return k1, k2 / k1, ratio / k1, 1 / k2, gamma * k1 / k2


def adder_units(c1, c2, most=MOST_UNITS):
    """The fewest units of Cu whose C1 and C2 realise c1 and c2 within RATIO_TOLERANCE, in whole units."""
    for cu in range(1, most + 1):
        first, second = round(c1 * cu), round(c2 * cu)
        if first and second and abs(first / cu / c1 - 1) <= RATIO_TOLERANCE \
                and abs(second / cu / c2 - 1) <= RATIO_TOLERANCE:
            return Adder(cu, first, second)
    raise LoopError(f"no adder of up to {most} units of Cu realises c1 = {c1:.4g} and c2 = {c2:.4g} "
                    f"within {RATIO_TOLERANCE:.0%}")


def feedforward_candidates(plan, osr, scaled):
    """Whole-unit capacitor sets whose a1 and a1*a2 stay at or below the scaled ones, cheapest first.

    Integrator 1 takes a1 = CS1/CI1 and integrator 2 a2 = CS2/CI2. The adder then takes c1 = r/a1 and
    c2 = 1/(a1*a2) of the realised gains, which keeps the denominator, and CG is g*CI1 units with
    a2*g = gamma.
    """
    a1_target, a2_target = scaled[:2]
    gamma = resonator_gain(plan, osr)
    found = []
    for cs1, ci1, cs2, ci2 in integrator_units(plan, a1_target, a1_target * a2_target):
        a1, a2 = cs1 / ci1, cs2 / ci2
        adder = adder_units(plan.feedback_ratio / a1, 1 / (a1 * a2))
        found.append(FeedForwardCapacitors(cs1, ci1, cs2, ci2, gamma / a2 * ci1 * UNIT_CAPACITOR_F, adder))
    found.sort(key=lambda capacitors: (capacitors.units, capacitors.adder.cu))
    return found


def feedforward_coefficients(capacitors):
    """(a1, a2, c1, c2, g) that a set of capacitors realises."""
    adder = capacitors.adder
    return (capacitors.cs1 / capacitors.ci1, capacitors.cs2 / capacitors.ci2, adder.c1 / adder.cu,
            adder.c2 / adder.cu, capacitors.cg_f / (capacitors.ci1 * UNIT_CAPACITOR_F))


def feedforward_realise(plan, osr, full_scale_v):
    """The cheapest capacitor set of the Silva-Steensgaard loop whose simulated peaks stay within both
    targets. Returns the capacitors, their coefficients and the CasePeak table of their scaling runs."""
    options = feedforward_candidates(plan, osr, feedforward_scale(plan, osr, full_scale_v))
    if not options:
        raise LoopError(f"no capacitor set with integrator 2 capacitors of at most {MOST_UNITS} units "
                        f"realises the scaled feed-forward loop")
    return first_within_targets(plan, full_scale_v, options, feedforward_coefficients, feedforward_case_peaks)


def attenuation(adder, unit_f, comparator_input_f):
    """The share of y = u + c1*x1 + c2*x2 that reaches the comparator, 1/(1 + c1 + c2 + Cp/Cu)."""
    return adder.cu / (adder.cu + adder.c1 + adder.c2 + comparator_input_f / unit_f)


def feedforward_quantizer_gain(a1, a2, c1, c2, g, u):
    """Describing-function gain of the 1-bit quantizer, sum(v*y)/sum(y^2), for input u."""
    run = simulate.silva_steensgaard(u, a1, a2, c1, c2, g=g)
    y = u + c1 * run.states[:, 0] + c2 * run.states[:, 1]
    power = float(np.dot(y, y))
    if not power > 0:
        raise LoopError("the quantizer input stays at zero")
    return float(np.dot(run.bits, y)) / power
