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


# ---- settling windows and each comparator's own targets ---------------------------------------------------

from plaquant.bisect import Settling, Target, queued_bisect


def test_settling_window_lies_on_the_side_of_the_level_before():
    s = Settling(share=0.1, second=0.01, tail=2e-3, decay=0.5)
    below, above = s.error(1.010, 1.000, 1.000, cycle=10)        # 10 mV up, long after the start
    assert below == pytest.approx(1e-3 + 2e-3 * 0.5 ** 10) and above == pytest.approx(2e-3 * 0.5 ** 10)
    below, above = s.error(0.990, 1.000, 1.020, cycle=1)         # 10 mV down after 20 mV down
    assert above == pytest.approx(1e-3 + 0.2e-3 + 1e-3) and below == pytest.approx(1e-3)
    with pytest.raises(BisectError):
        Settling(share=1.5)
    with pytest.raises(BisectError):
        Settling(tail=-1e-3)


class Lagging:
    """Comparators whose input lags: share of each level change still missing at the next decision."""

    def __init__(self, thresholds, share):
        self.thresholds, self.share = thresholds, share
        self.applied = None
        self.calls = 0

    def __call__(self, levels, codes):
        self.calls += 1
        if self.applied is None:
            self.applied = list(levels)
        seen = [level - self.share * (level - before) for level, before in zip(levels, self.applied)]
        self.applied = list(levels)
        return [x > self.thresholds[k][code] for k, (x, code) in enumerate(zip(seen, codes))]


def plans(resolution=1e-4):
    # code 0 from a prior, code 7 from code 0: T(7) within 30 to 32 mV above T(0)
    return [[Target("code0", 0, lambda found: (-0.01, 0.01), resolution),
             Target("code7", 7, lambda found: (found["code0"] + 0.030, found["code0"] + 0.032), resolution)]
            for _ in range(2)]


@pytest.mark.parametrize("order", [1, -1])
def test_queued_targets_are_found_through_a_lagging_input_in_either_order(order):
    truth = [{0: 0.0031, 7: 0.0342}, {0: -0.0067, 7: 0.0247}][::order]
    comparators = Lagging(truth, share=0.09)
    found, cycles = queued_bisect(comparators, plans(), [0.0, 0.0], Settling(share=0.1))
    for k in range(2):
        for name, code in (("code0", 0), ("code7", 7)):
            assert abs(found[k][name] - truth[k][code]) <= 0.5e-4
    assert cycles == comparators.calls and cycles <= 20


def test_a_lagging_input_read_without_its_window_misses():
    # code 7 lies 0.8 mV under the first trial after a 31 mV jump, where the lagging input reads 'below'
    truth = [{0: 0.0031, 7: 0.0031 + 0.0302}, {0: -0.0067, 7: -0.0067 + 0.0302}]
    found, _ = queued_bisect(Lagging(truth, share=0.09), plans(), [0.0, 0.0])
    assert max(abs(found[k]["code7"] - truth[k][7]) for k in range(2)) > 0.5e-4


def test_a_target_whose_bracket_needs_a_threshold_not_found_fails():
    bad = [[Target("code7", 7, lambda found: (found["code0"], found["code0"] + 0.01), 1e-4)]]
    with pytest.raises(BisectError, match="no bracket"):
        queued_bisect(Lagging([{7: 0.0}], 0.0), bad, [0.0])


def test_queued_decisions_are_checked():
    with pytest.raises(BisectError, match="not True"):
        queued_bisect(lambda levels, codes: [0.5], plans()[:1], [0.0])
    with pytest.raises(BisectError, match="starting level"):
        queued_bisect(lambda levels, codes: [True], plans()[:1], [0.0, 0.0])


def test_the_same_lagging_input_read_with_its_window_is_found():
    truth = [{0: 0.0031, 7: 0.0031 + 0.0302}, {0: -0.0067, 7: -0.0067 + 0.0302}]
    found, _ = queued_bisect(Lagging(truth, share=0.09), plans(), [0.0, 0.0], Settling(share=0.1))
    assert max(abs(found[k]["code7"] - truth[k][7]) for k in range(2)) <= 0.5e-4
