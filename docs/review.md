# plaquant — review table

Each serious finding of the design review (the review of the first plan, findings D1–D7) and of the second
review of the plan (cases R2-n), with the bench, row or test that covers it and its state now. "Built"
means the bench or test exists and runs in CI; whether its row is met is in the README's results table and
in signoff/pending. This is the project's one review table: the cases of the second review are entered
here (R2-n) rather than in a file of their own.

| id | finding, in short | covered by | state |
|---|---|---|---|
| D1 | The search stops on the highest code below vin, so a plain search leaves a one-sided error of 0 to −s, and the held code's step drift adds to it at slow, 1.62 V. | trim bench: the tester holds vin at T_k + s_k/2 (centred search); trim_residual (locked row); the bench prints each comparator's step at the trim condition and at the run's (step_trim_k_mv, step_run_k_mv) | built; trim_residual met on the schematic at slow, both temperatures, 40 samples: −5.15 … +4.49 mV (signoff run, 2026-12-24) |
| D2 | One comparator cell serves taps from 0.8 to 1.5 V, and the trim step scales with the pair's I/gm, 3–4.5 : 1 across the taps. | the comparator's bank size is a cell parameter set per tap in netlist/plaquant.spice; the trim bench prints the steps of taps 1, 8 and 15 (and all others) | built; steps 4.36–4.61 mV at all fifteen taps at tt (trim bench, no mismatch); at slow within −17 … +5 % of the trim condition's (the trim fixture run by hand at slow, seed 1, not kept; the trim bench prints these steps in every run) |
| D3 | The shared vin pin's kickback through a 100 Ω driver is 15 times what a private source per comparator sees. | the trim fixture drives each comparator through 15 × 100 Ω and 1/15 of the vin line's capacitance; model_agreement (locked) and driver_shift (project row) compare it with the macro | fixture built; agreement bench and driver_shift not built yet (pending); an exploration deck (not kept) gave 5.5–7 mV of driver shift at tap 15 against the 2 mV budget (pending) |
| D4 | An agreement row that compares the fixture with itself can't fail. | agreement bench: model thresholds from the fixture's codes 0 and 7 against the whole macro's thresholds through dout; fault F2 must fail it | not built yet: waits for the model (pending) |
| D5 | The CI budget left out the planted faults and undercounted the model runs. | .ci/run (make check) prints each configuration's elapsed time; the closing note of each change records CI's time | built |
| D6 | An undecided comparator behind a NAND SR latch reads 1/1 and gives a full-scale sparkle; a slow latch leaves µV inputs undecided at 200 MS/s. | the comparator's NOR SR latch reads 0/0 while undecided; metastable (project row): vin within 1 µV of comparator 8's threshold at slow, 100 and 200 MS/s, codes 7 or 8 only | built; metastable met at slow, 100 and 200 MS/s: no code but 7 and 8, vin 0.305 µV from the threshold (signoff run, 2026-12-24) |
| D7 | The 200 MS/s budget assumed 50 % duty and the cold end; NMOS evaluation in this kit is slower hot. | phi_or_margin and or_settle_margin at both temperature ends of every corner (at = {temp = [-40, 85]}); ramp200 at 45/55 % duty and at slow, 85 °C among the recorded crossings | encoder rows met on the schematic at all six points (worst phi_or margin 206 ps, fast, 85 °C); encoder done 1.94 ns after clk falls at slow; the crossings' make target not built yet (pending) |
| R2-1 | The trim bank needs MIMs far below the kit's smallest drawable size (2 µm × 2 µm, about 9.5 fF); ngspice simulates any size and the comparator is never drawn, so no check sees it. | the bank is built from drawable MIMs behind a series MIM with a fixed shunt MIM, so one code changes the latch node's load by a fraction of a unit; `make netlists` refuses any cap_mim_m3_1 under 2 µm or over 30 µm a side, at each cell's defaults and at every instance's own parameters (plaquant/netlist.py, tests/test_netlist.py); the project's rows mim_smallest_side (≥ 2 µm) and mim_largest_side (≤ 30 µm) print the extremes of every MIM side in the build (bench mims) | fixed: smallest side 2 µm, largest 22 µm; the step is 4.36–4.61 mV at all fifteen taps at tt |
