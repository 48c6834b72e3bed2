# Wire resistance of dsm_ota and dsm_integrator1

The benches simulate the merged copy of each cell's netlist, extracted with wiring capacitance only.
This page records the OTA bench and the settle bench once on Magic's netlists with wire resistance, which CI does not
simulate, beside the figures of the merged copy.

## The run

You repeat the resistance run from the project's root after `make build`:

```
signoff run signoff/modulator.toml --only pex,spec -D parasitics=rc -D merged= -j 3 --out build/signoff/wire_resistance
```

`-D parasitics=rc` extracts the cell with wire resistance. `-D merged=` blanks the merged copy, so the
spec check simulates Magic's resistance netlist and not the capacitance-only copy. The pex item of
this run reported 735.7 fF and 9070 resistors of wiring. The run was made on the sources of commit
979014f.

At ff_cold the bench did not finish within its 5 minutes, because ngspice falls back on gmin stepping
at most points of the DC sweep on this netlist. Its ff_cold figures come from the same deck,
run afterwards by ngspice alone with signoff's start-up settings (`ngbehavior=hsa`, one thread). That
run took 15 minutes. Its first three figures equal the timed-out run's to every printed digit.

## Figures

The merged figures are from `signoff run signoff/modulator.toml` on the same sources.

| Figure | Limit | tt merged | tt resistance | ss_hot merged | ss_hot resistance | ff_cold merged | ff_cold resistance |
|---|---|---|---|---|---|---|---|
| ota_gain (dB) | at least 60 | 63.298 | 63.114 | 62.529 | 62.360 | 63.395 | 63.187 |
| ota_loop_ugf (MHz) | at least 120 | 157.15 | 151.97 | 128.98 | 125.33 | 189.44 | 182.17 |
| ota_phase_margin (deg) | at least 60 | 68.876 | 68.408 | 69.480 | 69.146 | 67.164 | 66.562 |
| ota_swing (V) | at least 0.75 | 0.95467 | 0.94993 | 0.81995 | 0.81534 | 1.0353 | 1.0305 |
| ota_current (uA) | at most 450 | 309.12 | 307.17 | 312.45 | 310.80 | 306.65 | 304.30 |
| input offset (mV) | none | 0.000 | -1.098 | 0.000 | -1.110 | 0.000 | -1.042 |

The input offset is the bench's `input_zero`, the differential input at which the outputs cross.

Every row holds on the resistance netlist at the three corners. The loop UGF, the row nearest its
limit, falls by 3.7 MHz at ss_hot and keeps 5.3 MHz, or 4.4 %, above 120 MHz. The wiring of the
OTA puts an offset of about 1.1 mV on its input. The bench finds it first and centres its sweep on
it, so the swing is measured at every corner.

## Time of the spec check

Merging the 217 fingers of dsm_ota into 21 devices shortened the spec check of a whole
`signoff run` as follows. The runs used the sources of commit 6e8e5d9 before the merge and 979014f
after it.

| Run | Before | After |
|---|---|---|
| spec check, 8 cores | 75 s | 4 s |
| whole `signoff run`, 8 cores | 88 s | 25 s |
| spec check in `.ci/run` on a clean clone, 2 cores | 78 s | 6 s |
| `.ci/run` on a clean clone, 2 cores | 192 s | 139 s |

The faults check now rebuilds through `make build`, which extracts and merges the layout of each
fault, so it grew from 13 s to 21 s on 8 cores.

## The first integrator

You repeat the resistance run of the settle bench from the project's root after `make build`. First
extract both integrators with wire resistance into a folder of their own:

```
signoff extract signoff/modulator.toml dsm_integrator1 dsm_integrator2 -D parasitics=rc -D merged= --out build/signoff/rc_extract --to build/rc
signoff run signoff/modulator.toml --only pex -D parasitics=rc -D merged= -v --out build/signoff/wire_resistance_pex
```

The pex item of the second command reported 3029 fF and 13801 resistors of wiring for
dsm_integrator1. The full settle deck takes far longer than the bench's 8 minutes on these netlists, so
the run takes the deck that `hone.benches.deck("settle", corner, netlists)` writes for ss_hot, with
`warm=4` and `hold_periods=4` in place of 24 and 10, and runs it with `hone.ngspice.run`, one thread.
On build/rc/ it took 47 minutes for both directions. The same shortened deck ran on the merged
capacitance-only netlists for the comparison. Four clocks leave the summing nodes 38 mV to 47 mV off
VCMI, so these figures are for the comparison only. The row's own figures come from the full deck. The
runs were made on the sources of commit 820a9a4.

| Figure at ss_hot | Merged, full deck | Merged, short deck | Resistance, short deck |
|---|---|---|---|
| error1_up_pct (%) | 0.0530 | 0.0560 | 0.1060 |
| error1_down_pct (%) | 0.0539 | 0.0581 | 0.1044 |
| error2_up_pct (%) | 0.0099 | 0.0082 | 0.0126 |
| error2_down_pct (%) | 0.0151 | 0.0177 | 0.0214 |
| step1_up_v (V) | 0.2428 | 0.2429 | 0.2429 |

The full-deck figures are from `signoff run signoff/modulator.toml` on the same sources (doc/integrator1.md).
Wire resistance raises integrator 1's settling error from 0.058 % to 0.106 % in the short deck, over
the 0.1 % of the row, and both directions alike. The item stands on the pending list as
hone:characterisation:rc_settling.
