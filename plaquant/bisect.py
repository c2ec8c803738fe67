# ------------------------------------------------------------------
# bisect.py   parallel threshold bisection of every comparator at once
# ------------------------------------------------------------------

import math


class BisectError(ValueError):
    """Bad brackets or decisions, or a threshold that was not found."""


def _check_decisions(decisions, count):
    decisions = list(decisions)
    if len(decisions) != count:
        raise BisectError(f"decide returned {len(decisions)} decisions for {count} comparators")
    for index, decision in enumerate(decisions):
        if not isinstance(decision, bool):
            raise BisectError(f"decision {index} is {decision!r}, not True (above) or False (below)")
    return decisions


def parallel_bisect(decide, lo, hi, resolution, max_moves=4, max_cycles=200):
    """Thresholds of all comparators, each within resolution / 2.

    lo, hi: a bracket per comparator (lo < hi, finite). Returns (thresholds, cycles used).
    """
    lo, hi = [float(x) for x in lo], [float(x) for x in hi]
    count = len(lo)
    if count == 0 or len(hi) != count:
        raise BisectError(f"need one low and one high end per comparator (got {len(lo)} and {len(hi)})")
    if not (resolution > 0 and math.isfinite(resolution)):
        raise BisectError(f"the resolution must be a positive number, not {resolution!r}")
    for k in range(count):
        if not (math.isfinite(lo[k]) and math.isfinite(hi[k]) and lo[k] < hi[k]):
            raise BisectError(f"comparator {k}: bracket [{lo[k]}, {hi[k]}] is not a finite interval with low < high")
    width = [hi[k] - lo[k] for k in range(count)]
    seen_lo = [False] * count   # a decision 'below' at the present low end
    seen_hi = [False] * count   # a decision 'above' at the present high end
    moves = [0] * count
    done = [False] * count
    result = [math.nan] * count
    cycles = 0
    while not all(done):
        if cycles >= max_cycles:
            raise BisectError(f"no convergence in {max_cycles} cycles (comparators {[k for k in range(count) if not done[k]]})")
        levels, kinds = [], []
        for k in range(count):
            if done[k]:
                levels.append(result[k]); kinds.append(None)
            elif hi[k] - lo[k] > resolution:
                levels.append(0.5 * (lo[k] + hi[k])); kinds.append("mid")
            elif not seen_lo[k]:
                levels.append(lo[k]); kinds.append("lo")
            else:
                levels.append(hi[k]); kinds.append("hi")
        above = _check_decisions(decide(levels), count)
        cycles += 1
        for k in range(count):
            kind = kinds[k]
            if kind == "mid":
                if above[k]:
                    hi[k], seen_hi[k] = levels[k], True
                else:
                    lo[k], seen_lo[k] = levels[k], True
            elif kind == "lo":
                if above[k]:  # the threshold is below the bracket: move it down
                    moves[k] += 1
                    if moves[k] > max_moves:
                        raise BisectError(f"comparator {k}: threshold below {lo[k]:.6g} after {max_moves} moves of the bracket")
                    width[k] *= 2
                    hi[k], seen_hi[k] = lo[k], True
                    lo[k], seen_lo[k] = lo[k] - width[k], False
                else:
                    seen_lo[k] = True
            elif kind == "hi":
                if not above[k]:  # the threshold is above the bracket: move it up
                    moves[k] += 1
                    if moves[k] > max_moves:
                        raise BisectError(f"comparator {k}: threshold above {hi[k]:.6g} after {max_moves} moves of the bracket")
                    width[k] *= 2
                    lo[k], seen_lo[k] = hi[k], True
                    hi[k], seen_hi[k] = hi[k] + width[k], False
                else:
                    seen_hi[k] = True
            if kind and hi[k] - lo[k] <= resolution and seen_lo[k] and seen_hi[k]:
                done[k] = True
                result[k] = 0.5 * (lo[k] + hi[k])
    return result, cycles
