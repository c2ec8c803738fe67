# plaquant — 4-bit, 100 MS/s flash ADC hard macro, SKY130

plaquant converts a single-ended input from 0.75 to 1.55 V into a 4-bit Gray code at up to 100 MS/s, one
clock after the sampling edge, for the receive-signal-strength and baseband path of a radio. A res_high_po
ladder between a bench reference sets fifteen thresholds 50 mV apart. Fifteen StrongARM comparators, each
with a 3-bit MIM offset trim, compare the input with their taps. A dynamic NOR-NOR encoder turns the
thermometer into a one-of-sixteen word and then into Gray code, and a row of static latches holds it. The
encoder's two clocks come from a replica-row generator, copies of its slowest AND row beside the planes, so
that its edges track process, supply and temperature without a fixed delay. The encoder is drawn and
simulated from its extraction; the other blocks are schematics with estimated wire loads. Beside the macro
come the trim search (`logic/trim_search.sv`, synthesisable SystemVerilog that the tester runs once per die),
a real-number SystemVerilog model (`model/plaquant_model.sv`) and the tester procedure in Python.

Every figure below names the run that made it and says whether it comes from the schematic, the extracted
encoder, the model or the logic. The linearity over mismatch (DNL, INL, missing codes, SNDR with noise) comes
from the model, fed at each corner and mismatch sample by the transistor fixture's thresholds and the
comparator's noise estimate.

## 1. Block diagram

The macro's signal path is shown below.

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
```

## 2. Pins

The macro's pins are listed below. Comparator k takes trim[3k−3] to trim[3k−1] as its code bits 0 to 2.

| pin | kind | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| vin | analog in | the input; it drives fifteen 1 kΩ / 1 pF input filters along a 300 µm line (section 5) |
| vrefh, vrefl | analog in | the ladder's ends, 1.55 V and 0.75 V from a bench reference; the ladder current flows in at vrefh and out at vrefl |
| clk | digital in | the rising edge samples; about 12 fF of gate |
| trim0 … trim44 | digital in | static trim codes; a higher code raises the threshold; reset code 3'b100 |
| dout0 … dout3 | digital out | Gray code of the sample taken one rising edge earlier, driven for 20 fF |

## 3. Operating conditions

The macro is specified over the conditions below.

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | −40 | 27 | 85 | °C |
| input vin (codes clamp to 0 and 15 outside) | 0.75 | | 1.55 | V |
| input driver resistance | 0 | | 100 | Ω |
| clock rate | | | 100 (200 stretch) | MS/s |
| clock duty | 45 | 50 | 55 | % |

## 4. Timing

The events of one conversion, counted from the rising clock edge that samples, are listed below.

| time | event |
|---|---|
| clk rises | the comparators sample and regenerate; each latches its decision and then resets itself (early reset); the output latches take the previous conversion |
| clk high | the AND plane evaluates on the new thermometer; rows can only fall, so the held OR columns are safe |
| clk falls | phi_and falls and the AND rows precharge; phi_and rises when the R1 replica has precharged; the replica copies of row 10 evaluate, and their completion raises phi_or |
| before the next clk rise | the OR columns settle at least 200 ps before the output latches sample |

The clocks of one cycle at 100 MS/s are drawn below (not to scale).

```
clk       ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾‾
clk_cmp   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾‾   comparators sample on the rise
clk_enc   ‾‾‾‾\____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____   inverted clk
phi_and   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   low while R1 precharges
phi_or    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   rises when the copies have fallen
clk_lat   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾‾   latches sample on the rise
dout      ====X=================================================  one conversion later
```

Codes are valid from the second rising edge after the supply is up (section 8).

The trim search for comparator k is drawn below, with trim_search's defaults SETTLE = 4 and VOTES = 5: three
bits of SETTLE + VOTES cycles each and the start cycle, 28 cycles a comparator, 420 cycles (4.2 µs at
100 MS/s) for the fifteen. The tester holds vin at T_k + s_k/2 throughout; each vote reads dout, whose code
is k or more when comparator k read vin above its threshold.

```
clk       _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ … _/‾\_/‾\_ … _/‾\_/‾\_ … _/‾\_ … _/‾\_/‾\_
start     _/‾‾‾\____________________________________________________________________
tap       =X k ===============================================================X next
vin       =X T_k + s_k/2, held by the tester =====================================X next level
trim[k]   100 X 100 (trial b2) ──────────────X b2 1 0 (trial b1) ─────X b2 b1 1 ─────X b2 b1 b0
              |<-- SETTLE 4 -->|<- VOTES 5 ->|<- SETTLE ->|<- VOTES ->|<- S ->|<- V ->|
busy      _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
done      ___________________________________________________________________________/‾‾‾‾‾ until the next start or load
```

## 5. Input load

Each comparator takes vin through a 1 kΩ res_high_po into a 1 pF MIM, so the pin sees fifteen such
branches in parallel with about 60 fF of line, about 15 pF at low frequency. With a 100 Ω driver the
comparators' inputs follow vin through a single pole of (100 Ω + 1 kΩ / 15) × 15 pF = 2.5 ns, a −3 dB
bandwidth of about 64 MHz. A 10 MHz input is attenuated by about 0.1 dB. With a 0 Ω driver the pole moves
to about 160 MHz. These figures are computed from the element values above, not simulated, and they leave
out the vin line's own resistance (metal 2 segments from the pin past comparators 1 to 15 in the netlist).
That resistance delays the far comparators more than the near ones and lowers their bandwidth below these
figures, most with a 0 Ω driver.

A driver also sees the comparators' kick. Each comparator draws charge from its filter capacitor when it
starts to integrate and returns it when it resets, so the pin dips behind its driver just after the rising
edge and recovers most of the dip before the next one. The table below gives the kick with vin held 1.6 mV
above tap 8 behind 100 Ω, over the eighth conversion after start-up (`make kick`, bench benches/kick.sp,
run on 2026-12-25 on the circuit of commit 1f0c51c, with the 1.41 µm filter resistors; schematic
comparators and ladder, extracted encoder). The settling and what is left are both taken against the pin's
own level 50 ps before the edge, not against the driver's: the pin is back within 0.1 mV of that level
about 1 ns before the next edge, and at that edge it differs from it by a few µV. In the periodic state that
the eighth conversion has reached, the level at the next edge repeats the level before this one, so the
last column does not measure what the kick leaves against the driver. The pin does not return to the
driver's level within a cycle: the charge that the comparators return at reset drains back through the
driver over a few ns.

| corner | pin dip (mV) | pin rise at reset (mV) | comparator 8's input dip (mV) | pin back within 0.1 mV of its level 50 ps before the edge (ns after the edge) | left at the next edge against the pin's level 50 ps before this edge (µV) |
|---|---|---|---|---|---|
| slow | 11.4 | 1.9 | 24.7 | 9.07 | −6 |
| tt | 13.0 | 1.5 | 27.7 | 8.69 | −3 |
| fast | 15.5 | 1.6 | 30.5 | 8.52 | −3 |

## 6. Characteristics

The table below gives each figure at its corners. All come from the CI run named in section 10.

| figure | min | typ | max | condition | from |
|---|---|---|---|---|---|
| DNL after trim, worst of codes 1–14 | −0.168 LSB | | +0.129 LSB | tt, slow, fast, 40 mismatch samples each (limit ±0.6 LSB) | model from the trim fixture and `.noise` |
| INL after trim, worst of thresholds 1–15 | −0.109 LSB | | +0.134 LSB | the same runs (limit ±0.6 LSB) | model |
| missing codes | 0 | 0 | 0 | the same runs, 2^14-sample sine histogram | model |
| SNDR, −0.5 dBFS sine at 9.985 MHz, 4096 samples, with noise | 25.68 dB | | 25.93 dB | the same runs (limit 23 dB) | model |
| model's thresholds less the macro's, code 3'b100 | +0.72 mV | | +0.85 mV | nominal die, tt, slow, fast (limit ±5 mV) | model against schematic, extracted encoder |
| code-4 threshold off the line through codes 0 and 7 | −0.72 mV | | −0.35 mV | nominal die, tt, slow, fast (budget ±1 mV) | schematic, trim fixture |
| thresholds outside T_k ± s_k after the search through the pins | | 0 | | tt, trim_search in Icarus acting on the macro (budget 0) | schematic, extracted encoder, logic |
| threshold error after trim, worst of 15 | −6.52 mV | | +7.66 mV | slow, 1.62 V, −40 and 85 °C, 40 mismatch samples (limit ±12 mV) | schematic, trim fixture |
| threshold error before trim, code 3'b100, worst signed of each run | +4.84 mV | | +14.90 mV | the same runs | schematic, trim fixture |
| code errors, missing codes on a slow ramp | 0 | 0 | 0 | tt, slow, fast at 100 MS/s | schematic, extracted encoder |
| SNDR, −0.5 dBFS sine at 13/128 f_s, 128 samples | | 25.47 dB | | tt, 100 MS/s, no noise (the transistors' row; limit 23 dB) | schematic, extracted encoder |
| power, ladder included | | 1.238 mW | | tt, 100 MS/s (limit 3 mW) | schematic, extracted encoder |
| phi_or margin | 229.5 ps | | | every corner, −40 and 85 °C (limit 150 ps) | extracted encoder |
| OR plane settled before sampling | 3128 ps | | | every corner, −40 and 85 °C (limit 200 ps) | extracted encoder |
| encoder finish after clk falls | | | 1981.6 ps | slow, −40 and 85 °C (budget 2.0 ns) | extracted encoder |
| fixture gap, macro less trim fixture | −0.5 mV | | +0.91 mV | nominal die, code 3'b100, tt, slow, fast (budget ±1.5 mV) | schematic, extracted encoder |
| driver shift, 0 Ω less 100 Ω | −1.0 mV | | 0 mV | comparators 1, 8, 15, the same runs (budget ±2 mV) | schematic, extracted encoder |
| input-referred noise, rms (estimate) | | 0.355 mV | 0.445 mV | comparators 1, 8, 15, tt, slow, fast (budget 1 mV) | schematic, `.noise` |
| conversions to valid codes after power-up | | | 1 | slow and fast, 1 µs supply ramp (budget 2) | schematic, extracted encoder |
| code errors at 200 MS/s, worst transition | 0 | | 8.6 mV | slow, 1.62 V, −40 °C, 55 % duty (stretch) | schematic, extracted encoder |
| output latch clock-to-out | | | 244 ps | slow (budget 300 ps) | schematic |
| output latch setup from d's 50 % | | 87 ps | | tt (budget 100 ps) | schematic |
| clk_cmp skew and edge at the comparators | | | 1.59 ps, 64.5 ps | tt, slow, fast (budgets 10 ps and 80 ps) | schematic, whole macro |
| trim search: failed cases, unknown outputs after reset | | 0, 0 | | 1635 searches on noiseless, noisy and boundary dies (limits 0, 0) | logic around the model |
| trim search routed: setup and hold slack, violations | +1.57 ns, +0.11 ns | | 0 | sky130hd stock flow, 100 MHz, 5 % derate, slow and fast Liberty (limits ≥ 0, ≥ 0, 0) | logic, routed |

## 7. Trim procedure

Trim is found once per die, at 27 °C and 1.8 V, and held at every other condition. For comparator k the
tester holds vin at T_k + s_k/2, half a nominal step above the ideal threshold T_k = vrefl + k × 50 mV, and
walks the comparator's code from its MSB by successive approximation. At each bit it sets the trial bit,
waits for the pipeline, takes the conversions it votes on, and keeps the bit when dout reads a code of k or
more. The search ends on the highest code whose threshold lies below vin, which leaves the threshold within
±s_k/2 of T_k. The fifteen searches share the vin pin, so the tester runs them one after another and then
stores the 45 code bits.

The search is `logic/trim_search.sv` between the tester and the trim pins (section 4). For each comparator
the tester sets tap = k and vin, pulses start for one cycle and waits for done (28 cycles at SETTLE = 4,
VOTES = 5); after the fifteenth it reads trim[44:0] and stores it. At power-up the stored codes go back
through the load port: load_codes, and load high for one cycle. After reset every code is 3'b100. A start
with a tap outside 1…15 raises bad_tap and changes nothing. SETTLE must cover the macro's latency of one
conversion and the input's settling after a code change; VOTES, odd, sets how often noise can move a search
to a neighbouring code (with 0.45 mV rms of noise and VOTES = 5, about 4.6 % of searches end one code from a
die's best, the design review's case R3-5, still within the trim's ±12 mV). The trim_macro bench runs this
procedure on the whole macro in ngspice, trim_search in Icarus acting on the trim pins, with SETTLE = 2 and
VOTES = 1, enough for a noiseless transient.

The nominal steps s_k, one code each, are given below: (T(7) − T(0)) / 7 of the
trim fixture at tt, 27 °C, 1.8 V with no mismatch, on this comparator (a run of the trim bench of commit
781063d, which measured codes 0 and 7).

| comparator | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s_k (mV) | 4.53 | 4.46 | 4.43 | 4.45 | 4.43 | 4.34 | 4.42 | 4.51 | 4.61 | 4.58 | 4.54 | 4.52 | 4.55 | 4.57 | 4.57 |

The codes 0 to 7 move a threshold from four steps below to three steps above its place at the reset code,
so a search ends within half a step of T_k for any untrimmed error from −3.5 to +4.5 steps. On a nominal die
the thresholds at the reset code lie +2.2 to +4.2 mV above their taps at tt, slow and fast (the agreement
bench's macro offsets in the run of section 10). With that bow at its largest and s = 4.5 mV, offsets from
−20.0 to +16.0 mV are still trimmed, which covers ±4σ of the comparator's 3.5 mV offset budget (±14 mV).

## 8. Power-up and stability

plaquant contains no feedback amplifier and no self-biased block. Its comparators are clocked StrongARM
latches reset every cycle, its encoder is dynamic logic precharged every cycle, its output latches and clock
generator are static CMOS, and its ladder is a passive divider driven from the bench reference. No bias
current or reference voltage is generated inside the macro, so the specification's rows on a feedback
amplifier's stability and a self-biased block's start-up have nothing to judge. The macro's own start-up
from a supply ramp with the clock running is shown by the project row startup_conversions: with vdd ramped
from 0 in 1 µs, dout is right from the first conversion after vdd is up, at slow and at fast.

## 9. Test conditions

The benches feed every signal and clock through a source impedance with real edges. The clock pin is driven
through 50 Ω with 60 ps (10–90 %) edges, vin through 100 Ω, and the references through 1 Ω. Each dout pin
carries 20 fF. The corners are tt (1.8 V, 27 °C), slow (ss, 1.62 V, −40 °C, high R and C) and fast (ff,
1.98 V, 85 °C, low R and C); a row marked "−40 and 85 °C" runs both temperatures at each corner. The
figures are defined below.

| figure | definition |
|---|---|
| threshold error | a comparator's threshold less T_k = vrefl + k × 50 mV, found by bisection in the trim fixture, where each comparator takes its input from its own source through 15 × 100 Ω and 1/15 of the vin line's capacitance; the worst signed value of the fifteen |
| code error | a conversion whose code is lower than the one before, more than one above it, or has a dout bit between 20 and 80 % of vdd when read 3/4 of a period after the clock pin's rising edge |
| missing code | a code of 0 to 15 that no conversion of the ramp gives |
| worst transition | the largest signed distance of a code transition (half-way between the last conversion below code k and the first at k or above) from vrefl + k × 50 mV, untrimmed |
| SNDR | the signal's bin against every other bin but DC, of 128 coherent samples, no window |
| power | the average power delivered by vdd, vrefh and vrefl over whole clock cycles of the sine record |
| phi_or margin | phi_or's rise through vdd/2 at the columns' gates less the time the slowest falling AND row of that cycle crosses 10 % of vdd; the worst cycle |
| OR settle margin | clk_lat's rise through vdd/2 at the latches less the time the last falling OR column crosses 10 % of vdd; the worst cycle |
| replica lag | replica copy 1's 10 % crossing less row 10's after the same phi_and edge; the worst cycle |
| encoder finish | the last falling OR column's 10 % crossing after clk's 50 % fall at clkgen's input; the worst conversion |
| fixture gap | the macro's threshold at code 3'b100, found through dout on the shared vin pin to 0.5 mV about the fixture's threshold moved by the mean gap of the three comparators found before it (± 2 mV, stepping out where a pair misses), less the fixture's |
| driver shift | the macro's threshold with a 0 Ω vin driver less that with 100 Ω, at comparators 1, 8 and 15 |
| noise | the input-referred density from `.noise` with the latch held in its integration phase, weighted by the integration window (from the comparator's own clock edge to p and q falling through vdd/2); an estimate, because ngspice has no periodic noise analysis |
| start-up | rising clock edges from vdd reaching 99 % of its value up to the edge after which dout shows the held code (vin at vrefl + 8.5 LSB) and stays there |
| clock-to-out | clk_lat's 50 % at the latches to q's 50 %, worst of q rising and falling |
| setup | the smallest time from d's 50 % crossing to clk_lat's 50 % for which the edge still takes d with a clock-to-out within 10 % of its own |
| model parameters | for each comparator at the trim condition (27 °C, 1.8 V): its offset at code 3'b100 and its step, from the line through its fixture thresholds at codes 0 and 7, found to 1 mV at trtol 2 with bypass 1 (within 0.3 mV of trtol 1 on the nominal die; 0.67 mV on one mismatch sample in the trim fixture); at the run's condition: the threshold at the code that the model's search held, found to 1 mV, with the trim condition's step; its noise, the `.noise` estimate at comparators 1, 8 and 15 of the nominal die, interpolated between them |
| DNL, INL | from the code histogram of a 2^14-sample sine of 1021 cycles at 1.05 of half the reference span: each threshold from the cumulative count through the sine's inverse; DNL of codes 1–14 = the code's width / LSB − 1, INL of thresholds 1–15 = (threshold − vrefl − k × LSB) / LSB; the worst signed value |
| SNDR (model) | 4096 coherent samples of a −0.5 dBFS sine of 409 cycles (9.985 MHz), with the comparators' noise: the signal's bin against every other bin but DC, no window |
| model agreement | the model's fifteen thresholds at code 3'b100 (parameters from the fixture's codes 0 and 7 at the run's condition, found through the model's dout) less the macro's, found through dout on the shared pin; the worst signed value |
| bank bow | the fixture's code-4 threshold less the line through its codes 0 and 7, nominal die; the worst signed value |
| misplaced thresholds | comparators that, with the codes found by trim_search through the pins, do not read code k − 1 at T_k − s_k and k at T_k + s_k |
| logic failures | the self-checking bench's failed cases: a noiseless die not ending on each comparator's best code, a noisy die ending further than a neighbour whose boundary lies within 3σ of the search level, a wrong load, busy or bad_tap |

## 10. Results and their run

Every figure of section 6 comes from one CI run on a clean clone of commit 8bde3c9, on 2026-12-25
(`.ci/run`, which runs `make check`: `signoff run` on signoff/encoder.toml and signoff/plaquant.toml, the
cost table, then pytest, 450 passed), in 40.8 minutes on 8 cores and 247.6 CPU-minutes (signoff/pending,
ci-time). The fixture, the bank and agreement benches, trim_macro and the whole-macro decks ran with
`bypass=1`, the fixture at trtol 2 (section 9), trim_macro at trtol 1 (ngspice lowers trtol for the d_cosim
bridge). The threshold errors are over all 1200 thresholds of the 40 mismatch samples at slow, −40 and
85 °C (15 each). The worst, +7.66 mV, is comparator 15 of sample 36 at 85 °C: its offset at the reset code
is +10.1 mV at −40 °C and +12.0 mV at 85 °C, and the search at 27 °C, 1.8 V left it on code 3'b011, one
code above the one that would centre it at 1.62 V. At trtol 1 the same search ends on code 3'b010
(+2.42 mV at −40 °C), and the trim runs of a CI run of commit f413ebc at trtol 1, stopped before its end,
gave −6.52 to +4.69 mV: the fixture's numerical error at trtol 2 moved that code (signoff/pending,
trim-fixture-trtol). The fixture gap and the driver shift are found to 0.5 mV, about guesses that are not
on a 0.5 mV grid. The model's rows are over 40 mismatch samples at each of tt, slow and fast (120 runs); the
model's DNL and INL at tt lie within ±0.10 and ±0.05 LSB, at fast within ±0.12 and ±0.07 LSB. The
encoder's configuration ended SIGNOFF PASS (DRC, LVS, extraction, its rows and fault F3 caught by LVS); the
macro's ended SIGNOFF OPEN, every failed item being on signoff/pending: fault F1 against phi_or_margin, a
listed miss (F1 is caught by replica_lag, −21.3 to −52.5 ps), while F2 (bank_bow −2.02 to −2.63 mV) and F4
(1635 failed cases) are caught. Per corner: phi_or margin 351 / 325 ps (tt, −40 / 85 °C), 580 / 502 ps
(slow), 240 / 230 ps (fast); noise 0.355, 0.278 and 0.445 mV at tt, slow and fast; model agreement +0.75,
+0.72 and +0.85 mV; bank bow −0.57, −0.72 and −0.35 mV; the ramp's worst transition 6.1, 6.3 and 6.1 mV
(untrimmed, 7.5 conversions an LSB). The trim
search on sky130hd routes with setup slack +1.57 ns and hold slack +0.11 ns at the worse of its slow and fast
corners, no detailed-route or antenna violation. trim_macro at tt: every comparator searched to code 3'b011
through the pins and read in place, 198 conversions. `make trim-macro` gave the same at slow and fast
(doc/trim_macro.md).

## 11. Blocks

The blocks' main sizes and the reasons for them are listed below. The schematics carry every size with its
reason.

| cell | content | sizes and reasons |
|---|---|---|
| ladder | 16 res_high_po segments W 5.73 µm L 2.8 µm (232 Ω), shorted dummies at both ends, a 20 × 20 µm MIM (0.82 pF) on every tap | 3.7 kΩ in all, 0.17 mW at 0.8 V; mid-tap Thevenin 0.93 kΩ; tap σ 0.77 mV estimated |
| comparator | a 1 kΩ / 1 pF input filter on each input; StrongARM with an nfet_01v8_lvt pair W 10 µm L 0.8 µm, a clocked tail of width wt (2 µm at tap 1 to 0.65 µm at tap 15), lvt cross-coupled pairs; series-MIM trim banks on the integration nodes; a NOR SR latch; an early reset | the pair's 8 µm² gives 2.7 mV σ; the lvt latch gives τ 37–44 ps at slow; one code moves the integration node's load by about 0.4 fF, about 4.5 mV; the early reset returns the comparator to its reset state as soon as its latch holds the decision, so that most of each comparator's kick has left the shared input by the next sample, whatever its neighbours decided |
| encoder | 16 dynamic NOR rows (0.64 µm inputs, 0.84 µm foot, 1.0 µm precharge, keeper 0.42/0.5 µm), 4 dynamic NOR columns (0.84 µm devices, 4 µm foot), R1 and two copies of row 10 at the far end of phi_and | sized on the extraction, where phi_and carries 31–38 fF of drawn wire, so that the encoder finishes within 2.0 ns of clk falling at slow |
| out_latch | input inverter 0.84/1.68 µm, master–slave transmission-gate latch, the slave's forward inverter 1.5/3 µm drives q | clock-to-out under 300 ps at slow into 20 fF |
| clkgen | tapered inverters: clk_cmp 7/16 then 18/48 µm at the comparator column's middle, clk_enc 3/7 µm, clk_lat 4/10 µm | clk_cmp edge under 80 ps over the 300 µm line |
| trim_search | SystemVerilog: a three-state sequencer (idle, settling, voting), the 45 code bits, a vote counter; routed on sky130hd by the stock OpenROAD flow at 100 MHz (`flow/run.sh`) | a majority of VOTES conversions per bit keeps noise from moving the code more than one step |
| model | real-number SystemVerilog: comparator k reads vin above T_k + offset_k + (code − 4) × step_k + noise, a seeded Gaussian of the comparator's rms; within 1 µV of its threshold it reads neither side (th = tl = 0), as the circuit's undecided latch; the encoder's one-of-sixteen and Gray code; dout one rising edge later | parameters written by the model bench at each corner and sample |

## 12. Layout

The encoder, with both planes and the replica-row generator, is drawn by `layout/encoder.tcl` with the
kit's Magic device generators: sixteen copies of one AND-row tile, the OR gates at the Gray code's
crosspoints of four metal-3 columns, the column ends, R1, and the replica copies as the same row tile at
the far end of the phi_and line. It measures 27.1 × 90.4 µm and is clean in KLayout's and Magic's DRC and
matched by LVS (`signoff run signoff/encoder.toml`).

![The drawn encoder](encoder_layout.png)

*The drawn encoder, rendered by `make plots` from `make layout`.*

The curves below are drawn by `make datasheet-plots` (`python3 -m plaquant.plots`) from the runs of the CI run of commit 8bde3c9 (2026-12-25).

![DNL and INL after trim over the 40 mismatch samples at slow](linearity.png)

*DNL of codes 1–14 and INL of thresholds 1–15 after trim, each of the 40 mismatch samples at slow (ss,
1.62 V, −40 °C) a line; model, from the trim fixture's thresholds and the `.noise` estimate.*

![The model's spectrum](model_spectrum.png)

*The model's 4096-sample spectrum of a −0.5 dBFS sine at 9.985 MHz, mismatch sample 1 at tt, after trim,
with the comparators' noise.*

![A measured transfer curve](transfer.png)

*The whole macro's codes against vin on the slow ramp at tt, 100 MS/s, trim codes at reset (3'b100):
schematic with the extracted encoder. Untrimmed, each step lies within 6.1 mV of its ideal place (the
ramp's worst transition).*

![The encoder's clocks](encoder_clocks.png)

*The encoder's clocks over two and a half cycles at tt, −40 °C: the extracted encoder behind the real clock
generator, fed by copies of the comparator's latch (encoder bench). phi_and falls while R1 precharges; the
replica copies of row 10 fall with the AND rows, and phi_or rises once they have.*

![The whole macro converting a −0.5 dBFS sine at typical](sine.png)

*The whole macro converting a −0.5 dBFS sine at 13/128 f_s at tt, 100 MS/s: codes against vin at the
sampling edge, and the spectrum of the 128 codes. Drawn by `python3 -m plaquant.demo` (as `make demo` does)
from the sine run of the CI run of commit 802f468; schematic, extracted encoder.*

## 13. Not yet characterised

The comparator's power is not measured cell by cell (estimated by difference, about 40 µW each), the drawn
encoder takes 0.26 mW against its 0.15 mW budget, the comparators' offset σ before trim exceeds 3.5 mV at the
top taps, CI takes 248 CPU-minutes against the plan's 200, and the metastable bench's held conversions are
not metastable; signoff/pending lists each with its figures. The crossings of doc/crossings.md were run
on commit f502b03 and not run again. Fault F2 is caught by the bank row but
not by model_agreement (2.78 mV at tt against ±5 mV, a recorded run). The ladder, comparators, clock
generator and output latches are not drawn.
