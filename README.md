# HONE

HONE turns a second-order delta-sigma specification into a sized, laid-out and signed-off
switched-capacitor modulator on SKY130. The first design is a differential 1-bit Boser-Wooley modulator
at 25.6 MHz with an oversampling ratio of 32 (designs/modulator.toml). Its specification table is
signoff/modulator.limits.toml, a locked copy that you never edit.

Today HONE solves and range-scales the loop (`hone loop`) and builds the first two cells from sizing
to sign-off, the folded-cascode OTA `dsm_ota` and the first integrator `dsm_integrator1`. The other cells and rows stand on the pending
list, signoff/pending.

## Set-up

You need Debian 13 with ngspice 45, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`, and the
sign-off command `signoff`. HONE does not install `signoff`; the project needs it as a tool of the machine.

| Command | What it does |
|---|---|
| `make` | writes build/loop.json, builds the netlists and layouts of every cell and runs `signoff run signoff/modulator.toml` |
| `make loop` | solves, places the NTF zeros and range-scales the loop into build/loop.json |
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
| `hone loop` | designs/modulator.toml | build/loop.json with the coefficients, NTF, STF, integrator peaks and capacitor units, and a summary; exit code 2 for a bad field, 1 for a loop that cannot be scaled |
| `hone devices` | the kit's models | build/devices/, gm/Id tables of nfet_01v8 and pfet_01v8 at four corners |
| `hone size` | the design, the OTA rows of signoff/modulator.toml, build/devices/, build/loop.json | designs/modulator/sizes.toml (committed, generated), after the settle bench on the schematic |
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

`hone size` takes CS1 and CI1 from build/loop.json and checks CS1 against the kT/C minimum at 125 C,
with the in-band thermal noise 13 dB below the quantization noise of the ideal loop. It reads the
on-resistance of every switch from an ngspice operating point of the switch as drawn, at ss_hot and at
ss, -40 C, 1.62 V, and widens it until its time constant meets the budget at ss_hot. Every miss at the
cold corner is written into the sizes file and not hidden. It then runs the settle bench on the
schematic and writes the predicted error beside the budget of 0.05 %.

Its bench, benches/settle.sp, drives the cell from ideal clocks with the planned timing at ss_hot, so
P2E is high for 17.4 ns. It applies the largest step of the loop, input at +0.707 of full scale while the
DAC adds full scale, reads the output at the end of P2E, and repeats with P2 held ten periods longer for
the settled value.

| Row | Limit |
|---|---|
| integrator1_settling | at most 0.1 % |
| integrator1_common_mode | at most 37.5 mV off VCM at the end of P2E |

The specification's settling rows take the worst of both integrators, so they wait for integrator 2.

## Tests

`make test` runs pytest on tests/. Test inputs that the project writes are in tests/cases/. The planted
faults that signoff tries are patches in tests/faults/, each named by a `[[fault]]` entry of
signoff/modulator.toml.

| Fault | Patch | Caught by |
|---|---|---|
| swapped_a2_b | tests/faults/swap_a2_b.patch swaps a2 and b in the coefficient solver | `make check-loop`, the proof that both Boser-Wooley solutions give NTF = (1-z^-1)^2 and STF = z^-2 |
| no_guard_ring | tests/faults/no_guard_ring.patch leaves out the ring around the input pair | `make check-guard-ring` |

Three cases fail on purpose and stand as listed misses (pytest xfail, strict). A rectangular window
reads no lower than Hann on the one frame of tests/test_loop_spectrum.py, although it does on average
(doc/loop.md). The Silva-Steensgaard loop-filter input carries a trace of the tone that stands out on a
65536-point frame, because the error of a 1-bit quantizer holds the tone (tests/test_loop_simulate.py).
The settle bench reads 0.023 % on the design review's capacitive integrator with a CMFB gain of 1, 2.1
times the review's 0.011 %, of which the shorter P2E window explains about 1.4 times
(tests/test_settle_review_case.py).

`.venv/bin/python benches/loop_speed.py` prints the time of the behavioural loops on 65536 samples.
