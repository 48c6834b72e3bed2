Design review findings
======================

This table follows the findings of the design review of the architecture, the cases of the second
review of the plan and the cases filed against the landed cells, through the project. For each it gives the failing case, its severity, the fix
and the test or run that covers it. Where the part that the finding bears on is not built yet, the table
names that part and says that no test covers the finding yet. The figures in the failing cases are the
reviewers' own, from the runs that the design review describes.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The SNDR row is a lottery over its gated frames: one 2048-point frame of the ideal loop scatters by
       1.6 to 1.7 dB around 59.1 dB, so all eleven planned frames pass in about 3 % of designs.
     - serious
     - The SNDR row is gated at the three corners only; mismatch runs of SNDR move to the
       characterisation; the loop study picks the NTF for the best mean.
     - The loop study, ``.venv/bin/python -m hone.loop.study scatter``, gives the mean, sigma and 1st
       percentile of the 2048-point figure over 2000 frames for each NTF, chooses the NTF for the best
       mean and gives the chance that all three corners pass (doc/loop.md, section "SNDR spread at
       the bench's conditions"). tests/test_loop_study.py tests its statistics. The row itself
       stands on the pending list as modulator:spec:sndr until the modulator is assembled.
   * - 2
     - The PMOS input pair has no bias point at VCM: with its gate at 0.9 V the tail has no headroom.
     - serious
     - The OTA input sits at VCMI = 0.3 V. The sizing widens the input pair until the tail keeps its
       margin at ss, -40 C, 1.62 V.
     - tests/test_saturation.py::test_signal_path_saturated runs the operating point of the built netlist
       at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V and fails unless the tail and every device of the
       signal path keep 50 mV of saturation margin.
   * - 3
     - The summing node settles at the reference common mode, not at VCM.
     - serious
     - VCM is both the input and the reference common mode.
     - tests/test_settle_bench.py::test_summing_nodes_sit_at_vcmi_at_the_end_of_p2 reads the summing
       nodes of both integrators at the end of P2E after the largest step at tt, ss_hot and ff_cold and
       fails unless each pair sits at VCMI within the headroom that its own OTA's tail and input pair
       leave in their operating point.
   * - 4
     - The settling budget left out the charge kick and slewing, so a 60 uA tail misses the window.
     - serious
     - The first OTA got a tail of 150 uA from the transient of the largest step. On the extracted
       dsm_integrator1 the settle bench then read 0.45 % at ss_hot, because the wiring loads each output
       with about 250 fF more than the OTA bench's 0.6 pF, so the tail is now 200 uA (0.078 % at ss_hot
       in the sign-off run of commit 428a548). hone size records the slew rate and the linear settling
       time against the 18 ns window.
     - hone size runs benches/settle.sp, the largest step of each integrator's own input with its
       charge kick and slewing, on the schematics of both integrators at ss_hot, tt, ff_cold and ss,
       -40 C, 1.62 V and writes each error beside the 0.05 % budget into the sizes file. signoff judges
       the specification's rows settling (three corners) and settling_mismatch (20 samples at tt) and the
       own row integrator1_settling on the extracted cells. tests/test_settle_bench.py checks the bench
       against exp(-T/tau) on single-pole stand-ins of both integrators, with either one the slower, and
       tests/test_settle_review_case.py against the review's run.
       tests/test_sizing.py::test_settling_against_hand_figures compares the OTA's slewing and linear
       settling estimate with a hand calculation.
   * - 5
     - The optimiser would leave settling exactly at the limit before layout.
     - serious
     - The optimiser works to guard bands and extracts the best trial before committing it.
     - Not covered yet: hone optimise is not written. The sizing of this part guards the OTA rows
       (UGF times 1.3, swing times 1.1), and signoff judges those rows after extraction.
   * - 6
     - The OTA noise source of the SNDR bench is far too small, by 1/32 for flicker and about 1/360 for
       thermal noise.
     - serious
     - Thermal noise uses the closed-loop aliased variance, flicker noise OSR times its in-band variance.
     - Not covered yet. The noise sources come with the sizing of the integrators (hone:sizing:noise_sources).
   * - 7
     - CI would overrun 60 minutes on 2 cores with sixteen SNDR-length runs.
     - serious
     - The SNDR Monte Carlo leaves CI; the SNDR bench keeps its step at 1 ns or more.
     - .ci/run prints its wall time. The SNDR-length benches are not written yet, so the finding's runs are
       not covered yet.
   * - 8
     - Slow and cold at low supply stops the mid-rail switches and the tail.
     - serious
     - ss, -40 C, 1.62 V is a sizing corner.
     - The OTA part is covered by tests/test_saturation.py at that corner (see finding 2). hone size reads
       the on-resistance of every switch of dsm_integrator1 from an ngspice operating point at ss_hot
       and at that corner and writes each miss into the sizes file. Every transmission gate misses its
       2 ns time constant there, and the switches are not shrunk to hide it. The crossing runs stand on
       the pending list as hone:corners:crossings with those figures.
   * - 9
     - The comparator bench measures nothing for one polarity, because the SR latch powers up in an
       arbitrary state.
     - serious
     - The bench first drives the opposite decision.
     - benches/comparator.sp decides 1 mV above the threshold after a low decision and 1 mV below it
       after a high one, and a missing edge of D or DB fails its measure and voids the run.
       tests/test_comparator_bench.py::test_latch_that_misses_a_decision_fails runs stand-ins that
       never decide, decide only low and decide only high, and each fails. signoff judges
       comparator_delay on the extracted dsm_comparator at the three corners.
   * - 10
     - The locked pending list could not cover a fault whose row still fails.
     - serious (flow)
     - The locked list allows modulator:faults:NAME beside hone:fault:NAME.
     - signoff's lock check in every run of make test compares signoff/pending with the locked list.
       The halved_tail fault, tests/faults/halved_tail.patch, rebuilds through ``make build`` and must
       fail the settling row in signoff's faults check. The row passes without it, so neither
       hone:fault:halved_tail nor modulator:faults:halved_tail stands on the pending list.
   * - 11
     - The first coefficients broke the swing row: the second integrator peaks at 80 % of the swing at
       ss_hot.
     - minor
     - a1 of about 0.16 and a2 of about 0.5, scaled to 60 % of the swing.
     - hone loop scales both integrators to 60 % of the swing of their own OTA and realises the
       ratios in whole units (doc/loop.md, section "Range scaling").
       tests/test_loop_scaling.py::test_scaled_peaks_sit_on_their_targets and
       ::test_loop_meets_the_swing_targets check the peaks, and ::test_peaks_against_pydsm compares
       them with pydsm. Each OTA's swing row, ota_swing and ota2_swing, holds the 0.75 V that the
       scaling assumes at the three corners after extraction. The integrator_swing row on the
       transistor-level modulator is not built yet.
   * - 12
     - The zero-gain stretch row cannot resolve its figure from one frame each.
     - minor
     - The row stays a stretch row; the characterisation averages frames.
     - The loop study, ``.venv/bin/python -m hone.loop.study zeros``, gives the behavioural reference
       of the row from eight averaged frames against single frames (doc/loop.md, section "Zero
       gain"). The zeros bench comes with the assembled modulator.
   * - 13
     - The swing bench judged integrator 2 against the swing of OTA 1, so a smaller second OTA passed at
       63 % while it stood at 77 % of its own swing.
     - serious
     - Integrator 2 uses its own cell dsm_ota2, and the swing bench divides each integrator's peak by
       the swing of its own OTA.
     - dsm_ota2 is a cell of its own with its own sizes, bench (benches/ota2.sp) and rows, ota2_swing
       among them, which signoff judges at the three corners after extraction; dsm_integrator2 places
       it. The swing bench of the assembled modulator is not written yet, and its rule stands in the
       reason of modulator:spec:integrator_swing on the pending list.
   * - 14
     - A 1 mV step around zero measures offset, not decision time: a sample with its threshold at
       +4 mV decides +1 mV low again and has no delay.
     - serious
     - The bench finds each sample's threshold by bisection over a fixed number of decisions, then
       steps 1 mV above and below it, each after the opposite decision.
     - benches/comparator.sp bisects over 200 mV in 14 trials and prints threshold_mv.
       tests/test_comparator_bench.py::test_threshold_and_delay_of_a_known_latch gives an ideal latch
       an offset of +3 mV and -3 mV and fails unless the threshold is within the bisection's 12.2 uV
       and the delay within 2 %. signoff judges comparator_delay_mismatch in 20 samples at tt.
       tests/test_sizing_comparator.py::test_offset_sigma_against_the_bench_thresholds compares the
       sizing's offset sigma with the spread of the bench's thresholds over 20 samples.
   * - 15
     - The common-mode loop of the integrator can ring: an ideal continuous CMFB of gain 4 rang
       between 0.71 V and 0.82 V, where gains of 1 and 0.5 settled to 0.011 %.
     - serious
     - A switched-capacitor CMFB, whose gain from output common mode to the CMFB gate is the divider
       CC/(CC + CMG's own capacitance), about 0.17, and an own row for the integrator's common mode.
     - signoff judges integrator1_common_mode, the output common mode off VCM at the end of P2E after
       the largest step, on the extracted dsm_integrator1 at the three corners. tests/test_settle_review_case.py
       runs the review's capacitive integrator with an ideal CMFB in the settle bench: gain 4 reads
       99 mV against 6 mV at gains 1 and 0.5. tests/test_cmfb_planted.py plants CC at 30 units, for
       which the layout widens the band, and the settle bench read 5.74 % of settling error at ss_hot
       in its run on commit c90d957.
   * - 16
     - The SR latch makes the comparator repeat its last decision: with the NAND SR latch on the latch
       outputs, the review's quick StrongARM decided +4 mV the wrong way after a low decision.
     - serious
     - Two inverters buffer each latch output, so both outputs see the same load whatever the SR
       latch holds.
     - dsm_comparator has the two inverters on each output. The bench also repeats each 1 mV decision
       once and withholds delay_ns unless the comparator keeps it.
       tests/test_comparator_review_case.py runs the review's latch on the bench: buffered, it decides
       in 1.29 to 1.34 times the review's figures at the four corners (the bench counts to the later
       of D and DB and steps 1 mV), and unbuffered it fails at tt.
       tests/test_comparator_bench.py::test_hysteresis_above_1_mv_fails and
       ::test_opposite_hysteresis_above_1_mv_fails fail stand-ins with 4 mV of hysteresis in either
       sense. tests/test_comparator_planted.py drives the SR latch from the latch outputs in a copy,
       rebuilds it through ``make build`` and fails unless the bench fails on the extracted cell.
   * - 17
     - The extracted netlists would not fit the benches into CI: Magic's netlist of dsm_ota holds each
       of its 217 fingers as a device, its DC sweep fell back on gmin stepping at every point, and
       an input offset of 1.1 mV from the wiring moved the swing figure out of the OTA bench's sweep.
     - serious (budget)
     - Every cell is extracted with capacitance only and simulated from a merged copy with one kit
       device for each group of parallel fingers. The netlist with wire resistance is compared once,
       outside CI. The OTA bench reads the input offset first and centres its DC sweep on it.
     - tests/test_merge.py tests the merge. tests/test_merged_netlist.py::test_merged_netlist_simulates_as_magic_netlist
       runs the OTA bench at ss_hot on the merged copy and on Magic's netlist and fails if a figure
       differs by more than 0.01 %. tests/test_ota_bench.py::test_swing_and_gain_under_offset gives
       the stand-in OTA an offset of +3 mV and -3 mV and fails unless the swing stays within 1 %.
       doc/wire_resistance.md records the OTA figures on the resistance netlist and the spec check's
       time before and after the merge.
   * - 18
     - A merge that summed the finger widths into one device with nf set to the count changed the
       devices away from tt, since the kit's threshold shift and NMOS mismatch depend on the width
       given.
     - serious
     - Each group keeps the finger's width, with ``m`` and ``mult`` set to the count. The schematic
       netlists that hone writes and the sizing's own decks use the same form.
     - tests/test_merge.py::test_swapped_fingers_merge_on_the_first_finger_sides and
       ::test_unlike_fingers_stay_apart check the width, length and counts of the merged devices.
       tests/test_netlist.py::test_fingers_as_one_finger_width_with_m_and_mult checks the schematic
       form. The second simulation of finding 17 runs at ss_hot, away from tt.
   * - 19
     - With the ``extracted`` key set, ``signoff extract`` returns the project's own file, which is
       missing on a clean clone and stale after a layout change.
     - serious (flow)
     - ``make build`` extracts with ``-D merged=``, which blanks the key, then merges. The
       no_guard_ring fault rebuilds through ``make build``. The resistance run uses ``-D merged=`` too.
     - tests/test_merged_netlist.py::test_wider_wire_changes_merged_wiring widens one wire of the OTA
       layout in a copy, runs ``make build`` and fails unless the wiring capacitance of the merged
       copy changes. The resistance run in doc/wire_resistance.md quotes the resistor count of its
       pex item.
   * - 20
     - The passive adder formed its sum in phase 1, after the comparator had latched, so the comparator
       decided on the previous clock's sum and the ideal 1-bit loop gave -5 dB SNDR.
     - serious
     - The adder's common node is reset in phase 1 and its bottom plates follow u, x1 and x2 in phase 2.
     - hone.loop.simulate decides each feed-forward bit from the sum of the present input and the
       states that the last phase 2 left, and tests/test_loop_simulate.py steps those equations by
       hand. ``hone loop --design designs/feedforward.toml`` writes the adder's phases, reset in P1
       and summing in P2. The adder circuit is not built yet (hone:phase2:feedforward_layout).
   * - 21
     - The clock rows guarded P1 and P2 while charge moves only in P1E and P2E, so a 3 ns lead passed
       and left the integrator a 15 ns window.
     - serious
     - The clock bench measures the high times of P1E and P2E, bounds the lead, loads every output
       with 100 fF of wiring, and the settle bench runs with the shortest measured P2E window.
     - Not covered yet. The clock cell and its bench are not built (hone:cell:dsm_clocks). The settle
       bench runs with the planned 17.43 ns window of the clock cell at ss_hot.
   * - 22
     - Nothing could fail a ZOPT or DAC gate that does not gate.
     - serious
     - The clock bench runs ZOPT low and then high with D alternating, and fails unless every gated
       output is high only while its gate input is high.
     - Not covered yet. The clock cell and its bench are not built (hone:cell:dsm_clocks).
   * - 23
     - The 1-bit feed-forward loop cannot show no tone in its loop-filter input, and a check against
       the in-band median or highest bin passes a loop that has one.
     - serious
     - The check compares the tone bin with the shaped noise at its own frequency, must pass with the
       3-bit quantizer, and records the 1-bit result as a limit of one bit.
     - hone.loop.tone divides the spectrum of u - v by the NTF and compares the tone with its own
       shaped floor. tests/test_loop_tone.py tests it on synthetic spectra, one with the tone below
       the band-edge bins, and runs the feed-forward loop with 8 levels, which holds no tone at -6 and
       -3 dBFS with the design's zeros over the (1-z^-1)^2 denominator. The 1-bit loop (+34.7 dB) and
       8 levels on the design's 1-bit denominator at -3 dBFS (+17.8 dB, overloaded) stand as listed
       misses. doc/loop.md, section "No tone in the loop-filter input", gives the study's figures.
   * - 24
     - The plan compared the swings of the two loops at different coefficients.
     - moderate
     - The loops are compared after range scaling.
     - ``.venv/bin/python -m hone.loop.study feedforward`` scales both design files as ``hone loop``
       does and gives their coefficients, CI1 and peaks at -6 and -3 dBFS (doc/loop.md, section
       "Range scaling and the adder"): a1 of 0.276 against 0.154, and CI1 of 29 units against 52.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Rule for the part
     - State
   * - 1
     - The swing bench judges integrator 2 against the linear swing of integrator 1's OTA, so a smaller
       second OTA can pass at 63 % while it stands at 77 % of its own swing.
     - The second integrator's OTA is its own cell with its own sizes. The swing bench sweeps both OTAs
       at each corner, divides each integrator's peak by the linear swing of its own OTA and reports the
       larger ratio.
     - dsm_ota2 is built as a cell of its own with its own sizes and rows (finding 13). The swing bench
       is not written yet, and the rule stands in the reason of modulator:spec:integrator_swing on the
       pending list.
   * - 2
     - The comparator mismatch bench applies 1 mV around zero, so an ordinary offset of a few mV stops the
       measured decision and voids the sample.
     - In each sample the bench first finds the comparator's threshold, then applies 1 mV above and below
       it, each from the opposite decision, and fails the sample if either output edge is missing.
     - benches/comparator.sp follows the rule (findings 9 and 14), and signoff judges
       comparator_delay_mismatch with it in 20 samples at tt on the extracted dsm_comparator.

Cases filed against the landed cells
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Rule for the part
     - State
   * - 1
     - Unequal wiring of its sides made the extracted dsm_integrator1 read 0.107 % at ss_hot stepping
       down (signoff sim of the settle bench, commit b785f45).
     - The settle bench steps both ways, and the layout mirrors the sides.
     - Both directions hold 0.1 % (doc/integrator1.md).
