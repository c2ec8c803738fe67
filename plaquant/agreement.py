# ------------------------------------------------------------------
# agreement.py   macro thresholds through dout against the trim fixture
# ------------------------------------------------------------------

import copy
import itertools
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import bank, bisect
from . import codes as cd
from . import tester, trim
from .costs import cpu_seconds
from .spice import Session, SpiceError

TAPS = tester.TAPS
CODE = tester.RESET_CODE          # every comparator at 3'b100
PERIOD = 10e-9                    # 100 MS/s
FIRST_EDGE = 2e-9                 # the clock source's first rising edge
EDGE = 75e-12                     # source ramps (60 ps 10-90 %)
READ_DELAY = 2.5e-9               # dout read, and vin moved, this long after each source edge
WARM = 3                          # conversions after the operating point, taken at the first level read
SETTLE = 1                        # conversions within NEAR of a level before it is read
SETTLE_BACK = 2                   # the same, back from the next comparator: 0.01 mV left, as a held round
NEAR = 1e-3                       # a move this small leaves under 0.1 mV at the next decision
RESOLUTION = 0.5e-3               # macro bisection: bracket width at the end (V)
BRACKET = 2e-3                    # macro bracket: the guess +- this; a threshold outside it moves the bracket
GUESS_TAPS = 3                    # a guess moves by the mean gap of this many comparators found before
DRIVER = 100.0                    # the pin's driver (ohm)
STIFF = 1e-3                      # the "0 ohm" driver (ohm); ngspice takes no zero resistor
SHIFT_TAPS = (1, 8, 15)
MAX_MOVES = 4
ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "netlist" / "plaquant.spice"
MODEL = ROOT / "model" / "plaquant_model.sv"
MODEL_BENCH = ROOT / "model" / "model_thresholds.sv"
MODEL_RESOLUTION = 0.1e-3         # the model's bisection: bracket width at the end (V)
MODEL_LIMIT = 60                  # s, for compiling or running the model (it takes well under a second)


class AgreementError(RuntimeError):
    """The bench could not produce its figures."""


# ---- one comparator's bisection ----------------------------------------------------------------------

class TapBisect:
    """Bisection of one threshold by single decisions, by the rules of plaquant.bisect.parallel_bisect:
    done when the bracket is no wider than the resolution and both ends were seen; an end never seen is
    tested once, and a threshold outside it moves the bracket past that end, twice as wide."""

    def __init__(self, lo, hi, resolution, max_moves=MAX_MOVES, guess=None):
        if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
            raise AgreementError(f"bracket [{lo}, {hi}] is not a finite interval with low < high")
        if not (resolution > 0 and math.isfinite(resolution)):
            raise AgreementError(f"the resolution must be a positive number, not {resolution!r}")
        self.lo, self.hi, self.resolution, self.max_moves = float(lo), float(hi), resolution, max_moves
        self.width = self.hi - self.lo
        self.seen_lo = self.seen_hi = False
        self.moves = 0
        self.trials = 0
        self.inconsistent = 0
        self.pair = None
        self.gallop = None        # (direction, step) while stepping out from a pair that missed
        if guess is not None:
            if not (math.isfinite(guess) and lo < guess - resolution / 2 and guess + resolution / 2 < hi):
                raise AgreementError(f"guess {guess!r} does not leave half the resolution inside [{lo}, {hi}]")
            self.pair = [guess - resolution / 2, guess + resolution / 2]
            self.answers = []

    def _narrow(self):
        return self.hi - self.lo <= self.resolution * (1 + 1e-9)   # a pair's width, rounded

    @property
    def done(self):
        return self._narrow() and self.seen_lo and self.seen_hi

    @property
    def threshold(self):
        if not self.done:
            raise AgreementError("the bisection has not finished")
        return 0.5 * (self.lo + self.hi)

    def level(self):
        if self.done:
            raise AgreementError("the bisection has finished; no more trials")
        if self.gallop:
            direction, step = self.gallop
            return max(self.lo, self.hi - step) if direction < 0 else min(self.hi, self.lo + step)
        if not self._narrow():
            return 0.5 * (self.lo + self.hi)
        return self.lo if not self.seen_lo else self.hi

    def expects(self, level):
        """True when `level` is the next single trial (not a pair's)."""
        return not self.done and not self.pair and level == self.level()

    def round(self):
        """The levels of the next round: the pair about the guess first, then one bisection level."""
        return list(self.pair) if self.pair else [self.level()]

    def record(self, level, above):
        if not isinstance(above, bool):
            raise AgreementError(f"a decision is True (above) or False (below), not {above!r}")
        self.trials += 1
        if self.pair:
            self._record_pair(level, above)
            return
        if self.gallop:
            self._record_gallop(level, above)
            return
        if level == self.lo and not self.seen_lo and self._narrow():
            if above:
                self._move(down=True)
            else:
                self.seen_lo = True
        elif level == self.hi and not self.seen_hi and self._narrow():
            if not above:
                self._move(down=False)
            else:
                self.seen_hi = True
        elif self.lo < level < self.hi:
            if above:
                self.hi, self.seen_hi = level, True
            else:
                self.lo, self.seen_lo = level, True
        else:
            raise AgreementError(f"level {level:.6f} V is not a trial of the bracket [{self.lo:.6f}, {self.hi:.6f}]")

    # The threshold is expected within the resolution of the guess, so the pair about it usually ends the
    # search in one round. Where both decisions fall on one side, the search steps out from the pair by
    # one, two, four ... resolutions until a decision falls on the other side, then bisects between.
    def _record_pair(self, level, above):
        if level != self.pair[len(self.answers)]:
            raise AgreementError(f"level {level:.6f} V is not the next level of the pair {self.pair}")
        self.answers.append(above)
        if len(self.answers) < 2:
            return
        (low, high), (low_above, high_above) = self.pair, self.answers
        self.pair = None
        if not low_above and high_above:
            self.lo, self.hi, self.seen_lo, self.seen_hi = low, high, True, True
        elif low_above and high_above:
            self.hi, self.seen_hi = low, True
            self.gallop = (-1, self.resolution)
        elif not low_above and not high_above:
            self.lo, self.seen_lo = high, True
            self.gallop = (+1, self.resolution)
        else:
            self.inconsistent += 1     # above at the lower level, below at the higher: bisect the whole bracket

    def _record_gallop(self, level, above):
        direction, step = self.gallop
        if level != self.level():
            raise AgreementError(f"level {level:.6f} V is not the next step out from [{self.lo:.6f}, {self.hi:.6f}]")
        if direction < 0 and above:
            if level == self.lo:
                self.gallop = None
                self._move(down=True)
            else:
                self.hi, self.gallop = level, (direction, 2 * step)
        elif direction > 0 and not above:
            if level == self.hi:
                self.gallop = None
                self._move(down=False)
            else:
                self.lo, self.gallop = level, (direction, 2 * step)
        else:
            if direction < 0:
                self.lo, self.seen_lo = level, True
            else:
                self.hi, self.seen_hi = level, True
            self.gallop = None

    def _move(self, down):
        self.moves += 1
        if self.moves > self.max_moves:
            side = "below" if down else "above"
            raise AgreementError(f"threshold {side} the bracket after {self.max_moves} moves ({self.lo:.6f} to {self.hi:.6f} V)")
        self.width *= 2
        if down:
            self.hi, self.seen_hi = self.lo, True
            self.lo, self.seen_lo = self.lo - self.width, False
        else:
            self.lo, self.seen_lo = self.hi, True
            self.hi, self.seen_hi = self.hi + self.width, False


# ---- tap-by-tap search on one shared pin -------------------------------------------------------------

# Searches that took turns on the pin, moving it a tap at a time, put tap 3's threshold 1.2 mV apart in two
# orders of the same trials: it depends on the levels converted before it. So each comparator is searched
# alone, with the pin near its threshold throughout, as the tester holds it during the trim.
def tap_search(pin, searches, settle=SETTLE, latency=1, near=NEAR, order=None, held=(), found=None,
               back=SETTLE_BACK, bet=True, max_conversions=2000):
    """Run the bisections on one pin, one comparator after another, in `order` (ascending by default).

    searches {k: TapBisect, or a function of the thresholds found so far {j: volts} that returns one}.
    pin(level) converts once at `level` and returns the code of the conversion `latency` calls earlier
    (None while the pipeline fills); held lists the levels of the pin's last conversions, newest last.
    A level is read only after `settle` conversions within `near` of it (`back` where the pin comes back to
    a comparator it had left). While a round's answers are under way the pin moves on to the next
    comparator's first level when they can end the search (with `bet`), else reads the one level that
    must come next, else holds. found, when given, holds the thresholds found before and takes this run's.
    Returns ({k: volts} of this run, conversions).
    """
    if settle < 0 or latency < 1 or not near >= 0:
        raise AgreementError("settle is a whole number of at least 0, latency of at least 1, near at least 0 V")
    if not searches:
        raise AgreementError("no bisection to run")
    order = sorted(searches) if order is None else list(order)
    if sorted(order) != sorted(searches):
        raise AgreementError(f"order {order} does not name each search once")
    found = {} if found is None else found
    in_flight = []            # (conversion index, tap, level, guessed) of reads not yet answered
    depth = max(settle, back, 1)
    recent = list(held)[-depth:]
    live, this_run = {}, {}
    conversions = 0

    def convert(value, read_tap=None, guessed=False):
        nonlocal conversions
        code = pin(value)
        if read_tap is not None:
            in_flight.append((conversions, read_tap, value, guessed))
        conversions += 1
        recent[:] = (recent + [value])[-depth:]
        if conversions > max_conversions:
            raise AgreementError(f"no convergence in {max_conversions} conversions")
        answered = conversions - 1 - latency
        for entry in [e for e in in_flight if e[0] == answered]:
            if code is None:
                raise AgreementError(f"conversion {answered} gave no code")
            in_flight.remove(entry)
            _, k, value_k, guessed_k = entry
            if not guessed_k or live[k].expects(value_k):
                live[k].record(value_k, code >= k)

    def settled(level, count=settle):   # near, rounded as a pair's width is
        return len(recent) >= count and all(abs(level - x) <= near * (1 + 1e-9) for x in recent[len(recent) - count:])

    def start(k):
        made = searches[k]
        return made if isinstance(made, TapBisect) else made(dict(found))

    for position, k in enumerate(order):
        live[k] = start(k)
        following = order[position + 1] if position + 1 < len(order) else None
        left = False
        while not live[k].done:
            pending = [e[2] for e in in_flight if e[1] == k]
            if pending:
                if bet and following is not None and can_end(live[k], pending):
                    convert(start(following).round()[0])     # the next comparator's settling conversion
                    left = True
                    continue
                ahead = next_level(live[k], pending)
                if ahead is not None and settled(ahead):
                    convert(ahead, k, guessed=True)           # read now the level that comes next
                else:
                    convert(recent[-1])
                continue
            levels = live[k].round()
            while not settled(levels[0], back if left else settle):
                convert(levels[0])
            for level in levels:
                convert(level, k)
        found[k] = this_run[k] = live[k].threshold
    return this_run, conversions


def _outcomes(search, levels):
    """The bisection after each set of answers to the reads at `levels` that it takes, in order."""
    for answers in itertools.product((False, True), repeat=len(levels)):
        trial = copy.deepcopy(search)
        try:
            for level, above in zip(levels, answers):
                trial.record(level, above)
        except AgreementError:
            continue
        yield trial


def can_end(search, levels):
    """True when some answers to the reads at `levels`, in order, end the bisection."""
    return any(trial.done for trial in _outcomes(search, levels))


def next_level(search, levels):
    """The one level that the bisection reads next after any consistent answers to the reads at `levels`
    that leave it unfinished, or None."""
    ahead = {trial.round()[0] for trial in _outcomes(search, levels)
             if not trial.done and trial.inconsistent == search.inconsistent}
    return ahead.pop() if len(ahead) == 1 else None


# ---- the whole macro in one session ------------------------------------------------------------------

def macro_deck(header, netlist, macro=MACRO, code=CODE, level=None):
    """The deck of the whole macro, every comparator at `code`, vin from its source through DRIVER."""
    level = tester.tap_voltage(8) if level is None else level
    bits = " ".join(("vdd" if (code >> b) & 1 else "0") for k in range(TAPS) for b in range(3))
    return "\n".join([
        "* plaquant agreement: whole macro, vin through its driver, thresholds through dout",
        f'.include "{header}"', f'.include "{netlist}"', f'.include "{macro}"',
        "* trtol 2 and bypass 1, as the trim fixture, so that both carry the same numerical error; bypass left",
        "* every figure of the nominal die at tt the same for 13 % less CPU",
        ".options klu trtol=2 bypass=1",
        "vdd vdd 0 dc {vdd}",
        "vrh vrh_s 0 dc {vrefh}", "rrh vrh_s vrefh 1", "vrl vrl_s 0 dc {vrefl}", "rrl vrl_s vrefl 1",
        f"vclk ck_s 0 pulse(0 {{vdd}} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})", "rclk ck_s clk 50",
        f"vvin vin_s 0 dc {level:.9f}", f"rvin vin_s vin {DRIVER}",
        "xadc vdd 0 vin vrefh vrefl clk " + bits + " dout0 dout1 dout2 dout3 plaquant",
        "cd0 dout0 0 20f", "cd1 dout1 0 20f", "cd2 dout2 0 20f", "cd3 dout3 0 20f",
    ]) + "\n"


class Macro:
    """The macro in one ngspice session: pin(level) is one conversion through the shared vin pin."""

    latency = 1   # pin(level) returns the code of the level given one call earlier

    def __init__(self, header, netlist, folder, vdd, level=None):
        self.ng = Session(log=Path(folder) / "ngspice_macro.log")
        self.ng.load(macro_deck(header, netlist, level=level))
        self.vdd = vdd
        self.edge = None
        self.conversions = 0
        self.levels = []          # the level of each conversion
        self.last = None          # the level of the conversion whose code the next pin() returns

    def close(self):
        self.ng.close()

    def start(self):
        self.ng.cmd("save v(dout0) v(dout1) v(dout2) v(dout3)")
        self.ng.cmd(f"stop when time > {FIRST_EDGE + READ_DELAY:.6e}")
        self.ng.cmd(f"tran 20p 100u 0 {trim.TMAX}")
        self._check_time(FIRST_EDGE + READ_DELAY)
        self.edge = 1

    def driver(self, ohms):
        self.ng.cmd(f"alter rvin r={ohms}")

    def _check_time(self, wanted):
        reached = self.ng.vector("time")[-1]
        if reached < wanted - 1e-12:
            raise AgreementError(f"the transient stopped at {reached:.4e} s before {wanted:.4e} s")

    def pin(self, level):
        """Hold vin at `level` for the next conversion; return the code read now (None before any)."""
        if self.edge is None:
            raise AgreementError("start the transient before converting")
        if not math.isfinite(level):
            raise AgreementError(f"level {level!r}")
        self.ng.cmd(f"alter vvin dc={level:.9f}")
        stop = FIRST_EDGE + self.edge * PERIOD + READ_DELAY
        self.ng.cmd("delete all")
        self.ng.cmd(f"stop when time > {stop:.6e}")
        self.ng.cmd("resume")
        self._check_time(stop)
        self.edge += 1
        self.conversions += 1
        self.levels.append(level)
        levels = [self.ng.vector(f"v(dout{j})")[-1] / self.vdd for j in range(4)]
        if any(cd.UNDECIDED_LOW < x < cd.UNDECIDED_HIGH for x in levels):
            raise AgreementError(f"a dout bit between levels {READ_DELAY * 1e9:.1f} ns after edge {self.edge - 1}: "
                                 + ", ".join(f"{x:.2f}" for x in levels))
        code = cd.gray_to_binary(sum(int(x > 0.5) << j for j, x in enumerate(levels)))
        converted, self.last = self.last, level
        if converted is not None and out_of_place(code, converted):
            raise AgreementError(f"code {code} at {converted:.6f} V: the macro's thresholds are out of place")
        return code

    def warm(self, level, count=WARM):
        for _ in range(count):
            self.pin(level)


def out_of_place(code, level, vrefl=tester.VREFL, lsb=tester.LSB):
    """True when a code is more than one from the count of ideal taps below the level it was converted at."""
    ideal = sum(tester.tap_voltage(k, vrefl, lsb) < level for k in range(1, TAPS + 1))
    return abs(code - ideal) > 1


# ---- figures (pure) ----------------------------------------------------------------------------------

def figures(fixture, macro, stiff, model, vrefl=tester.VREFL, lsb=tester.LSB):
    """{name: number} from thresholds {k: volts}: fixture and macro at code 4 through DRIVER, stiff
    (0 ohm driver) at SHIFT_TAPS, model at code 4."""
    every = set(range(1, TAPS + 1))
    if set(fixture) != every or set(macro) != every:
        raise AgreementError(f"need the fixture's and the macro's thresholds of comparators 1..{TAPS}")
    if set(model) != every:
        raise AgreementError(f"need the model's thresholds of comparators 1..{TAPS}, got {sorted(model)}")
    for name, table in (("fixture", fixture), ("macro", macro), ("model", model), ("0 ohm", stiff)):
        for k, value in table.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AgreementError(f"the {name} threshold of comparator {k} is {value!r}, not a number")
    if not stiff or not set(stiff) <= every:
        raise AgreementError(f"need 0 ohm thresholds of some of comparators 1..{TAPS}, got {sorted(stiff)}")
    gap = {k: 1e3 * (macro[k] - fixture[k]) for k in sorted(every)}
    shift = {k: 1e3 * (stiff[k] - macro[k]) for k in sorted(stiff)}
    model_gap = {k: 1e3 * (model[k] - macro[k]) for k in sorted(every)}
    out = {"threshold_gap_worst_mv": trim.worst_signed(model_gap.values()),
           "fixture_gap_worst_mv": trim.worst_signed(gap.values()),
           "driver_shift_worst_mv": trim.worst_signed(shift.values())}
    for k in sorted(every):
        out[f"threshold_gap_{k}_mv"] = model_gap[k]
        out[f"fixture_gap_{k}_mv"] = gap[k]
        out[f"macro_offset_{k}_mv"] = 1e3 * (macro[k] - tester.tap_voltage(k, vrefl, lsb))
        out[f"fixture_offset_{k}_mv"] = 1e3 * (fixture[k] - tester.tap_voltage(k, vrefl, lsb))
    for k in sorted(stiff):
        out[f"driver_shift_{k}_mv"] = shift[k]
    return out


# ---- the model -----------------------------------------------------------------------------------------

def model_parameters(line, vrefl=tester.VREFL, lsb=tester.LSB):
    """The model's parameter file from the fixture's thresholds {k: {0: V, 4: V, 7: V}}: each comparator's
    offset from the line through codes 0 and 7 at code 4, its step (T7 - T0) / 7, no noise."""
    if set(line) != set(range(1, TAPS + 1)):
        raise AgreementError(f"need the fixture's thresholds of comparators 1..{TAPS}, got {sorted(line)}")
    rows = ["# plaquant model parameters, written by plaquant.agreement from the trim fixture's codes 0 and 7",
            "band 0"]
    for k in range(1, TAPS + 1):
        try:
            t0, t7 = line[k][0], line[k][7]
            step = bank.line_step(t0, t7)
            offset = t0 + 4 * step - tester.tap_voltage(k, vrefl, lsb)
        except (KeyError, TypeError) as error:
            raise AgreementError(f"comparator {k}: no fixture threshold at codes 0 and 7 ({error!r})") from None
        if not (math.isfinite(step) and math.isfinite(offset) and step > 0):
            raise AgreementError(f"comparator {k}: codes 0 and 7 at {t0!r} and {t7!r} V give no rising step")
        rows.append(f"{k} {offset:.9e} {step:.9e} 0")
    return "\n".join(rows) + "\n"


def read_model_thresholds(text):
    """{k: volts} from the model bench's output: one line 'threshold K VOLTS' for each comparator."""
    found = {}
    for line in text.splitlines():
        if not line.strip().startswith("threshold"):
            continue
        match = re.fullmatch(r"threshold (\d+) ([-+0-9.eE]+)", line.strip())
        try:
            k, value = int(match[1]), float(match[2])
        except (TypeError, ValueError):
            raise AgreementError(f"the model bench gave a line not understood: {line.strip()}") from None
        if k in found or not 1 <= k <= TAPS or not math.isfinite(value):
            raise AgreementError(f"the model bench gave a wrong or repeated line: {line.strip()}")
        found[k] = value
    if set(found) != set(range(1, TAPS + 1)):
        raise AgreementError(f"the model bench gave thresholds of comparators {sorted(found)}, not 1..{TAPS}")
    return found


def model_thresholds(folder, line):
    """The model's fifteen code-4 thresholds, bisected through its dout in Icarus, from parameters that
    model_parameters writes from the fixture's line."""
    folder = Path(folder)
    parameters = folder / "model_parameters.txt"
    parameters.write_text(model_parameters(line))
    compiled = folder / "model_thresholds.vvp"
    steps = (["iverilog", "-g2012", "-P", f"model_thresholds.RESOLUTION={MODEL_RESOLUTION}", "-o", str(compiled),
              str(MODEL_BENCH), str(MODEL)],
             ["vvp", "-n", str(compiled), f"+parameters={parameters}"])
    for command in steps:
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=MODEL_LIMIT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise AgreementError(f"{command[0]} could not run: {error}") from None
        (folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "error" in done.stderr.lower() or "fatal" in (done.stdout + done.stderr).lower():
            raise AgreementError(f"{command[0]} failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    return read_model_thresholds(done.stdout)


# ---- the bench ---------------------------------------------------------------------------------------

def fixture_thresholds(header, netlist, folder, temp, vdd, params):
    """The trim fixture's thresholds at codes 0, 4 and 7 at the run's condition, to trim.RESOLUTION, in one
    session. Returns ({k: {code: volts}}, conversions)."""
    return bank.fixture_line(header, netlist, folder, temp, vdd, params)


def guided(expected, last=GUESS_TAPS):
    """A search for tap_search: comparator k's guess is expected[k] moved by the mean of (found - expected)
    over the last `last` comparators found."""
    def search(k):
        def make(known):
            moved = [known[j] - expected[j] for j in list(known)[-last:]]
            guess = expected[k] + (sum(moved) / len(moved) if moved else 0.0)
            return TapBisect(guess - BRACKET, guess + BRACKET, RESOLUTION, guess=guess)
        return make
    return search


def macro_thresholds(header, netlist, folder, vdd, fixture):
    """The macro's thresholds at code 4 through DRIVER, in ascending order, and each of SHIFT_TAPS again with
    the stiff driver as soon as it is found there. Returns (macro, stiff, conversions)."""
    macro, stiff = {}, {}
    near_fixture, near_macro = guided(fixture), guided(macro)
    first = near_fixture(1)({}).round()[0]
    mc = Macro(header, netlist, folder, vdd, level=first)
    try:
        mc.start()
        mc.warm(first)
        low = 1
        for k in sorted(SHIFT_TAPS) + ([TAPS] if max(SHIFT_TAPS) < TAPS else []):
            mc.driver(DRIVER)
            tap_search(mc.pin, {j: near_fixture(j) for j in range(low, k + 1)}, latency=mc.latency,
                       held=mc.levels, found=macro)
            if k in SHIFT_TAPS:
                mc.driver(STIFF)
                tap_search(mc.pin, {k: near_macro(k)}, latency=mc.latency, held=mc.levels, found=stiff)
            low = k + 1
        return macro, stiff, mc.conversions
    finally:
        mc.close()


def main():
    start = time.time()
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"agreement bench: {missing} is not set; run it through signoff (signoff sim ... agreement)", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"agreement bench: SIGNOFF_TEMP or SIGNOFF_VDD is not a number ({error})", file=sys.stderr)
        return 2
    try:
        params = trim.macro_params(MACRO)
    except (OSError, ValueError, trim.BenchError) as error:
        print(f"agreement bench: can't read the comparators' sizes from {MACRO}: {error}", file=sys.stderr)
        return 1
    try:
        line, fixture_conversions = fixture_thresholds(header, netlist, folder, temp, vdd, params)
        fixture = {k: line[k][4] for k in line}
        fixture_time = time.time() - start
        model = model_thresholds(folder, line)
        model_time = time.time() - start - fixture_time
        macro, stiff, macro_conversions = macro_thresholds(header, netlist, folder, vdd, fixture)
        out = figures(fixture, macro, stiff, model)
    except (SpiceError, AgreementError, trim.BenchError, bisect.BisectError, bank.BankError, tester.TesterError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}")
    print(f"fixture_conversions = {fixture_conversions}")
    print(f"macro_conversions = {macro_conversions}")
    print(f"conversions = {fixture_conversions + macro_conversions}")
    print(f"# agreement bench: fixture {fixture_time:.1f} s, model {model_time:.1f} s, "
          f"macro {time.time() - start - fixture_time - model_time:.1f} s wall")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
