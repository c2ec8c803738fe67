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


def test_the_input_resistors_share_from_the_totals_with_and_without_them():
    # 5 V rms with them, 4 V without: they give 3 V, a share of 0.6
    assert noise.input_resistor_share(5.0, 4.0) == pytest.approx(0.6, rel=1e-12)
    assert noise.input_resistor_share(5.0, 3.0) == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("total, without", [(1.6e-3, 1.6e-3), (1.6e-3, 1.7e-3)])
def test_input_resistors_that_make_no_noise_fail(total, without):
    with pytest.raises(noise.NoiseError, match="make no noise"):
        noise.input_resistor_share(total, without)


@pytest.mark.parametrize("total, without", [(float("nan"), 1e-3), (1e-3, -1e-4), (0.0, 0.0), (None, 1e-3)])
def test_a_garbled_total_is_refused(total, without):
    with pytest.raises(noise.NoiseError, match="total output noise"):
        noise.input_resistor_share(total, without)


def test_the_worst_noise_is_the_largest_in_either_order():
    a, b = {"noise_mv": 0.28}, {"noise_mv": 0.45}
    assert noise.worst_noise({1: a, 15: b}) == 0.45
    assert noise.worst_noise({1: b, 15: a}) == 0.45
    with pytest.raises(noise.NoiseError):
        noise.worst_noise({})


def test_the_deck_holds_the_integration_phase_and_a_noiseless_driver():
    params = {"wt": 1.0, "cs_w": 2.77}
    frozen = noise.noise_deck("h.spice", "c.spice", 8, params, 1.8)
    free = noise.noise_deck("h.spice", "c.spice", 8, params, 1.8, frozen=False)
    assert "vfon fon 0 dc {vdd}" in frozen and "rfon fon xc.on 0.001 noisy=0" in frozen
    assert "rfp xc.p vdd 4000 noisy=0" in frozen
    assert "rfon fon xc.on 1e+12 noisy=0" in free and "rfp xc.p vdd 1e+12 noisy=0" in free
    assert "rin vs vin 1500 noisy=0" in frozen
    assert "xc vin t8 clk 0 0 vdd th tl vdd 0 comparator wt=1.0 cs_w=2.77" in frozen


def test_one_deck_holds_a_copy_of_each_comparator_sharing_only_ideal_sources():
    params = {1: {"wt": 2.0, "cs_w": 2.71}, 15: {"wt": 0.65, "cs_w": 2.99}}
    deck = noise.taps_deck("h.spice", "c.spice", (1, 15), params, 1.8)
    lines = deck.split("\n")
    assert sum(line.startswith(".include") for line in lines) == 2
    assert "xc_1 vin_1 t1_1 clk_1 0 0 vdd th_1 tl_1 vdd 0 comparator wt=2.0 cs_w=2.71" in lines
    assert "xc_15 vin_15 t15_15 clk_15 0 0 vdd th_15 tl_15 vdd 0 comparator wt=0.65 cs_w=2.99" in lines
    assert "vin_1 vs_1 0 dc 0.800000000 ac 1" in lines and "vin_15 vs_15 0 dc 1.500000000 ac 1" in lines
    # every node of an element line is the copy's own, or vdd, vrefh, vrefl, ground or a gate bit
    shared = {"vdd", "vrefh", "vrefl", "0", "{vdd}", "{vrefh}", "{vrefl}"}
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*." or words[0] in ("vdd", "vrh", "vrl"):
            continue
        copy = "_1" if words[0].endswith("_1") else "_15"
        assert words[0].endswith(copy), line
        nodes = [w for w in words[1:] if "=" not in w and not w[0].isdigit() and w not in ("dc", "ac")
                 and not w.startswith(("pulse", "sky130", "comparator", "ladder"))]
        assert all(n in shared or n.split(".")[0].endswith(copy) for n in nodes), line


def test_the_copies_run_free_by_their_holding_and_feeding_resistors():
    assert noise.release((1, 8)) == ["alter rfon_1 1e+12", "alter rfop_1 1e+12", "alter rfp_1 1e+12", "alter rfq_1 1e+12",
                                     "alter rfon_8 1e+12", "alter rfop_8 1e+12", "alter rfp_8 1e+12", "alter rfq_8 1e+12"]
    deck = noise.taps_deck("h.spice", "c.spice", (1, 8), {1: {"wt": 2, "cs_w": 2.7}, 8: {"wt": 1, "cs_w": 2.8}}, 1.8)
    for command in noise.release((1, 8)):
        assert any(line.startswith(command.split()[1] + " ") for line in deck.split("\n")), command


@pytest.mark.parametrize("taps", [(), (8, 8)])
def test_a_deck_needs_distinct_comparators(taps):
    with pytest.raises(noise.NoiseError, match="distinct"):
        noise.taps_deck("h.spice", "c.spice", taps, {8: {"wt": 1, "cs_w": 2.8}}, 1.8)


class FakeSession:
    def __init__(self, current, listing):
        self.current, self.listing = current, listing

    def plot(self):
        return self.current

    def cmd(self, command):
        assert command == "setplot"
        return self.listing


LISTING = ["List of plots available:", "Current noise4\t* t (Integrated Noise)",
           "noise3\t* t (Noise Spectral Density Curves)", "noise2\t* t (Integrated Noise)",
           "noise1\t* t (Noise Spectral Density Curves)", "ac1\t* t (AC Analysis)", "const\tConstant values (constants)"]


def test_the_latest_noise_analysis_plots_are_found():
    assert noise._noise_plots(FakeSession("noise4", LISTING)) == ("noise3", "noise4")
    assert noise._noise_plots(FakeSession("noise2", LISTING)) == ("noise1", "noise2")


@pytest.mark.parametrize("current, listing", [("ac1", LISTING), ("noise3", LISTING), ("noise4", LISTING[:2] + LISTING[3:])])
def test_plots_that_are_not_a_noise_analysis_are_refused(current, listing):
    with pytest.raises(noise.NoiseError):
        noise._noise_plots(FakeSession(current, listing))


def test_bench_without_signoff_environment_fails_clearly(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "plaquant.noise"], cwd=tmp_path,
                          env=env | {"PYTHONPATH": os.getcwd()}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not set" in done.stderr


def test_the_bench_prints_the_worst_each_tap_its_points_and_cpu_last(monkeypatch, capsys):
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "c.spice"), ("DIR", "."), ("TEMP", "27"), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.delenv("SIGNOFF_TAP", raising=False)
    monkeypatch.setattr(noise.trim, "macro_params", lambda path: {k: {"wt": 1, "cs_w": 2.8} for k in range(1, 16)})
    figures = {1: (0.33, 368.1), 8: (0.45, 259.0), 15: (0.28, 320.5)}
    monkeypatch.setattr(noise, "taps_noise", lambda *args: {
        k: {"noise_mv": n, "t_int_ps": t, "input_resistor_share": 0.14, "points": 322} for k, (n, t) in figures.items()})
    assert noise.main() == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[0].startswith("# noise bench: an estimate") and lines[1] == "noise_rms_mv = 0.4500"
    assert "noise_8_mv = 0.4500" in lines and "t_int_15_ps = 320.5000" in lines
    assert "points = 966" in lines
    assert lines[-1].startswith("cpu_s = ") and float(lines[-1].split("=")[1]) > 0
