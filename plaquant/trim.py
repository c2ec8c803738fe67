# ------------------------------------------------------------------
# trim.py   trim bench: ladder and fifteen comparators, one session
# ------------------------------------------------------------------
# Run by signoff (`signoff sim signoff/plaquant.toml trim --corner tt`). Each comparator takes its per-tap
# sizes from netlist/plaquant.spice, so that the fixture is the macro's circuit; without that file the bench
# fails, as it does on any ngspice error, and then prints no figure.

import math
import os
import re
import sys
import time
from pathlib import Path

from . import bisect, tester
from .costs import cpu_seconds
from .spice import Session, SpiceError

TAPS = tester.TAPS
PERIOD = 10e-9          # 100 MS/s
FIRST_EDGE = 1e-9       # the clock source's first rising edge
READ_DELAY = 2.5e-9     # from a rising edge of the source to the reading of th/tl
LATE_READ = 4.2e-9      # a comparator still undecided is read again here, before the clock falls
MAX_UNDECIDED = 3       # a comparator undecided this often in one run is broken, not near its threshold
RESOLUTION = 0.25e-3    # bisection: bracket width at the end (V), codes 4 and trimmed
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
TMAX = 0.5e-9           # largest time step; the edges and decisions get ngspice's own small steps

# The ladder's slowest mode (tap capacitors and the comparators' input capacitors on 3.7 kohm) is about
# 10 ns, and its periodic state lies up to 14 mV from DC: the search waits WARM conversions after the
# operating point, and every bisection reads its decisions with the transient's window (OP_TAIL at the
# operating point, halving a conversion; measured 6.4 mV at the first conversion, 0.85 mV at the fourth, slow).
WARM = 3
WARM_RUN = 2
OP_TAIL = 16e-3
OP_DECAY = 0.5

# A level change leaves part of itself on the comparator's input filter at the next decision, on the side
# of the level before (measured for 31 mV: 5.5 % at tt, 8.9 % at slow, then 0.4 % at the decision after).
# Measure both windows again when the comparator's input network changes: a larger share or transient
# than these moves the answers silently.
SETTLE_SHARE = 0.10
SETTLE_SECOND = 0.01

# ---- brackets (V, or a share of a step) ----------------------------------------------------------------
STEP_SPREAD = 0.15      # trim condition: a comparator's step within 15 % of the nominal table
SEARCH_MARGIN = 0.5e-3  # the search's own decisions, taken 4 to 6 conversions after the operating point
RESET_DRIFT = 2e-3      # a threshold's move from the trim condition to the run condition, at code 4
STEP_DRIFT = 0.2        # run condition: the step within 20 % of its trim-condition value
BANK_BOW = 1.5e-3       # a trimmed code's threshold against the straight line through code 4 at the step
# A bracket that misses its threshold moves outward (plaquant.bisect.Bracket): these set the cost, not the answer.


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


# ---- figures (pure) ----------------------------------------------------------------------------------

def worst_signed(values):
    """The value farthest from 0, with its sign; the first such value where two tie."""
    values = list(values)
    if not values:
        raise BenchError("no values to take the worst of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"cannot take the worst of a missing or non-finite value ({value!r})")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def errors_mv(thresholds, vrefl=tester.VREFL, lsb=tester.LSB):
    """{k: threshold - T_k in mV} for thresholds {k: volts}."""
    if set(thresholds) != set(range(1, TAPS + 1)):
        raise BenchError(f"need the thresholds of comparators 1..{TAPS}, got {sorted(thresholds)}")
    return {k: 1e3 * (thresholds[k] - tester.tap_voltage(k, vrefl, lsb)) for k in thresholds}


def figures(codes, t_reset, t_trimmed, vrefl=tester.VREFL, lsb=tester.LSB):
    """The bench's figures, {name: number}, from thresholds {k: volts} and codes {k: int}."""
    if set(codes) != set(range(1, TAPS + 1)) or not all(isinstance(c, int) and 0 <= c < 8 for c in codes.values()):
        raise BenchError(f"need a code 0..7 for each of comparators 1..{TAPS}, got {codes!r}")
    offsets = errors_mv(t_reset, vrefl, lsb)
    residuals = errors_mv(t_trimmed, vrefl, lsb)
    out = {"residual_worst_mv": worst_signed(residuals[k] for k in range(1, TAPS + 1)),
           "offset_worst_mv": worst_signed(offsets[k] for k in range(1, TAPS + 1))}
    for k in range(1, TAPS + 1):
        out[f"offset_{k}_mv"] = offsets[k]
        out[f"residual_{k}_mv"] = residuals[k]
        out[f"code_{k}"] = codes[k]
        if codes[k] != tester.RESET_CODE:   # the run condition's step, (T(code) - T(4)) / (code - 4), within 0.25 mV / |code - 4|
            out[f"step_run_{k}_mv"] = 1e3 * (t_trimmed[k] - t_reset[k]) / (codes[k] - tester.RESET_CODE)
    return out


# ---- the fixture -------------------------------------------------------------------------------------

def _fet(name, model, d, g, s, b, w, l, nf=1):
    ad, pd = int((nf + 1) / 2) * w / nf * 0.29, 2 * int((nf + 1) / 2) * (w / nf + 0.29)
    as_, ps = int((nf + 2) / 2) * w / nf * 0.29, 2 * int((nf + 2) / 2) * (w / nf + 0.29)
    return (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{model} W={w} L={l} nf={nf} ad={ad:.4g} as={as_:.4g} "
            f"pd={pd:.4g} ps={ps:.4g} nrd={0.29 / w:.4g} nrs={0.29 / w:.4g} sa=0 sb=0 sd=0 mult=1 m=1")


def fixture_deck(header, netlist, params, vdd=TRIM_VDD, levels=None):
    """The fixture's deck text; sources start at `vdd` and the input `levels` {k: volts}."""
    levels = levels or {k: tester.tap_voltage(k) for k in range(1, TAPS + 1)}
    lines = ["* plaquant trim fixture: ladder, 15 comparators, tester sources through 15 x 100 ohm (D3)",
             f'.include "{header}"', f'.include "{netlist}"',
             "* trtol 2 (default 7): with the default, the time steps through integration and regeneration leave up to",
             "* 1.4 mV of numerical error in a threshold; 1 is within 0.03 mV of reltol 1e-5 and 5 ps steps, and 2",
             "* within 0.06 mV of 1 (code 4, slow, nominal die) for 18 % fewer Newton iterations; on mismatch sample",
             "* 36 at slow it moved comparator 15 by 0.67 mV and its trimmed code by one (doc/failures.md)",
             "* bypass 1: a device whose terminals moved less than the tolerances keeps its last evaluation; a fixture",
             "* conversion takes 20 to 30 % less CPU, and every code-4 threshold stays within 0.28 mV of trtol 1's",
             "* (trtol 2 alone: 0.42 mV; nominal and mismatch dies, slow, 27 C and 85 C; doc/failures.md)",
             ".options klu trtol=2 bypass=1",
             f"vdd vdd 0 dc {vdd}",
             "* bench reference through 1 ohm each; the ladder current flows in at vrefh and out at vrefl",
             "vrh vrh_s 0 dc {vrefh}", "rrh vrh_s vrefh 1", "vrl vrl_s 0 dc {vrefl}", "rrl vrl_s vrefl 1",
             "xlad vrefh vrefl " + " ".join(f"t{k}" for k in range(1, TAPS + 1)) + " 0 ladder",
             "* clock: 60 ps source edges, 50 ohm, two kit inverters, 60 fF line estimate (300 um x 0.2 fF/um)",
             f"vclk ck0 0 pulse(0 {vdd} {FIRST_EDGE} 60p 60p {PERIOD / 2 - 60e-12} {PERIOD})", "rck ck0 ck1 50",
             _fet("ck1n", "nfet_01v8", "ck2", "ck1", "0", "0", 4, 0.15, 2), _fet("ck1p", "pfet_01v8", "ck2", "ck1", "vdd", "vdd", 8, 0.15, 4),
             _fet("ck2n", "nfet_01v8", "clk", "ck2", "0", "0", 16, 0.15, 8), _fet("ck2p", "pfet_01v8", "clk", "ck2", "vdd", "vdd", 32, 0.15, 16),
             "cwclk clk 0 60f"]
    for k in range(1, TAPS + 1):
        p = params[k]
        lines += [f"* comparator {k}: tester source, 15 x 100 ohm, 1/15 of the vin line (wire estimate 4 fF)",
                  f"vin{k} s{k} 0 dc {levels[k]:.9f}", f"rin{k} s{k} in{k} 1500", f"cwin{k} in{k} 0 4f"]
        for b in range(3):
            lines += [f"vc{k}_{b} cs{k}_{b} 0 dc 0", f"rc{k}_{b} cs{k}_{b} c{k}_{b} 1k"]
        lines += [f"x{k} in{k} t{k} clk c{k}_0 c{k}_1 c{k}_2 th{k} tl{k} vdd 0 comparator wt={p['wt']} cs_w={p['cs_w']}",
                  "* next stage: an encoder row's input device and 5 fF of wire on each of th, tl",
                  _fet(f"lh{k}", "nfet_01v8", "0", f"th{k}", "0", "0", 0.84, 0.15), f"cwh{k} th{k} 0 5f",
                  _fet(f"ll{k}", "nfet_01v8", "0", f"tl{k}", "0", "0", 0.84, 0.15), f"cwl{k} tl{k} 0 5f"]
    return "\n".join(lines) + "\n"


MACRO = "netlist/plaquant.spice"


def macro_params(path=MACRO):
    """{k: {param: value}} of the comparator instances in the macro netlist, by the tap on their vref pin."""
    text = Path(path).read_text()
    found = {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "comparator" not in [w.lower() for w in words]:
            continue
        at = [w.lower() for w in words].index("comparator")
        nodes = words[1:at]
        if len(nodes) != 10:
            raise BenchError(f"{path}: a comparator instance with {len(nodes)} nodes: {line.strip()}")
        match = re.fullmatch(r"(?i)t(\d+)", nodes[1].split(".")[-1])
        if not match:
            raise BenchError(f"{path}: comparator {words[0]} has vref on {nodes[1]}, not a tap t1..t15")
        found[int(match[1])] = {w.split("=")[0].lower(): float(w.split("=")[1]) for w in words[at + 1:] if "=" in w}
    return found


class Fixture:
    """The fixture in one ngspice session: convert(levels, codes) is one conversion of all fifteen."""

    def __init__(self, header, netlist, folder, params):
        self.folder = Path(folder)
        self.params = params
        self.ng = Session(log=self.folder / "ngspice.log")
        self.ng.load(fixture_deck(header, netlist, params))
        self.vdd = TRIM_VDD
        self.levels = {k: None for k in range(1, TAPS + 1)}
        self.codes = {k: 0 for k in range(1, TAPS + 1)}
        self.cycle = None      # index of the next conversion within the present transient
        self.conversions = 0
        self.edges = None
        self.extra_save = ""
        self.undecided = {}

    def close(self):
        self.ng.close()

    def condition(self, temp, vdd):
        """Set temperature and supply and start a new transient from its operating point."""
        if not (math.isfinite(temp) and 1.0 <= vdd <= 2.2):
            raise BenchError(f"condition {temp} C, {vdd} V is not one this bench runs")
        self.vdd = vdd
        self.ng.cmd(f"option temp={temp}")
        self.ng.cmd(f"alter vdd dc={vdd}")
        self.ng.cmd(f"alter @vclk[pulse] = [ 0 {vdd} {FIRST_EDGE} 60p 60p {PERIOD / 2 - 60e-12} {PERIOD} ]")
        for k in range(1, TAPS + 1):
            self._code(k, self.codes[k], force=True)
        self.ng.cmd("destroy all")
        self.ng.cmd("delete all")
        self.ng.cmd("save " + " ".join(f"v(th{k}) v(tl{k})" for k in range(1, TAPS + 1)) + " v(clk) " + self.extra_save)
        self.ng.cmd(f"stop when time > {FIRST_EDGE + READ_DELAY:.6e}")
        self.ng.cmd(f"tran 20p 100u 0 {TMAX}")
        self.cycle = 0
        self._check_time(FIRST_EDGE + READ_DELAY)
        self.cycle = 1
        if self.edges is None:
            self.edges = self._edges()

    def _code(self, k, code, force=False):
        if force or code != self.codes[k]:
            for b in range(3):
                self.ng.cmd(f"alter vc{k}_{b} dc={self.vdd if (code >> b) & 1 else 0}")
            self.codes[k] = code

    def _check_time(self, wanted):
        reached = self.ng.vector("time")[-1]
        if reached < wanted - 1e-12:
            raise BenchError(f"the transient stopped at {reached:.4e} s before {wanted:.4e} s")

    def _edges(self):
        """10-90 % rise and fall time (ps) of the clock at the comparators, first edge."""
        import numpy as np
        t, v = self.ng.vector("time"), self.ng.vector("v(clk)")
        lo, hi = 0.1 * self.vdd, 0.9 * self.vdd
        rise = np.nonzero((v[:-1] < lo) & (v[1:] >= lo))[0]
        top = np.nonzero((v[:-1] < hi) & (v[1:] >= hi))[0]
        if not len(rise) or not len(top):
            raise BenchError("the clock at the comparators never rose through 10 % and 90 % of vdd")
        cross = lambda i, level: t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        return {"clk_rise_ps": 1e12 * (cross(top[0], hi) - cross(rise[0], lo))}

    def convert(self, levels, codes):
        """One conversion: levels [V] and codes for comparators 1..15, in order. Returns [above?]."""
        if self.cycle is None:
            raise BenchError("set a condition before converting")
        if len(levels) != TAPS or len(codes) != TAPS:
            raise BenchError(f"need {TAPS} levels and codes")
        for k, (level, code) in enumerate(zip(levels, codes), start=1):
            if not math.isfinite(level):
                raise BenchError(f"comparator {k}: level {level!r}")
            if level != self.levels[k]:
                self.ng.cmd(f"alter vin{k} dc={level:.9f}")
                self.levels[k] = level
            self._code(k, int(code))
        edge = FIRST_EDGE + self.cycle * PERIOD
        self._run_to(edge + READ_DELAY)
        above = self._read()
        if None in above:  # within a few uV of its threshold: let it regenerate longer
            self._run_to(edge + LATE_READ)
            late = self._read()
            above = [late[i] if a is None else a for i, a in enumerate(above)]
        self.cycle += 1
        self.conversions += 1
        for i, decision in enumerate(above):
            if decision is None:
                k = i + 1
                self.undecided[k] = self.undecided.get(k, 0) + 1
                if self.undecided[k] > MAX_UNDECIDED:
                    raise BenchError(f"comparator {k} undecided {self.undecided[k]} times, the last at {levels[i]:.6f} V, "
                                     f"code {codes[i]}, {LATE_READ * 1e9:.1f} ns after the clock edge")
                above[i] = True   # its input lies within its metastable window, far inside the bisection's resolution
        return above

    def _run_to(self, stop):
        self.ng.cmd("delete all")
        self.ng.cmd(f"stop when time > {stop:.6e}")
        self.ng.cmd("resume")
        self._check_time(stop)

    def _read(self):
        """[True (above), False (below) or None (undecided: th = tl = 0 or between rails)] for comparators 1..15."""
        out = []
        for k in range(1, TAPS + 1):
            th, tl = self.ng.vector(f"v(th{k})")[-1], self.ng.vector(f"v(tl{k})")[-1]
            if th > 0.8 * self.vdd and tl < 0.2 * self.vdd:
                out.append(True)
            elif tl > 0.8 * self.vdd and th < 0.2 * self.vdd:
                out.append(False)
            elif th > 0.5 * self.vdd and tl > 0.5 * self.vdd:
                raise BenchError(f"comparator {k} reads th = tl = 1 ({th:.3f} V, {tl:.3f} V): its latch is broken")
            else:
                out.append(None)
        return out

    def warm(self, cycles=2, levels=None, codes=None):
        """Conversions whose decisions are not used: the input networks reach their periodic state.
        levels and codes {k: value} replace the ones held, where given."""
        for k, level in (levels or {}).items():
            self.levels[k] = level
        held_codes = {**self.codes, **(codes or {})}
        for _ in range(cycles):
            self.convert([self.levels[k] if self.levels[k] is not None else tester.tap_voltage(k) for k in range(1, TAPS + 1)],
                         [held_codes[k] for k in range(1, TAPS + 1)])

    def thresholds(self, codes, lo, hi, resolution=RESOLUTION):
        """Parallel bisection at fixed codes {k: code}; lo, hi {k: volts}. Returns {k: volts}."""
        ks = list(range(1, TAPS + 1))
        code_list = [codes[k] for k in ks]
        # one conversion at the brackets' midpoints lets the inputs settle after a large jump
        self.convert([0.5 * (lo[k] + hi[k]) for k in ks], code_list)
        found, _ = bisect.parallel_bisect(lambda levels: self.convert(levels, code_list),
                                          [lo[k] for k in ks], [hi[k] for k in ks], resolution)
        return dict(zip(ks, found))

    def queued(self, plans):
        """Each comparator's own list of thresholds {k: [Target]}, bisected in the same conversions
        (plaquant.bisect.queued_bisect). Returns {k: {name: volts}}."""
        ks = list(range(1, TAPS + 1))
        start = [self.levels[k] if self.levels[k] is not None else tester.tap_voltage(k) for k in ks]
        settling = bisect.Settling(SETTLE_SHARE, SETTLE_SECOND, OP_TAIL * OP_DECAY ** self.cycle, OP_DECAY)
        found, _ = bisect.queued_bisect(lambda levels, codes: self.convert(levels, codes),
                                        [plans[k] for k in ks], start, settling)
        return dict(zip(ks, found))


def run(header, netlist, folder, temp, vdd, params):
    """The whole sequence in one session and one mismatch sample. Returns (figures, extras)."""
    fx = Fixture(header, netlist, folder, params)
    try:
        ks = range(1, TAPS + 1)

        # trim condition: the centred search (one vote: the transient has no noise, so votes would repeat)
        fx.condition(TRIM_TEMP, TRIM_VDD)
        fx.warm(WARM)
        codes, _ = tester.trim(fx, parallel=True, votes=1, settle=0)

        # run condition, same sample: code 4, then the trimmed code, each bracketed by what the search left
        fx.condition(temp, vdd)
        targets = {k: run_targets(k, codes[k]) for k in ks}
        first = {k: targets[k][0].bracket({}) for k in ks}
        fx.warm(WARM_RUN, levels={k: 0.5 * sum(first[k]) for k in ks}, codes={k: 4 for k in ks})
        found = fx.queued(targets)
        t_reset = {k: found[k]["code4"] for k in ks}
        t_trimmed = {k: found[k].get("trimmed", found[k]["code4"]) for k in ks}

        out = figures(codes, t_reset, t_trimmed)
        extras = dict(fx.edges or {}, conversions=fx.conversions)
        return out, extras
    finally:
        fx.close()


# ---- brackets from what is already known -----------------------------------------------------------------

def search_prior(k, code, target_code, spread=STEP_SPREAD, margin=SEARCH_MARGIN):
    """Where T(target_code) lies after the search left `code`: T(code) <= level < T(code + 1), with the
    step within `spread` of the nominal table."""
    level = tester.search_level(k)
    low, high = (1 - spread) * 1e-3 * tester.NOMINAL_STEP_MV[k], (1 + spread) * 1e-3 * tester.NOMINAL_STEP_MV[k]
    if target_code <= code:
        return level - (code - target_code + 1) * high - margin, level - (code - target_code) * low + margin
    return level + (target_code - code - 1) * low - margin, level + (target_code - code) * high + margin


def run_targets(k, code):
    """Comparator k at the run condition: code 4 from the search, moved by the change of condition; then the
    trimmed code (unless it is 4), inside both the line through code 4 and what the search said of it."""
    step = 1e-3 * tester.NOMINAL_STEP_MV[k]
    d = code - 4

    def code4(found):
        lo, hi = search_prior(k, code, 4)
        return lo - RESET_DRIFT, hi + RESET_DRIFT

    def trimmed(found):
        ends = [found["code4"] + d * step * (1 - STEP_SPREAD) * (1 - STEP_DRIFT),
                found["code4"] + d * step * (1 + STEP_SPREAD) * (1 + STEP_DRIFT)]
        line = (min(ends) - BANK_BOW, max(ends) + BANK_BOW)
        drift = RESET_DRIFT + abs(d) * STEP_DRIFT * step
        lo, hi = search_prior(k, code, code)
        lo, hi = max(line[0], lo - drift), min(line[1], hi + drift)
        return (lo, hi) if hi - lo > 2 * RESOLUTION else line

    targets = [bisect.Target("code4", 4, code4, RESOLUTION)]
    if code != 4:
        targets.append(bisect.Target("trimmed", code, trimmed, RESOLUTION))
    return targets


def main():
    start, cpu = time.time(), cpu_seconds()
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim bench: {missing} is not set; run it through signoff (signoff sim ... trim)", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"trim bench: SIGNOFF_TEMP or SIGNOFF_VDD is not a number ({error})", file=sys.stderr)
        return 2
    try:  # the fixture must be the macro's circuit: take the sizes the macro uses
        params = macro_params(MACRO)
    except (OSError, ValueError, BenchError) as error:
        print(f"trim bench: can't read the comparators' sizes from {MACRO}: {error}", file=sys.stderr)
        return 1
    missing = [k for k in range(1, TAPS + 1) if k not in params or not {"wt", "cs_w"} <= set(params[k])]
    if missing:
        print(f"trim bench: {MACRO} gives no wt and cs_w for comparators {missing}", file=sys.stderr)
        return 1
    try:
        out, extras = run(header, netlist, folder, temp, vdd, params)
    except (SpiceError, BenchError, bisect.BisectError, tester.TesterError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in extras.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds() - cpu:.1f}")
    print(f"# trim bench: comparator sizes from {MACRO}; {extras['conversions']} conversions, "
          f"{time.time() - start:.1f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
