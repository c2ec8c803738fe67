# plaquant

plaquant is a 4-bit, 100 MS/s flash ADC hard macro on SKY130 (1.8 V devices, 1.62–1.98 V, −40 to 85 °C)
for the receive-signal-strength and baseband path of a radio. It converts a single-ended input from 0.75 to
1.55 V (LSB 50 mV) against a res_high_po ladder driven from a bench reference, and gives a 4-bit Gray code
one clock after the sampling edge. Fifteen StrongARM comparators, each with a 3-bit MIM offset trim and a
self-timed early reset, feed a dynamic NOR-NOR encoder whose two clocks come from replica rows, so that the
encoder's edges track process, supply and temperature without a fixed delay; static latches hold the code.
Trim is set once per die at 27 °C and 1.8 V by a tester procedure and held at every other condition.

The encoder is drawn in Magic and every bench that holds it simulates its extraction; the ladder,
comparators, clock generator and output latches are schematics with wire estimates from the floorplan.
Beside the macro: the trim search (`logic/trim_search.sv`, synthesisable SystemVerilog, routed by the kit's
stock OpenROAD flow), a real-number SystemVerilog model (`model/plaquant_model.sv`) that carries the mismatch
runs into DNL, INL and SNDR, and the tester procedure in Python. What is still open stands in
`signoff/pending`.

## Block diagram

```
 vrefh ──┬─[R16]─ t15 ──────────────► C15 ── th15/tl15 ──┐      trim[44:0] (3 bits a comparator)
         ┆   ⋮                          ⋮                  │      │
         ├─[R1]── t1 ───────────────► C1  ── th1/tl1 ────┤      ▼
 vrefl ──┘ ladder: 16 res_high_po,     ▲ StrongARM, NMOS pair,   │  thermometer, dual rail
   a MIM on every tap                  │ series-MIM trim banks,  │  (th = tl = 0 while undecided)
 vin ──────────────────────────────────┘ early reset, SR latch   ▼
                                                  AND plane: 16 dynamic NOR rows ─► OR plane: 4 dynamic NOR columns
 clk ─► clkgen ─┬─ clk_cmp ─► 15 comparators          ▲ phi_and                       ▲ phi_or          │ ~gray
                ├─ clk_enc ─► replica-row generator: R1 (precharge replica) ─ NAND ─┘                   ▼
                │             2 copies of row 10 (the slowest row), at the far end of phi_and ─┘   out_latch ×4 ─► dout[3:0]
                └─ clk_lat ──────────────────────────────────────────────────────────────────────────┘ (master–slave)
                              [encoder, both planes and the replica rows: drawn, 27.1 × 90.4 µm]
```

Pins: `vdd vss vin vrefh vrefl clk trim0…trim44 dout0…dout3` (comparator k takes trim[3k−3…3k−1]; reset
code 3'b100). The datasheet, [doc/datasheet.md](doc/datasheet.md), has the pins, timing, trim procedure,
characteristics and plots.

## Results

All figures below come from one CI run on a clean clone of commit 8bde3c9 (`.ci/run`, which runs `make
check`), on 2026-12-25: 40.8 minutes on 8 cores, 247.6 CPU-minutes (the plan's 200 CPU-minutes are not met:
signoff/pending, ci-time; the cost of each bench is in section CI cost below).
"Schematic" means the ladder, comparators, clock generator and latches as schematics; every bench that
holds the encoder simulates its extraction (capacitance only). "Model" means the real-number model fed at
each corner and mismatch sample by the trim fixture's thresholds and the `.noise` estimate. The corners are
tt (1.8 V, 27 °C), slow (ss, 1.62 V, −40 °C, high R and C) and fast (ff, 1.98 V, 85 °C, low R and C); "six
points" is each corner at −40 and 85 °C.

| row (specification, or project) | limit | figure | where | from |
|---|---|---|---|---|
| trim_residual: threshold error after trim, worst of 15 | ±12 mV | −6.52 … +7.66 mV | slow, −40 and 85 °C, 40 mismatch samples | schematic, trim fixture |
| offset_before_trim (reported, no limit) | — | +4.84 … +14.90 mV (worst signed of each run) | the same runs | schematic, trim fixture |
| dnl, after trim | ±0.6 LSB | −0.168 … +0.129 LSB | tt, slow, fast, 40 mismatch samples each | model |
| inl, after trim | ±0.6 LSB | −0.109 … +0.134 LSB | the same runs | model |
| missing_codes | 0 | 0 | the same runs | model |
| sndr, −0.5 dBFS at 9.985 MHz, 4096 samples, with noise | ≥ 23 dB | 25.68 … 25.93 dB | the same runs | model |
| model_agreement: model less macro, code 3'b100 | ±5 mV | +0.72 … +0.85 mV | nominal die, tt, slow, fast | model against whole macro |
| ramp_code_errors / ramp_missing_codes, 100 MS/s | 0 / 0 | 0 / 0 | tt, slow, fast | whole macro, extracted encoder |
| sine_sndr, −0.5 dBFS, 13/128 · f_s, 128 samples | ≥ 23 dB | 25.47 dB | tt | whole macro, extracted encoder |
| power at 100 MS/s, ladder included | ≤ 3 mW | 1.238 mW | tt | whole macro, extracted encoder |
| phi_or_margin | ≥ 150 ps | 229.5 ps (worst: fast, 85 °C) | six points | extracted encoder |
| or_settle_margin | ≥ 200 ps | 3128 ps (worst: slow, −40 °C) | six points | extracted encoder |
| ramp_200msps code errors / missing codes (stretch) | 0 / 0 | 0 / 0 | slow | whole macro, extracted encoder |
| logic_bench_failures / logic_reset_unknowns | 0 / 0 | 0 / 0 (1635 searches) | noiseless, noisy and boundary dies | logic around the model |
| flow_setup_slack / flow_hold_slack / flow_violations | ≥ 0 / ≥ 0 / 0 | +1.57 ns / +0.11 ns / 0 | sky130hd, slow and fast Liberty, 5 % derate, 100 MHz | trim_search routed |
| misplaced_thresholds (project): trimmed through the pins | 0 | 0 (slow and fast also 0, `make trim-macro`) | tt, nominal die | whole macro with trim_search in Icarus |
| bank_bow (project, second review R3-3) | ±1 mV | −0.72 … −0.35 mV | nominal die, tt, slow, fast | schematic, trim fixture |
| fixture_gap (project, second review R3-6) | ±1.5 mV | −0.5 … +0.91 mV (0.5 mV resolution) | nominal die, code 3'b100, tt, slow, fast | whole macro against the trim fixture |
| driver_shift (project) | ±2 mV | −1.0 … 0 mV | comparators 1, 8, 15, the same runs | whole macro, extracted encoder |
| noise_rms (project, estimate from `.noise`) | ≤ 1 mV | 0.278 / 0.355 / 0.445 mV | slow / tt / fast, comparators 1, 8, 15 | schematic |
| startup_conversions (project) | ≤ 2 | 1 | slow, fast | whole macro, extracted encoder |
| ramp_200msps_transition (project, stretch) | ±25 mV | 8.6 mV | slow, 55 % duty | whole macro, extracted encoder |
| metastable_code_errors / metastable_resolution (project) | 0 / ≤ 1 µV | 0 / 0.305 µV (the search's window; the held conversions are not metastable: signoff/pending, metastable-held-state) | slow, 100 and 200 MS/s | whole macro, extracted encoder |
| replica_lag (project) | ≥ −15 ps | −11.2 ps (worst: slow, 85 °C) | six points | extracted encoder |
| encoder_done (project) | ≤ 2000 ps | 1981.6 ps (slow, −40 °C) | slow, −40 and 85 °C | extracted encoder behind clkgen |
| out_latch_clock_to_out / out_latch_setup (project) | ≤ 300 / ≤ 100 ps | 244 / 87 ps | slow / tt | schematic, latch bench |
| clk_cmp_skew / clk_cmp_edge (project) | ≤ 10 / ≤ 80 ps | 1.59 / 64.5 ps | tt, slow, fast | whole macro |
| clock_power (project) | ≤ 200 µW | 155 µW | tt | schematic, clock bench |
| mim_smallest_side / mim_largest_side (project, second review R2-1) | ≥ 2 / ≤ 30 µm | 2 / 22 µm | every MIM at every instance's sizes | netlists |
| res_high_po_widths (project, fourth review R4-5) | 0 | 0 of 68 | every res_high_po at every instance's sizes | netlists |
| encoder DRC, LVS (signoff/encoder.toml) | clean, matched | clean, matched; phi_or row on the encoder alone met | the drawn encoder | layout |

`signoff run signoff/encoder.toml` ended **SIGNOFF PASS** (DRC, LVS, extraction, its bench rows and fault F3
caught by LVS). `signoff run signoff/plaquant.toml` ended **SIGNOFF OPEN**: every row met, and the one failed
item, fault F1 against phi_or_margin, is a listed miss on signoff/pending (F1 is caught by replica_lag,
−21.3 to −52.5 ps over the six points; F2 by bank_bow, −2.02 to −2.63 mV; F4 by the logic bench, 1635 failed
cases). Only **SIGNOFF PASS** is signed off, and plaquant is not signed off: signoff/pending also lists the
budgets not met (comparator and encoder power, the comparators' offset σ at the top taps, CI's time), fault
F2's recorded run against model_agreement (2.78 mV, not caught), the metastable bench's held state, and the
drawn comparator and ladder that are not built yet.

## On a fresh machine

The project needs `signoff`, the project's tested sign-off command (already on this kind of machine; the
project never changes or wraps it), ngspice 45, xschem, Magic, KLayout's Python module, Icarus Verilog 12
or later (iverilog, vvp), Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, the SKY130 kit
under `$PDK_ROOT`, GNU make and python3 with numpy, pytest and matplotlib. `.ci/run` installs the Debian and
Python packages by name and then runs `make check`. Only a last line of **SIGNOFF PASS** from `signoff` is
signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

    make demo     # the main job: the whole macro converting a −0.5 dBFS sine at typical; prints the codes,
                  # SNDR and power, writes build/demo/sine.png (9.5 minutes on a fresh clone of commit
                  # 9700d38, 2026-12-25, beside two other runs)
    make check    # the tests as CI runs them: netlists and the encoder's layout from source, signoff run on
                  # each configuration in signoff/, the cost of each bench, signoff/pending, and pytest
                  # (40.8 minutes on 8 cores and 247.6 CPU-minutes, CI run of commit 8bde3c9, 2026-12-25)

`make test` runs pytest alone (about a minute); `make netlists` builds the leaf netlists (and refuses any MIM under
the kit's drawable 2 µm × 2 µm); `make layout` draws the encoder into build/layout/; `make plots` renders
its PNG; `signoff sim signoff/plaquant.toml BENCH --corner tt` runs one bench at one corner; `make
crossings` runs each block's shortest bench at the crossings of the specification's ranges (outside CI,
about 35 CPU-minutes on 2026-12-24; results in doc/crossings.md); `make trim-macro` runs the whole macro
trimmed through its pins by trim_search at slow and fast (outside CI; results in doc/trim_macro.md); `make
kick` runs the kick bench at slow, tt and fast (outside CI; the datasheet's input section); `make flow` runs
the stock flow on trim_search alone; `make datasheet-plots` draws the datasheet's curves from the
runs of `make check`.

## CI cost

Every bench prints its own count (conversions, cycles, searches or points a run), and `make check` ends with
a table of runs, counts and CPU-minutes built from the run folders (plaquant/costs.py); a run folder without
its count or CPU line fails the table. A command bench's CPU is its own and its children's; ngspice 45
prints no CPU time, so a deck's run is costed at ngspice's own elapsed time, one thread a run. The table
below is that of the CI run of commit 8bde3c9 (2026-12-25, eight runs at once on 8 cores). The count a run
is what each bench's brackets, settling and records need (doc/failures.md, CI held to counts).

| bench | runs | count a run | CPU-min |
|---|---|---|---|
| model (fixture at codes 0 and 7, then the held codes at slow and fast; `.noise`; Icarus) | 120 | 13 (tt), 21–26 (slow, fast) fixture conversions | 88.1 |
| trim (fixture: search at 27 °C, 1.8 V, then codes 4 and trimmed) | 80 | 22–34 fixture conversions | 57.7 |
| ramp, ramp200, sine, metastable ×2, startup ×2 | 9 | 126, 186, 133, 140, 108 macro conversions | 53.9 |
| agreement (fixture, then the macro through its pin) | 3 | 25 fixture and 70–81 macro conversions | 16.6 |
| trim_macro (trim_search in Icarus on the macro) | 1 | 198 macro conversions | 11.8 |
| encoder ×6, and F1's two entries ×6 each | 18 | 118 cycles | 8.0 |
| bank ×3 and F2 ×3, flow, out_latch ×2, clkgen, encoder_done ×2, encoder_alone ×6, logic ×2, noise ×3, mims | | | 11.0 |
| all run folders | | | 247.2 |
| `.ci/run` in all (bash's count of every child process) | | | 247.6 |

The plan holds CI to 200 CPU-minutes, so that a 2-core machine lands within 120 minutes; this run is over
it (signoff/pending, ci-time). The two fixture benches hold 146 of the 248 CPU-minutes: a conversion of the
fifteen-comparator fixture costs about 1.9 CPU-seconds with eight runs at once, and each run's count is that
of the slowest of its fifteen bisections.

## What is where

| folder | content |
|---|---|
| `xschem/` | leaf cells (ladder, comparator, encoder with its subcells, out_latch, clkgen); `xschem/gen/` types out the ladder's and the encoder's schematics (they say so in their first lines); the comparator, out_latch and clkgen are edited as schematics |
| `layout/` | `encoder.tcl`, the Magic script that draws the encoder with the kit's device generators; `render.py`, its PNG |
| `netlist/plaquant.spice` | the macro, hand-written: leaves, per-tap comparator sizes, wire estimates from the floorplan |
| `benches/` | ngspice decks: ramp, ramp200, sine, metastable, startup, kick (whole macro), encoder, encoder_alone, encoder_done, out_latch, clkgen |
| `model/` | `plaquant_model.sv`, the real-number model; `model_bench.sv`, its harness under the tester's sequence; `model_thresholds.sv` (agreement bench); `trim_search_cosim.sv`, trim_search's wrapper for ngspice's d_cosim |
| `logic/` | `trim_search.sv`, the trim search; `trim_search_tb.sv`, its self-checking bench around the model with the reset test |
| `flow/` | `run.sh`, `config.mk`, `constraint.sdc`: trim_search through the stock OpenROAD flow on sky130hd (`make flow`) |
| `plaquant/` | Python: the trim, model, agreement, bank, noise, logic, flow and trim_macro benches, the tester procedure, threshold bisection, centred search, code and spectrum measurements, power, crossings, the datasheet's plots, the netlist step |
| `signoff/` | the sign-off configurations (the macro, the drawn encoder), the locked limits (a copy) and `pending` |
| `crossings/` | the configuration of `make crossings` |
| `tests/` | pytest; `tests/faults/` the planted faults (patches applied to a copy) |
| `doc/` | datasheet, review table (design_review.rst), design failures, crossings table, plots |
