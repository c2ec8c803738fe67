# ------------------------------------------------------------------
# bisect.py   threshold bisection, one bracket a comparator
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


def _no_error(level):
    return 0.0, 0.0


# ---- one comparator's bracket ----------------------------------------------------------------------------

class Bracket:
    """Bisection of one threshold: trial() gives the next level, decide() takes the decision there.

    trial(error) takes error(level) = (below, above): the input the comparator decides on lies within
    level - below and level + above (an input still settling), so a decision 'above' puts the threshold
    under level + above and 'below' over level - below. Done when the bracket is no wider than the
    resolution and both ends were set by decisions; the threshold is its midpoint. An end that only the
    prior gave is tested last; a threshold found past it moves the bracket, further each time.
    """

    def __init__(self, lo, hi, resolution, max_moves=4, first_move=2.0):
        lo, hi = float(lo), float(hi)
        if not (isinstance(resolution, (int, float)) and resolution > 0 and math.isfinite(resolution)):
            raise BisectError(f"the resolution must be a positive number, not {resolution!r}")
        if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
            raise BisectError(f"bracket [{lo}, {hi}] is not a finite interval with low < high")
        self.lo, self.hi = lo, hi
        self.seen_lo = self.seen_hi = False
        self.resolution = resolution
        self.width = resolution * (1 + 1e-9)   # so that a prior of 2^n resolutions takes n halvings
        self.max_moves = max_moves
        self.move = first_move * (hi - lo)
        self.moves = 0
        self.threshold = None
        self._pending = None

    @property
    def done(self):
        return self.threshold is not None

    def trial(self, error=_no_error):
        if self.done:
            return self.threshold
        if self.hi - self.lo > self.width:
            kind, aim = "mid", 0.5 * (self.lo + self.hi)
        elif not self.seen_lo:
            kind, aim = "lo", self.lo
        else:
            kind, aim = "hi", self.hi
        # place the level so that either answer leaves the same bracket (mid), or so that the whole input
        # window lies on the far side of the end being read
        level = aim
        for _ in range(4):
            below, above = error(level)
            level = aim + {"mid": 0.5 * (below - above), "lo": below, "hi": -above}[kind]
        below, above = error(level)
        self._pending = (kind, level, below, above)
        return level

    def decide(self, above):
        """The decision at the last trial level: True when the comparator read its input above its threshold."""
        if self.done:
            return
        if self._pending is None:
            raise BisectError("a decision without a trial level")
        kind, level, err_below, err_above = self._pending
        self._pending = None
        if kind == "mid":
            if above and level + err_above < self.hi:
                self.hi, self.seen_hi = level + err_above, True
            elif not above and level - err_below > self.lo:
                self.lo, self.seen_lo = level - err_below, True
        elif kind == "lo":
            if above:
                self._move_down(level + err_above)
            else:
                self.seen_lo = True
        elif kind == "hi":
            if not above:
                self._move_up(level - err_below)
            else:
                self.seen_hi = True
        if self.hi - self.lo <= self.width and self.seen_lo and self.seen_hi:
            self.threshold = 0.5 * (self.lo + self.hi)

    def _count_move(self, where, level):
        self.moves += 1
        if self.moves > self.max_moves:
            raise BisectError(f"threshold {where} {level:.6g} after {self.max_moves} moves of the bracket")

    def _move_down(self, top):
        self._count_move("below", self.lo)
        self.hi, self.seen_hi = min(top, self.hi), True
        self.lo, self.seen_lo = self.lo - self.move, False
        self.move *= 2

    def _move_up(self, bottom):
        self._count_move("above", self.hi)
        self.lo, self.seen_lo = max(bottom, self.lo), True
        self.hi, self.seen_hi = self.hi + self.move, False
        self.move *= 2


# ---- all comparators in step -----------------------------------------------------------------------------

def parallel_bisect(decide, lo, hi, resolution, max_moves=4, max_cycles=200):
    """Thresholds of all comparators, each within resolution / 2, one decision each a cycle.

    decide(levels) runs one conversion and returns for each comparator True when it read its input above
    its threshold; a comparator already done is held at its threshold. Returns (thresholds, cycles).
    """
    lo, hi = [float(x) for x in lo], [float(x) for x in hi]
    count = len(lo)
    if count == 0 or len(hi) != count:
        raise BisectError(f"need one low and one high end per comparator (got {len(lo)} and {len(hi)})")
    brackets = []
    for k in range(count):
        try:
            brackets.append(Bracket(lo[k], hi[k], resolution, max_moves))
        except BisectError as error:
            raise BisectError(f"comparator {k}: {error}") from None
    cycles = 0
    while not all(b.done for b in brackets):
        if cycles >= max_cycles:
            raise BisectError(f"no convergence in {max_cycles} cycles (comparators {[k for k in range(count) if not brackets[k].done]})")
        levels = [b.trial() for b in brackets]
        above = _check_decisions(decide(levels), count)
        cycles += 1
        for k, b in enumerate(brackets):
            try:
                b.decide(above[k])
            except BisectError as error:
                raise BisectError(f"comparator {k}: {error}") from None
    return [b.threshold for b in brackets], cycles


# ---- each comparator through its own list of thresholds ----------------------------------------------------

class Target:
    """One threshold of one comparator: its code, and its bracket from the thresholds found before it."""

    def __init__(self, name, code, bracket, resolution):
        self.name, self.code, self.bracket, self.resolution = name, code, bracket, resolution


class Settling:
    """How far the input a comparator decides on may lie from the level applied.

    A level change leaves up to `share` of itself at the next decision and `second` of itself at the one
    after, on the side of the level before; a transient after an operating point adds `tail` (V) either
    way, shrinking by `decay` a conversion.
    """

    def __init__(self, share=0.0, second=0.0, tail=0.0, decay=0.5):
        for name, value in (("share", share), ("second", second), ("decay", decay)):
            if not (0 <= value < 1):
                raise BisectError(f"settling {name} {value!r} is not a share between 0 and 1")
        if not (tail >= 0 and math.isfinite(tail)):
            raise BisectError(f"settling tail {tail!r} is not a voltage >= 0")
        self.share, self.second, self.tail, self.decay = share, second, tail, decay

    def error(self, level, before, before2, cycle):
        """(below, above) for `level` after `before` and `before2`, `cycle` conversions after the start."""
        step, step2 = level - before, before - before2
        tail = self.tail * self.decay ** cycle
        below = self.share * max(step, 0.0) + self.second * max(step2, 0.0) + tail
        above = self.share * max(-step, 0.0) + self.second * max(-step2, 0.0) + tail
        return below, above


def queued_bisect(decide, plans, start_levels, settling=None, max_moves=6, first_move=0.25, max_cycles=200):
    """Every comparator bisects its own targets in order, in the same conversions.

    plans[k] is comparator k's list of Targets; target.bracket(found) gives (lo, hi) from the thresholds
    found so far, {name: volts}. decide(levels, codes) runs one conversion. Each decision is read with the
    window `settling` gives. A comparator with nothing left is held at its last level and code.
    Returns ([{name: volts}], cycles).
    """
    count = len(plans)
    if count == 0 or len(start_levels) != count:
        raise BisectError(f"need a plan and a starting level per comparator (got {count} and {len(start_levels)})")
    settling = settling or Settling()
    found = [{} for _ in range(count)]
    queue = [list(plan) for plan in plans]
    active = [None] * count
    before = [float(x) for x in start_levels]
    before2 = list(before)
    codes = [None] * count

    def start(k):
        if not queue[k]:
            active[k] = None
            return
        target = queue[k].pop(0)
        try:
            lo, hi = target.bracket(found[k])
            active[k] = (target, Bracket(lo, hi, target.resolution, max_moves, first_move))
        except (BisectError, KeyError, TypeError, ValueError) as error:
            raise BisectError(f"comparator {k}, {target.name}: no bracket ({error})") from None
        codes[k] = target.code

    for k in range(count):
        start(k)
        if active[k] is None:
            raise BisectError(f"comparator {k} has no target")
    cycles = 0
    while any(a is not None for a in active):
        if cycles >= max_cycles:
            raise BisectError(f"no convergence in {max_cycles} cycles (comparators {[k for k in range(count) if active[k]]})")
        levels = []
        for k in range(count):
            if active[k] is None:
                levels.append(before[k])
                continue
            levels.append(active[k][1].trial(lambda level, k=k: settling.error(level, before[k], before2[k], cycles)))
        above = _check_decisions(decide(list(levels), list(codes)), count)
        cycles += 1
        before2, before = before, levels
        for k in range(count):
            if active[k] is None:
                continue
            target, bracket = active[k]
            try:
                bracket.decide(above[k])
            except BisectError as error:
                raise BisectError(f"comparator {k}, {target.name}: {error}") from None
            if bracket.done:
                found[k][target.name] = bracket.threshold
                start(k)
    return found, cycles
