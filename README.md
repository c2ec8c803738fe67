# plaquant

plaquant is a 4-bit, 100 MS/s flash ADC hard macro on SKY130 (1.8 V devices, 1.62–1.98 V, −40 to 85 °C)
for the receive-signal-strength and baseband path of a radio. It converts a single-ended input from 0.75 to
1.55 V (LSB 50 mV) against a ladder driven from a bench reference, and gives a 4-bit Gray code one clock
after the sampling edge. Its encoder is a dynamic NOR-NOR plane whose two clocks come from replica rows, so
that the encoder's edges track process, supply and temperature without a fixed delay. Each comparator
carries a 3-bit offset trim, set once at 27 °C and 1.8 V by a tester procedure and held at every other
condition.

This first cut is the whole macro as transistors (schematics, no layout yet), converting in ngspice at every
corner. The behavioural model, the SystemVerilog trim search, its flow and the drawn encoder are not built
yet: they stand in `signoff/pending` with every other open item.

## Block diagram

```
 vrefh ──┬─[R16]─ t15 ──────────────► C15 ── th15/tl15 ──┐      trim[44:0] (3 bits a comparator)
         ┆   ⋮                          ⋮                  │      │
         ├─[R1]── t1 ───────────────► C1  ── th1/tl1 ────┤      ▼
 vrefl ──┘ ladder: 16 res_high_po,     ▲ StrongARM, NMOS pair,   │  thermometer, dual rail
   a MIM on every tap                  │ series-MIM trim banks,  │  (th = tl = 0 while undecided)
 vin ──────────────────────────────────┘ NOR SR output latch     ▼
                                                  AND plane: 16 dynamic NOR rows ─► OR plane: 4 dynamic NOR columns
 clk ─► clkgen ─┬─ clk_cmp ─► 15 comparators          ▲ phi_and                       ▲ phi_or          │ ~gray
                ├─ clk_enc ─► replica-row generator: R1 (precharge replica) ─ NAND ─┘                   ▼
                │             2 copies of row 10 (the slowest row), at the far end of phi_and ─┘   out_latch ×4 ─► dout[3:0]
                └─ clk_lat ──────────────────────────────────────────────────────────────────────────┘ (master–slave)
```

Pins: `vdd vss vin vrefh vrefl clk trim0…trim44 dout0…dout3` (comparator k takes trim[3k−3…3k−1]; reset
code 3'b100). The datasheet, [doc/datasheet.md](doc/datasheet.md), has the pins, timing, sizes and plots.

## Results

All figures below come from the CI run of this change on a clean clone (`.ci/run`, which runs `make check`
and so `signoff run signoff/plaquant.toml`), on 2026-12-24, on the schematic netlists (nothing is drawn or extracted yet, and no figure is from
the model, which is not built). "Corners" are the configuration's three: tt (1.8 V, 27 °C), slow (ss,
1.62 V, −40 °C, high R and C) and fast (ff, 1.98 V, 85 °C, low R and C); a row with `at` also runs the
listed temperatures at each corner.

| row (specification or project) | limit | figure | where | from |
|---|---|---|---|---|
| trim_residual: threshold error after trim, worst of 15 | ±12 mV | −5.15 … +4.49 mV | slow, −40 and 85 °C, 40 mismatch samples | schematic (trim fixture) |
| offset_before_trim (reported, no limit) | — | −9.39 … +14.68 mV | the same runs | schematic (trim fixture) |
| ramp_code_errors / ramp_missing_codes, 100 MS/s | 0 / 0 | 0 / 0 | tt, slow, fast | schematic, whole macro |
| sine_sndr, −0.5 dBFS, 13/128 · f_s, 128 samples | ≥ 23 dB | 25.58 dB | tt | schematic, whole macro |
| power at 100 MS/s, ladder included | ≤ 3 mW | 1.083 mW (vdd 0.910, reference 0.173) | tt | schematic, whole macro |
| phi_or_margin | ≥ 150 ps | 206 ps (worst: fast, 85 °C) | every corner, −40 and 85 °C | schematic, encoder bench |
| or_settle_margin | ≥ 200 ps | 3181 ps (worst: slow, −40 °C) | every corner, −40 and 85 °C | schematic, encoder bench |
| ramp_200msps (stretch) code errors / missing codes | 0 / 0 | 0 / 0 | slow | schematic, whole macro |
| dnl, inl, missing_codes, sndr (model) | | not measured: no model yet | | — |
| model_agreement | ±5 mV | not measured: no agreement bench yet | | — |
| logic and flow rows | | not measured: no trim search yet | | — |
| metastable_code_errors (project, D6) | 0 | 0 | slow, 100 and 200 MS/s | schematic, whole macro |
| metastable_resolution (project) | ≤ 1 µV | 0.305 µV | slow, 100 and 200 MS/s | schematic, whole macro |
| replica_lag (project) | ≥ −15 ps | −5 ps (worst: slow, −40 °C) | every corner, −40 and 85 °C | schematic, encoder bench |
| out_latch_clock_to_out (project) | ≤ 300 ps | 244 ps | slow | schematic, latch bench |
| out_latch_setup (project) | ≤ 100 ps | 87 ps | tt | schematic, latch bench |
| clk_cmp_skew / clk_cmp_edge (project) | ≤ 10 / ≤ 80 ps | 2.06 / 71.2 ps (worst: slow) | tt, slow, fast | schematic, whole macro |
| clock_power (project) | ≤ 200 µW | 155 µW | tt | schematic, clock bench |
| mim_smallest_side / mim_largest_side (project, second review R2-1) | ≥ 2 / ≤ 30 µm | 2 / 22 µm | every MIM at every instance's sizes | netlists |

That run ended **SIGNOFF OPEN**: every item that failed is on signoff/pending (the rows whose bench is not
built yet, and fault F1 against phi_or_margin, a listed miss). It took 21.5 minutes on 8 cores (145 CPU
minutes). Only **SIGNOFF PASS** is signed off, and plaquant is not signed off: the model, the trim search
and the drawn encoder are missing.

Seen on the same runs and not a row: at 200 MS/s (slow, 55 % duty) tap 15's threshold sits 90 mV above its
ideal place (the stretch row passes only because the ramp runs to 1.60 V); comparator 8's threshold in the
macro moves 8 mV between 100 and 200 MS/s. Both are in doc/failures.md and signoff/pending.

## On a fresh machine

The project needs `signoff`, the project's tested sign-off command (already on this kind of machine; the
project never changes or wraps it), ngspice 45, xschem, the SKY130 kit under `$PDK_ROOT`, GNU make and
python3 with numpy, pytest and matplotlib. `.ci/run` installs the Debian and Python packages by name and
then runs `make check`.

    make demo     # the whole macro converting a sine at typical: prints the codes, SNDR and power,
                  # writes build/demo/sine.png (about 8 minutes)
    make check    # what CI runs: netlists from source, signoff run on each configuration in signoff/
                  # (with its elapsed time), signoff/pending, and pytest (about 20 minutes on 8 cores)

`make netlists` alone builds the leaf netlists (and refuses any MIM under the kit's drawable 2 µm × 2 µm);
`make test` runs pytest alone; `signoff sim signoff/plaquant.toml BENCH --corner tt` runs one bench at one
corner.

## What is where

| folder | content |
|---|---|
| `xschem/` | leaf cells (ladder, comparator, encoder with its subcells, out_latch, clkgen); `xschem/gen/` writes the ladder's and encoder's schematics; the comparator is edited as a schematic |
| `netlist/plaquant.spice` | the macro, hand-written: leaves, per-tap comparator sizes, wire estimates from the floorplan |
| `benches/` | ngspice decks: ramp, ramp200, sine, metastable, startup (whole macro), encoder, out_latch, clkgen |
| `plaquant/` | Python: the trim bench and tester procedure, threshold bisection, centred search, code and spectrum measurements, power, the netlist step |
| `signoff/` | the sign-off configuration, the locked limits (a copy) and `pending` |
| `crossings/` | the configuration of `make crossings` (block benches at the ranges' crossings, outside CI; results in `doc/crossings.md`) |
| `tests/` | pytest; `faults/` the planted faults (patches) |
| `doc/` | datasheet, review table (design_review.rst), design failures, plots |
