# plaquant — crossings

Written by `python3 -m plaquant.crossings table` from the values of one run of `make crossings` (2026-12-24, commit f502b03), on the schematic netlists, with the encoder extracted from its drawing. Do not edit by hand.

## 1. Conditions

Each block's shortest bench runs once at each of the crossings below, outside CI. The limits are the project's block budgets; a row marked printed has its budget at one corner only, or a bench that estimates its loads, and gates nothing.

| crossing | process | vdd (V) | temperature (°C) | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.62 | -40 | high |
| slow_hot | ss | 1.62 | 85 | high |
| fast_hot_low | ff | 1.62 | 85 | low |
| fast_cold | ff | 1.98 | -40 | low |
| sf_cold | sf | 1.62 | -40 | typical |
| sf_hot | sf | 1.62 | 85 | typical |
| fs_cold | fs | 1.62 | -40 | typical |
| fs_hot | fs | 1.62 | 85 | typical |
| fast_rc_high | ff | 1.98 | 85 | high |
| slow_rc_low | ss | 1.62 | -40 | low |

## 2. Encoder, replica-row generator, output latches and clock generator (encoder bench)

The worst figure of each row at each crossing follows.

| crossing | phi_or_margin | or_settle_margin | replica_lag | encoder_code_errors | encoder_done | keeper_hold |
|---|---|---|---|---|---|---|
| limit | ≥ 150 ps | ≥ 200 ps | ≥ -15 ps | ≤ 0 | ≤ 2000 ps (printed) | none (printed) |
| slow_cold | 580.23 | 3128 | -10.63 | 0 | 1994.9 | 1.6157 |
| slow_hot | 501.75 | 3152.4 | -11.2 | 0 | 1972.8 | 1.616 |
| fast_hot_low | 320.36 | 3749.2 | -5.067 | 0 | 1350.9 | 1.6194 |
| fast_cold | 240 | 4133.8 | -5.14 | 0 | 941.5 | 1.98 |
| sf_cold | 506.43 | 3396.8 | -5.36 | 0 | 1713.7 | 1.6155 |
| sf_hot | 428.41 | 3490.8 | -10 | 0 | 1619.8 | 1.617 |
| fs_cold | 421.6 | 3499.4 | -10.5 | 0 | 1609 | 1.6195 |
| fs_hot | 385.88 | 3428.7 | -5.9 | 0 | 1683.7 | 1.6192 |
| fast_rc_high | 229.51 | 4068.5 | -3.42 | 0 | 1012.3 | 1.98 |
| slow_rc_low | 580.23 | 3128 | -10.63 | 0 | 1994.9 | 1.6157 |

## 3. Output latch and clock generator (out_latch and clkgen benches)

The worst figure of each row at each crossing follows.

| crossing | out_latch_clock_to_out | out_latch_setup | clk_cmp_skew | clk_cmp_edge |
|---|---|---|---|---|
| limit | ≤ 300 ps | ≤ 100 ps (printed) | ≤ 10 ps | ≤ 80 ps (printed) |
| slow_cold | 244.13 | 165.65 (over its budget) | 2.26 | 88.19 (over its budget) |
| slow_hot | 235.94 | 124.04 (over its budget) | 3.39 | 84.07 (over its budget) |
| fast_hot_low | 173.22 | 82.41 | 2.17 | 68.23 |
| fast_cold | 123.88 | 65.222 | 1.44 | 52.23 |
| sf_cold | 219 | 141.37 (over its budget) | 1.82 | 87.21 (over its budget) |
| sf_hot | 199.01 | 107.57 (over its budget) | 2.74 | 79.94 |
| fs_cold | 199.81 | 118.59 (over its budget) | 1.82 | 69.91 |
| fs_hot | 208.26 | 98.055 | 2.73 | 72.03 |
| fast_rc_high | 131.23 | 60.445 | 3.42 | 57.63 |
| slow_rc_low | 244.13 | 165.65 (over its budget) | 1.43 | 87.59 (over its budget) |

## 4. Ladder and comparators (trim bench, two mismatch samples)

The worst figure of each row at each crossing follows.

| crossing | trim_residual | offset_before_trim |
|---|---|---|
| limit | ≥ -12 and ≤ 12 mV | none (printed) |
| slow_cold | 3.1364 | 10.329 |
| slow_hot | 2.4482 | 10.948 |
| fast_hot_low | 2.8708 | 11.378 |
| fast_cold | 2.4006 | 10.642 |
| sf_cold | 3.1475 | 10.658 |
| sf_hot | 2.7959 | 11.16 |
| fs_cold | 2.8077 | 10.372 |
| fs_hot | 3.0043 | 11.187 |
| fast_rc_high | -3.1563 | 11.312 |
| slow_rc_low | 2.3225 | 10.743 |

## 5. Whole macro at 200 MS/s, slow_hot, both duty ends

The ramp200 deck runs with the clock high for 45 % and for 55 % of its 5 ns period.

| duty | ramp200_code_errors | ramp200_missing_codes | ramp200_transition |
|---|---|---|---|
| limit | ≤ 0 | ≤ 0 | none (printed) |
| 0.45 | 0 | 0 | 8.5935 |
| 0.55 | 0 | 0 | 8.5987 |

## 6. Rows missed

Every row was met at every crossing.
