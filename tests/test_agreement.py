# ------------------------------------------------------------------
# test_agreement.py   macro-against-fixture bisection and figures
# ------------------------------------------------------------------

import os
import subprocess
import sys
from collections import deque

import pytest

from plaquant import agreement as ag
from plaquant import tester

TRUE = {k: tester.tap_voltage(k) + 1e-3 * ((7 * k) % 5) - 1.7e-3 for k in range(1, 16)}


def fake_pin(thresholds, latency=1):
    """A macro on one pin: the code of the level given `latency` calls earlier."""
    given = deque()

    def pin(level):
        given.append(level)
        if len(given) <= latency:
            return None
        v = given[-1 - latency]
        return sum(thresholds[k] < v for k in range(1, 16))
    return pin


# single bisection

def test_tap_bisect_finds_a_threshold_within_half_the_resolution():
    s = ag.TapBisect(1.10, 1.116, 0.5e-3)
    while not s.done:
        level = s.level()
        s.record(level, level > 1.10731)
    assert abs(s.threshold - 1.10731) <= 0.26e-3
    assert s.hi - s.lo <= 0.5e-3


@pytest.mark.parametrize("true", [1.0900, 1.1300])
def test_tap_bisect_moves_past_an_end_it_never_saw(true):
    s = ag.TapBisect(1.10, 1.116, 0.5e-3)
    while not s.done:
        level = s.level()
        s.record(level, level > true)
    assert abs(s.threshold - true) <= 0.26e-3
    assert s.moves >= 1


def test_tap_bisect_gives_up_after_its_moves():
    s = ag.TapBisect(1.10, 1.116, 0.5e-3, max_moves=2)
    with pytest.raises(ag.AgreementError, match="above the bracket"):
        while not s.done:
            s.record(s.level(), False)


@pytest.mark.parametrize("lo, hi", [(1.2, 1.1), (1.1, 1.1), (float("nan"), 1.2)])
def test_tap_bisect_refuses_a_bad_bracket(lo, hi):
    with pytest.raises(ag.AgreementError, match="bracket"):
        ag.TapBisect(lo, hi, 0.5e-3)


def test_tap_bisect_refuses_a_decision_that_is_not_a_bool():
    s = ag.TapBisect(1.10, 1.116, 0.5e-3)
    with pytest.raises(ag.AgreementError, match="True"):
        s.record(s.level(), 1)


def test_tap_bisect_refuses_a_level_it_did_not_ask_for():
    s = ag.TapBisect(1.10, 1.116, 0.5e-3)
    with pytest.raises(ag.AgreementError, match="not a trial"):
        s.record(1.2, True)


# tap-by-tap search on one pin

def test_tap_search_finds_every_threshold_through_a_pipelined_pin():
    searches = {k: ag.TapBisect(TRUE[k] - 6e-3, TRUE[k] + 10e-3, 0.5e-3) for k in range(1, 16)}
    found, conversions = ag.tap_search(fake_pin(TRUE), searches)
    assert all(abs(found[k] - TRUE[k]) <= 0.26e-3 for k in TRUE)
    assert conversions < 15 * 3 * 8


def test_tap_search_holds_the_pin_near_one_threshold_at_a_time():
    searches = {k: ag.TapBisect(TRUE[k] - 8e-3, TRUE[k] + 8e-3, 0.5e-3) for k in (3, 9)}
    pin, levels = fake_pin(TRUE), []

    def recording(level):
        levels.append(level)
        return pin(level)
    ag.tap_search(recording, searches)
    first_of_9 = next(i for i, v in enumerate(levels) if abs(v - TRUE[9]) < 9e-3)
    assert all(abs(v - TRUE[3]) < 9e-3 for v in levels[:first_of_9])
    assert all(abs(v - TRUE[9]) < 9e-3 for v in levels[first_of_9:])


def test_tap_search_settles_reads_and_waits_a_trial():
    searches = {8: ag.TapBisect(TRUE[8] - 8e-3, TRUE[8] + 8e-3, 0.5e-3)}
    found, conversions = ag.tap_search(fake_pin(TRUE), searches)
    assert abs(found[8] - TRUE[8]) <= 0.26e-3
    assert conversions == 3 * searches[8].trials


def test_tap_search_is_wrong_with_the_wrong_latency():
    # a pin two conversions late read as one late: each result lands on the wrong trial
    searches = {k: ag.TapBisect(TRUE[k] - 8e-3, TRUE[k] + 8e-3, 0.5e-3) for k in (1, 8, 15)}
    try:
        found, _ = ag.tap_search(fake_pin(TRUE, latency=2), searches, settle=0)
    except ag.AgreementError:
        return
    assert any(abs(found[k] - TRUE[k]) > 0.26e-3 for k in found)


def test_tap_search_refuses_a_pin_that_gives_no_code():
    searches = {1: ag.TapBisect(1.0, 1.01, 0.5e-3), 2: ag.TapBisect(1.05, 1.06, 0.5e-3)}
    with pytest.raises(ag.AgreementError, match="no code"):
        ag.tap_search(lambda level: None, searches)


def test_a_code_out_of_place_is_caught():
    assert not ag.out_of_place(8, tester.tap_voltage(8) + 2e-3)
    assert not ag.out_of_place(7, tester.tap_voltage(8) + 2e-3)
    assert ag.out_of_place(5, tester.tap_voltage(8) + 2e-3)
    assert ag.out_of_place(10, tester.tap_voltage(8) + 2e-3)


# figures

def thresholds(shift_mv=0.0, at=None):
    return {k: tester.tap_voltage(k) + 1e-3 * (shift_mv if at in (None, k) else 0.0) for k in range(1, 16)}


def test_gap_is_macro_less_fixture_and_shift_stiff_less_macro():
    fixture = thresholds(1.0)
    macro = thresholds(1.0) | {5: tester.tap_voltage(5) + 2.2e-3}
    stiff = {1: macro[1] - 0.5e-3, 8: macro[8] + 1.5e-3, 15: macro[15]}
    out = ag.figures(fixture, macro, stiff)
    assert out["fixture_gap_worst_mv"] == pytest.approx(1.2)
    assert out["fixture_gap_5_mv"] == pytest.approx(1.2)
    assert out["macro_offset_5_mv"] == pytest.approx(2.2)
    assert out["fixture_offset_1_mv"] == pytest.approx(1.0)
    assert out["driver_shift_worst_mv"] == pytest.approx(1.5)
    assert out["driver_shift_1_mv"] == pytest.approx(-0.5)


@pytest.mark.parametrize("first, second", [(-2.0, 1.5), (1.5, -2.0)])
def test_the_worst_is_the_farthest_from_zero_in_either_order(first, second):
    fixture = thresholds()
    macro = thresholds() | {3: tester.tap_voltage(3) + 1e-3 * first, 12: tester.tap_voltage(12) + 1e-3 * second}
    out = ag.figures(fixture, macro, {8: macro[8]})
    assert out["fixture_gap_worst_mv"] == pytest.approx(-2.0)


def test_figures_need_every_threshold():
    macro = thresholds()
    del macro[9]
    with pytest.raises(ag.AgreementError, match="1..15"):
        ag.figures(thresholds(), macro, {8: 1.15})
    with pytest.raises(ag.AgreementError, match="0 ohm"):
        ag.figures(thresholds(), thresholds(), {})


def test_the_macro_deck_ties_every_trim_to_code_4_and_drives_vin_through_100_ohm():
    deck = ag.macro_deck("h.spice", "c.spice")
    line = next(x for x in deck.split("\n") if x.startswith("xadc"))
    bits = line.split()[7:52]
    assert bits == ["0", "0", "vdd"] * 15
    assert "rvin vin_s vin 100.0" in deck
    assert '.include "h.spice"' in deck and '.include "c.spice"' in deck


def test_bench_without_signoff_environment_fails_clearly(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "plaquant.agreement"], cwd=tmp_path,
                          env=env | {"PYTHONPATH": os.getcwd()}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not set" in done.stderr
    assert "= " not in done.stdout


# guess-first rounds

def run_alone(search, true):
    while not search.done:
        for level in search.round():
            search.record(level, level > true)
    return search.threshold


def test_a_guess_within_the_resolution_ends_the_search_in_one_round():
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    assert abs(run_alone(s, 1.1001) - 1.1001) <= 0.25e-3
    assert s.trials == 2 and s.seen_lo and s.seen_hi


@pytest.mark.parametrize("true", [1.0930, 1.1064, 1.0895, 1.1150])
def test_a_wrong_guess_goes_on_as_bisection(true):
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    assert abs(run_alone(s, true) - true) <= 0.26e-3
    assert s.trials > 2


def test_an_inconsistent_pair_is_counted_and_the_whole_bracket_searched():
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    low, high = s.round()
    s.record(low, True)
    s.record(high, False)
    assert s.inconsistent == 1 and (s.lo, s.hi) == (1.092, 1.108)
    assert abs(run_alone(s, 1.1031) - 1.1031) <= 0.26e-3


def test_a_pair_answered_out_of_order_is_refused():
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    low, high = s.round()
    with pytest.raises(ag.AgreementError, match="next level of the pair"):
        s.record(high, True)


def test_a_guess_at_the_bracket_edge_is_refused():
    with pytest.raises(ag.AgreementError, match="guess"):
        ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.108)


def test_guessed_searches_take_four_conversions_a_tap_through_the_pin():
    guesses = {k: TRUE[k] + 0.1e-3 for k in range(1, 16)}
    searches = {k: ag.TapBisect(guesses[k] - 8e-3, guesses[k] + 8e-3, 0.5e-3, guess=guesses[k]) for k in range(1, 16)}
    found, conversions = ag.tap_search(fake_pin(TRUE), searches)
    assert all(abs(found[k] - TRUE[k]) <= 0.25e-3 for k in found)
    assert conversions == 4 * 15


@pytest.mark.parametrize("true, most", [(1.0996, 3), (1.1004, 3), (1.0991, 5), (1.1013, 5)])
def test_a_threshold_just_outside_the_pair_costs_a_step_or_two(true, most):
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    assert abs(run_alone(s, true) - true) <= 0.26e-3
    assert s.trials <= most


@pytest.mark.parametrize("true", [1.0921, 1.1079, 1.0850, 1.1200])
def test_stepping_out_reaches_the_bracket_ends_and_beyond(true):
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    assert abs(run_alone(s, true) - true) <= 0.26e-3
