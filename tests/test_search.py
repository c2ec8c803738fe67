# ------------------------------------------------------------------
# test_search.py   centred trim search on synthetic comparators
# ------------------------------------------------------------------

import pytest

from plaquant.search import SearchError, centred_search


def comparators(levels, t0, step):
    """decide(codes): comparator k reads levels[k] above its threshold t0[k] + code x step[k]."""
    return lambda codes: [levels[k] > t0[k] + codes[k] * step[k] for k in range(len(codes))]


def test_known_codes():
    # thresholds at code c: offset + (c - 3.5) s around the tap (0); input held at s/2 above the tap
    s = 4.5e-3
    offsets = [0.0, 7.0e-3, -9.0e-3, 20e-3, -20e-3]
    t0 = [o - 3.5 * s for o in offsets]
    levels = [0.5 * s] * len(offsets)
    codes, used = centred_search(comparators(levels, t0, [s] * 5), 5)
    # highest code whose threshold lies below the input: floor((level - t0) / s), clipped to 0..7
    assert codes == [4, 2, 6, 0, 7]
    assert used == 3


def test_residual_within_half_a_step():
    s = 4.0e-3
    for offset_uv in range(-12000, 12001, 700):
        offset = offset_uv * 1e-6
        t0 = [offset - 3.5 * s]
        (code,), _ = centred_search(comparators([0.5 * s], t0, [s]), 1)
        residual = t0[0] + code * s
        assert -0.5 * s - 1e-12 <= residual <= 0.5 * s + 1e-12


def test_votes_take_the_majority_and_settle_conversions_are_discarded():
    calls = []
    # a comparator that reads 'above' at the MSB trial only on one vote of three, and a first settle conversion that lies
    def decide(codes):
        calls.append(list(codes))
        return [len(calls) % 4 == 2]
    codes, used = centred_search(decide, 1, bits=1, votes=3, settle=1)
    assert used == 4
    assert codes == [0]


def test_sign_swap_gives_the_wrong_code():
    s = 4.5e-3
    right = centred_search(comparators([0.5 * s], [-3.5 * s], [s]), 1)[0]
    swapped = centred_search(lambda codes: [not d for d in comparators([0.5 * s], [-3.5 * s], [s])(codes)], 1)[0]
    assert right == [4]
    assert swapped != right


@pytest.mark.parametrize("kwargs", [dict(count=0), dict(count=2.0), dict(bits=0), dict(votes=2), dict(votes=0),
                                    dict(settle=-1)])
def test_bad_arguments_raise(kwargs):
    args = dict(count=1, bits=3, votes=1, settle=0) | kwargs
    with pytest.raises(SearchError):
        centred_search(lambda codes: [True] * len(codes), **args)


def test_garbled_decisions_raise():
    with pytest.raises(SearchError, match="booleans"):
        centred_search(lambda codes: [True], 2)
    with pytest.raises(SearchError, match="booleans"):
        centred_search(lambda codes: ["yes"], 1)
