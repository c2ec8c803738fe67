# ------------------------------------------------------------------
# tester.py   production tester's trim procedure
# ------------------------------------------------------------------

from . import search

TAPS = 15
LSB = 0.050      # V
VREFL = 0.75     # V, the bench reference's low end
RESET_CODE = 4   # 3'b100
BITS = 3

# Nominal step s_k of each comparator's bank (mV per code): (T(7) - T(0)) / 7 in the trim fixture at typical,
# 27 C, 1.8 V, with no mismatch (the sign-off header of tt with MC_MM_SWITCH = 0 and no seed), run on
# 2026-12-24 on the comparator with its early reset by the trim bench as it stood at commit 781063d, which
# then measured codes 0 and 7 (a scratch run, not kept), with the per-tap sizes of netlist/plaquant.spice.
NOMINAL_STEP_MV = {
    1: 4.53, 2: 4.46, 3: 4.43, 4: 4.45, 5: 4.43, 6: 4.34, 7: 4.42, 8: 4.51,
    9: 4.61, 10: 4.58, 11: 4.54, 12: 4.52, 13: 4.55, 14: 4.57, 15: 4.57,
}


class TesterError(ValueError):
    """A tap outside 1..15, or a bench that answered wrongly."""


def tap_voltage(k, vrefl=VREFL, lsb=LSB):
    """The ideal threshold T_k of comparator k."""
    if not isinstance(k, int) or not 1 <= k <= TAPS:
        raise TesterError(f"comparator {k!r} is not one of 1..{TAPS}")
    return vrefl + k * lsb


def search_level(k, vrefl=VREFL, lsb=LSB, steps=NOMINAL_STEP_MV):
    """The input the tester holds while comparator k is searched: T_k + s_k / 2 (V)."""
    if k not in steps:
        raise TesterError(f"no nominal step for comparator {k}")
    return tap_voltage(k, vrefl, lsb) + 0.5e-3 * steps[k]


# On silicon the fifteen comparators share the vin pin, so the searches run one after another
# (parallel=False); the trim fixture gives each its own source and runs them at once.
def trim(bench, taps=tuple(range(1, TAPS + 1)), parallel=True, votes=1, settle=0, vrefl=VREFL, lsb=LSB,
         steps=NOMINAL_STEP_MV):
    """Search and read the codes of comparators `taps`. Returns ({k: code}, conversions used).

    bench.convert(levels, codes) holds input levels[i] and code codes[i] on comparator taps[i] for one
    conversion and returns, for each, True when it read its input above its threshold.
    """
    taps = list(taps)
    if not taps or len(set(taps)) != len(taps):
        raise TesterError(f"taps must be distinct comparators, not {taps!r}")
    levels = [search_level(k, vrefl, lsb, steps) for k in taps]
    if parallel:
        codes, used = search.centred_search(lambda trial: bench.convert(levels, trial), len(taps), BITS, votes, settle)
        return dict(zip(taps, codes)), used
    found, used = {}, 0
    for i, k in enumerate(taps):
        def one(trial, i=i):   # the shared pin at comparator k's level, the other codes at reset
            held = [RESET_CODE] * len(taps)
            held[i] = trial[0]
            return [bench.convert([levels[i]] * len(taps), held)[i]]
        (code,), n = search.centred_search(one, 1, BITS, votes, settle)
        found[k] = code
        used += n
    return found, used
