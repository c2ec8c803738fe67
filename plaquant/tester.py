# ------------------------------------------------------------------
# tester.py   production tester's trim procedure
# ------------------------------------------------------------------

import math

from . import search
from .codes import gray_to_binary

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


# ---- the model's sequence --------------------------------------------------------------------------------

HISTOGRAM_SAMPLES = 2 ** 14
HISTOGRAM_CYCLES = 1021         # odd, so that the samples fall on 2^14 evenly spaced phases
HISTOGRAM_OVERDRIVE = 1.05      # amplitude against half the reference span: both end codes clip
SPECTRUM_SAMPLES = 4096
SPECTRUM_CYCLES = 409           # 9.985 MHz at 100 MS/s
SPECTRUM_LEVEL_DB = -0.5        # dBFS


def sine_levels(samples, cycles, amplitude, centre):
    """A coherent sine of `cycles` periods in `samples` conversions (V), started half a phase step off zero
    so that no sample lands on the same level as its mirror."""
    if not (isinstance(samples, int) and isinstance(cycles, int) and 0 < cycles < samples / 2):
        raise TesterError(f"{cycles!r} cycles in {samples!r} samples is not a coherent record below Nyquist")
    phase = math.pi / samples
    return [centre + amplitude * math.sin(2 * math.pi * cycles * i / samples + phase) for i in range(samples)]


def histogram_stimulus(vrefh, vrefl):
    """(levels, amplitude, centre) of the histogram's sine, a little beyond full scale."""
    amplitude, centre = HISTOGRAM_OVERDRIVE * 0.5 * (vrefh - vrefl), 0.5 * (vrefh + vrefl)
    return sine_levels(HISTOGRAM_SAMPLES, HISTOGRAM_CYCLES, amplitude, centre), amplitude, centre


def spectrum_stimulus(vrefh, vrefl):
    """(levels, signal bin) of the SNDR record."""
    amplitude = 10 ** (SPECTRUM_LEVEL_DB / 20) * 0.5 * (vrefh - vrefl)
    return sine_levels(SPECTRUM_SAMPLES, SPECTRUM_CYCLES, amplitude, 0.5 * (vrefh + vrefl)), SPECTRUM_CYCLES


def search_sequence(trim_parameters, vrefh, vrefl, steps=NOMINAL_STEP_MV):
    """The tester's commands for the fifteen searches alone, at the trim condition's parameters, and the read."""
    if not (vrefh > vrefl):
        raise TesterError(f"reference {vrefh!r} V to {vrefl!r} V: vrefh must lie above vrefl")
    lsb = (vrefh - vrefl) / (TAPS + 1)
    lines = [f"reference {vrefh:.9f} {vrefl:.9f}", f"parameters {trim_parameters}"]
    lines += [f"search {k} {search_level(k, vrefl, lsb, steps):.9f}" for k in range(1, TAPS + 1)]
    lines.append("read")
    return "\n".join(lines) + "\n"


def held_sequence(run_parameters, codes, records, vrefh, vrefl):
    """The tester's commands after the searches: the run condition's parameters, the search block reset, the
    stored codes {k: code} restored through its load port and read back, then each record of levels, with
    one conversion more at its last level to bring out the last code."""
    if not (vrefh > vrefl):
        raise TesterError(f"reference {vrefh!r} V to {vrefl!r} V: vrefh must lie above vrefl")
    if sorted(codes) != list(range(1, TAPS + 1)) or not all(0 <= codes[k] < 2 ** BITS for k in codes):
        raise TesterError(f"codes {codes!r}: one code of 0..7 for each comparator 1..{TAPS}")
    lines = [f"reference {vrefh:.9f} {vrefl:.9f}", f"parameters {run_parameters}", "reset",
             "keep " + " ".join(str(codes[k]) for k in range(1, TAPS + 1)), "restore", "read"]
    for levels in records:
        if not len(levels):
            raise TesterError("an empty record")
        lines += [f"convert {level:.9f}" for level in levels]
        lines.append(f"convert {levels[-1]:.9f}")
    return "\n".join(lines) + "\n"


def _codes_line(line, codes):
    """{k: code} from model_bench's "codes" line; `codes`, the codes read before, must be None."""
    words = line.split()
    if codes is not None or len(words) != TAPS + 1:
        raise TesterError(f"model bench: a second or short codes line: {line.strip()!r}")
    try:
        codes = {k: int(w) for k, w in enumerate(words[1:], start=1)}
    except ValueError:
        raise TesterError(f"model bench: unreadable codes line {line.strip()!r}") from None
    if not all(0 <= c < 2 ** BITS for c in codes.values()):
        raise TesterError(f"model bench: a code outside 0..7: {line.strip()!r}")
    return codes


def read_search_run(lines):
    """{k: code} from model_bench's output of a search_sequence."""
    codes, searched, ended = None, 0, False
    for line in lines:
        words = line.split()
        if not words or "$finish called" in line:
            continue
        if words[0] == "searched" and len(words) == 3:
            searched += 1
        elif words[0] == "codes":
            codes = _codes_line(line, codes)
        elif words[0] == "end":
            ended = True
        else:
            raise TesterError(f"model bench: line not understood: {line.strip()!r}")
    if codes is None or searched != TAPS or not ended:
        raise TesterError(f"model bench: {searched} of {TAPS} searches, codes {'read' if codes else 'not read'}, "
                          f"{'ended' if ended else 'not ended'}: the search run did not finish")
    return codes


def read_model_run(lines, records):
    """({k: code}, [codes of each record]) from model_bench's output, `records` the record lengths.

    dout after a conversion is the Gray code of the one before it: a record of n levels prints n + 1 douts,
    the first of them left over from before the record.
    """
    codes, douts, ended, restored = None, [], False, False
    for line in lines:
        words = line.split()
        if not words or words[0] == "searched" or "$finish called" in line:
            continue
        if words[0] == "codes":
            codes = _codes_line(line, codes)
        elif words[0] == "restored":
            restored = True
        elif words[0] == "dout" and len(words) == 2 and words[1].isdigit() and int(words[1]) < 16:
            douts.append(int(words[1]))
        elif words[0] == "end":
            ended = True
        else:
            raise TesterError(f"model bench: line not understood: {line.strip()!r}")
    if codes is None or not restored or not ended:
        raise TesterError("model bench: its output has no codes, no restore or no end: the run did not finish")
    if len(douts) != sum(n + 1 for n in records):
        raise TesterError(f"model bench: {len(douts)} codes for records of {list(records)} conversions")
    out, at = [], 0
    for n in records:
        out.append([gray_to_binary(g) for g in douts[at + 1:at + n + 1]])
        at += n + 1
    return codes, out

