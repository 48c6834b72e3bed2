# The first integrator's figures

This page gives the settling figures of `dsm_integrator1` on its extracted and merged netlist, and the
wiring of its two sides that sets them. The README describes the cell, its layout and the settle bench.

## Settling

These come from `signoff run signoff/modulator.toml` on the sources of commit 820a9a4
(build/signoff/modulator/spec/settle/). Each step is the settled differential output step of its
direction.

| Corner | error1_up_pct | error1_down_pct | common_mode1_up_mv | common_mode1_down_mv | step1_up_v | step1_down_v |
|---|---|---|---|---|---|---|
| tt | 0.0050 | 0.0038 | 5.34 | 6.37 | 0.2439 | -0.2439 |
| ss_hot | 0.0530 | 0.0539 | 2.78 | 3.61 | 0.2428 | -0.2429 |
| ff_cold | 0.0072 | 0.0058 | 8.52 | 9.77 | 0.2451 | -0.2450 |

Over the 20 mismatch samples at tt, error1_pct runs from 0.0047 % (sample 7) to 0.0078 % (sample 19),
and common_mode1_mv from 3.71 mV (sample 3) to 7.80 mV (sample 12). Integrator 2 reads 0.0099 % up and
0.0151 % down at ss_hot in the same run.

On the schematic the same bench reads 0.0031 % at ss_hot, the worse direction, from the run of `hone
size` that wrote the committed sizes file. Extraction therefore costs about 2.8 time constants at
ss_hot, which the wiring capacitance of the summing nodes and outputs sets.

## Wiring of the two sides

tests/test_integrator_layout.py sums the wiring capacitors of the merged netlist by kind for each side,
and the table gives what it printed on the sources of commit 820a9a4. The summing node of a side is its
summing net and the top plate of its CS1, which MSUM joins in P2. Side P is CS1P, CI1P and OUTP.

| Coupling | Side P | Side N |
|---|---|---|
| summing node to VSS | 83.0 fF | 82.4 fF |
| summing node to its own output | 214.4 fF | 209.5 fF |
| summing node to the other output | 20.2 fF | 20.9 fF |
| output to VSS | 156.9 fF | 155.9 fF |

In the merged netlist of `make build` on the same sources OUTP and OUTN couple by 37.7 fF, of which 36.5
fF lie inside the main array, in Magic's extraction of build/gds/dsm_integrator1_main.gds alone. The
largest unequal pair left is OUTN's track in the channel, 66 um from the switches of side N to the
output pins on the right edge of the CMFB array, beside the P1 and VREFP tracks (7.3 fF and 7.0 fF).
OUTP's track there is 24 um long.

The cell measures 124.34 um by 257.37 um, 32001 um^2, the area that the same signoff run reports.
