# ------------------------------------------------------------------
# bank.py   trim bank's bow at code 4, trim fixture
# ------------------------------------------------------------------

import math
import os
import sys
import time

from . import bisect, tester, trim
from .costs import cpu_seconds
from .spice import SpiceError

TAPS = tester.TAPS
CODES = (0, 4, 7)
RESOLUTION = trim.RESOLUTION      # 0.25 mV bracket at the end
CENTRE = 6e-3                     # code 4 bracket: tap + CENTRE +- SPAN
SPAN = 10e-3
STEP_LOW, STEP_HIGH = 0.6, 1.45   # the run condition's step against the nominal table: spread and drift
# A bracket that misses its threshold moves outward (plaquant.bisect): these set the cost, not the answer.


class BankError(RuntimeError):
    """The bench could not produce its figures."""


# ---- figures (pure) ----------------------------------------------------------------------------------

def bow(t0, t4, t7):
    """The code-4 threshold less the straight line through codes 0 and 7 at code 4 (V)."""
    for name, value in (("code 0", t0), ("code 4", t4), ("code 7", t7)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BankError(f"the {name} threshold is {value!r}, not a number")
    return t4 - (t0 + 4.0 / 7.0 * (t7 - t0))


def line_step(t0, t7):
    """One code's step of the line through codes 0 and 7 (V)."""
    return (t7 - t0) / 7.0


def figures(found, vrefl=tester.VREFL, lsb=tester.LSB):
    """{name: number} from found {k: {0: volts, 4: volts, 7: volts}}."""
    if set(found) != set(range(1, TAPS + 1)):
        raise BankError(f"need the thresholds of comparators 1..{TAPS}, got {sorted(found)}")
    out, bows = {}, {}
    for k in range(1, TAPS + 1):
        if set(found[k]) != set(CODES):
            raise BankError(f"comparator {k}: need thresholds at codes {CODES}, got {sorted(found[k])}")
        bows[k] = 1e3 * bow(found[k][0], found[k][4], found[k][7])
        if line_step(found[k][0], found[k][7]) <= 0:
            raise BankError(f"comparator {k}: code 7 lies at or below code 0 ({found[k][7]:.6f} V, {found[k][0]:.6f} V)")
    out["bank_bow_worst_mv"] = trim.worst_signed(bows.values())
    for k in range(1, TAPS + 1):
        out[f"bow_{k}_mv"] = bows[k]
        out[f"step_{k}_mv"] = 1e3 * line_step(found[k][0], found[k][7])
        out[f"offset_{k}_mv"] = 1e3 * (found[k][4] - tester.tap_voltage(k, vrefl, lsb))
    return out


# ---- the fixture's three thresholds ------------------------------------------------------------------

def targets(k):
    """Code 4 about the tap, then codes 0 and 7 from it at the nominal step's spread."""
    step = 1e-3 * tester.NOMINAL_STEP_MV[k]
    centre = tester.tap_voltage(k) + CENTRE

    def code4(found):
        return centre - SPAN, centre + SPAN

    def away(code):
        def bracket(found):
            ends = [found["code4"] + (code - 4) * step * share for share in (STEP_LOW, STEP_HIGH)]
            return min(ends), max(ends)
        return bracket

    return [bisect.Target("code4", 4, code4, RESOLUTION),
            bisect.Target("code0", 0, away(0), RESOLUTION),
            bisect.Target("code7", 7, away(7), RESOLUTION)]


def fixture_line(header, netlist, folder, temp, vdd, params):
    """The fixture's thresholds at codes 0, 4 and 7 at the run's condition, one session.
    Returns ({k: {code: volts}}, conversions)."""
    fx = trim.Fixture(header, netlist, folder, params)
    try:
        ks = range(1, TAPS + 1)
        fx.codes = {k: 4 for k in ks}
        fx.condition(temp, vdd)
        plans = {k: targets(k) for k in ks}

        # warm conversions at the code-4 brackets' centres, through convert: Fixture.warm(levels=...) records
        # the levels without moving the sources, so the first trial would be read at the old level
        centres = [tester.tap_voltage(k) + CENTRE for k in ks]
        for _ in range(trim.WARM):
            fx.convert(centres, [4] * TAPS)
        found = fx.queued(plans)
        return {k: {c: found[k][f"code{c}"] for c in CODES} for k in ks}, fx.conversions
    finally:
        fx.close()


# ---- the bench ---------------------------------------------------------------------------------------

def environment(bench):
    """(header, netlist, folder, temp, vdd) from signoff's environment; exits with a message when unset."""
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BankError(f"{missing} is not set; run it through signoff (signoff sim ... {bench})") from None
    except ValueError as error:
        raise BankError(f"SIGNOFF_TEMP or SIGNOFF_VDD is not a number ({error})") from None
    return header, netlist, folder, temp, vdd


def main():
    start, cpu = time.time(), time.process_time()
    try:
        header, netlist, folder, temp, vdd = environment("bank")
        params = trim.macro_params(trim.MACRO)
    except (BankError, OSError, ValueError, trim.BenchError) as error:
        print(f"bank bench: {error}", file=sys.stderr)
        return 2
    try:
        found, conversions = fixture_line(header, netlist, folder, temp, vdd, params)
        out = figures(found)
    except (SpiceError, BankError, trim.BenchError, bisect.BisectError, tester.TesterError) as error:
        print(f"bank bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}")
    print(f"conversions = {conversions}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"# bank bench: {time.time() - start:.1f} s wall, {time.process_time() - cpu:.1f} s CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
