# ------------------------------------------------------------------
# test_trim_macro.py   trim_macro reads, figures, deck and sequence
# ------------------------------------------------------------------

import os
import subprocess
import sys
from collections import deque
from pathlib import Path

import pytest

from plaquant import tester
from plaquant import trim_macro as tm

ROOT = Path(__file__).resolve().parents[1]


def placed():
    return {k: (k - 1, k) for k in range(1, 16)}


# reads and figures

def test_a_placed_macro_has_no_misplaced_threshold():
    assert tm.misplaced(placed()) == []
    out = tm.figures({k: 4 for k in range(1, 16)}, placed(), 250)
    assert out["misplaced_thresholds"] == 0 and out["stray_codes"] == 0 and out["conversions"] == 250


@pytest.mark.parametrize("k, pair", [(6, (6, 6)), (6, (5, 5)), (6, (6, 5))])
def test_a_read_on_the_wrong_side_is_counted(k, pair):
    reads = placed() | {k: pair}
    assert tm.misplaced(reads) == [k]
    assert tm.figures({j: 3 for j in range(1, 16)}, reads, 1)["misplaced_thresholds"] == 1


def test_swapped_reads_are_caught():
    # the reads above and below given the wrong way round: every comparator is wrong
    reads = {k: (k, k - 1) for k in range(1, 16)}
    assert tm.misplaced(reads) == list(range(1, 16))


def test_a_neighbour_code_on_the_right_side_is_a_stray_code_not_a_misplaced_threshold():
    reads = placed() | {9: (7, 10)}
    out = tm.figures({k: 4 for k in range(1, 16)}, reads, 1)
    assert out["misplaced_thresholds"] == 0
    assert out["stray_codes"] == 2
    assert out["read_below_9"] == 7 and out["read_above_9"] == 10


def test_figures_carry_the_codes_and_their_spread():
    codes = {k: 4 for k in range(1, 16)} | {2: 1, 14: 6}
    out = tm.figures(codes, placed(), 1)
    assert out["code_2"] == 1 and out["code_14"] == 6 and out["code_spread"] == 5


@pytest.mark.parametrize("reads", [{k: (k - 1, k) for k in range(1, 15)},
                                   placed() | {3: (2,)},
                                   placed() | {3: (2, None)},
                                   placed() | {3: (2, 16)}])
def test_missing_or_garbled_reads_fail(reads):
    with pytest.raises(tm.TrimMacroError):
        tm.misplaced(reads)


@pytest.mark.parametrize("codes", [{k: 4 for k in range(1, 15)}, {k: 4 for k in range(1, 16)} | {7: 8}])
def test_missing_or_garbled_codes_fail(codes):
    with pytest.raises(tm.TrimMacroError, match="code 0..7"):
        tm.figures(codes, placed(), 1)


def test_the_read_levels_lie_one_step_either_side_of_the_tap():
    low, high = tm.read_levels(8)
    assert low == pytest.approx(1.15 - 4.51e-3) and high == pytest.approx(1.15 + 4.51e-3)


def test_trim_bits_read_lsb_first():
    assert tm.bits_code([1.8, 0.0, 0.0], 1.8) == 1
    assert tm.bits_code([0.0, 0.01, 1.79], 1.8) == 4
    with pytest.raises(tm.TrimMacroError, match="bit 1"):
        tm.bits_code([0.0, 0.9, 1.8], 1.8)
    with pytest.raises(tm.TrimMacroError, match="three bits"):
        tm.bits_code([0.0, 1.8], 1.8)


# the tester's sequence on a model of the pins

class FakeBench:
    """A macro with thresholds at code c of T_k + offset_k + (c - 4) s_k and trim_search as the logic runs it:
    one conversion of latency, SETTLE conversions after each trial; its pin lags a move by one conversion."""

    def __init__(self, offsets, settle=tm.SETTLE, votes=tm.VOTES, lag=0.0):
        self.offsets, self.settle, self.votes, self.lag = offsets, settle, votes, lag
        self.level, self.start, self.tap, self.converted = None, False, 0, None
        self.trim = {k: 4 for k in range(1, 16)}
        self.samples = deque([0, 0], maxlen=2)
        self.state, self.conversions, self.done = None, 0, False

    def threshold(self, k, code):
        return tester.tap_voltage(k) + self.offsets[k] + (code - 4) * 1e-3 * tester.NOMINAL_STEP_MV[k]

    def hold(self, level=None, reset=None, start=None, tap=None):
        self.level = self.level if level is None else level
        self.start = self.start if start is None else start
        self.tap = self.tap if tap is None else tap

    def step(self):
        # the edge: the logic reads dout (the sample before last), then the macro samples
        dout = self.samples[0]
        if self.state is None and self.start:
            self.state, self.bit, self.count, self.done = "settle", 2, 0, False
            self.trim[self.tap] = 4
        elif self.state == "settle":
            self.count += 1
            if self.count == self.settle:
                self.state = "vote"
        elif self.state == "vote":
            if dout < self.tap:
                self.trim[self.tap] &= ~(1 << self.bit)
            if self.bit == 0:
                self.state, self.done = None, True
            else:
                self.bit -= 1
                self.trim[self.tap] |= 1 << self.bit
                self.state, self.count = "settle", 0
        # the first conversion after a move still carries `lag` of it
        moved = self.converted is not None and self.level != self.converted
        seen = self.level + self.lag * (self.converted - self.level) if moved else self.level
        self.converted = self.level
        self.samples.append(sum(seen > self.threshold(k, self.trim[k]) for k in range(1, 16)))
        self.conversions += 1
        return self.samples[0]

    def pin(self, name):
        return {"done": float(self.done), "busy": float(self.state is not None), "bad": 0.0}[name]

    def code(self, k):
        return self.trim[k]


OFFSETS = {k: 1e-3 * (((5 * k) % 11) - 5) * 1.3 for k in range(1, 16)}


def test_the_sequence_trims_every_comparator_within_half_a_step():
    bench = FakeBench(OFFSETS)
    codes = {k: tm.search(bench, k) for k in range(1, 16)}
    for k in range(1, 16):
        residual = bench.threshold(k, codes[k]) - tester.tap_voltage(k)
        assert abs(residual) <= 0.5e-3 * tester.NOMINAL_STEP_MV[k] + 1e-9, k
    reads = tm.read_all(bench)
    assert reads == placed()
    assert tm.misplaced(reads) == []


def test_the_reads_find_a_comparator_left_two_steps_off():
    bench = FakeBench(OFFSETS)
    for k in range(1, 16):
        tm.search(bench, k)
    bench.trim[7] = min(7, bench.trim[7] + 2)
    assert 7 in tm.misplaced(tm.read_all(bench))


def test_a_search_that_does_not_end_fails():
    bench = FakeBench(OFFSETS, settle=tm.SETTLE + 2)
    with pytest.raises(tm.TrimMacroError, match="did not end when due"):
        tm.search(bench, 3)


def searched(offsets, lag):
    bench = FakeBench(offsets, lag=lag)
    for k in range(1, 16):
        bench.trim[k] = 4
    start = bench.conversions
    return bench, start


LAG = 0.063   # measured at tt: the share of a move left at the next sampling edge


def test_the_reads_take_three_conversions_a_comparator_through_a_lagging_pin():
    bench, start = searched({k: 0.0 for k in range(1, 16)}, LAG)
    assert tm.read_all(bench) == placed()
    assert bench.conversions - start == 3 * 15 + 1


def test_a_read_above_that_the_lag_puts_below_is_read_again_settled():
    # comparator 9 lies 0.3 mV under T_9 + s_9: the lagging pin reads it below there, the settled pin above
    step = 1e-3 * tester.NOMINAL_STEP_MV[9]
    offsets = {k: 0.0 for k in range(1, 16)} | {9: step - 0.3e-3}
    bench, start = searched(offsets, LAG)
    reads = tm.read_all(bench)
    assert reads == placed() and tm.misplaced(reads) == []
    assert bench.conversions - start == 3 * 15 + 1 + 4 + 1


def test_a_threshold_just_above_the_read_level_is_misplaced_after_the_settled_read():
    step = 1e-3 * tester.NOMINAL_STEP_MV[4]
    offsets = {k: 0.0 for k in range(1, 16)} | {4: step + 0.1e-3}
    bench, _ = searched(offsets, LAG)
    assert tm.misplaced(tm.read_all(bench)) == [4]


def test_a_threshold_just_below_the_level_below_is_misplaced():
    step = 1e-3 * tester.NOMINAL_STEP_MV[12]
    offsets = {k: 0.0 for k in range(1, 16)} | {12: -step - 0.1e-3}
    bench, _ = searched(offsets, LAG)
    assert tm.misplaced(tm.read_all(bench)) == [12]


# the deck

def test_the_deck_bridges_the_logic_between_the_tester_and_the_pins():
    deck = tm.deck("h.spice", "c.spice", "/run/trim_search_cosim", 1.62)
    lines = deck.split("\n")
    assert "rvin vin_s vin 100.0" in deck
    model = next(x for x in lines if x.startswith(".model trim_search"))
    assert 'simulation="ivlng"' in model and "delay=1e-11" in model
    assert "rise_delay=1e-11" in deck and "out_high=1.62" in deck
    assert all(f"rtrim{i} trim_o{i} trim{i} 1000.0" in lines for i in range(45))
    xadc = next(x for x in lines if x.startswith("xadc")).split()
    assert xadc[7:52] == [f"trim{i}" for i in range(45)]
    # the wrapper's outputs in its port order: busy, done, bad_tap, trim_low[23:0], trim_high[44:24]
    outputs = next(x for x in lines if x.startswith("alogic")).split("] [")[1].split("]")[0].split()
    assert outputs[:4] == ["busy_d", "done_d", "bad_d", "trim_d23"] and outputs[26] == "trim_d0"
    assert outputs[27] == "trim_d44" and outputs[-1] == "trim_d24" and len(outputs) == 48


def test_the_wrapper_splits_the_trim_port_as_the_deck_expects():
    text = (ROOT / "model" / "trim_search_cosim.sv").read_text()
    assert "output logic [23:0] trim_low" in text and "output logic [20:0] trim_high" in text
    assert "assign trim_low  = trim[23:0];" in text and "assign trim_high = trim[44:24];" in text


def test_the_logic_compiles(tmp_path):
    compiled = tm.compile_logic(tmp_path)
    assert compiled.exists()


def test_the_bench_outside_signoff_says_so():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "plaquant.trim_macro"], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "run it through signoff" in done.stderr
    assert "misplaced_thresholds" not in done.stdout


class RecordingSession:
    """Commands in order; time reaches whatever the last stop asked for."""

    def __init__(self):
        self.commands, self.until = [], 0.0

    def cmd(self, command):
        self.commands.append(command)
        if command.startswith("stop when time >"):
            self.until = float(command.split(">")[1])
        return []

    def vector(self, name):
        return [self.until + 1e-12]


def test_the_transient_leaves_trtol_to_ngspices_rule_for_the_logic():
    # xtrtol 2 let ngspice reject steps that the Icarus bridge had already taken ("time reversal")
    bench = object.__new__(tm.Bench)
    bench.ng = RecordingSession()
    bench.start()
    assert any(c.startswith("tran 20p 100u 0 ") for c in bench.ng.commands)
    assert not any("xtrtol" in c for c in bench.ng.commands)
