# ------------------------------------------------------------------
# noise.py   comparator input-referred noise from .noise, an estimate
# ------------------------------------------------------------------

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import tester, trim
from .spice import Session, SpiceError

TAPS_RUN = (1, 8, 15)
SOURCE = 1500.0            # 15 x 100 ohm: one comparator's share of the pin's driver, noiseless
F_LOW, F_HIGH = 1e4, 1e12  # noise integration band (Hz)
POINTS = 20                # a decade
EDGE_TIME = 6e-9           # the transient's rising clock edge (the source falls at 1 ns, rises at 6 ns)
METASTABLE = 0.01          # |v(p) - v(q)| at the operating point must stay below this (V)
SATURATED = 0.3            # and p, q at least this far above the tail (V)
FEED = 4e3                 # noiseless feed of p and q from vdd in the frozen deck (ohm)


class NoiseError(RuntimeError):
    """The bench could not produce its figures."""


# ---- figures (pure) ----------------------------------------------------------------------------------

def window_noise(freq, inoise, gate_gain, t_int):
    """rms noise (V) of the decision: the input-referred density `inoise` (V/rtHz at the vin source),
    shaped by the input network `gate_gain` (|v(vin_i) - v(vref_i)| per volt at vin) and weighted by the
    integration window, |sinc(pi f T)|^2, whose noise bandwidth is 1 / (2 T)."""
    f, s, g = (np.asarray(x, dtype=float) for x in (freq, inoise, gate_gain))
    if f.ndim != 1 or f.size < 2 or s.shape != f.shape or g.shape != f.shape:
        raise NoiseError("frequency, density and gain must be equal-length vectors of at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s)) and np.all(np.isfinite(g))):
        raise NoiseError("a frequency, density or gain that is not a finite number")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if np.any(s < 0) or np.any(g < 0):
        raise NoiseError("a negative noise density or gain")
    if not (isinstance(t_int, (int, float)) and math.isfinite(t_int) and t_int > 0):
        raise NoiseError(f"the integration time must be a positive number, not {t_int!r}")
    weight = np.sinc(f * t_int) ** 2          # numpy's sinc(x) is sin(pi x) / (pi x)
    power = (s * g) ** 2 * weight
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))


def crossing(t, v, level, after, rising):
    """The first time after `after` at which v crosses level (linear between points)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise NoiseError("a waveform needs equal-length time and value vectors")
    above = v > level
    hits = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (t[1:] > after))[0]
    if not hits.size:
        raise NoiseError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:.3e} s")
    i = hits[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def integration_time(t, clki, p, q, vdd, after=0.0):
    """From the comparator's own clock rising through vdd / 2 to the mean of p and q falling through vdd / 2."""
    start = crossing(t, clki, vdd / 2, after, rising=True)
    end = crossing(t, 0.5 * (np.asarray(p) + np.asarray(q)), vdd / 2, start, rising=False)
    return end - start


# ---- the deck ----------------------------------------------------------------------------------------

def noise_deck(header, netlist, tap, params, vdd, code=tester.RESET_CODE, frozen=True):
    """Comparator `tap` on its ladder tap, vin from a noiseless source through SOURCE at the tap's ideal level;
    frozen: the latch outputs held at vdd, so that the operating point is the integration phase."""
    vtap = tester.tap_voltage(tap)
    bits = ["vdd" if (code >> b) & 1 else "0" for b in range(3)]
    taps = " ".join(f"t{k}" for k in range(1, tester.TAPS + 1))
    return "\n".join([
        f"* plaquant noise: comparator {tap} on its ladder tap, .noise at its integration-phase operating point",
        f'.include "{header}"', f'.include "{netlist}"',
        "vdd vdd 0 dc {vdd}",
        "vrh vrefh 0 dc {vrefh}", "vrl vrefl 0 dc {vrefl}",
        f"xlad vrefh vrefl {taps} 0 ladder",
        "* clock high at the operating point; the transient's edge at 6 ns gives the integration time",
        f"vclk ck 0 pulse({vdd} 0 1n 75p 75p 4.925n 10n)", "rck ck clk 50 noisy=0",
        f"vin vs 0 dc {vtap:.9f} ac 1", f"rin vs vin {SOURCE:g} noisy=0", "cwin vin 0 4f",
        f"xc vin t{tap} clk {' '.join(bits)} th tl vdd 0 comparator wt={params['wt']} cs_w={params['cs_w']}",
        "* next stage: an encoder row's input device and 5 fF of wire on each of th, tl",
        trim._fet("lh", "nfet_01v8", "0", "th", "0", "0", 0.84, 0.15), "cwh th 0 5f",
        trim._fet("ll", "nfet_01v8", "0", "tl", "0", "0", 0.84, 0.15), "cwl tl 0 5f",
        "* the done latch starts cleared, so that the comparator's own clock is high at the operating point",
        f".nodeset v(xc.done)=0 v(xc.doneb)={vdd}",
    ] + ([
        "* integration phase, frozen: on and op held at vdd and the pair's current fed into p and q through noiseless",
        "* 4 kohm from vdd, so that p and q sit a few hundred mV below vdd with the NMOS latch still off, as early in the",
        "* integration; the latch and the bench's parts add no noise, and the pair carries its tail current, saturated",
        "vfon xc.on 0 dc {vdd}", "vfop xc.op 0 dc {vdd}",
        f"rfp xc.p vdd {FEED:g} noisy=0", f"rfq xc.q vdd {FEED:g} noisy=0",
    ] if frozen else [])) + "\n"


def resistor_noise(lines):
    """{device: integrated output noise (V rms)} of the poly resistors' bodies and heads, from ngspice's
    summary lines `onoise_total_r.DEVICE = value`."""
    found = {}
    for line in lines:
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower().startswith("onoise_total_r."):
            name = words[0][len("onoise_total_"):].lower()
            if name.endswith(("_thermal", "_1overf")):
                continue
            try:
                found[name] = float(words[2])
            except ValueError:
                raise NoiseError(f"unreadable noise summary line {line.strip()!r}") from None
    return found


def tap_noise(header, netlist, folder, tap, params, temp, vdd):
    """{name: number} for comparator `tap`: noise_mv, t_int_ps, the input resistors' share of the output noise."""
    with Session(log=Path(folder) / f"ngspice_noise{tap}.log") as ng:
        ng.load(noise_deck(header, netlist, tap, params, vdd))
        ng.cmd(f"option temp={temp}")
        ng.cmd("op")
        p, q, tail, clki = (ng.vector(f"v(xc.{n})")[-1] for n in ("p", "q", "tail", "clki"))
        if clki < 0.9 * vdd:
            raise NoiseError(f"comparator {tap}: its clock is {clki:.3f} V at the operating point, not the integration phase")
        if abs(p - q) > METASTABLE or min(p, q) - tail < SATURATED:
            raise NoiseError(f"comparator {tap}: p {p:.3f} V, q {q:.3f} V, tail {tail:.3f} V at the operating point: "
                             "the pair is not balanced and saturated")
        ng.cmd(f"ac dec {POINTS} {F_LOW:g} {F_HIGH:g}")
        ng.cmd("let gate_gain = mag(v(xc.vin_i) - v(xc.vref_i))")
        ng.cmd("let ac_freq = real(frequency)")
        gain, ac_freq = ng.vector("gate_gain"), ng.vector("ac_freq")
        ng.cmd(f"noise v(xc.p, xc.q) vin dec {POINTS} {F_LOW:g} {F_HIGH:g} 1")
        ng.cmd("setplot noise1")
        freq, density = ng.vector("frequency"), ng.vector("inoise_spectrum")
        ng.cmd("setplot noise2")
        summary = ng.cmd("print all")
        total = [line for line in summary if line.strip().lower().startswith("onoise_total =")]
        if not total:
            raise NoiseError(f"comparator {tap}: ngspice printed no total output noise")
        resistors = resistor_noise(summary)
        ng.cmd("destroy all")
        ng.load(noise_deck(header, netlist, tap, params, vdd, frozen=False))
        ng.cmd(f"option temp={temp}")
        ng.cmd("save v(xc.clki) v(xc.p) v(xc.q)")
        ng.cmd(f"tran 2p {EDGE_TIME + 2e-9:g} 0 5p")
        t, ck, p, q = (ng.vector(n) for n in ("time", "v(xc.clki)", "v(xc.p)", "v(xc.q)"))
    if freq.shape != ac_freq.shape or np.max(np.abs(freq / ac_freq - 1)) > 1e-6:
        raise NoiseError("the ac and noise analyses gave different frequency grids")
    inputs = {k: v for k, v in resistors.items() if k.startswith(("r.xc.xrs1.", "r.xc.xrs2."))}
    if len(inputs) < 2 or not all(v > 0 for v in inputs.values()):
        raise NoiseError(f"comparator {tap}: the input res_high_po contribute no noise ({inputs or 'none reported'})")
    total_out = float(total[0].split("=")[1])
    t_int = integration_time(t, ck, p, q, vdd, after=EDGE_TIME - 0.5e-9)
    return {"noise_mv": 1e3 * window_noise(freq, density, gain, t_int),
            "t_int_ps": 1e12 * t_int,
            "input_resistor_share": math.sqrt(sum(v * v for v in inputs.values())) / total_out}


def main():
    start = time.time()
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"noise bench: {missing} is not set; run it through signoff (signoff sim ... noise)", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"noise bench: SIGNOFF_TEMP or SIGNOFF_VDD is not a number ({error})", file=sys.stderr)
        return 2
    taps = TAPS_RUN
    if os.environ.get("SIGNOFF_TAP"):
        try:
            taps = (int(float(os.environ["SIGNOFF_TAP"])),)
            tester.tap_voltage(taps[0])
        except (ValueError, tester.TesterError) as error:
            print(f"noise bench: SIGNOFF_TAP is not a comparator 1..15 ({error})", file=sys.stderr)
            return 2
    try:
        params = trim.macro_params(trim.MACRO)
        out = {k: tap_noise(header, netlist, folder, k, params[k], temp, vdd) for k in taps}
    except (OSError, KeyError, SpiceError, NoiseError, trim.BenchError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    print(f"noise_rms_mv = {max(out[k]['noise_mv'] for k in taps):.4f}")
    for k in taps:
        for name, value in out[k].items():
            print(f"{name.replace('noise_mv', f'noise_{k}_mv').replace('t_int_ps', f't_int_{k}_ps').replace('input_resistor_share', f'input_resistor_share_{k}')} = {value:.4f}")
    print(f"# noise bench: an estimate from .noise at the integration-phase operating point, {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
