# ------------------------------------------------------------------
# test_post.py   whole-macro figures on synthetic runs
# ------------------------------------------------------------------

import numpy as np
import pytest

from plaquant import post

VDD, VREFH, VREFL = 1.8, 1.55, 0.75
LSB = (VREFH - VREFL) / 16
T = 10e-9
T_FIRST = 5e-9        # first rising edge of the clk pin
C2Q = 0.4e-9          # dout changes this long after each rising edge


def gray(code):
    return code ^ (code >> 1)


def ideal_code(v):
    return np.clip(np.floor((v - VREFL) / LSB), 0, 15).astype(int)


def run_folder(tmp_path, vin_of_t, cycles, dt=50e-12, code_of_conversion=None, extra=None):
    """Write dout.dat of an ideal macro: conversion at each rising edge, shown from the next edge + C2Q."""
    t = np.arange(0, T_FIRST + (cycles + 1) * T, dt)
    phase = np.mod(t - T_FIRST, T)
    clk = np.where(t < T_FIRST, 0.0, VDD * (np.clip(phase / 200e-12, 0, 1) - np.clip((phase - T / 2) / 200e-12, 0, 1)))
    edges = T_FIRST + T * np.arange(cycles + 1)
    codes = ideal_code(vin_of_t(edges))
    if code_of_conversion is not None:
        codes = code_of_conversion(codes)
    # dout after edge k + C2Q holds the conversion of edge k - 1
    shown = np.searchsorted(edges + C2Q, t, side="right") - 2
    g = np.where(shown >= 0, np.vectorize(gray)(codes[np.clip(shown, 0, None)]), 0)
    columns = {"time": t, "v(clk)": clk, "v(vin)": vin_of_t(t), "v(vdd)": np.full_like(t, VDD),
               "v(vrefh)": np.full_like(t, VREFH), "v(vrefl)": np.full_like(t, VREFL)}
    for j in range(4):
        columns[f"v(dout{j})"] = VDD * ((g >> j) & 1)
    # clk_cmp at comparators 1, 8, 15: the pin clock 200 ps late, 8 and 4 ps more at the ends
    for name, late in (("v(xadc.cc1)", 208e-12), ("v(xadc.cc8)", 200e-12), ("v(xadc.cc15)", 204e-12)):
        columns[name] = np.interp(t - late, t, clk)
    columns.update(extra(t) if extra else {})
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(tmp_path / "dout.dat", "w") as f:
        f.write(" ".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(f, data, fmt="%.8e")
    return codes


def ramp(t):
    # 0.70 V to 1.60 V at 5 mV a conversion (10 a code), from the fourth edge, 1.2 mV off the thresholds
    return np.clip(0.7012 + 0.005 * (t - T_FIRST - 3 * T) / T, 0.70, 1.60)


RAMP_CYCLES = 3 + 181 + 4


def test_ideal_ramp_has_no_error_and_every_code(tmp_path):
    run_folder(tmp_path, ramp, RAMP_CYCLES)
    figures = post.post_ramp(tmp_path)
    assert figures["code_errors"] == 0
    assert figures["missing_codes"] == 0
    # 189 edges, each read 3/4 of a period after it: 189 codes, less 4 settling conversions and the first
    # edge's latency
    assert figures["recorded_conversions"] == 184
    assert figures["conversions_per_lsb"] == pytest.approx(10.0, rel=1e-3)
    assert figures["clk_cmp_skew_ps"] == pytest.approx(8.0, abs=0.5)
    assert figures["clk_cmp_edge_ps"] == pytest.approx(160.0, abs=5.0)    # 200 ps ramps: 160 ps 10-90 %
    # the conversions on either side of T_k lie 1.25 mV above and 3.75 mV below it (the clock's 50 % point
    # is 100 ps into its ramp): -1.25 mV; one cycle of latency taken wrongly would give +3.75 mV
    assert figures["transition_worst_mv"] == pytest.approx(-1.25, abs=0.02)


def test_a_sparkle_and_a_missing_code_are_counted(tmp_path):
    def faults(codes):
        codes = codes.copy()
        codes[100] = 0                     # a full-scale sparkle: one fall and one jump
        codes[codes == 12] = 11            # code 12 never appears: one jump from 11 to 13
        return codes
    run_folder(tmp_path, ramp, RAMP_CYCLES, code_of_conversion=faults)
    figures = post.post_ramp(tmp_path)
    assert figures["code_errors"] == 3
    assert figures["missing_codes"] == 1


def test_a_ramp_falling_somewhere_is_refused(tmp_path):
    run_folder(tmp_path, lambda t: 1.6 - ramp(t) + 0.7, RAMP_CYCLES)
    with pytest.raises(post.PostError):
        post.post_ramp(tmp_path)


def sine(t):
    fs = 1 / T
    return 1.15 + 0.4 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * 13 / 128 * fs * (t - T_FIRST) + 0.2)


def supplies(t):
    # vdd gives 1 mA, vrefh 0.1 mA into the ladder, which returns it to vrefl; before the record a 1 A
    # spike (the settling conversions) must not be counted
    i_vdd = np.where(t < T_FIRST + 2 * T, -1.0, -1e-3)
    return {"i(vdd)": i_vdd, "i(vrefh)": np.full_like(t, -0.1e-3), "i(vrefl)": np.full_like(t, 0.1e-3)}


def test_sine_sndr_and_power(tmp_path):
    codes = run_folder(tmp_path, sine, post.SINE_SETTLE + 128 + 2, extra=supplies)
    figures = post.post_sine(tmp_path)
    assert 24.0 < figures["sndr_db"] < 27.0
    expected = 1.8 * 1e-3 + 1.55 * 0.1e-3 - 0.75 * 0.1e-3
    assert figures["power_mw"] == pytest.approx(expected * 1e3, rel=1e-9)
    assert figures["power_ladder_mw"] == pytest.approx(0.08e-3 * 1e3, rel=1e-9)
    record, _ = post.sine_record(tmp_path)
    assert list(record) == list(codes[post.SINE_SETTLE:post.SINE_SETTLE + 128])


def test_sine_too_short_is_refused(tmp_path):
    run_folder(tmp_path, sine, 100, extra=supplies)
    with pytest.raises(post.PostError):
        post.post_sine(tmp_path)


def test_sine_without_supply_currents_is_refused(tmp_path):
    run_folder(tmp_path, sine, post.SINE_SETTLE + 130)
    with pytest.raises(post.PostError, match="i\\(vdd\\)"):
        post.post_sine(tmp_path)


def held(t):
    return np.full_like(t, VREFL + 8 * LSB)


def write_search(tmp_path, lo, hi, hold):
    (tmp_path / "search.txt").write_text(
        f"v_base = 1.150000e+00\ndv_lo = {lo:e}\ndv_hi = {hi:e}\ndv_hold = {hold:e}\n")


def test_metastable_counts_codes_other_than_7_and_8(tmp_path):
    write_search(tmp_path, 1.0e-3, 1.0004e-3, 1.0001e-3)

    def alternate(codes):
        codes = codes.copy()
        codes[::2] = 7
        codes[1::2] = 8
        codes[12] = 0                        # one sparkle
        return codes
    run_folder(tmp_path, held, 20, code_of_conversion=alternate)
    figures = post.post_metastable(tmp_path)
    assert figures["code_errors"] == 1
    # the held input is 0.1 uV above lo and 0.3 uV below hi: the distance bound is the larger
    assert figures["resolution_uv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["threshold8_error_mv"] == pytest.approx(1.0002, rel=1e-3)


def test_metastable_hold_outside_the_window_is_refused(tmp_path):
    write_search(tmp_path, 1.0e-3, 1.0004e-3, 1.1e-3)
    run_folder(tmp_path, held, 20)
    with pytest.raises(post.PostError):
        post.post_metastable(tmp_path)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, ramp, RAMP_CYCLES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ramp"]) == 0
    out = capsys.readouterr().out
    assert "code_errors = 0" in out and "missing_codes = 0" in out


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main(["ramp", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    run_folder(tmp_path, ramp, RAMP_CYCLES)
    text = (tmp_path / "dout.dat").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "dout.dat").write_text("\n".join(text))
    assert post.main(["ramp", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_fails_on_a_short_line_and_a_missing_column(tmp_path, capsys):
    run_folder(tmp_path, ramp, RAMP_CYCLES)
    lines = (tmp_path / "dout.dat").read_text().splitlines()
    (tmp_path / "dout.dat").write_text("\n".join(lines[:300] + [lines[300].rsplit(maxsplit=1)[0]] + lines[301:]))
    assert post.main(["ramp", str(tmp_path)]) == 1
    lines[0] = lines[0].replace("v(dout3)", "v(dout9)")
    (tmp_path / "dout.dat").write_text("\n".join(lines))
    assert post.main(["ramp", str(tmp_path)]) == 1
    assert "v(dout3)" in capsys.readouterr().err


def test_main_without_a_folder_or_with_an_unknown_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ramp"]) == 1
    assert post.main(["nonsense"]) == 2


def test_demo_finds_the_sine_run_and_plots(tmp_path, capsys):
    from plaquant import demo
    run = tmp_path / "signoff" / "spec" / "sine" / "tt"
    run.mkdir(parents=True)
    run_folder(run, sine, post.SINE_SETTLE + 128 + 2, extra=supplies)
    png = tmp_path / "sine.png"
    assert demo.main([str(tmp_path / "signoff"), str(png)]) == 0
    out = capsys.readouterr().out
    assert "sndr_db = " in out and "power_mw = " in out
    assert png.stat().st_size > 1000


def test_demo_without_a_run_fails(tmp_path, capsys):
    from plaquant import demo
    assert demo.main([str(tmp_path)]) == 1
    assert "no sine run" in capsys.readouterr().err
    assert demo.main([str(tmp_path / "absent")]) == 1


# ---- startup ------------------------------------------------------------------------------------------

T_RAMP = 60e-9        # the synthetic supply reaches vdd at 60 ns (99 % at 59.4 ns); edges at 5, 15, ... ns


def supply_ramp(t):
    # 2 mA drawn while the supply rises, 0.5 mA after it
    return {"v(vdd)": VDD * np.clip(t / T_RAMP, 0, 1), "i(vsup)": np.where(t < T_RAMP, -2e-3, -0.5e-3)}


def mid_code8(t):
    return np.full_like(t, VREFL + 8.5 * LSB)


def startup_folder(tmp_path, wrong, vin=mid_code8, extra=supply_ramp, cycles=20):
    """Conversions in `wrong` read code 0; the rest read the held code."""
    def codes(c):
        c = c.copy()
        c[list(wrong)] = 0
        return c
    run_folder(tmp_path, vin, cycles, code_of_conversion=codes, extra=extra)


@pytest.mark.parametrize("first_right, count", [(7, 3), (6, 2), (0, 1)])
def test_startup_counts_edges_after_the_supply_is_up(tmp_path, first_right, count):
    # the first edge after 59.4 ns is at 65 ns and shows conversion 5; conversion c shows after edge c + 1
    startup_folder(tmp_path, range(first_right))
    figures = post.post_startup(tmp_path)
    assert figures["conversions_to_valid"] == count
    assert figures["held_code"] == 8
    assert figures["vdd_up_ns"] == pytest.approx(59.4, abs=0.06)
    assert figures["valid_after_up_ns"] == pytest.approx(65 + 10 * (count - 1) - 59.4, abs=0.2)
    assert figures["supply_peak_ma"] == pytest.approx(2.0)


def test_startup_counts_from_the_last_wrong_conversion(tmp_path):
    startup_folder(tmp_path, [0, 1, 2, 3, 4, 5, 9])    # right from conversion 6, wrong again at 9
    assert post.post_startup(tmp_path)["conversions_to_valid"] == 6


def test_startup_that_never_settles_is_refused(tmp_path):
    startup_folder(tmp_path, [17])
    with pytest.raises(post.PostError, match="does not settle to code 8"):
        post.post_startup(tmp_path)


def test_startup_needs_the_input_mid_code_and_a_ramp_from_zero(tmp_path):
    startup_folder(tmp_path, [], vin=held)               # vin on threshold 8, not mid-code
    with pytest.raises(post.PostError, match="middle of a code"):
        post.post_startup(tmp_path)
    startup_folder(tmp_path, [], extra=lambda t: {"i(vsup)": np.full_like(t, -1e-3)})
    with pytest.raises(post.PostError, match="not from 0"):
        post.post_startup(tmp_path)


def test_startup_without_the_supply_current_is_refused(tmp_path):
    startup_folder(tmp_path, [], extra=lambda t: {"v(vdd)": VDD * np.clip(t / T_RAMP, 0, 1)})
    with pytest.raises(post.PostError, match="i\\(vsup\\)"):
        post.post_startup(tmp_path)
