# Loop study

The modulator is a 1-bit Boser-Wooley loop of two delaying switched-capacitor integrators, clocked at
25.6 MHz with an oversampling ratio of 32, so its signal band ends at 400 kHz. With a 1-bit quantizer
only two numbers shape the bitstream. The feedback ratio r = b/a1 sets the NTF poles together with the
quantizer's gain. The resonator gain gamma = a2*g puts the NTF zeros at the angle atan(sqrt(gamma)). A
zero share of 1 places them at omega_B/sqrt(3) with omega_B = pi/32, the optimum of Delta-Sigma
Converters Design, Lecture 9, section "Optimal NTF (in-band noise)", so
gamma = tan(zero_share * omega_B/sqrt(3))^2. Any positive scaling of the integrators leaves the
bitstream alone, and range scaling sets a1 and a2 afterwards.

The study runs the reference loop a1 = 1, a2 = 1, b = r, g = gamma in hone.loop.simulate and measures
it with hone.loop.spectrum, the code of the SNDR bench. It compares these NTFs.

| NTF | zero_share | r | gamma |
|---|---|---|---|
| (1-z^-1)^2 | 0 | 2 | 0 |
| optimised zeros | 1 | 2 | 0.00322 |
| optimised zeros, lecture denominator | 1 | 2.284 | 0.00322 |
| chosen | 1.1 | 2.2 | 0.00390 |

The lecture's optimised denominator 1 - 0.5z^-1 + 0.16z^-2 holds at unit quantizer gain when
a2*b = 1.5 and a1*a2 = 0.66 - gamma, so r = 1.5/(0.66 - gamma), from
hone.loop.topology.solve_boser_wooley with the resonator gain and the denominator (-0.5, 0.16).
`.venv/bin/python -m hone.loop.study amplitude` prints r and gamma of the first three NTFs, and the
zeros section prints those of the chosen one.

## Running the study

You run one or more sections with `.venv/bin/python -m hone.loop.study SECTION ...`. Every section
uses fixed seeds and fixed counts, and runs on one thread, since the loops are plain Python and
numpy's FFT uses one thread.

| Command | Prints | Runs | Processor time |
|---|---|---|---|
| `.venv/bin/python -m hone.loop.study amplitude` | SQNR against amplitude, and writes doc/loop/sqnr_amplitude.png | 41 amplitudes and 20 starts at -6 dBFS, each of four NTFs, 65536 clocks each | 9 s |
| `.venv/bin/python -m hone.loop.study scatter` | the SNDR spread at the bench's conditions and the NTF choice | six sets of 2000 evaluation frames and 1000 selection frames at each of 48 grid points, 64 + 2048 clocks each | 95 s |
| `.venv/bin/python -m hone.loop.study silva` | the tone in the loop-filter input | 4 runs from rest and 600 bench frames | 1 s |
| `.venv/bin/python -m hone.loop.study zeros --zero-share 1.1 --feedback-ratio 2.2` | the zero gain from averaged and from single frames | 600 runs of 64 + 8 x 2048 clocks | 8 s |
| `.venv/bin/python -m hone.loop.study window` | the SNDR of bench frames with a rectangular window against Hann | 600 bench frames | 1 s |
| `.venv/bin/python -m hone.loop.study feedforward` | both loops after range scaling, the feed-forward loop's SQNR and scatter with 2 and 8 levels, and the tone of its loop-filter input | both design files through `hone loop`, 48 runs of 65536 clocks and 2400 bench frames | 15 s |

The amplitude, zeros and window sections take the chosen NTF from the [loop] table of
designs/modulator.toml unless you give `--zero-share` and `--feedback-ratio`. The processor times are those of the runs that made this page.

## SQNR against amplitude

![SQNR against input amplitude](loop/sqnr_amplitude.png)

The plot comes from `.venv/bin/python -m hone.loop.study amplitude`. Each point is one 65536-point run
from rest with the tone on bin 223, a Hann window and OSR 32, in steps of 1 dB from -40 to 0 dBFS. The
peak is the best point of that sweep. The figures at -6 dBFS are means over 20 runs from random start
states with 1 % coefficient changes (as in the scatter below), so each -6 dBFS gain has a standard
error of about 0.09 dB.

| NTF | Peak SQNR | At | Gain at the peak | SQNR at -6 dBFS | Sigma at -6 dBFS | Gain at -6 dBFS | Lecture |
|---|---|---|---|---|---|---|---|
| (1-z^-1)^2 | 55.41 dB | -4 dBFS | | 54.87 dB | 0.28 dB | | |
| optimised zeros | 59.30 dB | -2 dBFS | 3.89 dB | 58.67 dB | 0.29 dB | 3.80 dB | 3.5 dB from I(0)/I(alpha_opt) = 9/4, 5.5 dB in its example |
| optimised zeros, lecture denominator | 60.72 dB | -2 dBFS | 5.32 dB | 58.78 dB | 0.28 dB | 3.91 dB | 6 dB |
| chosen, zero_share 1.1 and r 2.2 | 60.80 dB | -2 dBFS | 5.40 dB | 58.50 dB | 0.29 dB | 3.62 dB | |

The gains are over (1-z^-1)^2. The lecture's figures are compared, not gated. The zeros gain a little
more than the in-band integral predicts (section "Optimal NTF (in-band noise)", ratio recomputed by
hone.loop.zeros.noise_ratio). They gain less than the example of section "2nd order DSM: NTF Zero
Optimization", which places the zeros at 0.06 rad (0.0567 rad here) at an OSR and amplitude that the
slides do not give. The optimised denominator buys nothing at -6 dBFS, where its lead over the zeros
alone is about one standard error. It gains at the top of the range instead, where it keeps rising
after the other two have flattened. Even there it falls short of the lecture's figure, and the
section does not say against which NTF that figure was measured.

The chosen NTF of the NTF choice below keeps its SQNR up to -1 dBFS (59.32 dB) and falls to
44.32 dB at 0 dBFS, like the others. On the long frame at -6 dBFS it reads 0.17 dB below the
optimised zeros, about two standard errors, although it leads on the bench frame. The bench's figure
leaves out bins 0 and 1 and the three bins around the tone, so its best zeros sit a little higher in
the band than those of the in-band integral. The choice serves the bench's estimator, which is what
the SNDR row reads.

## SNDR spread at the bench's conditions

This is design-review finding 1. Each frame follows the SNDR bench. A -6 dBFS tone (0.5 of full scale)
on bin 7 of 2048 runs for 64 lead clocks and then 2048 clocks, and the spectrum code takes a Hann
window, three signal bins and bins 2 to 32 of the band. Each frame starts from random integrator
states, uniform within the peaks of a long run of the optimised-zeros loop (|x1| up to 2.714,
|x2| up to 4.107), and its a1, b and g carry 1 % Gaussian changes as capacitor ratio error.

All figures in this section come from `.venv/bin/python -m hone.loop.study scatter`. Its 2000
evaluation frames (seed 2) give these single-frame figures.

| NTF | Mean | Sigma | 1st percentile | Frames at 58 dB or more | All three corners pass | All three corners pass after 0.4 dB |
|---|---|---|---|---|---|---|
| (1-z^-1)^2 | 54.98 dB | 1.67 dB | 51.15 dB | 3.6 % | 0.0 % | 0.0 % |
| optimised zeros | 59.11 dB | 1.62 dB | 55.49 dB | 75.5 % | 43.1 % | 28.8 % |
| optimised zeros, lecture denominator | 59.19 dB | 1.66 dB | 55.49 dB | 75.1 % | 42.4 % | 30.0 % |
| chosen | 59.36 dB | 1.48 dB | 56.04 dB | 82.5 % | 56.2 % | 39.7 % |

The corners are separate frames, so a design passes all three with the chance p^3 for the per-frame
pass share p. The last column shifts every frame down by the 0.4 dB circuit-loss budget of the
architecture. The standard error of each pass share is at most 1.1 %.

The spread belongs to the estimator, not to the start states. The optimised-zeros loop scatters by
1.60 dB with random starts and no coefficient changes, and by 1.72 dB from rest with the changes alone.

### NTF choice

The study searches zero_share 0.8 to 1.3 and r 1.8 to 2.5 in steps of 0.1, every point a stable
Boser-Wooley loop with a 1-bit quantizer (the largest states within the frames are |x1| = 3.10 and
|x2| = 5.45). Every point runs the same 1000 selection frames (seed 1). This table gives each point's
mean gain over zero_share 1, r 2, whose mean on these frames is 59.03 dB.

| zero_share | r 1.8 | r 1.9 | r 2.0 | r 2.1 | r 2.2 | r 2.3 | r 2.4 | r 2.5 |
|---|---|---|---|---|---|---|---|---|
| 0.8 | -1.73 | -1.20 | -1.09 | -0.90 | -0.91 | -0.96 | -1.12 | -1.49 |
| 0.9 | -0.96 | -0.63 | -0.43 | -0.20 | -0.27 | -0.40 | -0.50 | -0.77 |
| 1.0 | -0.51 | -0.19 | 0 | +0.23 | +0.19 | +0.23 | -0.09 | -0.26 |
| 1.1 | -0.36 | -0.04 | +0.16 | +0.33 | +0.36 | +0.27 | +0.10 | -0.26 |
| 1.2 | -0.52 | -0.40 | -0.17 | -0.03 | +0.09 | -0.04 | -0.28 | -0.56 |
| 1.3 | -1.43 | -1.28 | -1.02 | -0.89 | -0.82 | -1.00 | -1.26 | -1.41 |

Each gain has a standard error of 0.067 to 0.079 dB. Sharing the frames does not shrink it, because a
1 % coefficient change is enough to give a new frame (the frames of two points correlate by -0.09 to
+0.06).

The NTF for the [loop] table of designs/modulator.toml is zero_share = 1.1 and feedback_ratio = 2.2,
the point with the greatest mean. The greatest of 47 noisy gains overstates its own gain, so the study
runs the chosen NTF again on the 2000 evaluation frames. There it gains 0.25 dB over zero_share 1, r 2,
with a standard error of 0.05 dB. The gain is real but small, a sixth of one frame's sigma. It also
narrows the spread, which is why the per-frame pass share rises by 7 percentage points. The optimum is broad. The
six points with zero_share 1.0 or 1.1 and r 2.1 to 2.3 lie within 0.17 dB of it on the selection
frames, two to three standard errors, so the grid cannot place the optimum more finely than that.

What stays uncertain:

- The study runs the ideal loop. It holds no thermal noise, finite OTA gain, settling error or
  comparator offset, so the column after 0.4 dB assumes that the losses shift every frame by a fixed
  amount and leave its spread alone.
- The random start states are a choice of this study. The circuit starts each corner run from its own
  power-up state, and the two spreads above show that the start hardly matters.

### What the SNDR row can expect

The SNDR row asks for 58 dB from one 2048-point frame at each of the three corners. The last two
columns of the table above give the chance that a design passes. Even the ideal loop with the chosen
NTF passes all three corners in just over half of designs, and a design that spends the whole loss
budget passes in about four out of ten. The 1st percentile of the chosen loop lies about 2 dB under
the limit, so one ideal frame in a hundred misses the row by that much, and a failing run says little
about the circuit. The choice
of NTF raises these chances, but no NTF of this loop makes the row safe. This is the analysis part of
the out-of-reach record of the SNDR row.

## Silva-Steensgaard loop-filter input

In the linear model the Silva-Steensgaard loop-filter input holds only shaped noise, U - V =
-(1 - z^-1)^2 E (section "The Silva-Steensgaard Structure"), while the Boser-Wooley input carries the
tone, U - V = (1 - z^-2)U - (1 - z^-1)^2 E (section "Alternative 2nd order modulators").
`.venv/bin/python -m hone.loop.study silva` runs both loops with NTF (1-z^-1)^2 (Silva-Steensgaard with
a1 = a2 = 1, c1 = 2, c2 = 1) at -6 dBFS and looks at the spectrum of U - V and of the quantizer error
E = V - Y, with Y the quantizer input. The noise bins are the band's bins within 16 of the tone,
without its three bins. The NTF itself is -66.8 dB at bin 223 of 65536 and -66.7 dB at bin 7 of 2048.

| Loop | Frame | Tone in E | Tone in U - V | Tone bin over the highest noise bin | Over the median noise bin | Peak of x1 | Peak of x2 |
|---|---|---|---|---|---|---|---|
| Silva-Steensgaard | 65536 points, bin 223, from rest | -2.6 dBc | -69.4 dBc | +30.4 dB | +38.0 dB | 1.78 | 3.08 |
| Boser-Wooley | 65536 points, bin 223, from rest | -2.3 dBc | -27.4 dBc | +70.8 dB | +75.7 dB | 2.73 | 4.20 |
| Silva-Steensgaard | bench frame, from rest | -0.9 dBc | -67.4 dBc | -2.6 dB | +9.2 dB | 1.64 | 2.69 |
| Boser-Wooley | bench frame, from rest | -1.6 dBc | -27.3 dBc | +33.7 dB | +52.8 dB | 2.65 | 3.78 |

Over 300 bench frames from random starts (seed 5) the tone bin of the Silva-Steensgaard input lies
at or below the highest noise bin in 91.7 % of frames and at most 3.4 dB above it. The tone averages
-69.0 dBc and reaches -66.2 dBc. The Boser-Wooley input stays 38.3 dB above its highest noise bin on
average and never falls to it.

With the 1-bit quantizer the Silva-Steensgaard input is therefore not free of the tone. The relation
U - V = -(1 - z^-1)^2 E holds exactly, but the error of a 1-bit quantizer is no independent noise. It
carries the tone at nearly the input's own level, and the NTF passes that part like the rest of E. The
trace in U - V is therefore about 42 dB below the Boser-Wooley's. On a 2048-point frame it mostly hides
among the noise bins. On a 65536-point frame, whose bins hold 15 dB less noise each, it stands clear of
them. The Silva-Steensgaard integrators swing less than the Boser-Wooley's, as the lecture says.

## Zero gain

This is design-review finding 12. The zero_gain stretch row asks for at least 3 dB at tt, the SNDR
with the resonator on minus the SNDR with it off, from one frame each.
`.venv/bin/python -m hone.loop.study zeros --zero-share 1.1 --feedback-ratio 2.2` runs the chosen NTF
and the same loop with gamma = 0 from 300 start states with coefficient changes (seed 3). Each run
gives eight consecutive bench frames after the 64 lead clocks, and the averaged SNDR sums the signal
and noise powers of the eight frames before it takes the ratio.

| SNDR from | Resonator on, mean | Sigma | Resonator off, mean | Sigma | Gain, mean | Gain sigma | Gain, 1st percentile | Gain of 3 dB or more |
|---|---|---|---|---|---|---|---|---|
| eight averaged frames | 59.25 dB | 0.51 dB | 54.87 dB | 0.78 dB | 4.38 dB | 0.91 dB | 2.18 dB | 94.3 % |
| the first frame alone | 59.31 dB | 1.48 dB | 55.18 dB | 1.70 dB | 4.13 dB | 2.20 dB | -1.10 dB | 69.0 % |

The behavioural reference of the row is the eight-frame gain. One pair of frames, as the row measures
it, misses 3 dB in about three runs out of ten with an ideal loop.

## Rectangular window

The SNDR bench takes a Hann window because a rectangular window lets the shaped noise above the band
leak into it. `.venv/bin/python -m hone.loop.study window` measures what the rectangular window costs
on 300 bench frames (seed 6, starts and coefficient changes as in the scatter), as Hann's SNDR minus
the rectangular window's.

| Loop | Mean | Median | Least | Greatest | Frames 10 dB or more lower |
|---|---|---|---|---|---|
| (1-z^-1)^2 | 4.04 dB | 0.73 dB | -2.36 dB | 25.35 dB | 17.3 % |
| chosen | 8.78 dB | 4.86 dB | -1.67 dB | 29.24 dB | 27.3 % |

The rectangular window reads lower on average, and by up to 29 dB, but the cost depends on the
frame. Half the frames of the (1-z^-1)^2 loop lose less than 0.73 dB, and a few read higher than
with Hann. The test
tests/test_loop_spectrum.py::test_rectangular_window_reads_lower_than_hann runs one such frame, from
rest, and stands as a listed miss (Hann 54.65 dB, rectangular 54.87 dB).

## Range scaling

`hone loop` (run as `make loop`, or `.venv/bin/python -m hone loop`) scales the chosen loop so that
each integrator's settled peak stays at or below 60 % of the linear swing of its own OTA, 0.75 V
differential peak for both (the [loop] table of designs/modulator.toml). All figures of this section
are what that command prints and writes to build/loop.json.

The peaks are the largest outputs, sampled once per clock, over a -3 dBFS sine at the bench's
frequency from four start phases and over DC inputs at 0.7044, 0.7079 and 0.7115 of full scale of
either sign, each with the resonator on and off and with b moved by 1 % either way. One run's peak
jumps by up to 17 % when b moves by 1 %, because the loop enters another limit cycle, so a single run
would not hold. The scaling takes the peaks of the reference loop over b/a1 within 6 % of the design's
2.2, then picks the fewest whole 53 fF units whose ratios stay at or below the scaled a1 and a1*a2 and
whose b/a1 lies within 5 % of 2.2.

| Coefficient | Value | Capacitors per side |
|---|---|---|
| a1 | 0.1538 | CS1 8 units, CI1 52 units |
| a2 | 0.5 | CS2 3 units, CI2 6 units |
| b | 0.3333, so b/a1 = 2.1667 | CB 1 unit |
| g | 0.007795 | CG 21.5 fF, one smaller capacitor |

The capacitors add up to 70 units per side. The NTF zeros lie at +-254 kHz with a radius of 1.00195,
just outside the unit circle, because both integrators of the resonator delay.

| Input | Integrator 1 peak | Integrator 2 peak |
|---|---|---|
| -3 dBFS sine | 0.439 V | 0.397 V |
| DC at +0.708 | 0.437 V | 0.397 V |
| DC at -0.708 | 0.437 V | 0.397 V |
| Share of the 0.75 V swing | 58.6 % | 53.0 % |

Both integrators sit below 60 % because the scaling plans for the largest peak over the whole 6 %
spread of b/a1. The realised loop, with b/a1 = 2.1667 and 1 % of spread, peaks lower, integrator 2
most of all. The whole-unit ratios take only 1.2 % off the scaled a1*a2. The integrator_swing row of
the specification allows 70 %.

At the bench's tone the 1-bit quantizer has a describing-function gain of 7.93 (Delta-Sigma
Converters Design, Lecture 9, section "Describing Function Analysis"). With that gain the linear model gives NTF = (1 - 2z^-1 + 1.004z^-2) /
(1 - 0.6782z^-1 + 0.2922z^-2), which build/loop.json records with the STF.

## The feed-forward loop

The second phase builds on the Silva-Steensgaard loop with a passive adder, designs/feedforward.toml.
It keeps the sample rate, OSR, supply, swings and NTF rule of designs/modulator.toml. Both integrators
delay, integrator 1 takes a1*(u - v) - g*x2, integrator 2 takes a2*x1, and the adder gives the
quantizer y = u + c1*x1 + c2*x2 (Delta-Sigma Converters Design, Lecture 9, section "The
Silva-Steensgaard Structure"). The NTF numerator is 1 - 2z^-1 + (1 + a2*g)z^-2, the same zeros as the
Boser-Wooley loop, and the STF is exactly 1. The denominator follows the Boser-Wooley rule, so
a1*c1 = r and a1*a2*c2 = 1 at unit quantizer gain. The unscaled loop is a1 = a2 = 1, c1 = 2.2, c2 = 1,
g = gamma, and with r = 2 and gamma = 0 it is the FIR loop c1 = 2, c2 = 1.
hone.loop.topology.solve_silva_steensgaard solves it, and tests/test_loop_feedforward.py proves the NTF
and STF with sympy for any a1 and a2, for the FIR loop and for the realised loop, and checks them
against the impulse responses of the difference equations.

### Range scaling and the adder

`hone loop --design designs/feedforward.toml --out build/feedforward/loop.json` (part of `make loop`)
takes the peaks over the same -3 dBFS sines and DC inputs as the Boser-Wooley loop, with c1 moved over
the same 6 % in place of b, since a1*c1 sets the first denominator coefficient as a2*b does there. It
then takes the fewest whole units of each integrator and the fewest adder units whose c1 and c2 lie
within 5 %.

`.venv/bin/python -m hone.loop.study feedforward` scales both design files as `hone loop` does and
runs each realised loop from rest on four phases of a sine on bin 223 of 65536.

| Loop | a1 | a2 | g | DAC or adder | CI1 per side | x1 at -6 dBFS | x2 at -6 dBFS | x1 at -3 dBFS | x2 at -3 dBFS |
|---|---|---|---|---|---|---|---|---|---|
| Boser-Wooley | 0.1538 | 0.5 | 0.00780 | b = 0.3333 | 52 units, 2.76 pF | 0.379 V | 0.277 V | 0.439 V | 0.401 V |
| Silva-Steensgaard | 0.2759 | 0.3333 | 0.01169 | c1 = 8, c2 = 11 | 29 units, 1.54 pF | 0.417 V | 0.240 V | 0.415 V | 0.339 V |

The feed-forward loop takes CS1 8 units over CI1 29, CS2 1 unit over CI2 3, and CG 18.0 fF, 41 units of
53 fF per side against 70 for the Boser-Wooley loop. Its a1*c1 is 2.2069 and its a1*a2*c2 is 1.0115.

| Adder | Value |
|---|---|
| unit | 27 fF, a 3.5 um x 3.5 um cap_mim_m3_1 (design file) |
| Cu, C1, C2 | 1, 8 and 11 units, 27, 216 and 297 fF |
| phases | reset in P1, summing in P2, so the comparator latches the complete sum at the rise of P1 |
| comparator input | 15 fF (design file) |
| attenuation 1/(1 + c1 + c2 + Cp/Cu) | 0.0486 |

tests/test_loop_feedforward.py::test_attenuation_against_a_transient_of_the_adder resets the adder's
common node in ngspice, steps the bottom plates by 100 mV, 30 mV and -20 mV, and reads 5.8378 mV on
the common node, 0.0486 times y = 120 mV.

### Levels, zeros and the scatter

hone.loop.simulate runs both loops with a quantizer of any number of levels from -1 to +1. The feed-
forward SQNR with the zeros matches pydsm's simulateDSM on the same NTF at one point
(tests/test_loop_simulate.py, 65536 points, bin 223, mean of eight phases): 58.53 dB against 58.49 dB
with 2 levels at -6 dBFS, and 76.36 dB against 76.31 dB with 8 levels at -8 dBFS, the level below
which 8 levels do not overload.

The design's denominator gains 6.6 out of band at unit quantizer gain. That suits the 1-bit loop,
whose quantizer gain is about 0.6, but it overloads 8 levels from about -6 dBFS up. The study therefore
also runs the 8-level loop with r = 2, the design's zeros over the denominator of (1-z^-1)^2, which
gains 4 out of band. From the same study run:

| Loop | SQNR with zeros | Without zeros | Gain of the zeros |
|---|---|---|---|
| Boser-Wooley, 2 levels | 58.86 dB | 54.92 dB | 3.94 dB |
| feed-forward, 2 levels | 58.64 dB | 55.43 dB | 3.21 dB |
| feed-forward, 8 levels | 78.20 dB | 75.03 dB | 3.18 dB |
| feed-forward, 8 levels, r = 2 | 78.33 dB | 75.17 dB | 3.16 dB |

These are means over four phases at -6 dBFS on bin 223 of 65536, from rest. The 2048-point bench
frame (64 + 2048 clocks at -6 dBFS on bin 7) from 300 random starts within each loop's own peaks
(seed 7) scatters as follows.

| Loop | Zeros | Mean | Sigma | 1st percentile |
|---|---|---|---|---|
| Boser-Wooley, 2 levels | on | 59.59 dB | 1.50 dB | 56.29 dB |
| Boser-Wooley, 2 levels | off | 54.93 dB | 1.72 dB | 51.38 dB |
| feed-forward, 2 levels | on | 59.54 dB | 1.48 dB | 56.11 dB |
| feed-forward, 2 levels | off | 55.17 dB | 1.65 dB | 51.18 dB |
| feed-forward, 8 levels | on | 79.20 dB | 1.40 dB | 75.82 dB |
| feed-forward, 8 levels | off | 74.87 dB | 1.76 dB | 71.29 dB |
| feed-forward, 8 levels, r = 2 | on | 79.16 dB | 1.51 dB | 75.52 dB |
| feed-forward, 8 levels, r = 2 | off | 75.08 dB | 1.68 dB | 71.53 dB |

With one bit the feed-forward loop gives the Boser-Wooley figures, so its gain lies in swing and
capacitor area, not in SNDR.

### No tone in the loop-filter input

The check of hone.loop.tone divides the spectrum of u - v by |NTF|^2, takes the median of 32 bins on
each side of the tone over ln 2 as the floor, and multiplies that back by |NTF|^2 at the tone's own
bin. The tone's bin holds a tone when it stands more than 10 dB over that shaped floor. A bin of
Gaussian noise lies 10 dB over its mean in exp(-10) of frames, about one in 22000. An in-band median or
the highest in-band bin would lie up to 12 dB per octave higher near the band edge and pass a loop with
a tone. tests/test_loop_tone.py tests the check on synthetic spectra: a tone 1 dB either side of the
margin, and one 11 dB below the band-edge bins that stands 15.7 dB over its own floor and counts as a
tone.

From the same study run, the largest of four phases, on bin 223 of 65536:

| Loop | -6 dBFS | -3 dBFS |
|---|---|---|
| feed-forward, 2 levels | +34.98 dB, tone | +40.26 dB, tone |
| feed-forward, 8 levels | +5.74 dB, no tone | +19.84 dB, tone |
| feed-forward, 8 levels, r = 2 | +5.36 dB, no tone | +0.84 dB, no tone |

With 8 levels and r = 2 the loop-filter input holds no tone at -6 and -3 dBFS
(tests/test_loop_tone.py::test_multibit_feedforward_filter_input_holds_no_tone). With one bit it
holds one, because the quantizer error carries the tone at about -1.6 dBc. That is a limit of one bit,
and the test stands as a listed miss. The design's denominator with 8 levels at -3 dBFS overloads on
439 samples of 65536, and its test stands as a listed miss too.
