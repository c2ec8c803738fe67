# ------------------------------------------------------------------
# post.py   figures of the whole-macro decks from their runs
# ------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from plaquant import codes as cd
from plaquant import power as pw
from plaquant import spectrum as sp

# The code read after edge k is the conversion sampled at edge k - 1 (one cycle of latency).
SAMPLE_PHASE = 0.75   # dout is read 3/4 of a period after each rising clk edge
LATENCY = 1           # dout after edge k holds the conversion of edge k - 1
SETTLE = 4            # conversions left out at the start (codes are valid from the second edge)
LSB_COUNT = 16        # the ladder's 16 segments: LSB = (vrefh - vrefl) / 16
RAMP_WOBBLE = 1e-3    # the pin's input may settle back this much between conversions (kickback, 100 ohm)

SINE_RECORD = 128     # benches/sine.sp: 128 coherent samples ...
SINE_BIN = 13         # ... of 13 input cycles (f_in = 13/128 f_s)
SINE_SETTLE = 4       # ... after 4 settling conversions

HELD_CODES = (7, 8)   # metastable: comparator 8 undecided may give 7 or 8, nothing else

SUPPLY_UP = 0.99      # startup: vdd is up once it reaches 99 % of its final level
STARTUP_HOLD = 4      # startup: dout must read right for at least this many conversions at the record's end

DOUT = [f"v(dout{j})" for j in range(4)]


class PostError(Exception):
    """A run folder whose data can't be read or measured."""


def read_wrdata(path, required):
    """Columns of an ngspice wrdata file (single scale, vector names in the first line) as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file (did the deck run to its end?)")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise PostError(f"{path}: {len(lines)} line(s), no data")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise PostError(f"{path}: repeated column names in {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise PostError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise PostError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: a value that is not a finite number")
    table = {name.lower(): data[:, n] for n, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise PostError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    if "time" not in table:
        raise PostError(f"{path}: no time column")
    return table


def read_values(path, required):
    """`name = value` lines of a file (ngspice print output) as {name: float}."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file (did the deck run to its end?)")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise PostError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
    missing = [name for name in required if name not in values]
    if missing:
        raise PostError(f"{path}: no value of {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in required):
        raise PostError(f"{path}: a value that is not a finite number")
    return values


def conversions(table, settle):
    """Sampling edges, codes, undecided flags and the input at each conversion's own sampling edge."""
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    edges, instants = cd.sample_instants(t, table["v(clk)"], vdd, SAMPLE_PHASE)
    codes, undecided = cd.dout_codes(t, [table[name] for name in DOUT], vdd, instants)
    first = settle + LATENCY
    if codes.size <= first + 1:
        raise PostError(f"{codes.size} conversions in the record, fewer than the {first + 2} needed")
    sampled_at = edges[first - LATENCY:codes.size - LATENCY]
    vin = np.interp(sampled_at, t, table["v(vin)"])
    return edges, codes[first:], undecided[first:], vin


CLK_CMP = ["v(xadc.cc1)", "v(xadc.cc8)", "v(xadc.cc15)"]   # clk_cmp at comparators 1, 8 (driven) and 15


def clock_figures(table):
    """clk_cmp's worst skew over the column and worst 10-90 % edge at its ends, after the first tenth."""
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    later = t > t[0] + 0.1 * (t[-1] - t[0])
    copies = [table[name][later] for name in CLK_CMP]
    spread = max(cd.skew(t[later], copies, vdd).max(), cd.skew(t[later], copies, vdd, rising=False).max())
    edges = [np.concatenate(cd.edge_durations(t[later], v, vdd)).max() for v in (copies[0], copies[2])]
    return {"clk_cmp_skew_ps": spread * 1e12, "clk_cmp_edge_ps": max(edges) * 1e12}


def post_ramp(folder):
    table = read_wrdata(folder / "dout.dat", ["v(clk)", "v(vin)", "v(vdd)", "v(vrefh)", "v(vrefl)"] + DOUT + CLK_CMP)
    _, codes, undecided, vin = conversions(table, SETTLE)
    if np.any(np.diff(vin) < -RAMP_WOBBLE):
        raise PostError(f"the input falls by more than {RAMP_WOBBLE * 1e3:g} mV between conversions: not a rising ramp")
    vrefh = float(np.median(table["v(vrefh)"]))
    vrefl = float(np.median(table["v(vrefl)"]))
    lsb = (vrefh - vrefl) / LSB_COUNT
    found = cd.transitions(codes, vin)
    worst, k = cd.worst_transition_error(found, vrefl, lsb)
    steps = np.diff(vin)
    return {
        "code_errors": cd.order_errors(codes, undecided),
        "missing_codes": cd.missing_codes(codes),
        "transition_worst_mv": worst * 1e3,
        "transition_worst_k": k,
        "recorded_conversions": codes.size,
        "conversions_per_lsb": lsb / float(np.median(steps)),
    } | clock_figures(table)


def post_sine(folder):
    supplies = ["i(vdd)", "i(vrefh)", "i(vrefl)"]
    table = read_wrdata(folder / "dout.dat",
                        ["v(clk)", "v(vin)", "v(vdd)", "v(vrefh)", "v(vrefl)"] + DOUT + supplies)
    edges, codes, undecided, _ = conversions(table, SINE_SETTLE)
    if codes.size < SINE_RECORD:
        raise PostError(f"{codes.size} conversions after settling, fewer than the record's {SINE_RECORD}")
    record = codes[:SINE_RECORD]
    sndr = sp.sndr_db(record.astype(float), SINE_BIN)
    # the record's conversions were sampled at edges SINE_SETTLE ... SINE_SETTLE + 127: power over those cycles
    start = SINE_SETTLE
    if edges.size < start + SINE_RECORD + 1:
        raise PostError("the record ends before the last cycle of the power window")
    t0, t1, cycles = pw.whole_cycles(edges, edges[start], edges[start + SINE_RECORD])
    if cycles != SINE_RECORD:
        raise PostError(f"the power window holds {cycles} cycles, not {SINE_RECORD}")
    t = table["time"]
    sources = [(table["v(vdd)"], table["i(vdd)"]), (table["v(vrefh)"], table["i(vrefh)"]),
               (table["v(vrefl)"], table["i(vrefl)"])]
    total = pw.average_power(t, sources, t0, t1)
    supply = pw.average_power(t, sources[:1], t0, t1)
    ladder = pw.average_power(t, sources[1:], t0, t1)
    return {
        "sndr_db": sndr,
        "power_mw": total * 1e3,
        "power_vdd_mw": supply * 1e3,
        "power_ladder_mw": ladder * 1e3,
        "undecided": int(np.count_nonzero(undecided[:SINE_RECORD])),
    }


def sine_record(folder):
    """The 128 codes of the sine record and the input at each one's sampling edge (for plots)."""
    table = read_wrdata(folder / "dout.dat", ["v(clk)", "v(vin)", "v(vdd)"] + DOUT)
    _, codes, _, vin = conversions(table, SINE_SETTLE)
    if codes.size < SINE_RECORD:
        raise PostError(f"{codes.size} conversions after settling, fewer than the record's {SINE_RECORD}")
    return codes[:SINE_RECORD], vin[:SINE_RECORD]


def post_metastable(folder):
    search = read_values(folder / "search.txt", ["v_base", "dv_lo", "dv_hi", "dv_hold"])
    lo, hi, hold = search["dv_lo"], search["dv_hi"], search["dv_hold"]
    if not lo < hi:
        raise PostError(f"search.txt: the bisection's window {lo:g} to {hi:g} V is empty")
    if not lo <= hold <= hi:
        raise PostError(f"search.txt: the held input {hold:g} V lies outside the last window {lo:g} to {hi:g} V")
    table = read_wrdata(folder / "dout.dat", ["v(clk)", "v(vin)", "v(vdd)", "v(vrefh)", "v(vrefl)"] + DOUT)
    _, codes, undecided, _ = conversions(table, SETTLE)
    wrong = ~np.isin(codes, HELD_CODES) | undecided
    vrefh = float(np.median(table["v(vrefh)"]))
    vrefl = float(np.median(table["v(vrefl)"]))
    threshold = search["v_base"] + (lo + hi) / 2
    ideal = vrefl + 8 * (vrefh - vrefl) / LSB_COUNT
    return {
        "code_errors": int(np.count_nonzero(wrong)),
        "resolution_uv": max(hold - lo, hi - hold) * 1e6,
        "threshold8_error_mv": (threshold - ideal) * 1e3,
        "held_conversions": codes.size,
        "held_code8_share": float(np.mean(codes == 8)),
    }


def post_startup(folder):
    """Conversions after the supply is up until dout reads the held input's code and stays so."""
    table = read_wrdata(folder / "dout.dat", ["v(clk)", "v(vin)", "v(vdd)", "v(vrefh)", "v(vrefl)", "i(vsup)"] + DOUT)
    t, supply = table["time"], table["v(vdd)"]
    end = t >= t[-1] - 0.05 * (t[-1] - t[0])
    final = float(np.median(supply[end]))
    if not final > 0.5:
        raise PostError(f"vdd ends at {final:.3f} V: the supply never came up")
    if supply[0] > 0.1 * final:
        raise PostError(f"vdd starts at {supply[0]:.3f} V, not from 0: no supply ramp in the record")
    up = cd.rising_edges(t, supply, SUPPLY_UP * final)
    if up.size == 0:
        raise PostError(f"vdd never reaches {SUPPLY_UP:.0%} of its final {final:.3f} V")
    t_up = float(up[0])
    edges, instants = cd.sample_instants(t, table["v(clk)"], final, SAMPLE_PHASE)
    after = edges > t_up
    if np.count_nonzero(after) < STARTUP_HOLD + 2:
        raise PostError(f"{np.count_nonzero(after)} conversions after vdd is up, fewer than the {STARTUP_HOLD + 2} needed")
    codes, undecided = cd.dout_codes(t, [table[name] for name in DOUT], final, instants[after])
    vrefh, vrefl = float(np.median(table["v(vrefh)"][end])), float(np.median(table["v(vrefl)"][end]))
    lsb = (vrefh - vrefl) / LSB_COUNT
    place = (float(np.median(table["v(vin)"][end])) - vrefl) / lsb
    held = int(np.floor(place))
    if not (0 <= held <= 15 and 0.25 <= place - held <= 0.75):
        raise PostError(f"vin sits {place:.2f} LSB above vrefl, not in the middle of a code")
    right = (codes == held) & ~undecided
    if not np.all(right[-STARTUP_HOLD:]):
        raise PostError(f"dout does not settle to code {held}: the last conversions read {list(codes[-STARTUP_HOLD:])}"
                        f" (undecided {list(undecided[-STARTUP_HOLD:])})")
    wrong = np.nonzero(~right)[0]
    count = int(wrong[-1]) + 2 if wrong.size else 1
    return {
        "conversions_to_valid": count,
        "vdd_up_ns": t_up * 1e9,
        "valid_after_up_ns": (float(edges[after][count - 1]) - t_up) * 1e9,
        "supply_peak_ma": float(np.max(-table["i(vsup)"])) * 1e3,
        "held_code": held,
    }


BENCHES = {"ramp": post_ramp, "ramp200": post_ramp, "sine": post_sine, "metastable": post_metastable,
           "startup": post_startup}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {float(value):.6g}")
    return "\n".join(lines)


def main(argv):
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m plaquant.post {'|'.join(BENCHES)} [RUN_FOLDER]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("plaquant.post: no run folder (SIGNOFF_DIR is not set and none was given)", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[argv[0]](folder)
    except (PostError, cd.CodeError, sp.SpectrumError, pw.PowerError) as error:
        print(f"plaquant.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
