# ------------------------------------------------------------------
# trim_macro.py   whole macro trimmed by trim_search in ngspice
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys
import time
from pathlib import Path

from . import agreement, tester, trim
from . import codes as cd
from .costs import cpu_seconds
from .spice import Session, SpiceError

TAPS = tester.TAPS
PERIOD = 10e-9                    # 100 MS/s
FIRST_EDGE = 2e-9                 # the clock source's first rising edge
EDGE = 75e-12                     # source ramps (60 ps 10-90 %)
READ_DELAY = 2.5e-9               # pins read, and tester sources moved, this long after each source edge
DRIVER = 100.0                    # vin's driver (ohm)
TRIM_DRIVER = 1000.0              # each trim pin from the logic's output (ohm)
VOTES = 1                         # a noiseless transient repeats its decision
RESET_CONVERSIONS = 2

# trim_search changes a code just after edge 0, while that conversion is deciding, and its vote at edge
# SETTLE + 1 reads the conversion of edge SETTLE - 1 on dout: SETTLE 2 reads the first conversion taken
# wholly with the new code. Each conversion more costs 45 whole-macro conversions (about 5 CPU-minutes).
SETTLE = 2

# vin moves 2.5 ns after an edge; the pin carries the fifteen 1 kohm / 1 pF kick filters, so the comparators'
# inputs follow it with tau = (100 ohm + 1 kohm / 15) x 15 pF = 2.5 ns: 5 % of a move is left at the next
# sampling edge (35 mV of the jump to the first read level), 0.1 % at the one after. The level below a tap
# is held one conversion before the one read; the level above it is read at once (read_all).
READ_SETTLE = 1
BRIDGE_DELAY = 10e-12             # XSPICE bridges and d_cosim default to 1 ns: set them
BRIDGE_EDGE = 100e-12
COMPILE_LIMIT = 60                # s, for iverilog
ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic" / "trim_search.sv"
COSIM = ROOT / "model" / "trim_search_cosim.sv"


class TrimMacroError(RuntimeError):
    """The bench could not produce its figures."""


# ---- figures (pure) ----------------------------------------------------------------------------------

def read_levels(k, vrefl=tester.VREFL, lsb=tester.LSB, steps=tester.NOMINAL_STEP_MV):
    """The two levels comparator k is read at: T_k - s_k and T_k + s_k (V)."""
    tap, step = tester.tap_voltage(k, vrefl, lsb), 1e-3 * steps[k]
    return tap - step, tap + step


def misplaced(reads):
    """Comparators whose reads fall on the wrong side: code >= k at T_k - s_k or code < k at T_k + s_k.
    reads {k: (code below, code above)}. Returns the sorted list of such k."""
    if set(reads) != set(range(1, TAPS + 1)):
        raise TrimMacroError(f"need the reads of comparators 1..{TAPS}, got {sorted(reads)}")
    wrong = []
    for k in range(1, TAPS + 1):
        pair = reads[k]
        if len(pair) != 2 or not all(isinstance(c, int) and 0 <= c <= TAPS for c in pair):
            raise TrimMacroError(f"comparator {k}: reads {pair!r} are not two codes 0..{TAPS}")
        below, above = pair
        if below >= k or above < k:
            wrong.append(k)
    return wrong


def figures(codes, reads, conversions):
    """{name: number} from the searched codes {k: code}, the reads {k: (below, above)} and the count."""
    if set(codes) != set(range(1, TAPS + 1)) or not all(isinstance(c, int) and 0 <= c < 8 for c in codes.values()):
        raise TrimMacroError(f"need a code 0..7 for each of comparators 1..{TAPS}, got {codes!r}")
    wrong = misplaced(reads)
    # on a placed macro the read below T_k gives exactly k - 1 and the one above exactly k
    stray = sum((reads[k][0] != k - 1) + (reads[k][1] != k) for k in range(1, TAPS + 1))
    out = {"misplaced_thresholds": len(wrong), "stray_codes": stray, "conversions": conversions,
           "code_spread": max(codes.values()) - min(codes.values())}
    for k in range(1, TAPS + 1):
        out[f"code_{k}"] = codes[k]
        out[f"read_below_{k}"] = reads[k][0]
        out[f"read_above_{k}"] = reads[k][1]
    return out


def bits_code(volts, vdd):
    """A comparator's code from its three trim pins' voltages (LSB first)."""
    if len(volts) != 3:
        raise TrimMacroError(f"a code has three bits, not {len(volts)}")
    code = 0
    for b, v in enumerate(volts):
        if not math.isfinite(v) or cd.UNDECIDED_LOW * vdd < v < cd.UNDECIDED_HIGH * vdd:
            raise TrimMacroError(f"trim bit {b} at {v!r} V is not a logic level of {vdd} V")
        code |= int(v > 0.5 * vdd) << b
    return code


# ---- the deck ----------------------------------------------------------------------------------------

def deck(header, netlist, compiled, vdd, macro=agreement.MACRO, level=None):
    """The whole macro with trim_search between the tester's pins and its trim pins."""
    level = tester.search_level(1) if level is None else level
    trims = " ".join(f"trim{i}" for i in range(3 * TAPS))
    logic_outputs = ["busy_d", "done_d", "bad_d"] + [f"trim_d{i}" for i in range(23, -1, -1)] + \
                    [f"trim_d{i}" for i in range(3 * TAPS - 1, 23, -1)]
    lines = [
        "* plaquant trim_macro: whole macro, trim_search through d_cosim, tester sources",
        f'.include "{header}"', f'.include "{netlist}"', f'.include "{macro}"',
        "* trtol 2 as the trim fixture, but ngspice lowers it to 1 for the XSPICE devices: leave xtrtol unset,",
        "* at 2 the Icarus bridge saw time run backwards after rejected steps; bypass 1 left every code and read",
        "* at tt the same for 25 % less CPU",
        ".options klu trtol=2 bypass=1",
        f"vdd vdd 0 dc {vdd}",
        "vrh vrh_s 0 dc {vrefh}", "rrh vrh_s vrefh 1", "vrl vrl_s 0 dc {vrefl}", "rrl vrl_s vrefl 1",
        f"vclk ck_s 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})", "rclk ck_s clk 50",
        f"vvin vin_s 0 dc {level:.9f}", f"rvin vin_s vin {DRIVER}",
        f"xadc vdd 0 vin vrefh vrefl clk {trims} dout0 dout1 dout2 dout3 plaquant",
        "cd0 dout0 0 20f", "cd1 dout1 0 20f", "cd2 dout2 0 20f", "cd3 dout3 0 20f",
        "",
        "* tester's pins to the logic",
        "vrst rst_s 0 dc 0", "vstart start_s 0 dc 0",
        "vtap0 tap_s0 0 dc 0", "vtap1 tap_s1 0 dc 0", "vtap2 tap_s2 0 dc 0", "vtap3 tap_s3 0 dc 0",
        f".model tester_in adc_bridge in_low={0.3 * vdd:.4f} in_high={0.7 * vdd:.4f} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}",
        "ain [clk rst_s start_s tap_s3 tap_s2 tap_s1 tap_s0 dout3 dout2 dout1 dout0] "
        "[clk_d rst_d start_d tap_d3 tap_d2 tap_d1 tap_d0 dout_d3 dout_d2 dout_d1 dout_d0] tester_in",
        "",
        "* trim_search in Icarus",
        "alogic [clk_d rst_d start_d tap_d3 tap_d2 tap_d1 tap_d0 dout_d3 dout_d2 dout_d1 dout_d0] "
        f"[{' '.join(logic_outputs)}] trim_search",
        f'.model trim_search d_cosim simulation="ivlng" sim_args=["{compiled}"] delay={BRIDGE_DELAY}',
        "",
        "* the logic's outputs: trim pins through their drivers, status for the tester",
        "aout [busy_d done_d bad_d " + " ".join(f"trim_d{i}" for i in range(3 * TAPS)) + "] "
        "[busy done bad " + " ".join(f"trim_o{i}" for i in range(3 * TAPS)) + "] logic_out",
    ]
    lines += [f"rtrim{i} trim_o{i} trim{i} {TRIM_DRIVER}" for i in range(3 * TAPS)]
    return "\n".join(lines) + "\n"


def compile_logic(folder, settle=SETTLE, votes=VOTES):
    """trim_search and its d_cosim wrapper compiled for Icarus; returns the compiled file's path."""
    out = Path(folder) / "trim_search_cosim"
    command = ["iverilog", "-g2012", "-s", "trim_search_cosim", "-P", f"trim_search_cosim.SETTLE={settle}",
               "-P", f"trim_search_cosim.VOTES={votes}", "-o", str(out), str(COSIM), str(LOGIC)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TrimMacroError(f"iverilog could not run: {error}") from None
    if done.returncode != 0 or done.stderr.strip() or not out.exists():
        raise TrimMacroError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    return out


# ---- the macro and the logic in one session ----------------------------------------------------------

class Bench:
    """One ngspice session: the tester moves its sources between conversions and reads pins after them."""

    def __init__(self, header, netlist, folder, vdd, compiled):
        self.ng = Session(log=Path(folder) / "ngspice_trim_macro.log")
        self.ng.load(deck(header, netlist, compiled, vdd))
        self.vdd = vdd
        self.edge = None
        self.conversions = 0

    def close(self):
        self.ng.close()

    def start(self):
        self.ng.cmd("save v(dout0) v(dout1) v(dout2) v(dout3) v(busy) v(done) v(bad) "
                    + " ".join(f"v(trim{i})" for i in range(3 * TAPS)))
        self.ng.cmd(f"stop when time > {FIRST_EDGE + READ_DELAY:.6e}")
        self.ng.cmd(f"tran 20p 100u 0 {trim.TMAX}")
        self._check_time(FIRST_EDGE + READ_DELAY)
        self.edge = 1

    def _check_time(self, wanted):
        reached = self.ng.vector("time")[-1]
        if reached < wanted - 1e-12:
            raise TrimMacroError(f"the transient stopped at {reached:.4e} s before {wanted:.4e} s")

    def hold(self, level=None, reset=None, start=None, tap=None):
        """Set the tester's sources from now on: vin (V), reset and start (bool), tap (0..15)."""
        if level is not None:
            if not math.isfinite(level):
                raise TrimMacroError(f"level {level!r}")
            self.ng.cmd(f"alter vvin dc={level:.9f}")
        if reset is not None:
            self.ng.cmd(f"alter vrst dc={0 if reset else self.vdd}")
        if start is not None:
            self.ng.cmd(f"alter vstart dc={self.vdd if start else 0}")
        if tap is not None:
            for b in range(4):
                self.ng.cmd(f"alter vtap{b} dc={self.vdd if (tap >> b) & 1 else 0}")

    def step(self):
        """One conversion: run to READ_DELAY after the next edge; return the code on dout."""
        if self.edge is None:
            raise TrimMacroError("start the transient before converting")
        stop = FIRST_EDGE + self.edge * PERIOD + READ_DELAY
        self.ng.cmd("delete all")
        self.ng.cmd(f"stop when time > {stop:.6e}")
        self.ng.cmd("resume")
        self._check_time(stop)
        self.edge += 1
        self.conversions += 1
        levels = [self.pin(f"dout{j}") for j in range(4)]
        if any(cd.UNDECIDED_LOW < x < cd.UNDECIDED_HIGH for x in levels):
            raise TrimMacroError(f"a dout bit between levels {READ_DELAY * 1e9:.1f} ns after edge {self.edge - 1}: "
                                 + ", ".join(f"{x:.2f}" for x in levels))
        return cd.gray_to_binary(sum(int(x > 0.5) << j for j, x in enumerate(levels)))

    def pin(self, name):
        """A node's voltage now, as a share of vdd."""
        return self.ng.vector(f"v({name})")[-1] / self.vdd

    def code(self, k):
        return bits_code([self.vdd * self.pin(f"trim{3 * (k - 1) + b}") for b in range(3)], self.vdd)


# ---- the tester's sequence ---------------------------------------------------------------------------

def search(bench, k, settle=SETTLE, votes=VOTES):
    """Comparator k searched by trim_search with vin held at its search level. Returns its code."""
    bench.hold(level=tester.search_level(k), tap=k, start=True)
    bench.step()
    bench.hold(start=False)
    for _ in range(tester.BITS * (settle + votes)):
        bench.step()
    status = {name: bench.pin(name) for name in ("busy", "done", "bad")}
    if not (status["done"] > cd.UNDECIDED_HIGH and status["busy"] < cd.UNDECIDED_LOW and status["bad"] < cd.UNDECIDED_LOW):
        raise TrimMacroError(f"comparator {k}: the search did not end when due (busy, done, bad_tap at "
                             + ", ".join(f"{status[n]:.2f}" for n in ("busy", "done", "bad")) + " of vdd)")
    return bench.code(k)


def read_all(bench, settle=READ_SETTLE):
    """Each comparator read at T_k - s_k and T_k + s_k with the searched codes held. Returns {k: (below, above)}.

    The level below is held for settle + 1 conversions and its last one is read; the level above is read in
    the conversion right after it. A code comes out on dout after the next edge, so it is taken with the
    conversion after the one read."""
    taken = {}                # (k, side) -> code
    reading = None            # (k, side) of the conversion just converted

    def convert(level, read=None):
        nonlocal reading
        bench.hold(level=level)
        code = bench.step()
        if reading is not None:
            taken[reading] = code
        reading = read

    def hold_and_read(k, side, level):
        for _ in range(settle):
            convert(level)
        convert(level, (k, side))

    # The level above is read while the pin still lags towards the level below (6.3 % of the 2 s_k move at
    # tt, 0.57 mV), which makes it the harder read: a code of k or more there stands. A lower code is read
    # again as it was read before: the level below held, then the level above held as long.
    for k in range(1, TAPS + 1):
        below, above = read_levels(k)
        hold_and_read(k, 0, below)
        convert(above, (k, 1))
    convert(read_levels(TAPS)[1])

    again = [k for k in range(1, TAPS + 1) if taken[(k, 1)] < k]
    for k in again:
        below, above = read_levels(k)
        for _ in range(settle + 1):
            convert(below)
        hold_and_read(k, 1, above)
    if again:
        convert(read_levels(again[-1])[1])
    return {k: (taken[(k, 0)], taken[(k, 1)]) for k in range(1, TAPS + 1)}


def run(header, netlist, folder, vdd):
    compiled = compile_logic(folder)
    bench = Bench(header, netlist, folder, vdd, compiled)
    try:
        bench.start()
        bench.hold(reset=True)
        for _ in range(RESET_CONVERSIONS):
            bench.step()
        bench.hold(reset=False)
        codes = {k: search(bench, k) for k in range(1, TAPS + 1)}
        searched = bench.conversions
        reads = read_all(bench)
        return figures(codes, reads, bench.conversions), searched
    finally:
        bench.close()


def main():
    start = time.time()
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim_macro bench: {missing} is not set; run it through signoff (signoff sim ... trim_macro)", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"trim_macro bench: SIGNOFF_VDD is not a number ({error})", file=sys.stderr)
        return 2
    try:
        out, searched = run(header, netlist, folder, vdd)
    except (SpiceError, TrimMacroError, tester.TesterError) as error:
        print(f"trim_macro bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value}")
    print(f"# trim_macro bench: {searched} conversions searching, {out['conversions'] - searched} reading; "
          f"{time.time() - start:.1f} s wall")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
