# CI budget

`.ci/run` aims to end within 60 minutes on 2 cores and never passes 100. This page shows where its time
goes, so that you can see what a new bench or test costs before you add it.

## The last measured run

The run is `.ci/run` on a clean clone of commit d329d2b with a copy of shared/ beside it, held to 2
cores with `taskset -c 0,1`, with CI=true and an empty HOME. It ended in 2412 s, 40 minutes. `.ci/run`
prints the seconds before each stage, pytest prints its 15 slowest tests and signoff the seconds of
each check.

| Stage | Seconds | Share |
|---|---|---|
| Debian packages, tools and the Python environment | 66 | 3 % |
| device tables, loop files, netlists, layouts, extraction and merge (`make devices build`) | 21 | 1 % |
| pytest, 826 tests and 4 listed misses | 1146 | 48 % |
| signoff lock, pex, LVS and DRC | 16 | 1 % |
| signoff spec, every bench at three corners and the mismatch samples | 926 | 38 % |
| signoff faults, each rebuilt through `make build` | 237 | 10 % |

The make stage is what is left of the total after the others.

## The largest items

| Item | Seconds | What it runs |
|---|---|---|
| settle bench in signoff spec | about 900 of 926 | 3 corners and 20 mismatch samples, 23 runs of up to 84 s of CPU each on 2 cores |
| tests/test_sizing.py::test_committed_sizes_match_a_fresh_sizing | 325 | `hone size` into a scratch file, with the settle bench on the schematics at four corners |
| tests/test_settle_bench.py::test_summing_nodes_sit_at_vcmi_at_the_end_of_p2 | 195 | the settle bench on the schematics at three corners |
| halved_tail in signoff faults | part of 237 | a rebuild and the settle bench at three corners |
| tests/test_cmfb_planted.py | 103 | a rebuild with the planted CMFB and one settle run at ss_hot |
| tests/test_sizing_comparator.py::test_offset_sigma_against_the_bench_thresholds | 73 | the comparator bench in 20 mismatch samples on the schematic |
| tests/test_merged_netlist.py::test_merged_netlist_simulates_as_magic_netlist | 71 | the OTA bench on Magic's netlist and on the merged copy |
| tests/test_settle_review_case.py | about 110 | the settle bench on the review's capacitive integrator, four cases |

The settle bench steps each integrator up and down, so each of its runs holds four transients of 24
warm clocks. It is the largest single cost of CI, in signoff, in the sizing test and in the planted
cases.
