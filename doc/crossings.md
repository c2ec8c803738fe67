# plaquant — crossings

Written by `python3 -m plaquant.crossings table` from the values of one run of `make crossings` (2026-12-24, commit 5c0fbf5 with local changes), on the schematic netlists. Do not edit by hand.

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
| slow_cold | 506.59 | 3180.7 | -5 | 0 | 1942.3 | 1.62 |
| slow_hot | 457.42 | 3183.9 | -3.68 | 0 | 1941.2 | 1.62 |
| fast_hot_low | 281.22 | 3780.4 | -1.23 | 0 | 1319.5 | 1.62 |
| fast_cold | 211.68 | 4137.6 | -2 | 0 | 937.5 | 1.98 |
| sf_cold | 418.18 | 3514.3 | -3.5 | 0 | 1596.4 | 1.6198 |
| sf_hot | 361.59 | 3579.2 | -2.79 | 0 | 1531.3 | 1.6199 |
| fs_cold | 388 | 3494.2 | -3.2 | 0 | 1614.1 | 1.62 |
| fs_hot | 361.95 | 3430.5 | -0.36 | 0 | 1682 | 1.62 |
| fast_rc_high | 206 | 4069.2 | 0 | 0 | 1011.5 | 1.98 |
| slow_rc_low | 506.59 | 3180.7 | -5 | 0 | 1942.3 | 1.62 |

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
| slow_cold | -3.5337 | 11.516 |
| slow_hot | 2.6835 | 13.106 |
| fast_hot_low | 2.0924 | 16.313 |
| fast_cold | 2.4168 | 15.822 |
| sf_cold | 2.5829 | 13.134 |
| sf_hot | 2.6127 | 14.802 |
| fs_cold | -3.2953 | 13.132 |
| fs_hot | -2.5839 | 14.106 |
| fast_rc_high | -4.0629 | 12.896 |
| slow_rc_low | 2.7792 | 14.531 |

## 5. Whole macro at 200 MS/s, slow_hot, both duty ends

The ramp200 deck runs with the clock high for 45 % and for 55 % of its 5 ns period.

| duty | ramp200_code_errors | ramp200_missing_codes | ramp200_transition |
|---|---|---|---|
| limit | ≤ 0 | ≤ 0 | none (printed) |
| 0.45 | 0 | 0 | 10.678 |
| 0.55 | 0 | 0 | 19.036 |

## 6. Rows missed

Every row was met at every crossing.
