# plaquant — design failures

Each failure met while building the macro: what failed, its cause, its fix, and the run that showed it.
Runs are on the schematic, on 2026-12-24 unless a section says otherwise, in scratch folders under build/work/ that are not kept
(exploration decks and scripts there are not part of the project).

## Ladder and comparator

- **Trim bank on the output nodes: step not stable over corners.** The step rose 54 % at tap 15 from
  27 °C / 1.8 V to 85 °C / 1.62 V. Cause: the outputs' load enters the decision through the latch's own
  gain, which follows temperature and supply. Fix: the bank sits on the integration nodes p/q, where the
  step moved 5 % between the same conditions. Run: single-comparator exploration decks, tt and slow.
- **Standard-Vt latch: τ = 150 ps at slow.** Cause: the latch's metastable point is at about 0.72 V at
  1.62 V, −40 °C, where a standard nfet is nearly off. Fix: lvt cross-coupled pairs (NMOS W 4, PMOS W 3
  L 0.35): τ 37–44 ps at slow. Run: single-comparator regeneration decks at slow.
- **Strong tail at tap 15: offset 8 mV.** Cause: with a large pair overdrive the latch's own mismatch is
  referred to the input with little gain. Fix: the tail width is a per-tap parameter (wt, 2 µm at tap 1 to
  0.65 µm at tap 15), so the pair's overdrive stays alike: 3.4 mV estimated. Run: 10-sample offset decks, tt.
- **Kickback through 15 × 100 Ω: thresholds moved by more than 60 mV.** Cause: the pair's 15–30 fC kick at
  the clock edge through the shared pin's resistance. Clocked dummy devices on the inputs gained less than
  2 ×. Fix: a 1 kΩ res_high_po and a 1 pF MIM on each input (both inputs, alike), so the kick draws on the
  local capacitor: a few mV. Run: kickback decks at tt with the trim fixture's source impedance.
- **Thresholds up to 1.4 mV wrong at ngspice's default tolerances.** Cause: with trtol = 7 the time steps
  through integration and regeneration leave that much numerical error; it looked like 4 mV of memory
  between conversions. Fix: `.options trtol=1` in the trim fixture (within 0.03 mV of a reltol 1e-5, 5 ps
  run); this doubles the time steps a cycle and is why the trim bench takes about 50 s a run. Run: accuracy
  decks against the fine-step reference, tt.
- **libngspice reads no start-up file.** Cause: the shared library ignores `.spiceinit`, so sessions ran
  without `ngbehavior=hsa` and with several threads, and wrote a `bsim4v5.out` into the working folder.
  Fix: plaquant/spice.py sources the start-up file from `SPICE_USERINIT_DIR` into each session. Run: the
  first trim bench runs.
- **First bisection after the operating point off by about 2 mV.** Cause: the ladder's slowest mode (tap
  capacitors and the comparators' input capacitors on about 3.7 kΩ) is about 10 ns, and its periodic state
  differs from DC. Fix: three warm-up conversions after each operating point. Run: trim bench, tt.
- **Clock edges of 208 ps in the trim fixture.** Cause: too weak a buffer for fifteen comparators' clock
  gates and 60 fF of line. Fix: a two-stage kit inverter chain: 66–78 ps. Run: trim bench, tt.
- **A comparator close to its threshold could still be undecided when read.** Fix: the bench reads it again
  at 4.2 ns and then takes it as at its threshold; more than three such reads in a run, or th = tl = 1,
  fail the run. Run: trim bench with 2 samples, slow.

## Encoder and replica-row generator

- **A control variable shadowed a node.** `let code` hid `v(code)`, so every measure was out of its window.
  Fix: the node is `ctab`. Run: first encoder bench run, tt.
- **`>` and `<` read as redirections** in ngspice's `let` and `while` lines ("ambiguous output redirect").
  Fix: `gt`, `lt`, `le`, `ne`. Run: the same.
- **Edges up to 120 ps off at tmax = 1 ns with default tolerances; 6 minutes a point at tmax = 10 ps.** Fix:
  `option reltol=1e-4` at tmax = 1 ns: within 3 ps of a 10 ps-step reference, about 40 s a point. Run: a
  one-cycle debug deck of cycle 12, tt.
- **Rows not precharged.** phi_and went through a NAND and two buffers, so the rows began to precharge 130 ps
  after R1 and the lowest row was at 78 % when phi_and rose. Fix: a one-stage NAND drives the phi_and line.
  Run: encoder bench, tt.
- **phi_or fell after phi_and had risen** (slow, 85 °C, first cut): the columns evaluated during precharge.
  Fix: phi_or = AND(~last copy, phi_and). Run: encoder bench, slow, 85 °C.
- **Replica lighter than row 10.** The dummy OR loads sat on a foot that was always off; copy 1 fell 8 ps
  sooner than row 10 at fast and 20 ps at slow, and R1 let row 10 sit at 81 % when phi_and rose. Fix: the
  copies' OR gates are in the real columns, and R1's four loads have drain and source at vss. Run: encoder
  bench, fast and slow.
- **Encoder done 2.16–2.28 ns after clk fell at slow (N = 3), against 2.0 ns.** Fix: a detector on R1 and a
  6 µm pull-up on phi_and, and N = 2 copies, with the phi_or NAND sized to keep the 50 ps spare at fast:
  1.94 ns. Run: encoder bench, slow, both temperatures.
- **Encoder power 0.16–0.19 mW at tt, against 0.15 mW.** Fix: keeper L 1 → 0.5 µm, OR devices 1.0 → 0.84 µm,
  column foot 3 → 2 µm, precharge 0.84 → 0.64 µm, the early phi_or fall, R1's clocked stub dropped, N = 2:
  0.147 mW. Run: encoder bench, tt.
- **Two labels on one point** merged a PMOS source with vss, and xschem exited with code 10. Fix: moved; the
  schematic writer (xschem/gen/sheet.py) refuses two nets on one point. Run: netlisting of enc_gen.

## Output latch, clock generator and the whole macro

- **Output latch clock-to-out 250 ps at tt (first cut).** Cause: the slave's storage node rose through two
  PMOS in series into about 15 fF, and clk_lat had a 122 ps edge. Fix: clk_lat driver 4/10 µm, local clock
  inverters 0.84/1.68 and 0.64/1.28, master forward inverter 1.5/3, slave gate 1.5/1.5, and the slave's own
  forward inverter drives q: 166 ps at tt, 244 ps at slow. Run: benches/out_latch.sp, tt and slow.
- **Output latch setup 102 ps from d's 50 % point at tt.** Cause: the input inverter drove the master gate
  and its forward inverter slowly. Fix: input inverter 0.84/1.68: 87 ps. Run: benches/out_latch.sp, tt.
- **clk_cmp edge 113 ps at tt (first cut).** Cause: a 12/24 µm final stage at fan-out 4.5. Fix: a 7/16
  predriver and an 18/48 µm final stage: 65 ps at tt, 88 ps at slow on the estimated load (72 ps at slow on
  the real comparators). Run: benches/clkgen.sp, tt and slow.
- **"Timestep too small" at a clock breakpoint** in the output latch bench: ngspice landed within about
  1e-24 s of a pulse's breakpoint; in a search the aborted trial left stale measures. Fix: 5 ps print step and
  a pulse width of T/2 − 76 ps. Run: benches/out_latch.sp, tt.
- **Control-section vectors vanish after `reset` and `run`.** A `let` vector belongs to the plot that made it.
  Fix: what a later run needs is kept in `set` variables. Run: benches/out_latch.sp, first try.
- **`$&` writes a vector with 6 significant digits**, 10 µV at 1.15 V, too coarse for a 1 µV search. Fix: the
  metastable search steps vin by an integer count of 80 mV / 2^18 (0.305 µV). Run: a test of `$&` before the
  metastable deck.
- **Metastable hold never at the threshold (all codes 7).** Cause: the bisection read the third conversion,
  whose comparators' input filters still carried the start-up kick history: that threshold lay 2.9 mV below
  the steady one. Fix: each trial reads the sixth conversion. Run: metastable, slow, 100 MS/s.
- **Ramp post refused a 10 µV settle-back of vin** (kickback through 100 Ω at the ramp's end). Fix: a fall of
  more than 1 mV (a fifth of a ramp step) is refused, less is not. Run: ramp on stand-in cells, tt.
- **Whole-macro decks 3.5 × slower with 10 ps print steps.** Cause: ngspice's largest step is the print step.
  Fix: 100 ps for the ramps (the same codes and clock figures as 50 ps) and 50 ps for the sine (its power
  read 1.7 % low at 100 ps) and the metastable deck. Run: ramp and sine, tt.

## The drawn encoder

All runs on the extraction of layout/encoder.tcl (capacitance only), on 2026-12-24.

- **Extracted encoder finished 2.57 ns after clk fell at slow (budget 2.0 ns), and the fast margin grew to
  339 ps.** Cause: the drawn wires. phi_and carries 31–38 fF against a 12 fF estimate, each OR column 17 fF and
  its foot node 16 fF, and the copy chain's routes about 5 fF. Fix: sizes changed in the generator and the
  layout together (row inputs 0.42 → 0.64 µm, precharge 0.64 → 1.0 µm in two fingers, keeper inverter
  0.5/0.64 → 0.84/1.26 µm, column foot 2 → 4 µm, detector n 1.26 → 2.0 µm, clkb pull-down 0.42 → 0.64 µm, MP5
  6 → 12 µm, MN4/MN5 4 → 5 µm, MN6/MN7 1 → 2 µm, MP8 3.5 → 6 µm, MN8 2 → 3.5 µm): 1.98 ns at slow and 230 ps
  of phi_or margin at fast. Run: the encoder bench at slow and fast, and one-cycle decks (not kept).
- **Encoder power 0.147 → 0.255–0.266 mW at tt, against the plan's 0.15 mW.** Cause: the drawn capacitance and
  the sizes that bring the finish under 2.0 ns. Not fixed, listed in signoff/pending (the macro's 3 mW row is
  not at stake). Run: the encoder bench at tt.
- **LVS: "port has no label".** Cause: Magic drops a label that lies on no paint of its own cell (the wire was
  in a subcell). Fix: a small square of the same metal under each label in the top cell. Run:
  `signoff run signoff/encoder.toml --only drc,lvs,pex`.
- **860 metal1 spacing errors (met1.2).** Cause: the via landing was narrower than the generator's
  gate-contact metal, which left a 10 nm slot. Fix: the gate stub is drawn as wide as that contact metal.
  Run: Magic's full DRC.
- **nwell.2a and hvi.5 errors.** Cause: the generator cells' own nwell stuck out past the strip's nwell. Fix:
  the strip's nwell was grown. Run: Magic's full DRC.
- **LVS size mismatch on the column keepers' inverters.** Cause: they shared the rows' size key, so resizing
  the rows resized them too. Fix: a key of their own. Run: `signoff run signoff/encoder.toml --only drc,lvs,pex`.
- **Magic exits 0 after a failed script.** Fix: `make layout` reads Magic's log and fails on an error
  (tests/test_layout.py). Run: a deliberately broken script.
- **Encoder bench runs doubled on the extraction (73–89 s a run).** Fix: reltol 2e-4 with KLU gives 47–53 s
  and moves the figures by at most 6.4 ps (finish), 2 ps (margin) and 1.7 ps (replica_lag) against reltol 1e-4.
  The finish row (D7) keeps reltol 1e-4 in its own short deck. Run: hand-run copies of the tt and slow decks.
- **A kind-analog row refused the first encoder_done row**, because clkgen and out_latch are schematic only.
  Fix: that row moved to signoff/plaquant.toml, and signoff/encoder.toml got a deck of the encoder by itself.
  Run: `signoff run signoff/encoder.toml`.

## Trim bench speed

Runs on the schematic, on 2026-12-24, in scratch folders (not kept).

- **Reading the first decision after a bracket jump as untrusted made the bench slower** (about 57 conversions
  on a synthetic fixture, one comparator taking 24 cycles). Cause: after a 20–31 mV bracket change, 5–9 % of
  the jump is still on the input filter, so the first decision is wrong 10–30 % of the time and each backtrack
  costs more than the settle conversion it saved. Fix: every decision is read with a one-sided settling window
  (the input lags towards the level before) plus the operating point's ladder transient. Run: synthetic
  fixture runs.
- **A larger tmax, `method=gear` and `bypass=1` saved nothing.** tmax 2 ns gave 120 time points a conversion
  against 126 at 0.5 ns for the same CPU, gear took about 40 % more points, and bypass changed nothing. Kept:
  tmax 0.5 ns, trapezoidal, trtol = 1. Run: one-conversion profiling decks, tt.
- **Drawing the comparators' average pin currents during the operating point did not shorten the
  transient.** Cause: those currents are only nA, and the tap offset of up to 14 mV comes from zero-mean
  charge exchanged every cycle. Dropped. Run: operating-point transient decks, slow.
- **Reading decisions at 1.5 ns instead of 2.5 ns made settling worse** (15 % instead of 8.9 % at slow).
  Cause: one comparator still undecided at 1.5 ns delays every level change to the 4.2 ns re-read. Kept
  2.5 ns. Run: a jump-response deck, slow.
- **`signoff sim --samples 1` is refused** ("2 or more"). Fix: the crossings' trim rows use two samples.
- **The comparator's early reset doubled the trim bench's time**: 42 conversions took 82 to 131 s a run at
  tt on a quiet machine (the same run repeated; the host's speed varies) and 148 s on average in CI beside
  seven other runs, and CI took 334.5 CPU-min. Cause: each comparator now switches twice a cycle at a time of
  its own (its decision, then its own reset), and every such event takes small time steps for the whole
  fixture: about 190 time points and 770 Newton iterations a conversion, three quarters of it in the
  devices' model evaluation. Neither trtol nor itl4 helps enough: trtol 2 cuts the iterations by 18 % and
  moves the code-4 thresholds by up to 0.06 mV (slow, nominal die, bisection to 0.02 mV), trtol 3 by up to
  0.56 mV, and itl4 = 40 changes nothing. Fix: the bench no longer measures codes 0 and 7 (they served only
  as brackets and as the steps' figures): code 4 at the run condition is bracketed by what the search said of
  it, widened by 2 mV for the change of condition, and the trimmed code by both the line through code 4 and
  the search. 22 conversions: 47 s at tt, 58 s at slow, quiet; at tt on the nominal die the thresholds lie
  within 0.26 mV (code 4) and 0.29 mV (trimmed code) of the 42-conversion bench's, the same codes. trtol stays
  1. With it, the ramp bench runs from 0.75 to 1.55 V (one LSB beyond the end taps) in 120 conversions, 7.5
  an LSB, instead of 0.70 to 1.60 V in 180. CI then took 189.3 CPU-min and 29.7 minutes on 8 cores (clean
  clone of commit 802f468; the trim runs 58 s on average beside seven others). Run: `signoff sim
  signoff/plaquant.toml trim` at tt and slow, nominal die; the trtol decks in a scratch folder; `.ci/run`.
- **The same CI took 213.3 CPU-min on the next commit** (2e2087e, documents only; 32.6 minutes), the trim
  runs 71 s on average instead of 58. Cause: the machine's speed drifts (one ramp deck alone took 71.5 s and,
  an hour later, 82.2 s), and eight runs at once cost each other CPU time: eight copies of that deck took
  1.29 times the time of one alone, four copies 1.06 times. Fix: `make check` runs signoff with at most four
  workers (SIGNOFF_JOBS); a 2-core machine, for which the budget is set, runs two. Run: the ramp deck copies
  in a scratch folder; `.ci/run`.

## The comparator's kick on the shared pin

Runs on the schematic comparator with the extracted encoder, on 2026-12-24, with `signoff sim` in scratch
folders (not kept).

- **The macro's thresholds sat +1.4 to +6.5 mV above the trim fixture's** (the second review's case R3-6),
  rising with the tap, and the thresholds at the reset code were bowed +3.4 to +14.7 mV above their taps.
  Cause: comparators far from their threshold decide early and kick the shared pin while the one at its
  threshold still resolves, and their kick's reverse came only when clk fell. Fix: a self-timed early reset.
  Once the SR latch holds the new decision (an AOI22 of th, tl and the latch's inputs), a NAND latch clears
  the comparator's own clock until clk falls, so every comparator is back in reset about 1 ns after the edge
  whatever its neighbours decided. Run: the agreement bench at tt, slow and fast (fixture gap within
  ±0.75 mV, bow +2.2 to +4.1 mV, driver shift within ±1.1 mV).
- **The early reset raised the trim step by 1.5 %.** Fix: every series MIM 0.02 µm smaller; the steps are
  4.34 to 4.61 mV at tt, 27 °C, 1.8 V. Run: the trim bench on a nominal tt die.
- **Tap 15 at 200 MS/s, slow, 55 % duty, transitioned 90 mV above its place** (taps 13 and 14 +23 and +39 mV),
  so code 15 appeared only because the ramp runs to 1.60 V. Cause: the kick's reverse and the input filter's
  recovery had only the 2.25 ns low phase. Fixed by the early reset: the worst transition is 8.6 mV. Run:
  ramp200, slow.
- **Comparator 8's threshold moved 8.2 mV between 100 and 200 MS/s** (slow, metastable bench), so a trim found
  at 100 MS/s did not hold at 200 MS/s. With the early reset it moves 1.5 mV (3.41 and 1.88 mV). Run:
  metastable, slow, both rates.
- **Two orders of the same agreement search put tap 3's threshold 1.2 mV apart** (−0.25 and −1.46 mV from the
  fixture, tt), when the fifteen searches took turns on the pin and moved it a tap at a time. Cause: a
  threshold through the shared pin depends on the levels converted just before it. Fix: each comparator is
  searched alone, with the pin near its threshold throughout, as the tester holds it in the trim. Run: the
  agreement bench at tt.
- **Whole-macro decks took 13 to 14 minutes a ramp** with the extracted encoder. Fix: KLU, 1.64 times faster
  with the same codes on a 40-conversion ramp at fast. Run: that ramp by hand, both solvers.

## Model, trim search and bench time

Runs on the schematic with the extracted encoder, with `signoff sim` in build/try/ (not kept), on
2026-12-25 unless said.

- **The model bench's first bisection closed on a false end at slow.** Its first decision followed a 32 mV
  jump from the operating point (code 7's levels to code 0's), and every comparator read above. Cause: the
  operating point was taken at other levels and codes than the first conversions'. Fix: the fixture's
  operating point is taken at the levels and codes of the first conversions (`condition_at`). Run: the
  model bench at slow, first cut.
- **The trim_macro bench misplaced comparator 1's threshold** at tt (misplaced_thresholds 1: comparator 1
  read code 1 at T_1 − s_1). Cause: the bench read each level in the first conversion after moving vin, on
  the reasoning that the 1 kΩ / 1 pF filter settles in 1.1 ns; but the pin carries all fifteen filters, so
  the comparators' inputs follow it with τ = (100 Ω + 1 kΩ / 15) × 15 pF = 2.5 ns, and 5 % of the 0.7 V
  jump from the last search level (T_15 + s_15/2) to the first read level was still there. Fix: each read
  level is held one conversion before the one read (READ_SETTLE 1; 0.1 % left). Run: `signoff sim
  signoff/plaquant.toml trim_macro --corner tt` (183 conversions, 1460 s CPU at trtol 1), then again with
  the fix.
- **Every bench ran about twice as slowly as the day before** on the same kind of machine: the model's
  Icarus run took 4.9 s against 2.6 s, and the trim bench 92.5 to 103.6 s a run at tt beside three other
  runs against 47 s alone. With four signoff workers CI would have run for over two hours. Fix: `make
  check` runs one worker a core, up to eight, and the whole-macro benches' time-outs were raised to 40 or
  60 minutes (a time-out is a safety net, not a limit of the design). Run: the runs below and the trim
  bench at tt.
- **The model bench took 124 to 128 s a run at slow** (26 fixture conversions, 112–115 s of them), against
  its budget of 15 s. Cause: one conversion of the fifteen-comparator fixture costs about 4 s on that day's
  machine at trtol 2, and the run condition took as many conversions as the trim condition (codes 0 and 7
  each). Fix, in part: at the run condition the bench finds each comparator's threshold at its held code
  alone, bracketed by the trim condition's line through codes 0 and 7 ± (2 mV + 20 % of a step for each
  code from 4), after the model's searches have chosen the codes; the model's run-condition offset puts
  its threshold there, with the trim condition's step. 21 conversions and 105–124 s a run at slow; the
  figures stayed within 0.1 LSB (DNL 0.061 and −0.047, INL 0.058 and 0.046 LSB, SNDR 25.82–25.93 dB on
  two samples). Still over budget: signoff/pending, model-bench-time. Run: `signoff sim
  signoff/plaquant.toml model --corner slow --samples 2`, before and after.
- **trtol 2 in the trim fixture moved a trimmed code.** The section Trim bench speed above measured trtol 2
  on the nominal die: thresholds within 0.06 mV of trtol 1 for 18 % fewer Newton iterations. The fixture,
  and with it the bank and agreement benches and trim_macro, then ran at trtol 2 in the CI run of commit
  c6e4799, where trim_residual's worst rose from +4.69 to +7.66 mV (comparator 15 of mismatch sample 36 at
  slow, 85 °C). Rerun at slow, −40 °C on that sample's own folder: at trtol 1 comparator 15's code-4
  threshold lies 9.44 mV above its tap and the search ends on code 2 (residual +2.42 mV, 23 conversions,
  121.9 s); at trtol 2 it lies 10.11 mV above and the search ends on code 3 (+6.43 mV, 30 conversions,
  116.6 s). Cause: on a mismatch die the numerical error is ten times the nominal die's, enough to move a
  search that sits near a code boundary. Tried: back to trtol 1 (commit f413ebc). Its CI on a clean clone
  gave trim_residual −6.52 … +4.69 mV over the 80 runs, but the trim runs took 156 s on average instead of
  118 s and trim_macro about 15 s a conversion instead of 7.6 s, and the run was still in its whole-macro
  benches after 92 minutes, on course to end after the 120 minutes that a landing allows; it was stopped.
  Kept: trtol 2, the state whose CI ended in 100 minutes; trim_residual is met at +7.66 mV, and the
  numerical error is listed in signoff/pending (trim-fixture-trtol). Run: the trim bench's command in a copy
  of that run's folder, trtol 1 and 2; `.ci/run` on clean clones of c6e4799 and f413ebc.
- **Fault F2 does not fail model_agreement.** The second review (R3-3) expected the macro's code-4 threshold
  about 7.7 mV from the model's line through codes 0 and 7 with F2 (3, 4 and 7 q-side units at codes 0, 7
  and 4). Measured on a copy with F2 applied, at tt on the nominal die: the bank bench puts code 4 2.0 to
  2.5 mV below that line (bank_bow fails, as its entry requires), and the agreement bench gives
  threshold_gap_worst_mv 2.78 mV (2.11 to 2.78 mV over the fifteen; 0.84 mV without F2), inside ±5 mV. The
  unit count overstates the move: this run does not show why. Listed in signoff/pending
  (f2-model-agreement); F2's [[fault]] entry stays on the bank row. Run: `signoff sim
  signoff/plaquant.toml agreement --corner tt` in a copy with tests/faults/f2_bank_msb_crossed.patch
  applied, and F2's entry in `signoff run`.

## CI held to counts

Runs on the schematic with the extracted encoder, on 2026-12-25, in scratch folders (not kept) unless
said; the fixture runs use one mismatch die of the slow corner (sample 1, and samples 2 and 36) with the
trim bench's own code, driven from a scratch script. The machine was shared with other runs, so CPU
seconds below compare runs made side by side.

- **Regeneration times did not shorten the bisection** (the fourth review's case R4-4). Each decision's
  regeneration time (the latch output's fall through vdd / 2 after the clock edge) grows as
  τ ln(1 / |input − threshold|), with τ about 40 ps, so the nearest decisions either side place the
  threshold by a secant in exp(−t / τ); the bench then aimed its next levels at that estimate while the
  answer stayed the bracket of decisions. On slow samples 1 and 2 at 85 °C it took 24 and 23 conversions
  against bisection's 22 and 22. Cause: the early decisions carry the operating point's ladder transient
  (up to 2 mV), and the fixture's decisions move with the pattern of earlier decisions by 0.2 to 0.4 mV,
  so the estimate missed by about 0.5 mV and each miss cost a conversion; a synthetic fixture with that
  scatter gave the same result. Not kept.
- **A smaller operating-point window and no warm-up at the run condition moved thresholds by up to
  1.08 mV.** The ladder's transient after an operating point, read from the taps, is 1.7 to 1.9 mV at the
  first conversion and halves each conversion (slow and fast dies, −40, 27 and 85 °C), not the 16 mV that
  the bisection's window assumes. With the window at 8 mV and no warm-up conversion the trim bench took 21
  conversions instead of 22, but comparators 1, 7 and 11 moved by 0.77 to 1.08 mV, four times the
  bench's resolution. Not kept.
- **Two warm-up conversions before the trim search changed codes.** With the operating point taken at
  the search's levels and code 4 and two warm-up conversions instead of three, 4 of 10 slow dice ended one
  comparator's search one code higher (one warm-up: 9 of 10). Cause: the ladder is still 0.4 to 0.8 mV
  from its periodic state at the first search decision. Kept three.
- **One fixture session for the model bench's two conditions** (kept). The bench loaded the fixture twice
  (about 2.6 s each, mostly subcircuit and parameter expansion); the noise estimate now runs first and the
  fixture keeps one session, and so one mismatch draw, for the trim and the run condition. The figures of
  slow samples 1 and 2 are the same to the last digit.
- **`bypass=1` in the fixture** (kept). Recorded as no gain on 2026-12-24 (section Trim bench speed, a
  one-conversion profiling deck); measured again over six conversions in one session it saves 20 to 30 %
  of the CPU time (the same 4236 Newton iterations, the device evaluations skipped where the terminals did
  not move). Against trtol 1 with 0.05 mV bisection, the code-4 thresholds at 27 and 85 °C lie within
  0.28 mV with bypass (0.42 mV at trtol 2 alone) on the nominal and a mismatch die, inside the 1 mV that
  the second review's case R3-4 allows. On slow samples 1, 2 and 36 the trim bench gave the same codes,
  conversions and worst residual (sample 36: +6.43 and +7.66 mV at −40 and 85 °C, 30 and 34 conversions),
  and thresholds within 0.28 mV; the model bench at slow kept its codes and conversions, its held
  thresholds within 0.5 mV (its resolution is 1 mV) and DNL, INL and SNDR within 0.01 LSB and 0.01 dB.
- **The fixture's log read "doAnalyses: Too many iterations without convergence" at its first pause**
  (the fourth review's case R4-8). Cause: ngspice's error text for an analysis that stops (INPerror) gives
  any message still pending in place of the stop's own. The operating point's first Newton attempt, which
  runs out of iterations before gmin stepping converges, leaves "Too many iterations without convergence"
  pending, and the first `stop` of that transient prints it; the transient then resumes, as every pause
  does. A real failure of the analysis prints its doAnalyses line followed by "simulation(s) aborted"
  instead. Fix: plaquant/spice.py fails a run on any doAnalyses line that is not followed by
  "simulation interrupted" (a pause), with a test of both. Run: the trim bench's ngspice log at slow; the
  ngspice source's inperror.c read in the look-ups.
- **`bypass=1` in the whole-macro decks, agreement and trim_macro** (kept). Run beside the same deck without
  it: the ramp took 17 to 20 % less time at tt and slow with the same codes (worst transition within
  1.4 µV, clk_cmp_edge within 0.5 ps), ramp200 20 % less (the same codes), the sine 17 % less (the same
  codes and SNDR, power within 0.003 %), the metastable deck 15 % less (code_errors 0 at both rates; the
  threshold its search finds moves 12 to 16 µV, as it does with the time step), the start-up deck 16 % less
  (one conversion to a valid code, the supply peak 3.7 % higher, a sampled spike), agreement 13 % less and
  trim_macro 25 % less with every figure the same (tt, nominal die). The encoder bench keeps its settings:
  its margins are judged to a few ps.
- **A largest time step given on its own (TMAX) in the whole-macro decks** (not kept). ngspice takes the
  print step as the largest step when none is given. TMAX 1 ns kept the ramp's codes at tt, slow and fast
  and saved 25 % at tt, but moved clk_cmp_edge from 63.98 to 76.98 ps at slow (limit 80) and the skew from
  1.34 to 1.57 ps; ramp200 at 1 ns took the same time at slow; the sine's power read 1.0 % higher at 200 ps
  and 1 ns (over 16 cycles it reads 1.241, 1.228 and 1.223 mW at 200, 50 and 25 ps, so it converges from
  above, and the old note that 100 ps reads 1.7 % low does not hold on today's macro); the start-up deck's
  supply peak moved 4 to 7 %; the metastable search's threshold moved 58 µV. Every deck keeps its print step
  as its largest step and says why. The agreement bench's macro already ran at tmax 0.5 ns; 2 ns gave the
  same figures for 4.3 % fewer time points and no CPU saved side by side.
- **Record lengths of the whole-macro decks** (kept). The ramps' last two conversions repeated code 15
  beyond 1.55 V (128 to 126 at 100 MS/s, 188 to 186 at 200 MS/s); the metastable search starts from tap 8
  ± 10 mV instead of ± 40 mV on the same grid, both ends still read, so every later level and decision is
  the old one (19 to 17 trials, 154 to 140 conversions, search.txt and dout.dat byte-identical); the
  start-up record ends 8 periods after the supply ramp instead of 14 (114 to 108; one conversion to valid
  as before). The ramp's own count figure is now recorded_conversions, so that each bench prints one
  `conversions` line.
- **The metastable bench's held conversions are not metastable** (found while cutting its record; not
  mended). Each trial reads the sixth conversion after an operating point, when the ladder's slowest mode
  (about 14 ns) still moves comparator 8's filtered input: it settles 77 µV (100 MS/s) and 0.82 mV
  (200 MS/s) further over about 17 and 35 more conversions. From the seventh conversion on, every held
  conversion decides code 7 with a regeneration of 818 ps (100 MS/s) and 705 ps (200 MS/s), against 966
  and 901 ps at the sixth. The row metastable_resolution prints the bisection's window (0.305 µV), not
  the held input's distance from the settled threshold. A search in the ladder's periodic state (one
  transient, vin moved at each read) failed its own end check at 200 MS/s: comparator 8's threshold moves
  by at least 5 µV with its own recent decisions, so "within 1 µV" needs a decision history in its
  definition. Listed in signoff/pending (metastable-held-state). Run: the deck's run.sp at slow by hand,
  held at the bisection's own level, 30 and 45 conversions.
- **The agreement bench's search** (kept). Its first pair now sits on the fixture's threshold moved by the
  mean gap of the last three comparators found; the next comparator's settling conversion is taken while
  an answer that can end the search is under way (coming back with two where it did not); a level that
  every consistent answer leads to is read at once; rounds within 1 mV of the held level are read without
  a settling conversion (6.3 % of the move left at tt, 8.4 to 9 % at slow, at most 0.09 mV); the stiff
  driver is searched at each of comparators 1, 8 and 15 right after its 100 Ω search, at the same level
  (0.007 and 0.053 mV left at tt and slow, where the old search carried 0.5 to 1.5 mV of a 350 mV move);
  the operating point is taken at the first level read. The bracket about the guess is ± 2 mV (± 8 mV
  before; no pair missed by more than 1 mV in any run). Macro conversions 102, 99 and 114 at tt, slow and
  fast before, 74, 74 and 81 after; model_agreement 0.918, 0.827 and 0.848 mV in both; fixture_gap and
  driver_shift moved by at most 0.5 mV, the bench's resolution, at each tap (the worst fixture gap +0.68
  and +0.91 mV at slow and fast, the worst driver shift −1.0 mV at fast). Run: `signoff sim
  signoff/plaquant.toml agreement` at each corner before and after.
- **trim_macro ran at trtol 1, not 2.** ngspice lowers trtol to 1 in a circuit that holds XSPICE devices
  (the d_cosim bridge), so the bench has always run at trtol 1. Forcing 2 with `set xtrtol=2` took 43 %
  less CPU with the same codes, but the Icarus bridge printed 63 "time reversal" errors after rejected steps
  and signoff voided the run: not kept, and a test holds xtrtol unset. The level above each tap is now
  read in the conversion right after the level below (the pin then still lags 0.57 mV towards the level
  below at tt, which makes that read the harder one), and only a read on the wrong side is read again,
  settled: 198 conversions instead of 213, every code and read the same. Run: trim_macro at tt before and
  after.
- **The encoder bench's cycles** (kept). A cycle's figures depend only on its code and the code before it,
  so the sequence keeps every pair that set a worst figure at one of the six points, with F1 applied or not
  (10 → 11 is F1's worst for replica_lag): 28 to 18 conversions, 130 to 118 cycles, 34 % less time. Each
  worst figure comes back within 0.02 ps and 0.1 mV except replica_lag at slow −40 °C (−10.63 to −8.91 ps;
  −6.97 ps at reltol 5e-5 in either sequence, so the deck's numerics there are a few ps), the settle and
  done figures (±1.7 ps at tt −40 °C) and the power (+0.4 to 0.7 %, from the code mix). F1 is still caught
  by replica_lag at 6 of 6 points (−21.26 to −52.49 ps) and phi_or_margin is 205.93 ps at fast 85 °C. The
  deck's times are now measured against an edge of the same cycle: written to six digits, absolute times
  had rounded figures after 100 ns to 1 ps and after 1 µs to 10 ps (hot_row_precharge_v read 1.3 mV low at
  fast −40 °C). Run: `signoff sim signoff/plaquant.toml encoder --corner tt,slow,fast` before and after,
  and the same on a copy with F1 applied.
- **One deck for the three taps' noise** (kept). The noise estimate loads one deck with comparators 1, 8 and
  15, takes one operating point and one ac analysis and a `.noise` for each, and finds the input resistors'
  share from a second `.noise` with them noiseless (the per-device summary had cost ten times the analysis).
  noise_rms moved by at most 0.04 % at tt, slow and fast; the bench took 1.9 to 2.3 s instead of 3.2 to
  4.1 s. A shorter sweep (the top decade dropped) moved the input resistors' share from 0.139 to 0.142 and
  was not kept.
