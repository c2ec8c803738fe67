# plaquant — the macro trimmed through its pins at slow and fast

`make trim-macro` runs the trim_macro bench, which CI runs at typical alone, at slow and fast: the whole
macro in ngspice (schematic, extracted encoder) with `logic/trim_search.sv` in Icarus through d_cosim acting
on the trim pins, under the tester procedure. The tester holds vin at T_k + s_k/2 through a 100 Ω driver and
starts the fifteen searches one after another (SETTLE = 2, VOTES = 1: a noiseless transient); then, with the
codes held, it reads each comparator at T_k − s_k and T_k + s_k. A comparator is misplaced when it does not
read code k − 1 below and k above.

The run below is `make trim-macro` on commit f61e038 (the circuit and benches of the CI run of 8bde3c9), on
2026-12-25, on the nominal die (no mismatch). The deck asks for trtol 2 with bypass 1, but ngspice lowers
trtol to 1 in a circuit that holds XSPICE devices (the d_cosim bridge), so the run is at trtol 1. Each level
below a tap is held one conversion before it is read; the level above is read in the next conversion, and
read again, settled, only where it lands on the wrong side (it did not).

| corner | misplaced_thresholds | stray codes | codes found (comparators 1–15) | conversions | CPU |
|---|---|---|---|---|---|
| limit | 0 | — | — | — | — |
| slow (ss, 1.62 V, −40 °C) | 0 | 0 | 3 at every comparator | 198 (152 searching, 46 reading) | 12.5 min |
| fast (ff, 1.98 V, 85 °C) | 0 | 0 | 3 at every comparator | 198 | 13.3 min |

The runs of commit c6e4799 (the deck at trtol 1 in effect as well, without bypass, each read level held)
gave the same codes and reads in 213 conversions, 34.8 and 27.9 CPU-minutes on a day when every bench ran
about twice as slowly.

Every comparator ends on code 3'b011: on the nominal die the thresholds at the reset code lie 2 to 4 mV above
their taps, and one step lower puts them within half a step below T_k + s_k/2, as the search intends.

An earlier run of the bench at tt (commit cfc60c7, trtol 1, each level read in the first conversion after it
was set) misplaced comparator 1, read at T_1 − s_1 just after the 0.7 V jump from the last search level; the
fix and its cause are in doc/failures.md.
