# plaquant — the macro trimmed through its pins at slow and fast

`make trim-macro` runs the trim_macro bench, which CI runs at typical alone, at slow and fast: the whole
macro in ngspice (schematic, extracted encoder) with `logic/trim_search.sv` in Icarus through d_cosim acting
on the trim pins, under the tester procedure. The tester holds vin at T_k + s_k/2 through a 100 Ω driver and
starts the fifteen searches one after another (SETTLE = 2, VOTES = 1: a noiseless transient); then, with the
codes held, it reads each comparator at T_k − s_k and T_k + s_k. A comparator is misplaced when it does not
read code k − 1 below and k above.

The run below is `make trim-macro` on commit c6e4799, on 2026-12-25, on the nominal die (no mismatch). Its
deck asked for trtol 2, but ngspice lowers trtol to 1 in a circuit that holds XSPICE devices (the d_cosim
bridge), so the run was at trtol 1; each read level was held one conversion before the one read. The bench
now reads the level above each tap in the conversion right after the level below, and reads a comparator
again, settled, only where that read lands on the wrong side (198 conversions at tt instead of 213, the same
codes and reads); slow and fast have not been run again since.

| corner | misplaced_thresholds | stray codes | codes found (comparators 1–15) | conversions | CPU |
|---|---|---|---|---|---|
| limit | 0 | — | — | — | ≤ 12 min (budget) |
| slow (ss, 1.62 V, −40 °C) | 0 | 0 | 3 at every comparator | 213 (152 searching, 61 reading) | 34.8 min |
| fast (ff, 1.98 V, 85 °C) | 0 | 0 | 3 at every comparator | 213 | 27.9 min |

Every comparator ends on code 3'b011: on the nominal die the thresholds at the reset code lie 2 to 4 mV above
their taps, and one step lower puts them within half a step below T_k + s_k/2, as the search intends. Both
runs took more than twice the bench's budget of 12 CPU-minutes, on a day when every bench ran about twice as
slowly as the day before (doc/failures.md, Model, trim search and bench time).

An earlier run of the bench at tt (commit cfc60c7, trtol 1, each level read in the first conversion after it
was set) misplaced comparator 1, read at T_1 − s_1 just after the 0.7 V jump from the last search level; the
fix and its cause are in doc/failures.md.
