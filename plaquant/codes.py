# ------------------------------------------------------------------
# codes.py   output codes, Gray decoding and ramp figures
# ------------------------------------------------------------------

import numpy as np

UNDECIDED_LOW = 0.2   # a bit between 20 % and 80 % of vdd at the sampling instant is not a valid level
UNDECIDED_HIGH = 0.8


class CodeError(ValueError):
    """A waveform or code stream that can't be measured."""


def _waveform(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise CodeError(f"{name}: time and values differ in shape ({t.shape} against {v.shape})")
    if t.size < 2:
        raise CodeError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CodeError(f"{name}: holds a value that is not a finite number")
    if np.any(np.diff(t) < 0):
        raise CodeError(f"{name}: time runs backwards")
    return t, v


def gray_to_binary(gray):
    """Binary value of a Gray code (int or integer array): b_j = g_j xor b_(j+1)."""
    g = np.asarray(gray)
    if np.any(g < 0):
        raise CodeError("a Gray code can't be negative")
    b = g.copy()
    shift = g >> 1
    while np.any(shift):
        b = b ^ shift
        shift = shift >> 1
    return int(b) if np.ndim(b) == 0 else b


def rising_edges(t, v, level):
    """Times at which v crosses level upwards, interpolated linearly between points."""
    t, v = _waveform(t, v, "clock")
    below = v < level
    idx = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(t, v, level):
    """Times at which v crosses level downwards, interpolated linearly between points."""
    t, v = _waveform(t, v, "waveform")
    return rising_edges(t, -v, -level)


def edge_durations(t, v, vdd):
    """10-90 % durations of every whole rising and every whole falling edge of a clock: (rises, falls).

    A rising edge's duration runs from its 10 % crossing to the next 90 % crossing, a falling edge's from
    90 % down to 10 %."""
    t, v = _waveform(t, v, "clock")
    up10, up90 = rising_edges(t, v, 0.1 * vdd), rising_edges(t, v, 0.9 * vdd)
    down90, down10 = falling_edges(t, v, 0.9 * vdd), falling_edges(t, v, 0.1 * vdd)

    def paired(starts, ends):
        out = []
        for start in starts:
            after = ends[ends > start]
            if after.size:
                out.append(after[0] - start)
        return np.array(out)

    rises, falls = paired(up10, up90), paired(down90, down10)
    if rises.size == 0 or falls.size == 0:
        raise CodeError("the clock has no whole rising or falling edge")
    return rises, falls


def skew(t, waveforms, vdd, rising=True):
    """Spread (latest less earliest) of the 50 % crossings of several copies of one clock, per edge."""
    find = rising_edges if rising else falling_edges
    times = [find(*_waveform(t, v, "clock"), vdd / 2) for v in waveforms]
    count = min(len(x) for x in times)
    if count == 0:
        raise CodeError("a clock copy has no edge")
    if max(len(x) for x in times) != count:
        raise CodeError("the clock copies have different numbers of edges")
    table = np.array(times)
    return table.max(axis=0) - table.min(axis=0)


def sample_instants(t, clk, vdd, phase):
    """Rising clk edges (50 % of vdd) and the sampling instants edge + phase x period inside the record.

    The period is the median spacing of the edges. Returns (edges, instants); instant k belongs to edge k.
    """
    if not 0.0 < phase < 1.0:
        raise CodeError(f"sampling phase {phase} is not inside the cycle (0 to 1)")
    if not vdd > 0:
        raise CodeError(f"vdd = {vdd} is not a supply")
    t, clk = _waveform(t, clk, "clk")
    edges = rising_edges(t, clk, vdd / 2)
    if edges.size < 2:
        raise CodeError(f"clk has {edges.size} rising edge(s): no clock in the record")
    period = float(np.median(np.diff(edges)))
    instants = edges + phase * period
    keep = instants <= t[-1]
    return edges[keep], instants[keep]


def dout_codes(t, dout, vdd, instants):
    """Codes read from the dout bits (dout[0] the LSB) at the instants.

    Returns (codes, undecided): the binary code of each conversion and whether any of its bits sat between
    20 % and 80 % of vdd at its instant.
    """
    if len(dout) != 4:
        raise CodeError(f"dout has {len(dout)} bits, not 4")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise CodeError("no sampling instant")
    gray = np.zeros(instants.size, dtype=int)
    undecided = np.zeros(instants.size, dtype=bool)
    for j, bit in enumerate(dout):
        tj, vj = _waveform(t, bit, f"dout{j}")
        if instants[0] < tj[0] or instants[-1] > tj[-1]:
            raise CodeError(f"dout{j}: a sampling instant lies outside the record")
        level = np.interp(instants, tj, vj) / vdd
        gray |= (level > 0.5).astype(int) << j
        undecided |= (level > UNDECIDED_LOW) & (level < UNDECIDED_HIGH)
    return gray_to_binary(gray), undecided


def _codes(codes):
    c = np.asarray(codes)
    if c.ndim != 1 or c.size == 0:
        raise CodeError("an empty code stream")
    if not np.issubdtype(c.dtype, np.integer):
        if not np.all(np.isfinite(c)) or np.any(c != np.round(c)):
            raise CodeError("codes must be whole numbers")
        c = c.astype(int)
    if np.any(c < 0) or np.any(c > 15):
        raise CodeError("a code outside 0 to 15")
    return c


def order_errors(codes, undecided=None):
    """Conversions of a rising ramp whose code is out of order: lower than the one before, or more than one
    above it; an undecided conversion counts too. The first conversion has nothing to be compared with."""
    c = _codes(codes)
    step = np.diff(c)
    bad = np.zeros(c.size, dtype=bool)
    bad[1:] = (step < 0) | (step > 1)
    if undecided is not None:
        u = np.asarray(undecided, dtype=bool)
        if u.shape != c.shape:
            raise CodeError("undecided flags and codes differ in length")
        bad |= u
    return int(np.count_nonzero(bad))


def missing_codes(codes, n_codes=16):
    """How many of the codes 0 to n_codes - 1 never appear."""
    c = _codes(codes)
    return int(n_codes - np.unique(c).size)


def transitions(codes, vin):
    """For each code k = 1 ... 15 that a rising ramp crosses: the input half-way between the last conversion
    below k and the first conversion at k or above (so within half a ramp step of the true transition).
    A code the record starts at or above is not crossed and is left out. Returns {k: vin}."""
    c = _codes(codes)
    v = np.asarray(vin, dtype=float)
    if v.shape != c.shape:
        raise CodeError("codes and inputs differ in length")
    if not np.all(np.isfinite(v)):
        raise CodeError("an input that is not a finite number")
    out = {}
    for k in range(1, 16):
        hit = np.nonzero(c >= k)[0]
        if hit.size and hit[0] > 0:
            out[k] = float(v[hit[0] - 1] + v[hit[0]]) / 2
    return out


def worst_transition_error(found, vrefl, lsb):
    """The signed transition error of largest magnitude against the ideal vrefl + k x lsb, and its k."""
    if not found:
        raise CodeError("no code transition in the record")
    errors = {k: v - (vrefl + k * lsb) for k, v in found.items()}
    k = max(errors, key=lambda key: abs(errors[key]))
    return errors[k], k
