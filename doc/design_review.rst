.. ------------------------------------------------------------------
.. design_review.rst   the plan's review findings and their cover
.. ------------------------------------------------------------------

plaquant design review
======================

1. Findings
-----------

The table below holds every serious finding of the reviews of the plan: D1 to D7 from the review of the
first plan, R2-1 from the second, R3-1 to R3-6 from the review of the plan as changed after the first
landing, and R4-1 to R4-8 from the review of the landing with every bench (R4-2, R4-3 and R4-6 belong to the
drawn comparator and ladder, which are not built yet). Severity is *binding* where a locked row would be judged wrongly or missed, *gate* where a check
or fault would pass or fail for the wrong reason, and *budget* where a block or CI budget does not hold.
The last column names the bench, row or test that covers the case and the run that last judged it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The search keeps a bit while vin reads above the threshold, so it stops on the highest code below
       vin and leaves an error of 0 to −s. Held at slow and 1.62 V, the step drifts by 25 to 30 %, so a
       comparator trimmed three codes from mid ends at −10 to −14 mV.
     - binding
     - The tester holds vin at T_k + s_k/2 during the search (error within ±s/2), and the step at every
       corner stays within ±25 % of its trim-condition value.
     - trim_residual (locked row) on the trim bench, which prints the run condition's step of each comparator
       whose code is not 4; the model bench is to measure the steps at both conditions (codes 0 and 7).
   * - D2
     - One comparator cell serves taps from 0.8 to 1.5 V of common mode, and the trim step scales with the
       pair's I/gm, which spreads 3 to 4.5 : 1 across the taps.
     - binding
     - The bank's series MIM (cs_w) and the tail width (wt) are cell parameters set per tap in the macro
       netlist.
     - trim_residual; the per-tap steps of tester.NOMINAL_STEP_MV (the trim fixture at tt, nominal die).
   * - D3
     - The fifteen tails kick the one vin pin through its 100 Ω driver, fifteen times what a private source
       per comparator sees, so a fixture with private sources judges a circuit that is not the macro.
     - binding
     - The trim fixture drives each comparator through 15 × 100 Ω and 1/15 of the vin line's capacitance.
     - driver_shift (project row) on the agreement bench; model_agreement (locked).
   * - D4
     - An agreement row that compares the fixture's model with the same fixture cannot fail.
     - gate
     - The model's thresholds come from the fixture's codes 0 and 7, the transistor thresholds from the
       whole macro at code 4 through its vin pin and dout.
     - model_agreement (locked) on the agreement bench, once the model is built; fault F2.
   * - D5
     - The CI budget left out the planted faults and undercounted the model's runs.
     - budget
     - A CPU-time table with every item, faults included.
     - .ci/run prints its wall and CPU minutes.
   * - D6
     - An undecided comparator behind a NAND SR latch reads 1/1 and gives a full-scale sparkle, and a slow
       latch leaves inputs within tens of µV undecided at 200 MS/s.
     - binding
     - The comparator's NOR SR latch reads 0/0 while undecided, and regeneration τ ≤ 60 ps at slow.
     - metastable_code_errors and metastable_resolution (project rows), slow, 100 and 200 MS/s.
   * - D7
     - The 200 MS/s budget assumed 50 % duty and the cold end, while NMOS evaluation in this kit is slower
       hot.
     - binding
     - Both clock phases are budgeted at 2.25 ns, and the encoder rows run at both temperature ends of every
       corner.
     - phi_or_margin and or_settle_margin at six points; ramp200 at 45 and 55 % duty and at slow, 85 °C in
       the crossings table.
   * - R2-1
     - The trim bank needs MIMs far below the kit's smallest drawable size (2 µm × 2 µm); ngspice simulates
       any size and no DRC sees the comparator.
     - binding
     - Drawable units behind a series MIM with a fixed shunt MIM; the build refuses any cap_mim_m3_1 under
       2 µm or over 30 µm a side.
     - mim_smallest_side and mim_largest_side (project rows); tests/test_netlist.py.
   * - R3-1
     - Once the encoder is simulated from its layout, an F1 patch to the schematic alone either fails LVS or
       leaves the good layout in the run, so F1 is lost.
     - gate
     - The F1 patch changes the drawn copies too, and its build remakes schematics, netlists and layout.
     - Both F1 entries, judged on the faulted extraction. In the CI run of commit 802f468 the entry on
       replica_lag is caught (−21.2 to −52.5 ps over the six points); the entry on phi_or_margin is a listed
       miss (230 → 206 ps at fast, 85 °C), in signoff/pending.
   * - R3-2
     - A replica copy drawn as a short stub cannot be both LVS-clean and large enough to move replica_lag.
     - gate
     - F3 is one replica copy drawn without one of its OR gates.
     - F3 with fails = "lvs" in signoff/encoder.toml, caught in the CI run of commit 802f468.
   * - R3-3
     - Crossing the complement bank's bits 1 and 2 leaves codes 0 and 7 unchanged, so no model figure moves
       and the code-4 shift stays inside the 5 mV row.
     - gate
     - F2 drives the q-side bank's MSB switch from tb2 instead of trim2, so codes 0, 7 and 4 carry 3, 4 and
       7 q-side units.
     - The bank row (project row, ±1 mV) with F2 as its [[fault]] entry: caught in the CI run of commit c6e4799
       (bank_bow −2.02 to −2.54 mV at tt, slow and fast). One recorded run of
       the agreement bench at tt on a copy with F2 applied (2026-12-25) moved threshold_gap_worst_mv
       from 0.84 to 2.78 mV, inside the ±5 mV row: F2 is not caught by model_agreement, because the
       bank bench measures code 4 only 2.0 to 2.5 mV off the faulted line, not the 7.7 mV that the
       units alone predict (signoff/pending, f2-model-agreement).
   * - R3-4
     - The CI table summed to 289 CPU-min and a 6-minute build, well over 120 minutes on a 2-core machine.
     - budget
     - The model fixture at the loosest trtol within 1 mV, the trim bench at ≤ 40 s a run, the agreement
       bench bracketed from the fixture, and CI held to ≤ 200 CPU-min.
     - .ci/run's wall and CPU minutes: the CI run of commit 802f468, 29.7 minutes on 8 cores and 189.3
       CPU-minutes without the model, logic, flow, bank and trim_macro benches; the CI run of commit c6e4799 with all of them, 100.0 minutes on
       8 cores and 635.9 CPU-minutes on a machine about twice as slow (the model 120 runs of 76 to 127 s
       on average, the trim bench 80 runs of 118 s). Not met:
       signoff/pending, ci-time, model-bench-time and trim-bench-time, with the attempts.
   * - R3-5
     - With 0.45 mV of noise and VOTES = 5, about 4.6 % of searches end one code from the die's best, so a
       bench that requires exact codes on noisy dies fails correct logic.
     - gate
     - Exact codes on noiseless dies; on noisy dies a neighbouring code is accepted where the search level
       lies within 3σ of the boundary between the two.
     - The logic bench (logic_bench_failures, logic_reset_unknowns) and fault F4 against it: in the CI run of commit c6e4799 the bench passed
       (0 failed cases of 1635 searches, 743 of them, on noisy and boundary dies,
       ending on an accepted neighbour; 0 unknown outputs)
       and F4 failed it (1635 failed cases).
   * - R3-6
     - Found by simulation: on the nominal die at code 4 the macro's thresholds sit +1.4 to +6.5 mV above
       the trim fixture's, rising with the tap, because comparators that decide early kick the shared pin
       while the one at its threshold still resolves.
     - binding
     - Keep the decision's kick off the input in the comparator, so that a threshold no longer depends on
       its neighbours' decisions.
     - fixture_gap and driver_shift (project rows) on the agreement bench at every corner: −0.5 to +1.0 mV
       and −1.0 to +0.5 mV in the CI run of commit 802f468.
   * - R4-1
     - CI on a clean clone of 7707722 took 653 CPU-min and 105.7 minutes on 8 cores, 14 minutes from the
       landing's limit; a 2-core machine needs about 330 minutes. The first count table costed a
       whole-macro conversion at 1.7 CPU-s.
     - budget
     - Every bench prints its count and CPU line in each run folder; `make check` ends with a table of
       runs, counts and CPU-min per bench built from them and fails without them; counts cut where work was
       repeated or overpaid, and bypass in the simulations, each measured (doc/failures.md, CI held to
       counts).
     - The cost table and .ci/run's totals: the CI run of commit 8bde3c9, 247.6 CPU-minutes and 40.8
       minutes on 8 cores, the model 88.1 and the trim bench 57.7 of them. Not met: signoff/pending,
       ci-time, with the attempts.
   * - R4-2
     - The drawn input pair as ABBA from two nf = 2 devices puts about 1.2 fF more diffusion, and with
       abutted dummies over 2 fF more, on one integration node: 13 to 50 mV of systematic offset that
       neither the schematic nor LVS sees.
     - binding
     - None yet: the comparator is not drawn. Its layout will give each input device source-drain-source
       fingers with the drain inside, a two-row cross-quad and dummies on the tail only.
     - Not covered yet: the comparator's own row in its analog configuration comes with the drawn
       comparator (signoff/pending, drawn-core).
   * - R4-3
     - Once comparator_k has a layout key, F2's patch (schematic only) fails LVS first or leaves the bank
       bench on the unpatched extraction, and the fixture looks for instances named comparator.
     - gate
     - None yet: F2 changes the layout's bank table too once the comparator is drawn.
     - Not covered yet (signoff/pending, drawn-core).
   * - R4-4
     - Two decisions either side of a threshold give one equation in two unknowns (the threshold and τ),
       and a level change leaves 8.9 % of itself at the next decision at slow.
     - budget
     - Interpolation from regeneration times, τ 40 ps, inside the bisection's own windows, tried: it took
       more conversions than bisection (24 and 23 against 22 and 22 on two slow dice), because the early
       decisions carry the operating point's ladder transient and every decision moves with the earlier
       decisions by 0.2 to 0.4 mV. Not kept; bisection stays.
     - The trim bench on slow samples 1 and 2 at 85 °C, with and without (doc/failures.md, CI held to
       counts).
   * - R4-5
     - The kick filter's res_high_po was 1 µm wide, not one of the kit's five widths, and no check sees it.
     - gate
     - 1.41 µm wide, 3.26 µm long (1.03 kΩ, as before); `make netlists` refuses any res_high_po width that
       is not one of the kit's five, and the row res_high_po_widths counts them.
     - res_high_po_widths (0 of 68 in the CI run of commit 8bde3c9) and tests/test_netlist.py.
   * - R4-6
     - The floorplan's 20 µm comparator pitch cannot hold two 22 µm input MIMs, so the vin, clk_cmp and
       th/tl estimates assume a column that the cell can't fit.
     - binding
     - None yet: the drawn comparator sets the pitch and the estimates follow it.
     - Not covered yet (signoff/pending, drawn-core).
   * - R4-7
     - Offset σ before trim at slow over 40 samples is 3.7 to 4.6 mV at taps 12 to 15 against the plan's
       3.5 mV, with a mean of +2 to +4 mV, so the four downward codes cover the mean and about 3σ at tap 15.
     - budget
     - Not mended: `make check` prints each comparator's offset mean and σ over the trim runs, and the
       budget miss is listed with its figures.
     - signoff/pending, offset-sigma: in the CI run of commit 8bde3c9, σ 3.53 to 4.10 mV at taps 4, 9 and
       12 to 15 at −40 °C and 3.62 to 4.55 mV at taps 4, 8 to 10 and 12 to 15 at 85 °C.
   * - R4-8
     - The trim fixture's log prints "doAnalyses: Too many iterations without convergence" at the first pause
       after each tran, which the error filter did not match.
     - gate
     - Cause: ngspice prints any pending message in place of the pause's own, and the operating point's
       first Newton attempt, which gmin stepping then completes, leaves that one. plaquant/spice.py now fails
       a run on any doAnalyses line that is not followed by a pause.
     - tests/test_spice.py, a pause line and an aborted analysis.

