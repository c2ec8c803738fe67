# ------------------------------------------------------------------
# test_model.py   model bench: histogram, parameters, model in Icarus
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from plaquant import model, spectrum, tester
from plaquant.model import ModelError

KS = range(1, 16)
VREFH, VREFL, LSB = 1.55, 0.75, 0.05


def ideal():
    return {k: VREFL + k * LSB for k in KS}


def quantise(levels, thresholds):
    edges = np.array([thresholds[k] for k in KS])
    return np.searchsorted(edges, np.asarray(levels), side="right")


def histogram(thresholds):
    levels, amplitude, centre = tester.histogram_stimulus(VREFH, VREFL)
    return quantise(levels, thresholds), amplitude, centre


# ---- histogram and linearity ---------------------------------------------------------------------------------

def test_the_histogram_gives_back_a_known_transfer():
    known = ideal()
    known[5] += 10e-3
    known[11] -= 13e-3
    known[12] += 2e-3
    codes, amplitude, centre = histogram(known)
    found = model.histogram_thresholds(codes, amplitude, centre)
    for k in KS:
        assert found[k] == pytest.approx(known[k], abs=0.1e-3)
    dnl, inl = model.linearity(found, VREFL, LSB)
    assert inl[5] == pytest.approx(0.2, abs=0.004)
    assert inl[11] == pytest.approx(-0.26, abs=0.004)
    assert dnl[4] == pytest.approx(0.2, abs=0.004)
    assert dnl[5] == pytest.approx(-0.2, abs=0.004)
    assert dnl[11] == pytest.approx(0.3, abs=0.004)
    assert inl[1] == pytest.approx(0.0, abs=0.004)
    assert model.missing_codes(codes) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_the_worst_keeps_its_sign_in_either_order(sign):
    known = ideal()
    known[5] += sign * 10e-3
    known[11] -= sign * 13e-3
    known[12] += sign * 2e-3
    codes, amplitude, centre = histogram(known)
    thresholds = model.histogram_thresholds(codes, amplitude, centre)
    out = model.figures({k: 4 for k in KS}, codes, codes[:4096], amplitude, centre, 7, VREFL, LSB)
    assert out["dnl_worst_lsb"] == pytest.approx(sign * 0.3, abs=0.004)
    assert out["inl_worst_lsb"] == pytest.approx(-sign * 0.26, abs=0.004)
    assert out["threshold_5_mv"] == pytest.approx(1e3 * thresholds[5])


@pytest.mark.parametrize("worst, second", [(3, 12), (12, 3)])
def test_the_worst_is_found_wherever_it_lies(worst, second):
    known = ideal()
    known[worst] -= 10e-3
    known[worst + 1] -= 3e-3
    known[second] += 8e-3
    known[second + 1] += 2e-3
    codes, amplitude, centre = histogram(known)
    out = model.figures({k: 4 for k in KS}, codes, codes[:4096], amplitude, centre, 7, VREFL, LSB)
    assert out["inl_worst_lsb"] == pytest.approx(-0.2, abs=0.004)
    assert out["dnl_worst_lsb"] == pytest.approx(-0.2, abs=0.004)   # the step into the lowered threshold


def test_a_threshold_shifted_by_a_whole_lsb_leaves_a_missing_code():
    known = ideal()
    known[7] = known[8]
    codes, amplitude, centre = histogram(known)
    assert model.missing_codes(codes) == [7]
    dnl, _ = model.linearity(model.histogram_thresholds(codes, amplitude, centre), VREFL, LSB)
    assert dnl[7] == pytest.approx(-1.0, abs=1e-9)


def test_a_histogram_of_one_code_misses_fifteen():
    assert model.missing_codes([3] * 100) == [c for c in range(16) if c != 3]


@pytest.mark.parametrize("codes", [[], [0, 16], [-1, 3], [0.5, 2.0], [[1, 2], [3, 4]]])
def test_garbled_codes_are_refused(codes):
    with pytest.raises(ModelError):
        model.histogram_thresholds(codes, 0.42, 1.15)
    with pytest.raises(ModelError):
        model.missing_codes(codes)


def test_a_sine_with_no_amplitude_is_refused():
    with pytest.raises(ModelError, match="amplitude"):
        model.histogram_thresholds([1, 2, 3], 0.0, 1.15)


def test_linearity_needs_all_fifteen_finite_thresholds():
    t = ideal()
    del t[9]
    with pytest.raises(ModelError, match="1..15"):
        model.linearity(t, VREFL, LSB)
    t = ideal()
    t[3] = math.nan
    with pytest.raises(ModelError, match="finite"):
        model.linearity(t, VREFL, LSB)


# ---- parameters ------------------------------------------------------------------------------------------------

def test_offset_and_step_come_from_the_line_through_codes_0_and_7():
    t0 = {k: VREFL + k * LSB - 18e-3 for k in KS}
    t7 = {k: t0[k] + 7 * 4.5e-3 for k in KS}
    t7[3] = t0[3] + 7 * 5e-3
    out = model.comparator_parameters(t0, t7, {k: 0.4e-3 for k in KS})
    assert out[1][0] == pytest.approx(0.0, abs=1e-12)       # -18 + 4 x 4.5
    assert out[1][1] == pytest.approx(4.5e-3)
    assert out[3][0] == pytest.approx(2e-3)                 # -18 + 4 x 5
    assert out[3][1] == pytest.approx(5e-3)
    assert out[9][2] == pytest.approx(0.4e-3)


def test_a_bank_that_lowers_the_threshold_is_refused():
    t0 = {k: 1.0 for k in KS}
    t7 = dict(t0)
    t7[4] = 0.99
    with pytest.raises(ModelError, match="comparator 1"):
        model.comparator_parameters(t0, t7, {k: 0.0 for k in KS})


def test_noise_is_interpolated_between_the_simulated_taps():
    got = model.interpolated_noise({1: 0.3e-3, 8: 0.5e-3, 15: 0.2e-3})
    assert got[1] == pytest.approx(0.3e-3)
    assert got[4] == pytest.approx(0.3e-3 + 3 / 7 * 0.2e-3)
    assert got[12] == pytest.approx(0.5e-3 - 4 / 7 * 0.3e-3)
    with pytest.raises(ModelError):
        model.interpolated_noise({1: 0.3e-3, 8: 0.5e-3})


def test_the_nominal_header_switches_mismatch_off():
    text = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"
    assert ".param MC_MM_SWITCH=0\n" in model.nominal_header(text)
    with pytest.raises(ModelError):
        model.nominal_header("* no switch\n")


# ---- the tester's output -----------------------------------------------------------------------------------------

GOOD = ["searched 1 28", "codes " + " ".join(["4"] * 15), "restored", "dout 8", "dout 0", "dout 1", "dout 3", "end 9"]


def test_the_run_is_read_with_its_latency_and_gray_code():
    codes, (record,) = tester.read_model_run(GOOD, [3])
    assert codes == {k: 4 for k in KS}
    assert record == [0, 1, 2]


@pytest.mark.parametrize("lines", [
    GOOD[:-1],                                            # no end
    [line for line in GOOD if line != "restored"],
    GOOD[:3] + ["dout 8", "dout 0", "dout 1", "end 8"],   # one code short
    GOOD[:3] + ["dout 8", "dout x", "dout 1", "dout 3", "end 9"],
    GOOD[:1] + ["codes 4 4 4"] + GOOD[2:],
    GOOD[:1] + ["codes " + " ".join(["9"] * 15)] + GOOD[2:],
    GOOD[:4] + ["warning: something"] + GOOD[4:],
])
def test_a_garbled_run_is_refused(lines):
    with pytest.raises(tester.TesterError):
        tester.read_model_run(lines, [3])


def test_the_search_sequence_searches_each_comparator_half_a_step_above_its_tap():
    lines = tester.search_sequence("trim.txt", VREFH, VREFL).strip().split("\n")
    assert lines[1] == "parameters trim.txt"
    assert lines[2] == f"search 1 {0.80 + 0.5e-3 * tester.NOMINAL_STEP_MV[1]:.9f}"
    assert lines[16].startswith("search 15 1.502")
    assert lines[17:] == ["read"]
    with pytest.raises(tester.TesterError):
        tester.search_sequence("trim.txt", VREFL, VREFH)


def test_the_held_sequence_restores_the_codes_before_the_records():
    codes = {k: k % 8 for k in KS}
    lines = tester.held_sequence("run.txt", codes, [[1.0, 1.1]], VREFH, VREFL).strip().split("\n")
    assert lines[1:6] == ["parameters run.txt", "reset", "keep " + " ".join(str(k % 8) for k in KS), "restore", "read"]
    assert lines[6:] == ["convert 1.000000000", "convert 1.100000000", "convert 1.100000000"]
    for bad in ({**codes, 3: 8}, {k: 4 for k in range(1, 15)}):
        with pytest.raises(tester.TesterError):
            tester.held_sequence("run.txt", bad, [[1.0]], VREFH, VREFL)
    with pytest.raises(tester.TesterError):
        tester.held_sequence("run.txt", codes, [[]], VREFH, VREFL)


SEARCHED = [f"searched {k} 28" for k in KS] + ["codes " + " ".join(["3"] * 15), "end 17"]


def test_the_search_run_is_read():
    assert tester.read_search_run(SEARCHED) == {k: 3 for k in KS}


@pytest.mark.parametrize("lines", [
    SEARCHED[:-1],                                        # no end
    SEARCHED[1:],                                         # a search missing
    [line for line in SEARCHED if not line.startswith("codes")],
    SEARCHED[:15] + ["codes " + " ".join(["9"] * 15), "end 17"],
    SEARCHED[:15] + ["dout 3"] + SEARCHED[15:],
])
def test_a_garbled_search_run_is_refused(lines):
    with pytest.raises(tester.TesterError):
        tester.read_search_run(lines)


# ---- the model itself in Icarus ------------------------------------------------------------------------------------

def write_parameters(folder, name, offsets=None, steps=None, noise_v=0.0, band=1e-6):
    offsets, steps = offsets or {}, steps or {}
    lines = [f"band {band}"] + [f"{k} {offsets.get(k, 0.0)} {steps.get(k, 4.5e-3)} {noise_v}" for k in KS]
    (folder / name).write_text("\n".join(lines) + "\n")
    return name


def conversions(folder, parameters, codes, levels):
    sequence = [f"reference {VREFH} {VREFL}", f"parameters {parameters}", "keep " + " ".join(map(str, codes)),
                "restore"] + [f"convert {v:.9f}" for v in levels] + [f"convert {levels[-1]:.9f}"]
    out = model.simulate(folder, 1, "\n".join(sequence) + "\n")
    douts = [int(line.split()[1]) for line in out if line.startswith("dout ")]
    return [tester.gray_to_binary(g) for g in douts[1:]]


def searched_and_held(folder, name, records):
    """The bench's two model runs: the searches, then the records with the searched codes restored."""
    image = model.compile_model(folder, 1)
    codes = tester.read_search_run(model.run_model(folder, image, tester.search_sequence(name, VREFH, VREFL), "search"))
    restored, converted = tester.read_model_run(model.run_model(folder, image, tester.held_sequence(name, codes, records, VREFH, VREFL)),
                                                [len(r) for r in records])
    assert restored == codes
    return codes, converted


def test_a_threshold_moves_by_exactly_the_codes_steps(tmp_path):
    name = write_parameters(tmp_path, "p.txt", offsets={6: 3e-3}, steps={6: 4e-3})
    tap = VREFL + 6 * LSB
    for code in (0, 4, 7):
        threshold = tap + 3e-3 + (code - 4) * 4e-3
        codes = [4] * 15
        codes[5] = code
        got = conversions(tmp_path, name, codes, [threshold - 5e-6, threshold + 5e-6, threshold - 2e-3])
        assert got == [5, 6, 5], f"code {code}"


def test_an_undecided_comparator_gives_one_of_the_two_adjacent_codes(tmp_path):
    name = write_parameters(tmp_path, "p.txt", band=1e-3)
    levels = [VREFL + k * LSB + d for k in KS for d in (-0.5e-3, 0.0, 0.5e-3)]
    got = conversions(tmp_path, name, [4] * 15, levels)
    for i, k in enumerate(KS):
        assert got[3 * i + 1] in (k - 1, k)
        assert got[3 * i] in (k - 1, k) and got[3 * i + 2] in (k - 1, k)


def test_a_noiseless_ideal_die_trims_to_the_reset_code_and_converts_cleanly(tmp_path):
    name = write_parameters(tmp_path, "p.txt", band=0.0)   # the sine passes 0.5 uV from tap 2
    levels, amplitude, centre = tester.histogram_stimulus(VREFH, VREFL)
    sine, signal_bin = tester.spectrum_stimulus(VREFH, VREFL)
    codes, (hist, spec) = searched_and_held(tmp_path, name, [levels, sine])
    assert codes == {k: 4 for k in KS}
    got = model.figures(codes, hist, spec, amplitude, centre, signal_bin, VREFL, LSB)
    assert got["missing_codes"] == 0
    assert abs(got["dnl_worst_lsb"]) < 0.01 and abs(got["inl_worst_lsb"]) < 0.01
    assert spec == list(quantise(sine, ideal()))
    assert got["sndr_db"] == pytest.approx(spectrum.sndr_db(quantise(sine, ideal()), signal_bin), abs=1e-9)
    assert got["sndr_db"] == pytest.approx(6.02 * 4 + 1.76 - 0.5, abs=1.0)   # 25.9 dB: this record's quantisation


def test_the_search_trims_offsets_to_within_half_a_step(tmp_path):
    rng = np.random.default_rng(7)
    offsets = {k: float(rng.uniform(-14e-3, 14e-3)) for k in KS}
    name = write_parameters(tmp_path, "p.txt", offsets=offsets)
    levels, amplitude, centre = tester.histogram_stimulus(VREFH, VREFL)
    codes, (hist, _) = searched_and_held(tmp_path, name, [levels, levels[:64]])
    found = model.histogram_thresholds(hist, amplitude, centre)
    for k in KS:
        expected = VREFL + k * LSB + offsets[k] + (codes[k] - 4) * 4.5e-3
        assert found[k] == pytest.approx(expected, abs=0.15e-3)
        residual = expected - (VREFL + k * LSB)
        assert abs(residual) <= 0.5 * tester.NOMINAL_STEP_MV[k] * 1e-3   # T_k + s_k / 2 lies in [T(code), T(code + 1))


def test_a_missing_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(ModelError, match="vvp failed"):
        conversions(tmp_path, "absent.txt", [4] * 15, [1.0])


def test_a_missing_simulator_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="can't run iverilog"):
        model.simulate(tmp_path, 1, "end\n")


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "TEMP", "VDD", "VREFH", "VREFL", "SEED"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model.main() == 2
    out = capsys.readouterr()
    assert "dnl_worst_lsb" not in out.out and "not set" in out.err


# ---- brackets ----------------------------------------------------------------------------------------------------

def test_the_trim_brackets_hold_a_typical_comparator_and_halve_to_1_mv():
    step = 1e-3 * tester.NOMINAL_STEP_MV[8]
    t0 = VREFL + 8 * LSB + model.OFFSET_CENTRE - 4 * step + 5e-3
    code0, code7 = model.trim_targets(8)
    lo, hi = code0.bracket({})
    assert (code0.code, code7.code) == (0, 7)
    assert lo < t0 < hi and hi - lo == pytest.approx(32 * model.RESOLUTION)
    lo, hi = code7.bracket({"code0": t0})
    assert lo < t0 + 7 * step * 1.1 < hi and lo < t0 + 7 * step * 0.9 < hi
    assert hi - lo == pytest.approx(8 * model.RESOLUTION)


@pytest.mark.parametrize("drift", [-0.2, 0.2])
@pytest.mark.parametrize("code", [0, 2, 4, 7])
def test_the_held_bracket_follows_a_step_that_drifts_either_way(drift, code):
    s, t4 = 4.5e-3, 1.0
    t0, t7 = t4 - 4 * s, t4 + 3 * s
    s_run, t4_run = s * (1 + drift), t4 + 1.9e-3
    (held,) = model.held_targets(t0, t7, code)
    lo, hi = held.bracket({})
    assert held.code == code
    assert lo < t4_run + (code - 4) * s_run < hi


def test_the_held_bracket_is_narrowest_at_the_reset_code():
    t0, t7 = 0.98, 0.98 + 7 * 4.5e-3
    widths = [held.bracket({})[1] - held.bracket({})[0] for code in range(8) for held in model.held_targets(t0, t7, code)]
    assert widths[4] == pytest.approx(2 * model.RUN_DRIFT) and min(widths) == widths[4]
    assert widths[0] > widths[2] > widths[4] and widths[7] > widths[5]


def test_the_run_parameters_put_the_models_threshold_on_the_held_codes():
    trim_parameters = {1: (2e-3, 4.4e-3, 0.3e-3), 2: (-1e-3, 4.6e-3, 0.4e-3)}
    codes = {1: 2, 2: 6}
    held = {1: VREFL + LSB + 1e-3, 2: VREFL + 2 * LSB + 3e-3}
    out = model.held_parameters(trim_parameters, held, codes, VREFL, LSB)
    for k in (1, 2):
        offset, step, noise_v = out[k]
        assert (step, noise_v) == trim_parameters[k][1:]
        assert VREFL + k * LSB + offset + (codes[k] - 4) * step == pytest.approx(held[k])


class FakeSession:
    def __init__(self):
        self.commands = []

    def cmd(self, command):
        self.commands.append(command)
        return []

    def vector(self, name):
        return np.array([0.0, 1e-6])


def test_the_operating_point_is_taken_at_the_first_conversions_levels_and_codes():
    fx = model.LooseFixture.__new__(model.LooseFixture)
    fx.ng, fx.vdd, fx.edges, fx.extra_save = FakeSession(), 1.8, {}, ""
    fx.levels, fx.codes = {k: None for k in KS}, {k: 7 for k in KS}
    fx.condition_at(-40.0, 1.62, {k: 0.7 + 0.05 * k for k in KS}, {k: 0 for k in KS})
    commands = fx.ng.commands
    first_tran = next(i for i, c in enumerate(commands) if c.startswith("tran"))
    assert "alter vin9 dc=1.150000000" in commands[:first_tran]
    assert "alter vc9_2 dc=0" in commands[:first_tran] and "alter vdd dc=1.62" in commands[:first_tran]
    assert fx.codes[9] == 0 and fx.levels[9] == pytest.approx(1.15)
