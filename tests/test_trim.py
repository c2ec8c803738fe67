# ------------------------------------------------------------------
# test_trim.py   trim bench figures and inputs without a simulator
# ------------------------------------------------------------------

import math
import os
from pathlib import Path
import shutil
import subprocess
import sys

import pytest

from plaquant import tester, trim
from plaquant.trim import BenchError

KS = range(1, 16)


def ideal(offset_mv=0.0):
    return {k: tester.tap_voltage(k) + 1e-3 * offset_mv for k in KS}


def test_worst_signed_picks_the_value_farthest_from_zero_in_either_order():
    assert trim.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert trim.worst_signed([-3.0, 1.0, 2.0][::-1]) == -3.0
    assert trim.worst_signed([3.5, -1.0]) == 3.5
    assert trim.worst_signed([-1.0, 3.5]) == 3.5
    assert trim.worst_signed([-2.0, 2.0]) == -2.0   # a tie keeps the first


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [None], ["1.0"]])
def test_worst_signed_refuses_missing_values(values):
    with pytest.raises(BenchError):
        trim.worst_signed(values)


def test_errors_are_in_mv_against_the_ideal_taps():
    t = ideal()
    t[3] += 2.5e-3
    t[12] -= 0.4e-3
    e = trim.errors_mv(t)
    assert e[3] == pytest.approx(2.5)
    assert e[12] == pytest.approx(-0.4)
    assert e[1] == pytest.approx(0.0, abs=1e-9)
    assert tester.tap_voltage(1) == pytest.approx(0.80)
    assert tester.tap_voltage(15) == pytest.approx(1.50)


def test_errors_need_all_fifteen():
    t = ideal()
    del t[7]
    with pytest.raises(BenchError, match="1..15"):
        trim.errors_mv(t)


def test_figures_names_and_values():
    codes = {k: 4 for k in KS}
    codes[5] = 1
    reset = ideal(3.0)
    reset[9] = tester.tap_voltage(9) - 7.0e-3
    trimmed = ideal(0.5)
    trimmed[2] = tester.tap_voltage(2) - 2.2e-3
    trimmed[14] = tester.tap_voltage(14) + 1.9e-3
    f = trim.figures(codes, reset, trimmed)
    assert f["offset_worst_mv"] == pytest.approx(-7.0)
    assert f["residual_worst_mv"] == pytest.approx(-2.2)
    assert f["offset_9_mv"] == pytest.approx(-7.0)
    assert f["residual_14_mv"] == pytest.approx(1.9)
    assert f["code_5"] == 1
    # comparator 5 at code 1: its run-condition step from codes 1 and 4
    assert f["step_run_5_mv"] == pytest.approx((3.0 - 0.5) / 3)
    assert "step_run_3_mv" not in f           # code 4: no step
    assert len(f) == 2 + 3 * 15 + 1


def test_figures_refuse_a_bad_code():
    codes = {k: 4 for k in KS}
    codes[3] = 8
    with pytest.raises(BenchError, match="code 0..7"):
        trim.figures(codes, ideal(), ideal())


def test_search_level_is_half_a_nominal_step_above_the_tap():
    assert tester.search_level(8) == pytest.approx(tester.tap_voltage(8) + 0.5e-3 * tester.NOMINAL_STEP_MV[8])
    with pytest.raises(tester.TesterError):
        tester.tap_voltage(16)
    with pytest.raises(tester.TesterError):
        tester.search_level(0)


class LineBench:
    """Comparators whose threshold is offset + (code - 3.5) x step around their tap."""

    def __init__(self, offsets_mv, step_mv=4.5):
        self.t0 = {k: tester.tap_voltage(k) + 1e-3 * (offsets_mv[k] - 3.5 * step_mv) for k in offsets_mv}
        self.step = 1e-3 * step_mv
        self.taps = sorted(offsets_mv)

    def convert(self, levels, codes):
        return [levels[i] > self.t0[k] + codes[i] * self.step for i, k in enumerate(self.taps)]


def test_tester_trim_parallel_and_one_by_one_agree_and_centre_the_residual():
    offsets = {k: (-1) ** k * 1.3 * k for k in KS}   # -1.3 .. +18.2 mV, past the range at the top
    bench = LineBench(offsets)
    steps = {k: 4.5 for k in KS}
    par, used_par = tester.trim(bench, parallel=True, steps=steps)
    seq, used_seq = tester.trim(bench, parallel=False, steps=steps)
    assert par == seq
    assert used_par == 3 and used_seq == 45
    for k in KS:
        residual = offsets[k] + (par[k] - 3.5) * 4.5
        if abs(offsets[k]) < 3.5 * 4.5:
            assert -2.25 - 1e-9 <= residual <= 2.25 + 1e-9
    assert par[14] == 0    # +18.2 mV: the threshold can't come down far enough
    assert par[1] == 4     # -1.3 mV: 4 x 4.5 - 15.75 - 1.3 = +0.95 mV


def test_tester_trim_refuses_repeated_taps():
    with pytest.raises(tester.TesterError):
        tester.trim(LineBench({1: 0.0}), taps=[1, 1])


MACRO = """* a macro netlist's comparator lines, as netlist/plaquant.spice writes them
xc1  vin1  t1  cc1  trim0  trim1  trim2  th1  tl1  vdd vss comparator wt=2 cs_w=3.01
xc2  vin2  t2  cc2  trim3  trim4  trim5  th2  tl2  vdd vss comparator
+ wt=1.86 cs_w=2.9
xlad vrefh vrefl t1 t2 vss ladder
"""


def test_macro_params_read_by_tap(tmp_path):
    path = tmp_path / "macro.spice"
    path.write_text(MACRO)
    found = trim.macro_params(path)
    assert found == {1: {"wt": 2.0, "cs_w": 3.01}, 2: {"wt": 1.86, "cs_w": 2.9}}


def test_macro_params_refuse_a_garbled_instance(tmp_path):
    path = tmp_path / "macro.spice"
    path.write_text("xc1 vin1 t1 cc1 trim0 trim1 th1 tl1 vdd vss comparator wt=2 cs_w=3\n")
    with pytest.raises(BenchError, match="9 nodes"):
        trim.macro_params(path)
    path.write_text("xc1 vin1 vref cc1 trim0 trim1 trim2 th1 tl1 vdd vss comparator wt=2 cs_w=3\n")
    with pytest.raises(BenchError, match="not a tap"):
        trim.macro_params(path)


def test_fixture_deck_holds_the_fixture():
    params = {k: {"wt": round(2.0 - 0.1 * k, 2), "cs_w": 2.8} for k in range(1, 16)}
    deck = trim.fixture_deck("h.spice", "c.spice", params)
    assert deck.count(" comparator wt=") == 15
    assert deck.count("1500\n") == 15          # 15 x 100 ohm per comparator
    assert "cwin8 in8 0 4f" in deck             # 1/15 of 60 fF
    assert f"x8 in8 t8 clk c8_0 c8_1 c8_2 th8 tl8 vdd 0 comparator wt=1.2 cs_w=2.8" in deck
    assert '.include "h.spice"' in deck and '.include "c.spice"' in deck


def test_bench_without_signoff_environment_fails_clearly(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "plaquant.trim"], cwd=tmp_path, env=env | {"PYTHONPATH": os.getcwd()},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr and "is not set" in done.stderr


def test_bench_without_the_macro_fails_clearly(tmp_path):
    env = dict(os.environ, PYTHONPATH=os.getcwd(), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none2.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, "-m", "plaquant.trim"], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0
    assert "can't read the comparators' sizes from netlist/plaquant.spice" in done.stderr
    assert "= " not in done.stdout


def test_bench_with_a_missing_header_fails(tmp_path):
    (tmp_path / "netlist").mkdir()
    shutil.copy(Path(os.getcwd()) / "netlist" / "plaquant.spice", tmp_path / "netlist" / "plaquant.spice")
    env = dict(os.environ, PYTHONPATH=os.getcwd(), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none2.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    env.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, "-m", "plaquant.trim"], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0
    assert "trim bench failed" in done.stderr
    assert "= " not in done.stdout               # no figure printed


# ---- the whole sequence on a synthetic fixture ---------------------------------------------------------

class SyntheticFixture(trim.Fixture):
    """Linear banks with a bow, a step and offset that drift at the run condition, an input that keeps 9 %
    of each level change at the next decision, and a transient after each operating point."""

    BOW = [0, 0.6, 0.3, 0.2, -0.25, -0.6, -0.3, 0]     # mV at codes 0..7

    def __init__(self, seed):
        import random
        rnd = random.Random(seed)
        scale = rnd.uniform(0.92, 1.1)
        self.step = {k: 1e-3 * tester.NOMINAL_STEP_MV[k] * scale * rnd.uniform(0.97, 1.03) for k in KS}
        self.t0 = {k: tester.tap_voltage(k) + rnd.gauss(0, 3.5e-3) - 3.5 * self.step[k] for k in KS}
        self.ratio, self.drift = rnd.uniform(0.83, 1.08), rnd.uniform(-1.3e-3, 1.3e-3)
        self.kick = {k: rnd.choice([-1, 1]) * rnd.uniform(0, 13e-3) for k in KS}
        self.levels = {k: None for k in KS}
        self.codes = {k: 0 for k in KS}
        self.edges, self.undecided, self.conversions, self.cycle = {}, {}, 0, None
        self.applied = {k: tester.tap_voltage(k) for k in KS}
        self.at_run = False

    def close(self):
        pass

    def condition(self, temp, vdd):
        self.at_run = temp != trim.TRIM_TEMP
        self.tail = {k: 0.5 * self.kick[k] for k in KS}
        self.cycle = 1

    def threshold(self, k, code, at_run=None):
        at_run = self.at_run if at_run is None else at_run
        bow = 1e-3 * self.BOW[code]
        if at_run:
            return self.t0[k] + 4 * self.step[k] + self.drift + (code - 4) * self.step[k] * self.ratio + bow
        return self.t0[k] + code * self.step[k] + bow

    def convert(self, levels, codes):
        above = []
        for i, k in enumerate(KS):
            seen = levels[i] - 0.089 * (levels[i] - self.applied[k]) + self.tail[k]
            self.applied[k], self.levels[k], self.codes[k] = levels[i], levels[i], codes[i]
            self.tail[k] *= 0.5
            above.append(seen > self.threshold(k, codes[i]))
        self.conversions += 1
        self.cycle += 1
        return above


@pytest.mark.parametrize("seed", [0, 1, 2, 3])
def test_the_sequence_finds_every_threshold_through_settling_inputs(monkeypatch, seed):
    fixture = SyntheticFixture(seed)
    monkeypatch.setattr(trim, "Fixture", lambda *args: fixture)
    figures, extras = trim.run("header", "netlist", "folder", 85.0, 1.62, {})
    for k in KS:
        code = figures[f"code_{k}"]
        assert figures[f"offset_{k}_mv"] == pytest.approx(1e3 * (fixture.threshold(k, 4, True) - tester.tap_voltage(k)), abs=0.13)
        assert figures[f"residual_{k}_mv"] == pytest.approx(1e3 * (fixture.threshold(k, code, True) - tester.tap_voltage(k)), abs=0.13)
        if code != 4:
            true_step = 1e3 * (fixture.threshold(k, code, True) - fixture.threshold(k, 4, True)) / (code - 4)
            assert figures[f"step_run_{k}_mv"] == pytest.approx(true_step, abs=0.26 / abs(code - 4))
        # the search leaves the trimmed code's threshold within one step below the search level, give or take
        # the transient its first decision still sees, 4 conversions after the operating point
        level = tester.search_level(k)
        assert fixture.threshold(k, code, False) <= level + 1e-3
        assert code == 7 or fixture.threshold(k, code + 1, False) > level - 1e-3
    assert extras["conversions"] <= 26
