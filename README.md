# HONE

HONE turns a second-order delta-sigma specification into a sized, laid-out and signed-off
switched-capacitor modulator on SKY130. The first design is a differential 1-bit Boser-Wooley modulator
at 25.6 MHz with an oversampling ratio of 32 (designs/modulator.toml). Its specification table is
signoff/modulator.limits.toml, a locked copy that you never edit.

Today HONE solves and range-scales the loop (`hone loop`) and builds five cells from sizing to
sign-off: the folded-cascode OTAs `dsm_ota` and `dsm_ota2`, the two integrators `dsm_integrator1` and
`dsm_integrator2`, and the comparator `dsm_comparator`. The other cells and rows stand on the pending
list, signoff/pending.

## Set-up

You need Debian 13 with ngspice 45, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`, and the
sign-off command `signoff`. HONE does not install `signoff`; the project needs it as a tool of the machine.

| Command | What it does |
|---|---|
| `make` | writes build/loop.json, builds the netlists and layouts of every cell and runs `signoff run signoff/modulator.toml` |
| `make loop` | solves, places the NTF zeros and range-scales the loop into build/loop.json, and the feed-forward loop of designs/feedforward.toml into build/feedforward/loop.json |
| `make build` | writes build/loop.json and every cell's netlist, layout, extracted netlist and merged netlist |
| `make test` | builds the device tables, netlists and layouts, runs the tests and signoff, then prints the open items of signoff/pending |

On first use, both create the virtual environment `.venv` inside the clone and install HONE with its
Python packages there. The tests compare the behavioural loop with pydsm, whose C extension needs
gcc, python3-dev and libopenblas-dev. `.ci/run` also installs those Debian packages and is what CI
runs.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list, so `make test` passes, but the design is not signed off.

## Stages

Each stage reads files and writes files, so you can rerun one alone with `.venv/bin/python -m hone STAGE`.

| Stage | Reads | Writes |
|---|---|---|
| `hone spec` | designs/modulator.toml, the limits file | a summary of the design, or an error naming the bad field (exit code 2) |
| `hone loop` | designs/modulator.toml or designs/feedforward.toml | build/loop.json with the coefficients, NTF, STF, integrator peaks and capacitor units, and for the feed-forward loop its adder, and a summary; exit code 2 for a bad field, 1 for a loop that cannot be scaled |
| `hone devices` | the kit's models | build/devices/, gm/Id tables of nfet_01v8 and pfet_01v8 at four corners |
| `hone size` | the design, the rows of both OTAs in signoff/modulator.toml, the comparator_delay row of the limits file, build/devices/, build/loop.json | designs/modulator/sizes.toml (committed, generated), after the comparator and settle benches on the schematics |
| `hone netlist` | the sizes | build/netlist/CELL.spice from the jinja2 templates in hone/netlist/templates |
| `hone layout` | the sizes | build/layout/CELL.tcl, then build/gds/CELL.gds through Magic |
| `hone merge CELL` | build/extracted/CELL.spice | build/merged/CELL.spice, one kit device for each group of parallel fingers |
| `hone check guard-ring` | a GDS | PASS or FAIL for the p+ ring around the OTA input pair, found by the labels of its gate nets (`--pair`, INP INN by default) |

`make size` reruns the device tables and the sizing and rewrites the committed sizes file. Commit it
with the change that moved it. `make test` sizes again into a scratch file and fails on the first line
that differs from the committed file.

## Extracted netlists

The benches simulate a merged copy of each cell's extracted netlist. Magic's netlist holds every
finger as its own device, and the merged copy holds one device for each group of parallel fingers. `make build` takes Magic's netlist with
`signoff extract signoff/modulator.toml CELL -D merged=` into build/extracted/, then `hone merge`
writes build/merged/CELL.spice, which signoff/modulator.toml names as the extracted netlist. Keep the
`-D merged=` when you extract by hand. Without it `signoff extract` returns the merged copy that is
already there, which is missing on a clean clone and stale after a layout change.

The merge joins fingers with the same gate, bulk, model, width and length whose drain and source
are the same two nets in either order. Each group keeps the finger's width and length, takes the
mean of the fingers' drain and source areas and perimeters, and sets `m` and `mult` to the finger
count. `m` multiplies the device and `mult` enters the kit's mismatch term. The schematic netlists
write every device of more than one finger in the same form, so sizing, schematic and extracted runs
use the same kit terms at every corner. Summing the widths into one device would change the kit's
threshold shift and mismatch, which depend on the width given. Wiring capacitors and every other line
pass through unchanged.

The netlist with wire resistance is run outside CI. doc/wire_resistance.md gives its command and
figures.

## The loop

The loop is the 1-bit Boser-Wooley loop of Delta-Sigma Converters Design, Lecture 9, section
"Alternative 2nd order modulators", with both integrators delaying and a resonator path CG from
integrator 2 back into integrator 1 that moves the NTF zeros into the band when ZOPT is high. You set
it in the [loop] table of designs/modulator.toml.

| Key | Meaning |
|---|---|
| zero_share | NTF zero angle as a share of the in-band optimum omega_B/sqrt(3), from 0 up to sqrt(3) |
| feedback_ratio | b/a1, the ratio of the DAC path into integrator 2 to a1, which sets the NTF poles |
| ota1_swing_v, ota2_swing_v | linear swing of each integrator's OTA, differential peak |
| peak_share | largest settled integrator output as a share of its OTA's swing |
| cs1_f | least sampling capacitor of integrator 1 per side |

`hone loop` scales both integrators to their peak share, over a -3 dBFS sine and DC inputs near
+-0.708 of full scale with the resonator on and off. It then takes the fewest whole 53 fF
cap_mim_m3_1 units that keep each peak there and b/a1 within 5 % of the design's. CG is one smaller
capacitor. The design file's values come from the loop study in doc/loop.md, which also holds the
figures that `hone loop` prints for this design and the spread of the SNDR row's figure.

designs/feedforward.toml holds the Silva-Steensgaard loop of the second phase, with the same sample
rate, OSR, supply, swings and NTF rule. There feedback_ratio sets a1*c1 of the unscaled loop, which
gives the denominator that b/a1 gives the Boser-Wooley loop. Its [adder] table, which only this
topology has, sets the passive adder.

| Key | Meaning |
|---|---|
| unit_f | unit capacitor of the adder, which Cu, c1*Cu and c2*Cu count in |
| comparator_input_f | comparator input capacitance on the adder's common node |

`hone loop --design designs/feedforward.toml --out build/feedforward/loop.json` writes the same keys
as the Boser-Wooley file, with c1 and c2 in place of b, and the adder: its units, its phases (reset in
P1, summing in P2) and its attenuation 1/(1 + c1 + c2 + Cp/Cu). doc/loop.md gives its figures.

## The OTA

`dsm_ota` is a fully differential folded cascode with a pfet_01v8 input pair at VCMI, NMOS folding
sources set by the CMFB input, and wide-swing cascode bias from IBIAS. The input pair is a common-centroid
array with dummies, in its own well tied to its source, inside a p+ ring on VSS.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | Differential input, common mode at VCMI (0.3 V) |
| OUTP, OUTN | output | Differential output, common mode at VCM (0.8 V); OUTP rises with INP |
| CMFB | input | Gate of the NMOS folding sources, driven by the integrator's switched-capacitor CMFB |
| REPLICA | output | The CMFB level at which the folding sources carry their nominal current, from a replica of one source and its cascode |
| IBIAS | input | 10 uA into the cell |
| VDDA | supply | 1.62 V to 1.98 V |
| VSS | ground | Common ground |

Its bench, benches/ota.sp, gives it the first integrator's feedback factor (0.83) and load (0.6 pF per
output) with an ideal common-mode loop. It reads the input offset from the closed-loop operating point
first and centres its open-loop DC sweep on it, so an offset from wiring or mismatch keeps both
half-gain points of the swing inside the sweep. The rows are the design's own budget in signoff/modulator.toml.

| Row | Limit |
|---|---|
| ota_gain | at least 60 dB |
| ota_loop_ugf | at least 120 MHz |
| ota_phase_margin | at least 60 degrees |
| ota_swing | at least 0.75 V differential peak |
| ota_current | at most 450 uA |

`dsm_ota2` is the OTA of the second integrator, drawn from the same template and layout generator
with its own sizes and ports. Its 250 uA line in the current budget leaves it a tail of 120 uA, cascode
branches of 48 uA and half the replica current. Its bench, benches/ota2.sp, gives it integrator 2's feedback factor (0.48) and load
(0.36 pF per output), so its rows derive from that integrator's own budget.

| Row | Limit |
|---|---|
| ota2_gain | at least 60 dB |
| ota2_loop_ugf | at least 90 MHz |
| ota2_phase_margin | at least 60 degrees |
| ota2_swing | at least 0.75 V differential peak |
| ota2_current | at most 250 uA |

The figures of the last sign-off run are in build/signoff/modulator/report.json and build/signoff/modulator/spec/table.md.

## The first integrator

`dsm_integrator1` is the first delaying integrator of the loop. It holds dsm_ota, the sampling
capacitors CS1 and the integrating capacitors CI1 in one common-centroid MIM array with a ring of
dummies on VSS, the resonator capacitor CG, a switched-capacitor CMFB and the switches. P1 samples the
input on the bottom plates of CS1 while the top plates sit at VCMI. P2 takes the bottom plates to VREFP
or VREFN, as D selects, and moves the charge into CI1, so the output steps by a1*(u - v). CG shares the
top plate of CS1, samples integrator 2's opposite output in P1 when ZOPT is high and returns to VCM in P2,
which subtracts g*x2.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | Modulator input, common mode at VCM |
| OUTP, OUTN | output | x1, common mode at VCM; OUTP rises with INP |
| X2P, X2N | input | Output of integrator 2, for the resonator path |
| VREFP, VREFN | input | DAC references, 1.25 V and 0.35 V |
| VCM, VCMI | input | Output and OTA input common modes, 0.8 V and 0.3 V |
| IBIAS | input | 10 uA into the OTA |
| P1, P1_B, P1E | input | Phase 1, its complement, and its early version for the top plates |
| P2, P2_B, P2E | input | Phase 2, its complement, and its early version for the summing-node switches |
| P2D, P2D_B, P2DB, P2DB_B | input | P2 AND D, P2 AND DB, and their complements |
| P1Z, P1Z_B | input | P1 AND ZOPT and its complement |
| VDDA, VSS | supply | Analog supply and ground |

The CMFB couples the outputs to the OTA's CMFB input through CC. In P2 a refresh capacitor CR on each
side holds VCM minus the OTA's REPLICA output, and in P1 it joins CC, so the output common mode settles
at VCM. Every capacitor is a whole number of 5 um x 5 um cap_mim_m3_1 units, and CG is one smaller unit.

The layout gives both sides the same wiring, so that a step up and a step down settle alike. In the
main array the lanes and buses of side N mirror those of side P. The outputs run in the middle of each
channel with a VSS lane between them, the summing buses lie next to each other between two gaps, and
a VSS shield beyond the outermost bus of each edge matches the dummy ring beyond the innermost one.
Each side's CG is an array of its own above that side's switches, tied to its own TOP line. The CMFB
array sits alone between the switches.

`hone size` takes CS1 and CI1 from build/loop.json and checks CS1 against the kT/C minimum at 125 C,
with the in-band thermal noise 13 dB below the quantization noise of the ideal loop. It reads the
on-resistance of every switch from an ngspice operating point of the switch as drawn, at ss_hot and at
ss, -40 C, 1.62 V, and widens it until its time constant meets the budget at ss_hot. Every miss at the
cold corner is written into the sizes file and not hidden.

## The second integrator

`dsm_integrator2` is the second delaying integrator. It holds dsm_ota2, its own switched-capacitor CMFB
and one common-centroid MIM array of CS2, CB and CI2 with a ring of dummies on VSS. P1 samples
integrator 1's output on the bottom plates of CS2 while the top plates sit at VCMI and the DAC capacitor
CB rests at VCM. P2 returns CS2 to VCM and takes CB to VREFP or VREFN, as D selects, so the output steps
by a2*x1 - a2*b*v. The ratios CS2/CI2 and CB/CI2 are a2 and a2*b of build/loop.json in whole units.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | x1, the output of integrator 1, common mode at VCM |
| OUTP, OUTN | output | x2, common mode at VCM; OUTP rises with INP |
| VREFP, VREFN | input | DAC references, 1.25 V and 0.35 V |
| VCM, VCMI | input | Output and OTA input common modes, 0.8 V and 0.3 V |
| IBIAS | input | 10 uA into the OTA |
| P1, P1_B, P1E | input | Phase 1, its complement, and its early version for the top plates |
| P2, P2_B, P2E | input | Phase 2, its complement, and its early version for the summing-node switches |
| P2D, P2D_B, P2DB, P2DB_B | input | P2 AND D, P2 AND DB, and their complements |
| VDDA, VSS | supply | Analog supply and ground |

`hone size` sizes its switches as for integrator 1. The top-plate switch carries the charge of CS2 and CB,
and the P2 path may take 2 kOhm, since CS2 and CB hold half the capacitance of CS1.

## Settling of both integrators

The settle bench, benches/settle.sp, holds both integrators and drives them from ideal clocks with the
planned timing at ss_hot, so P2E is high for 17.4 ns. Each gets the largest step of its own input while
its DAC adds full scale, once up and once down. For the step up integrator 1's input goes to +0.707 of
full scale with D low, and integrator 2's input goes to the peak of x1 that the behavioural loop gives
(0.4394 V differential, `x1_peak`). The step down takes the opposite input with D high. For each
direction the bench reads both outputs at the end of P2E and repeats with P2 held ten periods longer for
the settled values. It prints the figures below, and a missing or zero step in either direction voids
the run.

| Figure | Meaning |
|---|---|
| error1_up_pct, error1_down_pct, error2_up_pct, error2_down_pct | settling error of each integrator in each direction, as a share of its own step |
| error1_pct, error2_pct | the worse direction of each integrator |
| error_pct | the worse of the two integrators |
| common_mode1_mv, common_mode2_mv | each output common mode off VCM at the end of P2E, the worse direction |
| summing1_mv, summing2_mv | each pair of summing nodes off VCMI, the larger side and the worse direction |
| step1_up_v, step1_down_v, step2_up_v, step2_down_v | each settled output step |

The bench also prints the common-mode and summing-node figures of each direction, with `_up` and
`_down` in their names.

| Row | Figure | Limit |
|---|---|---|
| settling (specification, three corners) | error_pct | at most 0.1 % |
| settling_mismatch (specification, 20 samples at tt) | error_pct | at most 0.1 % |
| integrator1_settling | error1_pct | at most 0.1 % |
| integrator1_common_mode | common_mode1_mv | at most 37.5 mV |
| integrator2_common_mode | common_mode2_mv | at most 37.5 mV |

`hone size` runs the same bench on the schematics at ss_hot, tt, ff_cold and ss, -40 C, 1.62 V and
writes each integrator's predicted error beside the budget of 0.05 %.

## The comparator

`dsm_comparator` is the 1-bit quantizer. A StrongARM latch with an NMOS input pair decides at the rising
edge of CLK and resets while CLK is low. Two inverters buffer each latch output, so both outputs carry
the same load whatever the NAND SR latch behind them holds, and the SR latch keeps D and DB through the
reset until the next decision. The input pair is common-centroid with dummies at both ends of its row.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | x2, the output of integrator 2, common mode at VCM |
| CLK | input | Comparator clock, high to decide from the rising edge of P1 |
| D, DB | output | The decision and its complement. D is high when INP was above INN |
| VDDD, VSS | supply | Digital supply and ground |

`hone size` sizes it in three steps. It takes 40 pairs of each candidate size at tt with the kit's
mismatch model and picks the fewest input fingers whose offset sigma, with the latch pairs' share over
the integration gain, stays within 10 mV. It then takes the narrowest latch whose decision time, from
the device tables and then from the comparator bench on the schematic, is within half of the
comparator_delay row at ss_hot and at ss, -40 C, 1.62 V. Last, it runs .noise on the input pair in its
integrating state and writes the input-referred density and its rms over the integration time into
the `[dsm_comparator.noise]` table, for the noise sources of the SNDR bench.

The comparator bench, benches/comparator.sp, drives each input through integrator 2's output
impedance (0.36 pF with 4.9 kOhm across it, the ota2 rows' weakest loop) and loads D and DB with 50 fF.
It finds the threshold by bisection over 200 mV in 14 trials, each 20 mV above a low decision. It then
decides 1 mV above the threshold after a low decision and again after that high one, and 1 mV below it
after a high decision and again after that low one. A decision counts from the 50 % point of CLK to the
later of the 50 % crossings of D and DB. A missing edge voids the run, and a comparator that flips on a
repeated decision gets no delay_ns.

| Figure | Meaning |
|---|---|
| threshold_mv | differential input at which the comparator turns, within 12.2 uV |
| delay_up_ns, delay_down_ns | decision time for 1 mV above and below the threshold |
| delay_ns | the slower of the two |
| kickback_mv, kickback_differential_mv | largest disturbance of one input, and of the difference, against the source while the source holds |
| current_ua | average VDDD current over the six decisions at 25.6 MHz |

| Row | Figure | Limit |
|---|---|---|
| comparator_delay (specification, three corners) | delay_ns | at most 5 ns |
| comparator_delay_mismatch (specification, 20 samples at tt) | delay_ns | at most 5 ns |

## Tests

`make test` runs pytest on tests/. Test inputs that the project writes are in tests/cases/. The planted
faults that signoff tries are patches in tests/faults/, each named by a `[[fault]]` entry of
signoff/modulator.toml.

| Fault | Patch | Caught by |
|---|---|---|
| swapped_a2_b | tests/faults/swap_a2_b.patch swaps a2 and b in the coefficient solver | `make check-loop`, the proof that both Boser-Wooley solutions give NTF = (1-z^-1)^2 and STF = z^-2 |
| no_guard_ring | tests/faults/no_guard_ring.patch leaves out the ring around the input pair | `make check-guard-ring` |
| halved_tail | tests/faults/halved_tail.patch halves the tail width of dsm_ota in the sizes, and `make build` rebuilds every view | the settling row |

A planted case of the project's own, tests/cases/settle/cmfb_gain.patch, gives the CMFB of
dsm_integrator1 a coupling capacitor of 30 units. tests/test_cmfb_planted.py rebuilds a copy with it
through `make build` and fails unless the settle bench breaks integrator1_settling or
integrator1_common_mode.

A second planted case, tests/cases/comparator/unbuffered.patch, drives the SR latch of
dsm_comparator from the latch outputs directly, in the schematic and in the layout.
tests/test_comparator_planted.py rebuilds a copy with it through `make build` and fails unless the
comparator bench fails on the extracted cell. tests/test_comparator_review_case.py runs the design
review's quick StrongARM latch on the bench with its 5 fF loads. Buffered, it decides in 1.29 to 1.34
times the review's figures at the four corners, since the bench steps 1 mV rather than 0.5 mV and
counts to the later of D and DB. Unbuffered, it fails.

Four cases fail on purpose and stand as listed misses (pytest xfail, strict). A rectangular window
reads no lower than Hann on the one frame of tests/test_loop_spectrum.py, although it does on average
(doc/loop.md). The Silva-Steensgaard loop-filter input carries a trace of the tone that stands out on a
65536-point frame, because the error of a 1-bit quantizer holds the tone (tests/test_loop_simulate.py).
The same trace stands 34.7 dB over the shaped noise at the tone's own bin in the no-tone check, a limit
of one bit, and with 8 levels the design's 1-bit denominator overloads at -3 dBFS and shows the tone
17.8 dB over it (tests/test_loop_tone.py).

tests/test_settle_review_case.py runs the settle bench on the design review's capacitive integrator.
With a CMFB gain of 1 it reads 0.021 % at ss_hot, 1.9 times the review's 0.011 %, since the bench
reads at the end of P2E, 17.4 ns after the step rather than 18 ns.

`.venv/bin/python benches/loop_speed.py` prints the time of the behavioural loops on 65536 samples.
