# ------------------------------------------------------------------
# test_bank.py   bank bow figures and brackets
# ------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from plaquant import bank, tester

STEP = 4.5e-3


def straight(k, offset=3e-3, step=STEP):
    """Thresholds at codes 0, 4 and 7 on an exact line."""
    t4 = tester.tap_voltage(k) + offset
    return {0: t4 - 4 * step, 4: t4, 7: t4 + 3 * step}


# one comparator

def test_a_straight_bank_has_no_bow():
    t = straight(3)
    assert bank.bow(t[0], t[4], t[7]) == pytest.approx(0.0, abs=1e-12)


def test_bow_is_code_4_less_the_line_with_its_sign():
    t = straight(3)
    assert bank.bow(t[0], t[4] + 0.7e-3, t[7]) == pytest.approx(0.7e-3, rel=1e-9)
    assert bank.bow(t[0], t[4] - 0.7e-3, t[7]) == pytest.approx(-0.7e-3, rel=1e-9)


def test_the_crossed_msb_sits_1_7_steps_below_the_line():
    # F2: code 0, 4 and 7 at -1.5, -1.5 and +1.5 steps from the mid point
    assert bank.bow(-1.5 * STEP, -1.5 * STEP, 1.5 * STEP) == pytest.approx(-12 / 7 * STEP, rel=1e-9)
    assert bank.line_step(-1.5 * STEP, 1.5 * STEP) == pytest.approx(3 / 7 * STEP, rel=1e-9)


def test_the_line_weighs_code_0_by_3_and_code_7_by_4():
    # moving code 7 by 7 mV moves the line at code 4 by 4 mV, code 0 by 3 mV
    assert bank.bow(0.0, 0.0, 7e-3) == pytest.approx(-4e-3, rel=1e-9)
    assert bank.bow(7e-3, 0.0, 0.0) == pytest.approx(-3e-3, rel=1e-9)


# all fifteen

@pytest.mark.parametrize("first, second", [(0.4e-3, -0.9e-3), (-0.9e-3, 0.4e-3)])
def test_the_worst_is_the_largest_bow_with_its_sign_in_either_order(first, second):
    found = {k: straight(k) for k in range(1, 16)}
    found[5][4] += first
    found[11][4] += second
    out = bank.figures(found)
    assert out["bank_bow_worst_mv"] == pytest.approx(-0.9, abs=1e-6)
    assert out["bow_5_mv"] == pytest.approx(1e3 * first, abs=1e-6)
    assert out["step_5_mv"] == pytest.approx(4.5, abs=1e-6)
    assert out["offset_11_mv"] == pytest.approx(3.0 + 1e3 * second, abs=1e-6)


def test_a_missing_comparator_fails():
    found = {k: straight(k) for k in range(1, 15)}
    with pytest.raises(bank.BankError, match="comparators 1..15"):
        bank.figures(found)


def test_a_missing_code_fails():
    found = {k: straight(k) for k in range(1, 16)}
    del found[7][0]
    with pytest.raises(bank.BankError, match="comparator 7"):
        bank.figures(found)


@pytest.mark.parametrize("bad", [float("nan"), None, "1.1"])
def test_a_garbled_threshold_fails(bad):
    found = {k: straight(k) for k in range(1, 16)}
    found[9][4] = bad
    with pytest.raises(bank.BankError, match="code 4"):
        bank.figures(found)


def test_a_bank_that_falls_with_its_code_fails():
    found = {k: straight(k) for k in range(1, 16)}
    found[2] = straight(2, step=-STEP)
    with pytest.raises(bank.BankError, match="comparator 2: code 7 lies at or below code 0"):
        bank.figures(found)


# brackets

def test_the_brackets_hold_the_nominal_thresholds():
    for k in (1, 8, 15):
        step = 1e-3 * tester.NOMINAL_STEP_MV[k]
        code4, code0, code7 = bank.targets(k)
        lo, hi = code4.bracket({})
        t4 = tester.tap_voltage(k) + 5e-3
        assert lo < t4 < hi
        assert [code4.code, code0.code, code7.code] == [4, 0, 7]
        lo, hi = code0.bracket({"code4": t4})
        assert lo < t4 - 4 * step < hi < t4
        lo, hi = code7.bracket({"code4": t4})
        assert t4 < lo < t4 + 3 * step < hi


def test_the_bench_outside_signoff_says_so():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "plaquant.bank"], capture_output=True, text=True, env=env,
                          cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    assert done.returncode != 0
    assert "run it through signoff" in done.stderr
    assert "bank_bow_worst_mv" not in done.stdout
