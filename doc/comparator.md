# The comparator's figures

This page gives the figures of `dsm_comparator` as sized by `hone size` and signed off on its extracted
netlist. The README describes the cell, its sizing and its bench.

## Sizes

`hone size` chose an input pair of 4 fingers of 2 um a side at L = 0.15 um, the same tail, one dummy
finger at each end of the input row, and the narrowest latch of its ladder, 1 um for both the NMOS and
the PMOS pair. The tables below come from the run of `hone size` that wrote the committed
designs/modulator/sizes.toml, and each figure stands in its `[dsm_comparator.predicted]` and
`[dsm_comparator.noise]` tables.

| Figure | Value |
|---|---|
| offset sigma, kit mismatch model, 40 pairs at tt | 8.77 mV against the 10 mV target |
| integration gain, (gm/Id of the pair) times Vthn, at tt | 10.8 |
| input noise density at 1 GHz, differential, at tt | 5.99 nV/rtHz |
| input noise over the integration time, at tt | 401 uV rms |

| Corner | Predicted delay at 1 mV | Bench on the schematic | Budget |
|---|---|---|---|
| tt | 0.54 ns | | 2.5 ns |
| ss_hot | 0.62 ns | 0.83 ns | 2.5 ns |
| ff_cold | 0.45 ns | | 2.5 ns |
| ss, -40 C, 1.62 V | 1.31 ns | 1.21 ns | 2.5 ns |

tests/test_sizing_comparator.py runs the comparator bench at tt in 20 mismatch samples on the
schematic and compares the spread of the thresholds with the predicted sigma. It read 9.02 mV against
8.77 mV. The same file compares the predicted delay with the bench at ss, -40 C, 1.62 V (1.31 ns
against 1.21 ns) and the noise density with 8kT*gamma/gm for gamma from 2/3 to 2 (3.79 to 6.57
nV/rtHz at the pair's 1.54 mS).

## Signed-off figures

These come from `signoff run signoff/modulator.toml` on commit ddadcf1, on the comparator's extracted
and merged netlist (build/signoff/modulator/spec/comparator/). The run in the work tree and the CI run
on a clean clone gave the same figures. The row at
ss, -40 C, 1.62 V is a run of the same bench on the same merged netlist with
`hone.benches.run("comparator", corner, ["build/merged/dsm_comparator.spice"], folder)`, since that
crossing is no sign-off corner.

| Corner | delay_ns | delay_up_ns | delay_down_ns | threshold_mv | kickback_mv | kickback_differential_mv | current_ua |
|---|---|---|---|---|---|---|---|
| tt | 1.160 | 1.160 | 1.157 | 0.604 | 15.5 | 3.64 | 4.11 |
| ss_hot | 1.497 | 1.497 | 1.495 | 1.056 | 14.5 | 3.27 | 3.98 |
| ff_cold | 0.902 | 0.902 | 0.899 | 0.372 | 16.4 | 4.37 | 4.38 |
| ss, -40 C, 1.62 V | 2.530 | 2.530 | 2.516 | 0.165 | 11.4 | 4.13 | 3.56 |

Over the 20 mismatch samples at tt, delay_ns runs from 1.133 ns (sample 14) to 1.200 ns (sample 11).
The thresholds run from -19.2 mV (sample 15) to +10.4 mV (sample 7), with a mean of -2.2 mV and a
sigma of 8.9 mV.

The cell measures 20.05 um by 20.735 um, 415.74 um^2. The current is the bench's average from VDDD
over six decisions at 25.6 MHz, four or five of which toggle D and DB into their 50 fF loads. A sample
whose SR latch powers up with D high toggles once more and reads up to 6.4 uA.

## Extraction

Extraction about doubles the decision time: 0.63 ns on the schematic at tt against 1.16 ns extracted.
A copy of the bench with four more measures on the latch's internal nodes, run at tt, puts the difference
in every stage.
The drains of the input pair fall to half VDDD 0.16 ns after the clock edge against 0.07 ns, the latch
outputs at 0.46 ns against 0.17 ns, and D and DB follow 0.49 ns and 0.70 ns after the losing latch output
against 0.29 ns and 0.46 ns. A copy built with a 2 um latch read 1.17 ns at tt, 1.45 ns at ss_hot and
2.64 ns at ss, -40 C, 1.62 V, so a wider latch buys nothing here. Every corner keeps more than 2.4 ns of
the 5 ns row.
