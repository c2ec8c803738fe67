# plaquant — datasheet (first cut, schematic)

4-bit, 100 MS/s flash ADC hard macro, SKY130, 1.8 V devices. Every figure here names its run; all are from
the schematic netlists (no layout is drawn yet) and none from the model (not built yet).

## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.62 – 1.98 V, one domain |
| temperature | −40 to 85 °C |
| input vin | 0.75 – 1.55 V single-ended (codes clamp to 0 and 15 outside); driver 0 – 100 Ω |
| reference | vrefh = 1.55 V, vrefl = 0.75 V from a bench reference; the ladder current flows in at vrefh and out at vrefl |
| clock | ≤ 100 MS/s (200 MS/s stretch), 50 ± 5 % duty; the rising edge samples |
| output | 4-bit Gray code of the sample taken one rising edge earlier; changes just after clk rises |
| trim | 3 bits a comparator, comparator k on trim[3k−3 … 3k−1]; a higher code raises the threshold; reset code 3'b100 |

## Pins

| pin | kind | meaning |
|---|---|---|
| vdd, vss | supply | |
| vin | analog in | the input; it drives the fifteen comparators' input filters along a 300 µm line |
| vrefh, vrefl | analog in | the ladder's ends |
| clk | digital in | about 10 fF of gate (clkgen's first inverter) |
| trim0 … trim44 | digital in | static code bits |
| dout0 … dout3 | digital out | Gray code, each driven for 20 fF |

## Characteristics

From the CI run on a clean clone (`.ci/run` → `make check` → `signoff run signoff/plaquant.toml`), 2026-12-24, schematic.

| figure | min | typ (tt) | max | condition |
|---|---|---|---|---|
| threshold error after trim, worst of 15 | −5.15 mV | | +4.49 mV | slow, 1.62 V, −40 and 85 °C, 40 mismatch samples (limit ±12 mV) |
| threshold error before trim (code 3'b100) | −9.39 mV | | +14.68 mV | the same runs |
| SNDR, −0.5 dBFS sine at 13/128 · f_s, 128 samples | | 25.58 dB | | tt, 100 MS/s, no noise (limit ≥ 23 dB) |
| power, ladder included | | 1.083 mW | | tt, 100 MS/s: vdd 0.910 mW, reference 0.173 mW (limit 3 mW) |
| code errors, missing codes on a slow ramp | 0 | 0 | 0 | tt, slow, fast at 100 MS/s; slow at 200 MS/s |
| worst ramp transition against its ideal threshold (untrimmed) | | +12.5 mV | +16.6 mV (fast) | 100 MS/s, code 3'b100 |
| phi_or margin | 206 ps (fast, 85 °C) | 293 – 310 ps | 507 ps | every corner at −40 and 85 °C (limit ≥ 150 ps) |
| OR plane settled before sampling | 3181 ps (slow, −40 °C) | 3751 – 3814 ps | | (limit ≥ 200 ps) |
| output latch clock-to-out | | | 244 ps | slow |
| output latch setup (from d's 50 %) | | 87 ps | | tt |
| clk_cmp skew / edge at the comparators | | 2.0 / 59 ps | 2.1 / 71 ps (slow) | whole macro |

The encoder bench (same run) also prints the encoder's own power, 0.147 mW at tt and 27 °C (its budget
0.15 mW; 0.151 mW at 85 °C), and its finish 1.94 ns after clk falls at slow (budget 2.0 ns).

![The whole macro converting a −0.5 dBFS sine at typical: input and reconstructed codes, and the spectrum](sine.png)

*The sine bench at tt from a sign-off run of the same circuit on 2026-12-24 (the same figures as CI's), plotted by `python3 -m plaquant.demo build/signoff/plaquant/spec doc/sine.png`
(`make demo` makes the same plot in build/demo/).*

## Blocks

| cell | what | main sizes and why |
|---|---|---|
| ladder | 16 res_high_po segments W 5.73 L 2.8 µm (232 Ω), shorted dummies at both ends, a 20 × 20 µm MIM (0.82 pF) on every tap | 3.7 kΩ: 0.17 mW at 0.8 V; mid-tap Thevenin 0.93 kΩ; tap σ 0.77 mV estimated (0.85 mV worst of 40 samples in a characterisation deck) |
| comparator | 1 kΩ res_high_po and a 1 pF MIM on each input; StrongARM with an nfet_01v8_lvt pair W 10 L 0.8 nf 2, a clocked tail of width wt (per tap), lvt cross-coupled pairs (NMOS W 4, PMOS W 3 L 0.35), 0.42 µm reset PMOS; series-MIM trim banks on the integration nodes p/q; inverters (p = 3 × n) into a NOR SR latch | the input RC absorbs the pair's kick; the pair's 8 µm² gives 2.7 mV σ; the lvt latch gives τ 37–44 ps at slow; the banks: a 2 × 2 µm unit (9.2 fF) ×1, ×2, ×4 behind a series MIM of side cs_w (about 17 fF) onto a node with a 28 fF shunt MIM, so one code moves the node by about 0.4 fF, about 4.5 mV |
| encoder | 16 dynamic NOR rows (0.42 µm inputs, 0.84 µm foot, 0.64 µm precharge, keeper 0.42/0.5 µm), 4 dynamic NOR columns (0.84 µm devices, 2 µm foot), R1 and two copies of row 10, a one-stage NAND on phi_and, phi_or = AND(~last copy, phi_and) | N = 2 copies: with 3 the encoder finished 2.05 ns after clk fell at slow |
| out_latch | input inverter 0.84/1.68, master–slave transmission-gate latch, the slave's forward inverter 1.5/3 drives q | clock-to-out 244 ps at slow |
| clkgen | inverter chains: clk_cmp 7/16 then 18/48 µm at the comparator column's middle, clk_enc 3/7, clk_lat 4/10 | clk_cmp edge ≤ 80 ps over the 300 µm line |

Per-tap comparator sizes (set in netlist/plaquant.spice): wt = min(2, 0.65 / (T_k − 0.5 V)) µm, 2.00 at tap 1
to 0.65 at tap 15; cs_w from 2.73 to 3.01 µm, fitted for 4.5 mV a code at typical. The trim bench at tt (no
mismatch) gave steps of 4.36 – 4.61 mV at all fifteen taps, the table of the tester procedure
(plaquant/tester.py).

The macro has no feedback amplifier and no self-biased block (the comparators are clocked, the reference is
external), so there is no loop stability or start-up of a bias to show; the macro's start-up from a supply
ramp with the clock running is an open project row (signoff/pending).

## Not yet characterised

The model's linearity over mismatch (DNL, INL, missing codes, SNDR with noise), the model's agreement with the
macro, the comparator's noise (an estimate from .noise), the kickback driver shift, the trim search logic and
its flow, and everything after layout: see signoff/pending.
