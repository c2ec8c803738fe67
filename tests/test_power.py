# ------------------------------------------------------------------
# test_power.py   average power from source currents
# ------------------------------------------------------------------

import numpy as np
import pytest

from plaquant import power as pw


def test_constant_supply_current():
    t = np.linspace(0, 100e-9, 1001)
    i = np.full_like(t, -1e-3)            # 1 mA out of vdd's + terminal
    assert pw.average_power(t, [(1.8, i)], 10e-9, 90e-9) == pytest.approx(1.8e-3, rel=1e-12)


def test_vrefl_takes_power_back():
    t = np.linspace(0, 100e-9, 101)
    ladder = 125e-6                       # into vrefh's + terminal is -ladder, into vrefl's + is +ladder
    sources = [(np.full_like(t, 1.55), np.full_like(t, -ladder)), (np.full_like(t, 0.75), np.full_like(t, ladder))]
    assert pw.average_power(t, sources, 0, 100e-9) == pytest.approx(0.8 * ladder, rel=1e-12)
    assert pw.average_power(t, sources[1:], 0, 100e-9) == pytest.approx(-0.75 * ladder, rel=1e-12)


def test_pulsed_current_on_an_irregular_grid():
    # 2 mA for 1 ns of each 10 ns cycle (10 ps ramps at each end): 1.8 V x 2 mA x 0.1 = 0.36 mW
    t, i = [], []
    for k in range(10):
        base = 10e-9 * k
        t += [base, base + 2e-9, base + 2.01e-9, base + 3e-9, base + 3.01e-9, base + 7.3e-9]
        i += [0.0, 0.0, -2e-3, -2e-3, 0.0, 0.0]
    t, i = np.array(t + [100e-9]), np.array(i + [0.0])
    assert pw.average_power(t, [(1.8, i)], 0.0, 100e-9) == pytest.approx(0.36e-3, rel=1e-9)
    # one cycle alone, the pulse inside it
    assert pw.average_power(t, [(1.8, i)], 20e-9, 30e-9) == pytest.approx(0.36e-3, rel=1e-9)


def test_window_ends_are_interpolated():
    t = np.array([0.0, 10e-9])
    i = np.array([0.0, -2e-3])           # ramps from 0 to 2 mA
    # mean of the ramp over [5 ns, 10 ns] is 1.5 mA
    assert pw.average_power(t, [(1.0, i)], 5e-9, 10e-9) == pytest.approx(1.5e-3, rel=1e-12)


def test_whole_cycles_take_edges_inside_the_span():
    edges = [5e-9, 15e-9, 25e-9, 35e-9]
    assert pw.whole_cycles(edges, 6e-9, 34e-9) == (15e-9, 25e-9, 1)
    assert pw.whole_cycles(edges, 5e-9, 35e-9) == (5e-9, 35e-9, 3)
    with pytest.raises(pw.PowerError):
        pw.whole_cycles(edges, 6e-9, 20e-9)
    with pytest.raises(pw.PowerError):
        pw.whole_cycles([5e-9, 4e-9], 0, 1)


def test_garbled_inputs_raise():
    t = np.linspace(0, 10e-9, 11)
    i = np.zeros_like(t)
    with pytest.raises(pw.PowerError):
        pw.average_power(t, [(1.8, i[:5])], 0, 10e-9)
    with pytest.raises(pw.PowerError):
        pw.average_power(t, [(1.8, np.full_like(t, np.nan))], 0, 10e-9)
    with pytest.raises(pw.PowerError):
        pw.average_power(t, [(1.8, i)], 5e-9, 20e-9)
    with pytest.raises(pw.PowerError):
        pw.average_power(t[::-1], [(1.8, i)], 0, 10e-9)
    with pytest.raises(pw.PowerError):
        pw.average_power(t, [], 0, 10e-9)
