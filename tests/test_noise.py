# ------------------------------------------------------------------
# test_noise.py   noise window, integration time and resistor check
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from plaquant import noise

F = np.logspace(3, 14, 2201)


def test_white_noise_through_the_window_has_a_bandwidth_of_one_over_2t():
    s, t = 10e-9, 300e-12
    got = noise.window_noise(F, np.full_like(F, s), np.ones_like(F), t)
    assert got == pytest.approx(s / math.sqrt(2 * t), rel=0.02)


def test_twice_the_integration_time_gives_1_over_root_2_the_noise():
    a = noise.window_noise(F, np.full_like(F, 10e-9), np.ones_like(F), 200e-12)
    b = noise.window_noise(F, np.full_like(F, 10e-9), np.ones_like(F), 400e-12)
    assert b / a == pytest.approx(1 / math.sqrt(2), rel=0.02)


def test_the_input_network_shapes_the_noise():
    # resistor noise on a one-pole filter far slower than the window: kT/C-like total, sqrt(S^2 / (4 RC))
    s, rc, t = 4e-9, 1e-9, 50e-12
    gain = 1 / np.sqrt(1 + (2 * np.pi * F * rc) ** 2)
    got = noise.window_noise(F, np.full_like(F, s), gain, t)
    assert got == pytest.approx(s / math.sqrt(4 * rc), rel=0.05)


@pytest.mark.parametrize("bad", ["nan", "short", "negative_t", "falling_f"])
def test_a_garbled_spectrum_is_refused(bad):
    f, s, g, t = F.copy(), np.full_like(F, 1e-9), np.ones_like(F), 3e-10
    if bad == "nan":
        s[5] = np.nan
    elif bad == "short":
        g = g[:-1]
    elif bad == "negative_t":
        t = -t
    else:
        f = f[::-1]
    with pytest.raises(noise.NoiseError):
        noise.window_noise(f, s, g, t)


def test_integration_time_from_the_clock_to_the_mean_of_p_and_q():
    t = np.linspace(0, 3e-9, 3001)
    vdd = 1.8
    clki = np.clip((t - 1.0e-9) / 40e-12, 0, 1) * vdd
    p = np.clip(vdd - (t - 1.02e-9) * 3e9, 0, vdd)        # reaches vdd / 2 at 1.32 ns
    q = np.clip(vdd - (t - 1.02e-9) * 2e9, 0, vdd)        # reaches vdd / 2 at 1.47 ns
    # the mean (vdd - 2.5e9 (t - 1.02 ns)) reaches vdd / 2 at 1.38 ns; the clock's half-way point is at 1.02 ns
    assert noise.integration_time(t, clki, p, q, vdd) == pytest.approx(0.36e-9, abs=3e-12)


def test_integration_time_needs_both_edges():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(noise.NoiseError, match="crossing"):
        noise.integration_time(t, np.zeros_like(t), np.ones_like(t), np.ones_like(t), 1.8)


def test_resistor_noise_reads_the_summary_lines():
    lines = ["onoise_total = 8.4e-04", "onoise_total_r.xc.xrs1.rbody = 1.6e-06",
             "onoise_total_r.xc.xrs1.rbody_thermal = 1.6e-06", "onoise_total_r.xc.xrs1.rhead = 1.0e-06",
             "onoise_total_m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt = 3e-4"]
    assert noise.resistor_noise(lines) == {"r.xc.xrs1.rbody": 1.6e-06, "r.xc.xrs1.rhead": 1.0e-06}


def test_resistor_noise_refuses_a_garbled_line():
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.resistor_noise(["onoise_total_r.xc.xrs1.rbody = lots"])


def test_the_deck_holds_the_integration_phase_and_a_noiseless_driver():
    params = {"wt": 1.0, "cs_w": 2.77}
    frozen = noise.noise_deck("h.spice", "c.spice", 8, params, 1.8)
    free = noise.noise_deck("h.spice", "c.spice", 8, params, 1.8, frozen=False)
    assert "vfon xc.on 0 dc {vdd}" in frozen and "vfon" not in free
    assert "rin vs vin 1500 noisy=0" in frozen
    assert "xc vin t8 clk 0 0 vdd th tl vdd 0 comparator wt=1.0 cs_w=2.77" in frozen


def test_bench_without_signoff_environment_fails_clearly(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "plaquant.noise"], cwd=tmp_path,
                          env=env | {"PYTHONPATH": os.getcwd()}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not set" in done.stderr
