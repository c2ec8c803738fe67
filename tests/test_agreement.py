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


def settling_pin(thresholds, near=ag.NEAR):
    """A pin one conversion late whose conversion right after a move of more than `near` converts the level
    before the move, as an unsettled input would."""
    given = deque()

    def pin(level):
        held = given[-1][0] if given else level
        given.append((level, held if abs(level - held) > near * (1 + 1e-9) else level))
        if len(given) <= 1:
            return None
        v = given[-2][1]
        return sum(thresholds[k] < v for k in range(1, 16))
    return pin


def test_tap_search_reads_a_level_only_after_settling_near_it():
    searches = {k: ag.TapBisect(TRUE[k] - 8e-3, TRUE[k] + 8e-3, 0.5e-3) for k in range(1, 16)}
    found, _ = ag.tap_search(settling_pin(TRUE), searches)
    assert all(abs(found[k] - TRUE[k]) <= 0.26e-3 for k in TRUE)


def test_tap_search_without_settling_reads_the_level_before():
    searches = {k: ag.TapBisect(TRUE[k] - 8e-3, TRUE[k] + 8e-3, 0.5e-3) for k in range(1, 16)}
    try:
        found, _ = ag.tap_search(settling_pin(TRUE), searches, settle=0, back=0)
    except ag.AgreementError:
        return
    assert any(abs(found[k] - TRUE[k]) > 0.26e-3 for k in TRUE)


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
    out = ag.figures(fixture, macro, stiff, thresholds(1.0))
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
    out = ag.figures(fixture, macro, {8: macro[8]}, thresholds())
    assert out["fixture_gap_worst_mv"] == pytest.approx(-2.0)
    assert out["threshold_gap_worst_mv"] == pytest.approx(2.0)


def test_figures_need_every_threshold():
    macro = thresholds()
    del macro[9]
    with pytest.raises(ag.AgreementError, match="1..15"):
        ag.figures(thresholds(), macro, {8: 1.15}, thresholds())
    with pytest.raises(ag.AgreementError, match="0 ohm"):
        ag.figures(thresholds(), thresholds(), {}, thresholds())
    model = thresholds()
    del model[15]
    with pytest.raises(ag.AgreementError, match="model's thresholds"):
        ag.figures(thresholds(), thresholds(), {8: 1.15}, model)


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


def test_guessed_searches_take_three_conversions_a_tap_through_the_pin():
    # settling, two reads; the last answer comes in with the next comparator's settling conversion
    guesses = {k: TRUE[k] + 0.1e-3 for k in range(1, 16)}
    searches = {k: ag.TapBisect(guesses[k] - 8e-3, guesses[k] + 8e-3, 0.5e-3, guess=guesses[k]) for k in range(1, 16)}
    found, conversions = ag.tap_search(settling_pin(TRUE), searches)
    assert all(abs(found[k] - TRUE[k]) <= 0.25e-3 for k in found)
    assert conversions == 3 * 15 + 1


def recorded(pin):
    levels = []

    def recording(level):
        levels.append(level)
        return pin(level)
    return recording, levels


def test_a_search_not_ended_by_the_next_comparators_settling_comes_back_and_settles_twice():
    true = dict(TRUE) | {3: TRUE[3] + 0.6e-3}         # above comparator 3's pair
    searches = {k: ag.TapBisect(TRUE[k] - 2e-3, TRUE[k] + 2e-3, 0.5e-3, guess=TRUE[k]) for k in (3, 4)}
    pin, levels = recorded(settling_pin(true))
    found, _ = ag.tap_search(pin, searches)
    assert abs(found[3] - true[3]) <= 0.25e-3 and abs(found[4] - true[4]) <= 0.25e-3
    low, high = TRUE[3] - 0.25e-3, TRUE[3] + 0.25e-3
    step = high + 0.5e-3
    assert levels[:7] == pytest.approx([low, low, high, TRUE[4] - 0.25e-3, step, step, step])


def test_a_pair_whose_low_reads_above_reads_the_next_level_down_at_once():
    true = dict(TRUE) | {6: TRUE[6] - 0.6e-3}
    searches = {6: ag.TapBisect(TRUE[6] - 2e-3, TRUE[6] + 2e-3, 0.5e-3, guess=TRUE[6])}
    pin, levels = recorded(settling_pin(true))
    found, conversions = ag.tap_search(pin, searches)
    assert abs(found[6] - true[6]) <= 0.25e-3
    low = TRUE[6] - 0.25e-3
    assert levels[:4] == pytest.approx([low, low, TRUE[6] + 0.25e-3, low - 0.5e-3])
    assert conversions == 5


def test_answers_under_way_that_can_end_a_search_are_told_apart():
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    low, high = s.round()
    s.record(low, False)
    assert ag.can_end(s, [high])
    assert ag.next_level(s, [high]) == pytest.approx(high + 0.5e-3)
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    s.record(low, True)
    assert not ag.can_end(s, [high])
    assert ag.next_level(s, [high]) == pytest.approx(low - 0.5e-3)


def test_tap_search_refuses_an_order_that_does_not_name_each_search_once():
    searches = {k: ag.TapBisect(TRUE[k] - 2e-3, TRUE[k] + 2e-3, 0.5e-3) for k in (1, 8)}
    with pytest.raises(ag.AgreementError, match="each search once"):
        ag.tap_search(fake_pin(TRUE), searches, order=[8, 8])


def test_a_guess_moves_by_the_mean_gap_of_the_last_three_found():
    expected = {k: tester.tap_voltage(k) for k in range(1, 16)}
    known = {1: expected[1] + 4e-3, 2: expected[2] + 1e-3, 3: expected[3] - 1e-3, 4: expected[4] + 0.6e-3}
    s = ag.guided(expected)(5)(known)
    assert sum(s.round()) / 2 == pytest.approx(expected[5] + 0.2e-3)
    s = ag.guided(expected)(1)({})
    assert sum(s.round()) / 2 == pytest.approx(expected[1])


class FakeMacro:
    """The macro on its pin: thresholds true (100 ohm) or stiff (0 ohm), one conversion late, and an
    unsettled first conversion after a move of more than NEAR."""

    latency = 1

    def __init__(self, true, stiff):
        self.thresholds = {ag.DRIVER: true, ag.STIFF: stiff}
        self.ohms = ag.DRIVER
        self.given, self.levels, self.events, self.conversions = deque(), [], [], 0

    def start(self):
        pass

    def close(self):
        pass

    def driver(self, ohms):
        self.ohms = ohms
        self.events.append(("driver", ohms))

    def pin(self, level):
        held = self.given[-1][0] if self.given else level
        converted = held if abs(level - held) > ag.NEAR * (1 + 1e-9) else level
        self.given.append((level, converted, self.thresholds[self.ohms]))
        self.levels.append(level)
        self.events.append(("level", level))
        self.conversions += 1
        if len(self.given) <= 1:
            return None
        _, v, thresholds = self.given[-2]
        return sum(thresholds[k] < v for k in range(1, 16))

    def warm(self, level, count=ag.WARM):
        for _ in range(count):
            self.pin(level)


def test_the_stiff_driver_follows_each_of_its_comparators_at_once(monkeypatch):
    fixture = {k: tester.tap_voltage(k) + 3e-3 + 0.1e-3 * ((3 * k) % 7) for k in range(1, 16)}
    true = {k: fixture[k] - 0.4e-3 + 0.07e-3 * ((5 * k) % 4) for k in fixture}
    stiff = {k: true[k] + (0.3e-3 if k == 8 else -0.2e-3) for k in true}
    fake = FakeMacro(true, stiff)
    monkeypatch.setattr(ag, "Macro", lambda header, netlist, folder, vdd, level=None: fake)
    macro, found, conversions = ag.macro_thresholds("h", "n", "f", 1.8, fixture)
    assert all(abs(macro[k] - true[k]) <= 0.25e-3 for k in true)
    assert set(found) == set(ag.SHIFT_TAPS) and all(abs(found[k] - stiff[k]) <= 0.25e-3 for k in found)
    # the pin stays within NEAR of its level across each change to the stiff driver
    for i, event in enumerate(fake.events):
        if event == ("driver", ag.STIFF):
            before = [e[1] for e in fake.events[:i] if e[0] == "level"][-1]
            after = next(e[1] for e in fake.events[i:] if e[0] == "level")
            assert abs(after - before) <= ag.NEAR * (1 + 1e-9)
    assert conversions == fake.conversions < 90


@pytest.mark.parametrize("true, most", [(1.0996, 3), (1.1004, 3), (1.0991, 5), (1.1013, 5)])
def test_a_threshold_just_outside_the_pair_costs_a_step_or_two(true, most):
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    assert abs(run_alone(s, true) - true) <= 0.26e-3
    assert s.trials <= most


@pytest.mark.parametrize("true", [1.0921, 1.1079, 1.0850, 1.1200])
def test_stepping_out_reaches_the_bracket_ends_and_beyond(true):
    s = ag.TapBisect(1.092, 1.108, 0.5e-3, guess=1.100)
    assert abs(run_alone(s, true) - true) <= 0.26e-3


# model side

def line(k, offset=4e-3, step=4.5e-3, bow=0.0):
    """Fixture thresholds at codes 0, 4, 7 on a line through code 4 at tap + offset, code 4 moved by bow."""
    t4 = tester.tap_voltage(k) + offset
    return {0: t4 - 4 * step, 4: t4 + bow, 7: t4 + 3 * step}


def test_the_model_gap_is_model_less_macro_with_its_sign():
    macro = thresholds(2.0)
    model = thresholds(2.0) | {6: tester.tap_voltage(6) + 5.5e-3}
    out = ag.figures(thresholds(2.0), macro, {8: macro[8]}, model)
    assert out["threshold_gap_worst_mv"] == pytest.approx(3.5)
    assert out["threshold_gap_6_mv"] == pytest.approx(3.5)
    out = ag.figures(thresholds(2.0), model, {8: model[8]}, macro)
    assert out["threshold_gap_worst_mv"] == pytest.approx(-3.5)


@pytest.mark.parametrize("first, second", [(-4.0, 6.0), (6.0, -4.0)])
def test_the_model_gap_worst_in_either_order(first, second):
    model = thresholds() | {2: tester.tap_voltage(2) + 1e-3 * first, 14: tester.tap_voltage(14) + 1e-3 * second}
    out = ag.figures(thresholds(), thresholds(), {8: tester.tap_voltage(8)}, model)
    assert out["threshold_gap_worst_mv"] == pytest.approx(6.0)


def test_a_garbled_model_threshold_fails():
    model = thresholds() | {4: float("nan")}
    with pytest.raises(ag.AgreementError, match="model threshold of comparator 4"):
        ag.figures(thresholds(), thresholds(), {8: 1.15}, model)


def parse(text):
    out = {}
    for row in text.splitlines():
        if row.startswith("#") or row.startswith("band"):
            continue
        k, offset, step, noise = row.split()
        out[int(k)] = (float(offset), float(step), float(noise))
    return out


def test_the_parameter_file_takes_offset_from_the_line_and_step_from_codes_0_and_7():
    fixture = {k: line(k, offset=1e-3 * k, step=4e-3 + 1e-4 * k, bow=0.6e-3) for k in range(1, 16)}
    rows = parse(ag.model_parameters(fixture))
    assert set(rows) == set(range(1, 16))
    # the bow at code 4 is not in the model: its offset is the line's
    assert rows[3][0] == pytest.approx(3e-3, abs=1e-9)
    assert rows[3][1] == pytest.approx(4.3e-3, abs=1e-9)
    assert rows[3][2] == 0.0
    assert "band 0" in ag.model_parameters(fixture)


def test_the_crossed_msb_puts_the_model_1_7_steps_above_the_fixture_at_code_4():
    s = 4.5e-3
    mid = {k: tester.tap_voltage(k) for k in range(1, 16)}
    fixture = {k: {0: mid[k] - 1.5 * s, 4: mid[k] - 1.5 * s, 7: mid[k] + 1.5 * s} for k in mid}
    rows = parse(ag.model_parameters(fixture))
    model_code4 = mid[8] + rows[8][0]
    assert 1e3 * (model_code4 - fixture[8][4]) == pytest.approx(12 / 7 * 4.5, abs=1e-6)
    assert rows[8][1] == pytest.approx(3 / 7 * s, rel=1e-9)


@pytest.mark.parametrize("t0, t7", [(1.10, 1.10), (1.12, 1.09), (float("nan"), 1.1)])
def test_a_parameter_file_from_a_bank_with_no_rising_step_fails(t0, t7):
    fixture = {k: line(k) for k in range(1, 16)}
    fixture[5] = {0: t0, 4: 1.1, 7: t7}
    with pytest.raises(ag.AgreementError, match="comparator 5"):
        ag.model_parameters(fixture)


def test_a_parameter_file_needs_every_comparator():
    with pytest.raises(ag.AgreementError, match="1..15"):
        ag.model_parameters({k: line(k) for k in range(1, 15)})


def test_the_model_output_needs_every_threshold_once():
    good = "\n".join(f"threshold {k} {tester.tap_voltage(k):.9f}" for k in range(1, 16))
    assert ag.read_model_thresholds(good + "\nplaquant: done\n")[7] == pytest.approx(tester.tap_voltage(7))
    with pytest.raises(ag.AgreementError, match="not 1..15"):
        ag.read_model_thresholds(good.replace("threshold 9 ", "# 9 "))
    with pytest.raises(ag.AgreementError, match="repeated"):
        ag.read_model_thresholds(good + "\nthreshold 3 0.9")
    with pytest.raises(ag.AgreementError, match="not understood"):
        ag.read_model_thresholds(good.replace("threshold 9 1.2", "threshold 9 x1.2"))
    with pytest.raises(ag.AgreementError, match="not 1..15"):
        ag.read_model_thresholds("")


def test_the_model_gives_back_its_line_at_code_4_within_0_05_mv(tmp_path):
    fixture = {k: line(k, offset=1e-3 * ((3 * k) % 7) - 2e-3, step=4.2e-3 + 0.05e-3 * k, bow=0.8e-3) for k in range(1, 16)}
    found = ag.model_thresholds(tmp_path, fixture)
    for k in range(1, 16):
        expected = fixture[k][0] + 4 * (fixture[k][7] - fixture[k][0]) / 7
        assert abs(found[k] - expected) <= 0.05e-3, k


def test_the_model_bench_fails_on_a_bracket_it_cannot_hold(tmp_path):
    fixture = {k: line(k) for k in range(1, 16)}
    fixture[6] = line(6, offset=40e-3)
    with pytest.raises(ag.AgreementError, match="(?s)vvp failed.*comparator 6 reads below"):
        ag.model_thresholds(tmp_path, fixture)
