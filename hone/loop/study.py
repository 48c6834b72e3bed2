"""Loop study of the Boser-Wooley and Silva-Steensgaard modulators."""

import argparse
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hone import spec
from hone.loop import command, simulate, spectrum, tone, topology, zeros

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "modulator.toml"
FEEDFORWARD_DESIGN = ROOT / "designs" / "feedforward.toml"
PNG = ROOT / "doc" / "loop" / "sqnr_amplitude.png"

OSR = 32
LONG_POINTS = 65536
LONG_BIN = 223
AMPLITUDES_DBFS = tuple(range(-40, 1))
LONG_DRAWS = 20
LONG_SEED = 4
LECTURE_DENOMINATOR = (-0.5, 0.16)

# The SNDR bench, whose -6 dBFS tone is 0.45 V of the 0.9 V differential full scale
BENCH_FRAME = 2048
BENCH_BIN = 7
BENCH_LEAD = 64
BENCH_AMPLITUDE = 0.5
ROW_LIMIT_DB = 58.0
CORNERS = 3
LOSS_BUDGET_DB = 0.4
ZERO_GAIN_LIMIT_DB = 3.0

# Frames of the scatter and the NTF choice
COEFFICIENT_SIGMA = 0.01
SELECTION_FRAMES = 1000
SELECTION_SEED = 1
EVALUATION_FRAMES = 2000
EVALUATION_SEED = 2
ZERO_SHARES = (0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
FEEDBACK_RATIOS = (1.8, 1.9, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5)
REFERENCE_POINT = (1.0, 2.0)

# Zero gain from averaged frames
ZEROS_RUNS = 300
ZEROS_SEED = 3
ZEROS_FRAMES = 8

# Rectangular against Hann window
WINDOW_RUNS = 300
WINDOW_SEED = 6
WINDOW_MARGIN_DB = 10.0

# Loop-filter input of two loops with NTF (1-z^-1)^2: a1, a2, c1, c2 and a1, a2, b, g
SILVA_COEFFICIENTS = (1, 1, 2, 1)
BOSER_COEFFICIENTS = (1, 1, 2, 0)
NEIGHBOUR_BINS = 16
SILVA_RUNS = 300
SILVA_SEED = 5


@dataclass(frozen=True)
class Loop:
    """A Boser-Wooley loop with a 1-bit quantizer, set by its zero share and feedback ratio r = b/a1.

    The reference loop has a1 = 1, a2 = 1, b = r and g = gamma, where the resonator gain
    gamma = a2*g puts the NTF zeros at zero_share * omega_B/sqrt(3).
    """

    name: str
    zero_share: float
    feedback_ratio: float

    @property
    def resonator_gain(self):
        return zeros.resonator_gain(zeros.zero_angle(self.zero_share, OSR))

    def run(self, u, start=(0.0, 0.0), change=(1.0, 1.0, 1.0)):
        """Run the loop with relative changes of a1, b and g."""
        return simulate.boser_wooley(u, change[0], 1.0, self.feedback_ratio * change[1],
                                     self.resonator_gain * change[2], start=start)


def lecture_denominator_ratio(zero_share=1.0):
    """b/a1 of the loop whose NTF has the optimised zeros over 1 - 0.5z^-1 + 0.16z^-2 at unit gain."""
    resonator = Loop("", zero_share, 2.0).resonator_gain
    coefficients = topology.solve_boser_wooley(1, resonator=resonator, denominator=LECTURE_DENOMINATOR)
    return float(coefficients.b / coefficients.a1)


def study_loops():
    """The three NTFs of the study."""
    return (Loop("(1-z^-1)^2", 0.0, 2.0),
            Loop("optimised zeros", 1.0, 2.0),
            Loop("optimised zeros, lecture denominator", 1.0, lecture_denominator_ratio()))


@dataclass(frozen=True)
class Statistics:
    """Spread of single-frame SNDR figures against a row limit."""

    count: int
    mean: float
    sigma: float
    percentile_1: float
    pass_share: float


def scatter_statistics(values, limit=ROW_LIMIT_DB):
    """Mean, sample sigma, 1st percentile and share at or above LIMIT of frame figures in dB."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"the statistics need a row of at least two figures, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a frame figure is not a finite number")
    return Statistics(int(values.size), float(values.mean()), float(values.std(ddof=1)),
                      float(np.percentile(values, 1)), float(np.mean(values >= limit)))


def all_corners_pass(pass_share, corners=CORNERS):
    """Chance that separate frames at every corner pass, for a per-frame pass share."""
    if not 0 <= pass_share <= 1:
        raise ValueError(f"a pass share of {pass_share} is outside 0 to 1")
    return pass_share ** corners


def paired_difference(values, reference):
    """Mean difference of paired frame figures and its standard error."""
    values, reference = np.asarray(values, dtype=float), np.asarray(reference, dtype=float)
    if values.shape != reference.shape or values.ndim != 1 or values.size < 2:
        raise ValueError(f"paired figures need two rows of the same length, at least two, not shapes "
                         f"{values.shape} and {reference.shape}")
    difference = values - reference
    if not np.all(np.isfinite(difference)):
        raise ValueError("a frame figure is not a finite number")
    return float(difference.mean()), float(difference.std(ddof=1) / math.sqrt(difference.size))


def greatest_mean(means):
    """The key of MEANS, a mapping of grid points to mean figures, with the greatest mean."""
    if not means:
        raise ValueError("the grid holds no point")
    for point, mean in means.items():
        if not math.isfinite(mean):
            raise ValueError(f"the mean at {point} is {mean}, not a finite number")
    return max(means, key=means.get)


def averaged_sndr_db(powers):
    """SNDR of several frames from the sum of their signal and noise powers, not the mean of dB."""
    powers = np.asarray(powers, dtype=float)
    if powers.ndim != 2 or powers.shape[1] != 2 or powers.shape[0] == 0:
        raise ValueError(f"the powers must be rows of signal and noise, not shape {powers.shape}")
    signal, noise = powers.sum(axis=0)
    if not (noise > 0 and signal > 0):
        raise ValueError(f"the frames hold signal power {signal} and noise power {noise}")
    return float(10 * np.log10(signal / noise))


@dataclass(frozen=True)
class Draws:
    """Start states (x1, x2) and relative changes of a1, b and g, one row per run."""

    starts: np.ndarray
    changes: np.ndarray


def start_peaks():
    """Peak |x1| and |x2| of a long run of the optimised-zeros loop at the bench's amplitude."""
    run = Loop("", *REFERENCE_POINT).run(simulate.tone(LONG_POINTS, LONG_BIN, BENCH_AMPLITUDE))
    return np.abs(run.states).max(axis=0)


def draw(count, seed, peaks):
    """Start states uniform within the peaks and 1 % Gaussian changes as capacitor ratio error."""
    generator = np.random.default_rng(seed)
    starts = generator.uniform(-1.0, 1.0, (count, 2)) * peaks
    changes = 1.0 + COEFFICIENT_SIGMA * generator.standard_normal((count, 3))
    return Draws(starts, changes)


def bench_input(frames=1):
    """The SNDR bench's tone over its lead clocks and FRAMES coherent frames."""
    return simulate.tone(BENCH_LEAD + frames * BENCH_FRAME, BENCH_BIN, BENCH_AMPLITUDE,
                         frame=BENCH_FRAME, lead=BENCH_LEAD)


def bench_sndr(loop, draws):
    """SNDR of the bench frame of each run, as the SNDR bench measures it, and the peak states.

    The peaks are the largest |x1| and |x2| within the frames, after the lead clocks.
    """
    u = bench_input()
    figures, peaks = [], np.zeros(2)
    for start, change in zip(draws.starts, draws.changes):
        run = loop.run(u, start, change)
        figures.append(spectrum.sndr_db(run.bits[BENCH_LEAD:], BENCH_FRAME, BENCH_BIN, OSR))
        peaks = np.maximum(peaks, np.abs(run.states[BENCH_LEAD:]).max(axis=0))
    return np.array(figures), peaks


def bench_powers(loop, start, change, frames):
    """Signal and noise power of each of FRAMES consecutive bench frames of one run."""
    bits = loop.run(bench_input(frames), start, change).bits[BENCH_LEAD:].reshape(frames, BENCH_FRAME)
    return np.array([spectrum.band_powers(frame, BENCH_FRAME, BENCH_BIN, OSR) for frame in bits])


def _print_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for row in (header, *rows):
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)), flush=True)


def amplitude_section(arguments):
    """SQNR against input amplitude of the three NTFs and the chosen one on a long frame, with the PNG."""
    # Load matplotlib only here, without a display
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    loops = (*study_loops(), Loop("chosen", arguments.zero_share, arguments.feedback_ratio))
    print(f"SQNR in dB, {LONG_POINTS} points, tone on bin {LONG_BIN}, OSR {OSR}, Hann, start at rest")
    header = ["dBFS", *(loop.name for loop in loops)]
    print("  ".join(header), flush=True)
    curves = np.empty((len(AMPLITUDES_DBFS), len(loops)))
    for row, level in enumerate(AMPLITUDES_DBFS):
        u = simulate.tone(LONG_POINTS, LONG_BIN, 10 ** (level / 20))
        for column, loop in enumerate(loops):
            curves[row, column] = spectrum.sndr_db(loop.run(u).bits, LONG_POINTS, LONG_BIN, OSR)
        print(f"{level:4d}  " + "  ".join(f"{value:6.2f}" for value in curves[row]), flush=True)

    # Measure the spread of one long frame at -6 dBFS
    draws = draw(LONG_DRAWS, LONG_SEED, start_peaks())
    u = simulate.tone(LONG_POINTS, LONG_BIN, 10 ** (-6 / 20))
    spread = []
    for loop in loops:
        runs = (loop.run(u, start, change) for start, change in zip(draws.starts, draws.changes))
        spread.append(scatter_statistics([spectrum.sndr_db(run.bits, LONG_POINTS, LONG_BIN, OSR)
                                          for run in runs]))
        print(f"  -6 dBFS, {loop.name}: {LONG_DRAWS} runs", flush=True)

    # Compare with the lecture
    best = curves.max(axis=0)
    best_levels = [AMPLITUDES_DBFS[row] for row in curves.argmax(axis=0)]
    print(f"\npeak of the sweep, and -6 dBFS over {LONG_DRAWS} runs from random starts with coefficient "
          f"changes (seed {LONG_SEED})")
    _print_table(["NTF", "zero_share", "r", "gamma", "peak SQNR", "at dBFS", "gain at peak", "mean at -6",
                  "sigma at -6", "gain at -6"],
                 [[loop.name, f"{loop.zero_share:g}", f"{loop.feedback_ratio:.4f}",
                   f"{loop.resonator_gain:.6f}", f"{best[column]:.2f}",
                   best_levels[column], f"{best[column] - best[0]:.2f}", f"{spread[column].mean:.2f}",
                   f"{spread[column].sigma:.2f}", f"{spread[column].mean - spread[0].mean:.2f}"]
                  for column, loop in enumerate(loops)])
    ratio = zeros.noise_ratio()
    angle = zeros.zero_angle(1.0, OSR)
    print(f"lecture: I(0)/I(alpha_opt) = {ratio} gives {10 * math.log10(float(ratio)):.2f} dB, its zero "
          f"example at 0.06 rad (here {angle:.4f} rad) 5.5 dB, its optimal denominator 6 dB")

    # Plot the curves
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for column, loop in enumerate(loops):
        label = loop.name.replace("(1-z^-1)^2", r"$(1-z^{-1})^2$")
        axes.plot(AMPLITUDES_DBFS, curves[:, column], marker="o", markersize=3, label=label)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SQNR (dB)")
    axes.set_title(f"Ideal 1-bit Boser-Wooley loop, OSR {OSR}, {LONG_POINTS} points")
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=110, metadata={
        "Description": "Written by .venv/bin/python -m hone.loop.study amplitude"})
    pyplot.close(figure)
    print(f"wrote {arguments.png}")


def _statistics_row(loop, values):
    ideal, shifted = scatter_statistics(values), scatter_statistics(values - LOSS_BUDGET_DB)
    return [loop.name, f"{loop.zero_share:g}", f"{loop.feedback_ratio:.4f}", f"{ideal.mean:.2f}",
            f"{ideal.sigma:.2f}", f"{ideal.percentile_1:.2f}", f"{100 * ideal.pass_share:.1f} %",
            f"{100 * all_corners_pass(ideal.pass_share):.1f} %",
            f"{100 * all_corners_pass(shifted.pass_share):.1f} %"]


def scatter_section(arguments):
    """Single-frame SNDR spread at the bench's conditions and the NTF with the best mean."""
    peaks = start_peaks()
    print(f"bench: -6 dBFS ({BENCH_AMPLITUDE} of full scale) on bin {BENCH_BIN} of {BENCH_FRAME}, "
          f"{BENCH_LEAD} lead clocks, Hann, three signal bins")
    print(f"starts uniform within |x1| <= {peaks[0]:.3f} and |x2| <= {peaks[1]:.3f}, "
          f"{100 * COEFFICIENT_SIGMA:g} % Gaussian changes of a1, b and g", flush=True)
    header = ["NTF", "zero_share", "r", "mean", "sigma", "1st pct", f">= {ROW_LIMIT_DB:g} dB",
              f"{CORNERS} corners", f"{CORNERS} corners -{LOSS_BUDGET_DB:g} dB"]

    # Measure the three NTFs on the evaluation frames
    evaluation = draw(EVALUATION_FRAMES, EVALUATION_SEED, peaks)
    print(f"\nevaluation frames: {EVALUATION_FRAMES}, seed {EVALUATION_SEED}", flush=True)
    figures = {}
    rows = []
    for loop in study_loops():
        figures[loop.name] = bench_sndr(loop, evaluation)[0]
        rows.append(_statistics_row(loop, figures[loop.name]))
        print(f"  {loop.name}: mean {np.mean(figures[loop.name]):.2f} dB", flush=True)
    _print_table(header, rows)
    print(f"standard error of a pass share at most {100 * math.sqrt(0.25 / EVALUATION_FRAMES):.1f} %")

    # Separate the starts from the coefficient changes
    reference_loop = study_loops()[1]
    starts_only = Draws(evaluation.starts, np.ones_like(evaluation.changes))
    changes_only = Draws(np.zeros_like(evaluation.starts), evaluation.changes)
    for name, draws in (("random starts, no changes", starts_only), ("start at rest, changes", changes_only)):
        statistics = scatter_statistics(bench_sndr(reference_loop, draws)[0])
        print(f"  {reference_loop.name}, {name}: mean {statistics.mean:.2f} dB, "
              f"sigma {statistics.sigma:.2f} dB", flush=True)

    # Search the grid on the selection frames
    selection = draw(SELECTION_FRAMES, SELECTION_SEED, peaks)
    print(f"\nselection frames: {SELECTION_FRAMES}, seed {SELECTION_SEED}, the same for every point")
    grid = {}
    state_peak = np.zeros(2)
    for share in ZERO_SHARES:
        for ratio in FEEDBACK_RATIOS:
            grid[share, ratio], frame_peaks = bench_sndr(Loop("", share, ratio), selection)
            state_peak = np.maximum(state_peak, frame_peaks)
        print(f"  zero_share {share:g}: means " + " ".join(f"{np.mean(grid[share, ratio]):.2f}"
                                                           for ratio in FEEDBACK_RATIOS), flush=True)
    reference = grid[REFERENCE_POINT]
    print(f"\nmean gain over zero_share {REFERENCE_POINT[0]:g}, r {REFERENCE_POINT[1]:g} "
          f"({np.mean(reference):.2f} dB) in dB, rows zero_share and columns r")
    gains, errors, correlations = {}, [], []
    table = []
    for share in ZERO_SHARES:
        row = [f"{share:g}"]
        for ratio in FEEDBACK_RATIOS:
            gain, error = paired_difference(grid[share, ratio], reference)
            gains[share, ratio] = gain
            if (share, ratio) != REFERENCE_POINT:
                errors.append(error)
                correlations.append(np.corrcoef(grid[share, ratio], reference)[0, 1])
            row.append(f"{gain:+.2f}")
        table.append(row)
    _print_table(["share", *(f"{ratio:g}" for ratio in FEEDBACK_RATIOS)], table)
    print(f"standard error of each gain {min(errors):.3f} to {max(errors):.3f} dB, "
          f"frame correlation with the reference {min(correlations):+.2f} to {max(correlations):+.2f}")
    print(f"largest |x1|, |x2| over the grid: {state_peak[0]:.2f}, {state_peak[1]:.2f}")
    share, ratio = greatest_mean({point: float(np.mean(values)) for point, values in grid.items()})
    print(f"greatest mean: zero_share {share:g}, r {ratio:g}, gain {gains[share, ratio]:+.2f} dB "
          "on the frames that chose it", flush=True)

    # Check the choice on the evaluation frames
    chosen = Loop("chosen", share, ratio)
    figures[chosen.name] = bench_sndr(chosen, evaluation)[0]
    gain, error = paired_difference(figures[chosen.name], figures["optimised zeros"])
    print(f"\nchosen NTF on the {EVALUATION_FRAMES} evaluation frames")
    _print_table(header, [_statistics_row(chosen, figures[chosen.name])])
    print(f"gain over zero_share {REFERENCE_POINT[0]:g}, r {REFERENCE_POINT[1]:g}: {gain:+.2f} dB, "
          f"standard error {error:.2f} dB")


def _filter_tone(run, u, lead, signal_bin):
    """Tone of the loop-filter input in dBc, and its bin over the highest and the median noise bin.

    The noise bins are the band's bins within NEIGHBOUR_BINS of the tone, without its three bins.
    """
    points = u.size - lead
    edge = spectrum.band_edge(points, OSR)
    neighbours = [number for number in range(signal_bin - NEIGHBOUR_BINS, signal_bin + NEIGHBOUR_BINS + 1)
                  if spectrum.FIRST_NOISE_BIN <= number <= edge and abs(number - signal_bin) > 1]
    tones = slice(signal_bin - spectrum.SIGNAL_BINS, signal_bin + spectrum.SIGNAL_BINS + 1)
    power = spectrum.power_spectrum(run.filter_input[lead:])
    noise = power[neighbours]
    return (float(10 * np.log10(power[tones].sum() / spectrum.power_spectrum(u[lead:])[tones].sum())),
            float(10 * np.log10(power[signal_bin] / noise.max())),
            float(10 * np.log10(power[signal_bin] / np.median(noise))))


def silva_section(arguments):
    """Tone in the loop-filter input of the Silva-Steensgaard and Boser-Wooley loops."""
    a1, a2, c1, c2 = SILVA_COEFFICIENTS
    silva = topology.silva_steensgaard(*SILVA_COEFFICIENTS)
    boser = topology.boser_wooley(*BOSER_COEFFICIENTS)
    print(f"linear model with a1 = {a1}, a2 = {a2}. Silva-Steensgaard with c1 = {c1}, c2 = {c2} has NTF "
          f"{silva.ntf} and U to U - V {silva.filter_stf}. Boser-Wooley with b = {BOSER_COEFFICIENTS[2]} has "
          f"NTF {boser.ntf} and U to U - V {boser.filter_stf}.")
    loops = (("Silva-Steensgaard", lambda u, start: simulate.silva_steensgaard(u, *SILVA_COEFFICIENTS, start)),
             ("Boser-Wooley", lambda u, start: simulate.boser_wooley(u, *BOSER_COEFFICIENTS, start)))
    quantizer_inputs = {"Silva-Steensgaard": lambda u, run: u + c1 * run.states[:, 0] + c2 * run.states[:, 1],
                        "Boser-Wooley": lambda u, run: run.states[:, 1]}

    # Run each loop from rest on a long frame and on the bench frame
    rows = []
    for points, signal_bin, lead in ((LONG_POINTS, LONG_BIN, 0), (BENCH_FRAME, BENCH_BIN, BENCH_LEAD)):
        u = simulate.tone(lead + points, signal_bin, BENCH_AMPLITUDE, frame=points, lead=lead)
        ntf_db = 20 * math.log10(abs(1 - np.exp(-2j * math.pi * signal_bin / points)) ** 2)
        tones = slice(signal_bin - spectrum.SIGNAL_BINS, signal_bin + spectrum.SIGNAL_BINS + 1)
        for name, run_loop in loops:
            run = run_loop(u, (0.0, 0.0))
            dbc, over_highest, over_median = _filter_tone(run, u, lead, signal_bin)

            # Measure the tone in the quantizer error E = v - y
            error = (run.bits - quantizer_inputs[name](u, run))[lead:]
            error_dbc = 10 * np.log10(spectrum.power_spectrum(error)[tones].sum()
                                      / spectrum.power_spectrum(u[lead:])[tones].sum())
            peaks = np.abs(run.states[lead:]).max(axis=0)
            rows.append([name, points, signal_bin, f"{ntf_db:.1f}", f"{error_dbc:.1f}", f"{dbc:.1f}",
                         f"{over_highest:+.1f}", f"{over_median:+.1f}", f"{peaks[0]:.2f}", f"{peaks[1]:.2f}"])
            print(f"  {name}, {points} points from rest", flush=True)
    print(f"-6 dBFS ({BENCH_AMPLITUDE} of full scale), Hann. Noise bins lie within {NEIGHBOUR_BINS} bins "
          "of the tone.")
    _print_table(["loop", "points", "bin", "NTF at tone, dB", "tone in E, dBc", "tone in U - V, dBc",
                  "tone bin over highest", "over median", "|x1| peak", "|x2| peak"], rows)

    # Repeat the bench frame from random starts
    starts = draw(SILVA_RUNS, SILVA_SEED, start_peaks()).starts
    u = bench_input()
    rows = []
    for name, run_loop in loops:
        figures = np.array([_filter_tone(run_loop(u, start), u, BENCH_LEAD, BENCH_BIN) for start in starts])
        rows.append([name, f"{figures[:, 0].mean():.1f}", f"{figures[:, 0].max():.1f}",
                     f"{figures[:, 1].mean():+.1f}", f"{figures[:, 1].max():+.1f}",
                     f"{100 * np.mean(figures[:, 1] <= 0):.1f} %"])
        print(f"  {name}, {SILVA_RUNS} bench frames", flush=True)
    print(f"bench frame from {SILVA_RUNS} random starts (seed {SILVA_SEED})")
    _print_table(["loop", "dBc mean", "dBc highest", "over highest, mean", "over highest, largest",
                  "tone bin not above"], rows)


def zeros_section(arguments):
    """Zero gain of the chosen NTF from averaged bench frames, against single frames."""
    peaks = start_peaks()
    draws = draw(ZEROS_RUNS, ZEROS_SEED, peaks)
    loops = (Loop("resonator on", arguments.zero_share, arguments.feedback_ratio),
             Loop("resonator off", 0.0, arguments.feedback_ratio))
    print(f"zero_share {arguments.zero_share:g}, r {arguments.feedback_ratio:g}, resonator gain "
          f"{loops[0].resonator_gain:.6f}, {ZEROS_RUNS} runs of {BENCH_LEAD} + {ZEROS_FRAMES} x "
          f"{BENCH_FRAME} clocks, seed {ZEROS_SEED}, starts and changes as in the scatter", flush=True)
    averaged = np.empty((ZEROS_RUNS, 2))
    single = np.empty((ZEROS_RUNS, 2))
    for number, (start, change) in enumerate(zip(draws.starts, draws.changes)):
        for column, loop in enumerate(loops):
            powers = bench_powers(loop, start, change, ZEROS_FRAMES)
            averaged[number, column] = averaged_sndr_db(powers)
            single[number, column] = averaged_sndr_db(powers[:1])
        if (number + 1) % 100 == 0:
            print(f"  {number + 1} runs", flush=True)
    rows = []
    for name, figures in ((f"{ZEROS_FRAMES} averaged frames", averaged), ("first frame", single)):
        on, off = scatter_statistics(figures[:, 0]), scatter_statistics(figures[:, 1])
        gain = scatter_statistics(figures[:, 0] - figures[:, 1], ZERO_GAIN_LIMIT_DB)
        rows.append([name, f"{on.mean:.2f}", f"{on.sigma:.2f}", f"{off.mean:.2f}", f"{off.sigma:.2f}",
                     f"{gain.mean:.2f}", f"{gain.sigma:.2f}", f"{gain.percentile_1:.2f}",
                     f"{100 * gain.pass_share:.1f} %"])
    _print_table(["SNDR from", "on mean", "on sigma", "off mean", "off sigma", "gain mean", "gain sigma",
                  "gain 1st pct", f"gain >= {ZERO_GAIN_LIMIT_DB:g} dB"], rows)


def window_section(arguments):
    """SNDR of bench frames with a rectangular window against Hann, from random starts."""
    peaks = start_peaks()
    draws = draw(WINDOW_RUNS, WINDOW_SEED, peaks)
    u = bench_input()
    print(f"{WINDOW_RUNS} bench frames of the (1-z^-1)^2 loop and the chosen loop, seed {WINDOW_SEED}, "
          "starts and changes as in the scatter", flush=True)
    rows = []
    for loop in (Loop("(1-z^-1)^2", 0.0, 2.0), Loop("chosen", arguments.zero_share, arguments.feedback_ratio)):
        costs = []
        for start, change in zip(draws.starts, draws.changes):
            bits = loop.run(u, start, change).bits[BENCH_LEAD:]
            costs.append(spectrum.sndr_db(bits, BENCH_FRAME, BENCH_BIN, OSR, "hann")
                         - spectrum.sndr_db(bits, BENCH_FRAME, BENCH_BIN, OSR, "rectangular"))
        costs = np.array(costs)
        rows.append([loop.name, f"{costs.mean():.2f}", f"{np.median(costs):.2f}", f"{costs.min():.2f}",
                     f"{costs.max():.2f}", f"{100 * np.mean(costs >= WINDOW_MARGIN_DB):.1f} %"])
    _print_table(["loop", "Hann - rectangular mean", "median", "least", "greatest",
                  f">= {WINDOW_MARGIN_DB:g} dB"], rows)


# Both loops after range scaling, and the feed-forward loop with 2 and 8 levels
PEAK_LEVELS_DBFS = (-6, -3)
TONE_PHASES = 4
FEEDFORWARD_RUNS = 300
FEEDFORWARD_SEED = 7
# The multi-bit loop keeps the design's zeros over the denominator of (1-z^-1)^2, since the 1-bit
# denominator gains 6.6 out of band and overloads 8 levels at -3 dBFS
MULTIBIT_RATIO = 2.0


@dataclass(frozen=True)
class Variant:
    """One loop of the feed-forward study, unscaled, with its quantizer levels."""

    name: str
    topology: str
    feedback_ratio: float
    resonator_gain: float
    levels: int

    def run(self, u, start=(0.0, 0.0), resonator=True):
        g = self.resonator_gain if resonator else 0.0
        if self.topology == "boser-wooley":
            return simulate.boser_wooley(u, 1.0, 1.0, self.feedback_ratio, g, start, levels=self.levels)
        return simulate.silva_steensgaard(u, 1.0, 1.0, self.feedback_ratio, 1.0, start, g=g, levels=self.levels)

    def shaping(self, points):
        """|NTF|^2 at each bin, at unit quantizer gain."""
        gamma = self.resonator_gain
        return tone.ntf_power_at_bins([1, -2, 1 + gamma], [1, self.feedback_ratio - 2,
                                                           2 + gamma - self.feedback_ratio], points)


def feedforward_variants(arguments):
    gamma = zeros.resonator_gain(zeros.zero_angle(arguments.zero_share, OSR))
    ratio = arguments.feedback_ratio
    return (Variant("Boser-Wooley, 2 levels", "boser-wooley", ratio, gamma, 2),
            Variant("feed-forward, 2 levels", "silva-steensgaard", ratio, gamma, 2),
            Variant("feed-forward, 8 levels", "silva-steensgaard", ratio, gamma, 8),
            Variant(f"feed-forward, 8 levels, r {MULTIBIT_RATIO:g}", "silva-steensgaard", MULTIBIT_RATIO, gamma, 8))


def _phase_tone(points, signal_bin, amplitude, phase):
    return amplitude * np.sin(2 * np.pi * (signal_bin * np.arange(points) / points + phase / TONE_PHASES))


def feedforward_section(arguments):
    """Both loops after range scaling, and the feed-forward loop's SQNR, scatter and loop-filter tone."""
    # Scale and realise both design files as hone loop does
    rows = []
    for path in (DESIGN, FEEDFORWARD_DESIGN):
        design = spec.load_design(path)
        loop = command.design_loop(design)
        coefficients, capacitors = loop["coefficients"], loop["capacitors"]
        first = capacitors["integrator1"]
        scaled = dict(coefficients)
        feedback = f"b {scaled.pop('b'):.4g}" if "b" in scaled else f"c1 {scaled.pop('c1'):.4g}, c2 {scaled.pop('c2'):.4g}"
        peaks = []
        for level in PEAK_LEVELS_DBFS:
            largest = np.zeros(2)
            for phase in range(TONE_PHASES):
                u = _phase_tone(LONG_POINTS, LONG_BIN, 10 ** (level / 20), phase)
                if "c1" in coefficients:
                    run = simulate.silva_steensgaard(u, coefficients["a1"], coefficients["a2"], coefficients["c1"],
                                                     coefficients["c2"], g=coefficients["g"])
                else:
                    run = simulate.boser_wooley(u, coefficients["a1"], coefficients["a2"], coefficients["b"],
                                                coefficients["g"])
                largest = np.maximum(largest, np.abs(run.states).max(axis=0))
            peaks += [f"{value * design.full_scale_v:.3f}" for value in largest]
        rows.append([design.topology, f"{scaled['a1']:.4f}", f"{scaled['a2']:.4f}", f"{scaled['g']:.5f}", feedback,
                     f"{first['CI1']}", f"{first['CI1'] * capacitors['unit_f'] * 1e12:.2f}", *peaks])
        print(f"  {path.name} scaled and realised", flush=True)
    print(f"both design files after range scaling, peaks of x1 and x2 in V over {TONE_PHASES} phases of a sine "
          f"on bin {LONG_BIN} of {LONG_POINTS}, from rest")
    _print_table(["loop", "a1", "a2", "g", "adder or DAC", "CI1 units", "CI1 pF per side",
                  *(f"x{number} at {level} dBFS" for level in PEAK_LEVELS_DBFS for number in (1, 2))], rows)

    # SQNR on the long frame, with and without the zeros
    variants = feedforward_variants(arguments)
    rows = []
    for variant in variants:
        figures = []
        for resonator in (True, False):
            values = [spectrum.sndr_db(variant.run(_phase_tone(LONG_POINTS, LONG_BIN, BENCH_AMPLITUDE, phase),
                                                   resonator=resonator).bits, LONG_POINTS, LONG_BIN, OSR)
                      for phase in range(TONE_PHASES)]
            figures.append(float(np.mean(values)))
        rows.append([variant.name, f"{figures[0]:.2f}", f"{figures[1]:.2f}", f"{figures[0] - figures[1]:+.2f}"])
    print(f"SQNR at -6 dBFS on bin {LONG_BIN} of {LONG_POINTS}, Hann, mean of {TONE_PHASES} phases from rest, "
          f"unscaled loops with r = {arguments.feedback_ratio:g} unless named")
    _print_table(["loop", "with zeros, dB", "without zeros, dB", "zeros gain, dB"], rows)

    # Scatter of the bench frame from random starts within each loop's own peaks
    generator = np.random.default_rng(FEEDFORWARD_SEED)
    unit_starts = generator.uniform(-1.0, 1.0, (FEEDFORWARD_RUNS, 2))
    u = bench_input()
    rows = []
    for variant in variants:
        peaks = np.abs(variant.run(simulate.tone(LONG_POINTS, LONG_BIN, BENCH_AMPLITUDE)).states).max(axis=0)
        for resonator in (True, False):
            values = [spectrum.sndr_db(variant.run(u, start * peaks, resonator).bits[BENCH_LEAD:], BENCH_FRAME,
                                       BENCH_BIN, OSR) for start in unit_starts]
            figures = scatter_statistics(values)
            rows.append([variant.name, "on" if resonator else "off", f"{figures.mean:.2f}", f"{figures.sigma:.2f}",
                         f"{figures.percentile_1:.2f}"])
        print(f"  {variant.name}, {FEEDFORWARD_RUNS} bench frames", flush=True)
    print(f"bench frame, {BENCH_LEAD} + {BENCH_FRAME} clocks at -6 dBFS on bin {BENCH_BIN}, {FEEDFORWARD_RUNS} "
          f"random starts within each loop's peaks (seed {FEEDFORWARD_SEED})")
    _print_table(["loop", "zeros", "mean, dB", "sigma, dB", "1st percentile, dB"], rows)

    # Tone of the loop-filter input against the shaped noise at its own bin
    rows = []
    for variant in variants[1:]:
        shaping = variant.shaping(LONG_POINTS)
        for level in PEAK_LEVELS_DBFS:
            worst = max(tone.check_filter_input(variant.run(_phase_tone(LONG_POINTS, LONG_BIN, 10 ** (level / 20),
                                                                        phase)).filter_input,
                                                shaping, LONG_BIN, OSR).over_floor_db
                        for phase in range(TONE_PHASES))
            rows.append([variant.name, f"{level}", f"{worst:+.2f}",
                         "tone" if worst > tone.MARGIN_DB else "no tone"])
    print(f"loop-filter input u - v, tone bin over the shaped noise at bin {LONG_BIN} of {LONG_POINTS}, the "
          f"largest of {TONE_PHASES} phases, a tone above {tone.MARGIN_DB:g} dB")
    _print_table(["loop", "level, dBFS", "over the floor, dB", "verdict"], rows)


def _zero_share(text):
    value = float(text)
    if not 0 <= value < spec.ZERO_SHARE_MAX:
        raise argparse.ArgumentTypeError(f"{text} must lie from 0 up to sqrt(3)")
    return value


def _positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


SECTIONS = {"amplitude": amplitude_section, "scatter": scatter_section, "silva": silva_section,
            "zeros": zeros_section, "window": window_section, "feedforward": feedforward_section}


def parser(design):
    parser = argparse.ArgumentParser(
        prog="python -m hone.loop.study",
        description="Behavioural study of the 1-bit Boser-Wooley loop: SQNR against amplitude, the "
                    "2048-point SNDR spread and the NTF choice, the Silva-Steensgaard loop-filter input, "
                    "the zero gain, the rectangular window against Hann, and the feed-forward loop with "
                    "2 and 8 levels")
    parser.add_argument("sections", nargs="+", choices=list(SECTIONS), metavar="SECTION",
                        help=f"one or more of {', '.join(SECTIONS)}")
    parser.add_argument("--png", type=Path, default=PNG,
                        help="plot that the amplitude section writes (default doc/loop/sqnr_amplitude.png)")
    parser.add_argument("--zero-share", type=_zero_share, default=design.loop.zero_share,
                        help="NTF zeros of the chosen loop as a share of omega_B/sqrt(3) "
                             f"(default {design.loop.zero_share:g}, from the design file)")
    parser.add_argument("--feedback-ratio", type=_positive, default=design.loop.feedback_ratio,
                        help=f"b/a1 of the chosen loop (default {design.loop.feedback_ratio:g}, "
                             "from the design file)")
    return parser


def main(argv=None):
    design = spec.load_design(DESIGN)
    if design.osr != OSR:
        raise spec.SpecError(DESIGN, "modulator.osr", f"the loop study is set up for OSR {OSR}, "
                                                      f"not {design.osr}")
    arguments = parser(design).parse_args(argv)
    for name in arguments.sections:
        print(f"== {name}", flush=True)
        started = time.process_time()
        SECTIONS[name](arguments)
        print(f"{name}: {time.process_time() - started:.1f} s of processor time\n", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
