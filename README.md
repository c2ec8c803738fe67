# plaquant

plaquant is a 4-bit, 100 MS/s flash ADC hard macro on SKY130 (1.8 V devices, 1.62–1.98 V, −40 to 85 °C)
for the receive-signal-strength and baseband path of a radio. It converts a single-ended input from 0.75 to
1.55 V (LSB 50 mV) against a res_high_po ladder driven from a bench reference, and gives a 4-bit Gray code
one clock after the sampling edge. Fifteen StrongARM comparators, each with a 3-bit MIM offset trim and a
self-timed early reset, feed a dynamic NOR-NOR encoder whose two clocks come from replica rows, so that the
encoder's edges track process, supply and temperature without a fixed delay; static latches hold the code.
Trim is set once per die at 27 °C and 1.8 V by a tester procedure and held at every other condition.

The encoder is drawn in Magic and every bench that holds it simulates its extraction; the ladder,
comparators, clock generator and output latches are schematics with wire estimates from the floorplan. The
real-number model, the SystemVerilog trim search and its flow are not built yet: they stand in
`signoff/pending` with every other open item.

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

All figures below come from one CI run on a clean clone of commit 802f468 (`.ci/run`, which runs `make
check`), on 2026-12-24: 29.7 minutes on 8 cores, 189.3 CPU-minutes. "Schematic" means the ladder, comparators,
clock generator and latches as schematics; every bench that holds the encoder simulates its extraction
(capacitance only). No figure is from the model, which is not built. The corners are tt (1.8 V, 27 °C), slow
(ss, 1.62 V, −40 °C, high R and C) and fast (ff, 1.98 V, 85 °C, low R and C); "six points" is each corner at
−40 and 85 °C.

| row (specification, or project) | limit | figure | where | from |
|---|---|---|---|---|
| trim_residual: threshold error after trim, worst of 15 | ±12 mV | −6.52 … +4.32 mV | slow, −40 and 85 °C, 40 mismatch samples | schematic, trim fixture |
| offset_before_trim (reported, no limit) | — | +4.95 … +14.90 mV (worst signed of each run) | the same runs | schematic, trim fixture |
| ramp_code_errors / ramp_missing_codes, 100 MS/s | 0 / 0 | 0 / 0 | tt, slow, fast | whole macro, extracted encoder |
| sine_sndr, −0.5 dBFS, 13/128 · f_s, 128 samples | ≥ 23 dB | 25.47 dB | tt | whole macro, extracted encoder |
| power at 100 MS/s, ladder included | ≤ 3 mW | 1.238 mW (vdd 1.065, reference 0.173) | tt | whole macro, extracted encoder |
| phi_or_margin | ≥ 150 ps | 229.5 ps (worst: fast, 85 °C) | six points | extracted encoder |
| or_settle_margin | ≥ 200 ps | 3128 ps (worst: slow, −40 °C) | six points | extracted encoder |
| ramp_200msps code errors / missing codes (stretch) | 0 / 0 | 0 / 0 | slow | whole macro, extracted encoder |
| dnl, inl, missing_codes, sndr (model) | | not measured: no model yet | | — |
| model_agreement | ±5 mV | not measured: the model's side is not built | | — |
| logic and flow rows | | not measured: no trim search yet | | — |
| fixture_gap (project, second review R3-6) | ±1.5 mV | −0.5 … +1.0 mV (0.5 mV resolution) | nominal die, code 3'b100, tt, slow, fast | whole macro against the trim fixture |
| driver_shift (project) | ±2 mV | −1.0 … +0.5 mV | comparators 1, 8, 15, the same runs | whole macro, extracted encoder |
| noise_rms (project, estimate from `.noise`) | ≤ 1 mV | 0.278 / 0.355 / 0.445 mV | slow / tt / fast, comparators 1, 8, 15 | schematic |
| startup_conversions (project) | ≤ 2 | 1 | slow, fast | whole macro, extracted encoder |
| ramp_200msps_transition (project, stretch) | ±25 mV | 8.6 mV | slow, 55 % duty | whole macro, extracted encoder |
| metastable_code_errors / metastable_resolution (project) | 0 / ≤ 1 µV | 0 / 0.305 µV | slow, 100 and 200 MS/s | whole macro, extracted encoder |
| replica_lag (project) | ≥ −15 ps | −11.2 ps (worst: slow, 85 °C) | six points | extracted encoder |
| encoder_done (project) | ≤ 2000 ps | 1981.6 ps (slow, −40 °C) | slow, −40 and 85 °C | extracted encoder behind clkgen |
| out_latch_clock_to_out / out_latch_setup (project) | ≤ 300 / ≤ 100 ps | 244 / 87 ps | slow / tt | schematic, latch bench |
| clk_cmp_skew / clk_cmp_edge (project) | ≤ 10 / ≤ 80 ps | 1.58 / 64.0 ps | tt, slow, fast | whole macro |
| clock_power (project) | ≤ 200 µW | 155 µW | tt | schematic, clock bench |
| mim_smallest_side / mim_largest_side (project, second review R2-1) | ≥ 2 / ≤ 30 µm | 2 / 22 µm | every MIM at every instance's sizes | netlists |
| encoder DRC, LVS (signoff/encoder.toml) | clean, matched | clean, matched (218 devices); phi_or row on the encoder alone met | the drawn encoder | layout |

`signoff run signoff/encoder.toml` ended **SIGNOFF PASS** (DRC, LVS, extraction, its bench rows and fault F3
caught by LVS). `signoff run signoff/plaquant.toml` ended **SIGNOFF OPEN**: everything that failed is on
signoff/pending (the rows whose bench is not built yet, and fault F1 against phi_or_margin, a listed miss;
F1 is caught by replica_lag, −21.2 to −52.5 ps over the six points). Only **SIGNOFF PASS** is signed off,
and plaquant is not signed off: the model, the trim search and its flow are missing.

## On a fresh machine

The project needs `signoff`, the project's tested sign-off command (already on this kind of machine; the
project never changes or wraps it), ngspice 45, xschem, Magic, KLayout's Python module, the SKY130 kit
under `$PDK_ROOT`, GNU make and python3 with numpy, pytest and matplotlib. `.ci/run` installs the Debian and
Python packages by name and then runs `make check`. Only a last line of **SIGNOFF PASS** from `signoff` is
signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

    make demo     # the main job: the whole macro converting a −0.5 dBFS sine at typical; prints the codes,
                  # SNDR and power, writes build/demo/sine.png (about 8 minutes)
    make check    # the tests as CI runs them: netlists and the encoder's layout from source, signoff run on
                  # each configuration in signoff/, signoff/pending, and pytest (about 30 minutes on 8 cores, 190 CPU-minutes)

`make test` runs pytest alone (seconds); `make netlists` builds the leaf netlists (and refuses any MIM under
the kit's drawable 2 µm × 2 µm); `make layout` draws the encoder into build/layout/; `make plots` renders
its PNG; `signoff sim signoff/plaquant.toml BENCH --corner tt` runs one bench at one corner; `make
crossings` runs each block's shortest bench at the crossings of the specification's ranges (outside CI,
about 35 CPU-minutes; results in doc/crossings.md).

## What is where

| folder | content |
|---|---|
| `xschem/` | leaf cells (ladder, comparator, encoder with its subcells, out_latch, clkgen); `xschem/gen/` types out the ladder's and the encoder's schematics (they say so in their first lines); the comparator, out_latch and clkgen are edited as schematics |
| `layout/` | `encoder.tcl`, the Magic script that draws the encoder with the kit's device generators; `render.py`, its PNG |
| `netlist/plaquant.spice` | the macro, hand-written: leaves, per-tap comparator sizes, wire estimates from the floorplan |
| `benches/` | ngspice decks: ramp, ramp200, sine, metastable, startup (whole macro), encoder, encoder_alone, encoder_done, out_latch, clkgen |
| `plaquant/` | Python: the trim, agreement and noise benches, the tester procedure, threshold bisection, centred search, code and spectrum measurements, power, crossings, the netlist step |
| `signoff/` | the sign-off configurations (the macro, the drawn encoder), the locked limits (a copy) and `pending` |
| `crossings/` | the configuration of `make crossings` |
| `tests/` | pytest; `tests/faults/` the planted faults (patches applied to a copy) |
| `doc/` | datasheet, review table (design_review.rst), design failures, crossings table, plots |
