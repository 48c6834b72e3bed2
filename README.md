# HONE

HONE turns a second-order delta-sigma specification into a sized, laid-out and signed-off
switched-capacitor modulator on SKY130. The first design is a differential 1-bit Boser-Wooley modulator
at 25.6 MHz with an oversampling ratio of 32 (designs/modulator.toml). Its specification table is
signoff/modulator.limits.toml, a locked copy that you never edit.

Today HONE builds the first cell, the folded-cascode OTA `dsm_ota`, from sizing to sign-off. The other
cells and rows stand on the pending list, signoff/pending.

## Set-up

You need Debian 13 with ngspice 45, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`, and the
sign-off command `signoff`. HONE does not install `signoff`; the project needs it as a tool of the machine.

| Command | What it does |
|---|---|
| `make` | builds the netlists and layouts of every cell and runs `signoff run signoff/modulator.toml` |
| `make test` | builds the device tables, netlists and layouts, runs the tests and signoff, then prints the open items of signoff/pending |

On first use, both create the virtual environment `.venv` inside the clone and install HONE with its
Python packages there. `.ci/run` also installs the Debian packages and is what CI runs.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list, so `make test` passes, but the design is not signed off.

## Stages

Each stage reads files and writes files, so you can rerun one alone with `.venv/bin/python -m hone STAGE`.

| Stage | Reads | Writes |
|---|---|---|
| `hone spec` | designs/modulator.toml, the limits file | a summary of the design, or an error naming the bad field (exit code 2) |
| `hone devices` | the kit's models | build/devices/, gm/Id tables of nfet_01v8 and pfet_01v8 at four corners |
| `hone size` | the design, the OTA rows of signoff/modulator.toml, build/devices/ | designs/modulator/sizes.toml (committed, generated) |
| `hone netlist` | the sizes | build/netlist/CELL.spice from the jinja2 templates in hone/netlist/templates |
| `hone layout` | the sizes | build/layout/CELL.tcl, then build/gds/CELL.gds through Magic |
| `hone check guard-ring` | a GDS | PASS or FAIL for the p+ ring around the OTA input pair |

`make size` reruns the device tables and the sizing and rewrites the committed sizes file. Commit it
with the change that moved it.

## The OTA

`dsm_ota` is a fully differential folded cascode with a pfet_01v8 input pair at VCMI, NMOS folding
sources set by the CMFB input, and wide-swing cascode bias from IBIAS. The input pair is a common-centroid
array with dummies, in its own well tied to its source, inside a p+ ring on VSS.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | Differential input, common mode at VCMI (0.3 V) |
| OUTP, OUTN | output | Differential output, common mode at VCM (0.8 V); OUTP rises with INP |
| CMFB | input | Gate of the NMOS folding sources, driven by the integrator's switched-capacitor CMFB |
| IBIAS | input | 10 uA into the cell |
| VDDA | supply | 1.62 V to 1.98 V |
| VSS | ground | Common ground |

Its bench, benches/ota.sp, gives it the first integrator's feedback factor (0.83) and load (0.6 pF per
output) with an ideal common-mode loop. The rows are the design's own budget in signoff/modulator.toml.

| Row | Limit |
|---|---|
| ota_gain | at least 60 dB |
| ota_loop_ugf | at least 120 MHz |
| ota_phase_margin | at least 60 degrees |
| ota_swing | at least 0.75 V differential peak |
| ota_current | at most 450 uA |

The figures of the last sign-off run are in build/signoff/modulator/report.json and build/signoff/modulator/spec/table.md.

## Tests

`make test` runs pytest on tests/. Test inputs that the project writes are in tests/cases/. The planted
faults that signoff tries are patches in tests/faults/, each named by a `[[fault]]` entry of
signoff/modulator.toml.
