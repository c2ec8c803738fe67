# ------------------------------------------------------------------
# test_bisect.py   parallel bisection on synthetic comparators
# ------------------------------------------------------------------

import math

import pytest

from plaquant.bisect import BisectError, parallel_bisect


class Comparators:
    """Ideal comparators: above when the level exceeds the threshold. Counts conversions."""

    def __init__(self, thresholds):
        self.thresholds = list(thresholds)
        self.calls = 0

    def __call__(self, levels):
        self.calls += 1
        return [level > t for level, t in zip(levels, self.thresholds)]


def test_known_thresholds_within_half_the_resolution():
    truth = [0.8031, 0.85, 0.9177, 1.2499]
    found, cycles = parallel_bisect(Comparators(truth), [t - 0.01 for t in truth], [t + 0.012 for t in truth], 1e-4)
    for f, t in zip(found, truth):
        assert abs(f - t) <= 0.5e-4
    # 22 mV to 0.1 mV takes 8 halvings, plus at most one test of an end never seen
    assert cycles <= 9


def test_unequal_thresholds_each_get_their_own_answer_in_either_order():
    truth = [0.0123, -0.0071]
    for order in (truth, truth[::-1]):
        found, _ = parallel_bisect(Comparators(order), [-0.02, -0.02], [0.02, 0.02], 1e-4)
        assert [round(f, 4) for f in found] == [round(t, 4) for t in order]


def test_threshold_below_the_bracket_is_followed_down():
    truth = [0.0, -0.031]   # the second lies 11 mV under its bracket
    found, _ = parallel_bisect(Comparators(truth), [-0.01, -0.02], [0.01, 0.0], 1e-4)
    assert abs(found[1] - truth[1]) <= 0.5e-4
    assert abs(found[0]) <= 0.5e-4


def test_threshold_above_the_bracket_is_followed_up():
    found, _ = parallel_bisect(Comparators([0.045]), [0.0], [0.01], 1e-4)
    assert abs(found[0] - 0.045) <= 0.5e-4


def test_a_sign_swap_in_the_decision_is_caught_by_the_answer():
    # a comparator that reads 'below' above its threshold drives the bracket away: never a plausible answer
    inverted = lambda levels: [not (level > 0.01) for level in levels]
    with pytest.raises(BisectError):
        parallel_bisect(inverted, [0.0], [0.02], 1e-4)


def test_threshold_far_outside_fails_after_the_allowed_moves():
    with pytest.raises(BisectError, match="above"):
        parallel_bisect(Comparators([5.0]), [0.0], [0.01], 1e-4, max_moves=3)


@pytest.mark.parametrize("lo, hi", [([0.1], [0.1]), ([0.2], [0.1]), ([math.nan], [0.1]), ([0.0], [math.inf]), ([], []),
                                    ([0.0, 0.1], [0.2])])
def test_bad_brackets_raise(lo, hi):
    with pytest.raises(BisectError):
        parallel_bisect(Comparators([0.05] * max(len(lo), 1)), lo, hi, 1e-4)


@pytest.mark.parametrize("resolution", [0, -1e-4, math.nan])
def test_bad_resolution_raises(resolution):
    with pytest.raises(BisectError, match="resolution"):
        parallel_bisect(Comparators([0.05]), [0.0], [0.1], resolution)


def test_garbled_decisions_raise():
    with pytest.raises(BisectError, match="2 decisions for 1"):
        parallel_bisect(lambda levels: [True, False], [0.0], [0.1], 1e-4)
    with pytest.raises(BisectError, match="not True"):
        parallel_bisect(lambda levels: [1], [0.0], [0.1], 1e-4)
    with pytest.raises(BisectError, match="not True"):
        parallel_bisect(lambda levels: [None], [0.0], [0.1], 1e-4)
