# ------------------------------------------------------------------
# noise.py   comparator input-referred noise from .noise, an estimate
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import tester, trim
from .costs import cpu_seconds
from .spice import Session, SpiceError

TAPS_RUN = (1, 8, 15)
SOURCE = 1500.0            # 15 x 100 ohm: one comparator's share of the pin's driver, noiseless
F_LOW, F_HIGH = 1e4, 1e12  # noise integration band (Hz)
POINTS = 20                # a decade
EDGE_TIME = 6e-9           # the transient's rising clock edge (the source falls at 1 ns, rises at 6 ns)
STEP_MAX = 10e-12          # the transient's largest step: t_int within 0.14 ps of 5 ps and 0.22 ps of 2 ps
METASTABLE = 0.01          # |v(p) - v(q)| at the operating point must stay below this (V)
SATURATED = 0.3            # and p, q at least this far above the tail (V)
FEED = 4e3                 # noiseless feed of p and q from vdd in the frozen deck (ohm)
HOLD = 1e-3                # the frozen deck's series resistor from each source that holds on and op (ohm)
RELEASE = 1e12             # the holding and feeding resistors once the comparator runs free (ohm)
INPUT_RESISTORS = ("xrs1.rbody", "xrs1.rhead", "xrs2.rbody", "xrs2.rhead")   # inside the kit's res_high_po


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

def _copy(tap, params, vdd, code, frozen, name=""):
    """One comparator `tap` on its own ladder, with its own clock and vin source; `name` ends every node and
    instance of the copy, so that copies share only the ideal vdd, vrefh and vrefl sources."""
    vtap = tester.tap_voltage(tap)
    bits = ["vdd" if (code >> b) & 1 else "0" for b in range(3)]
    taps = " ".join(f"t{k}{name}" for k in range(1, tester.TAPS + 1))
    xc, th, tl = f"xc{name}", f"th{name}", f"tl{name}"
    hold, feed = (HOLD, FEED) if frozen else (RELEASE, RELEASE)
    return [
        f"xlad{name} vrefh vrefl {taps} 0 ladder",
        "* clock high at the operating point; the transient's edge at 6 ns gives the integration time",
        f"vclk{name} ck{name} 0 pulse({vdd} 0 1n 75p 75p 4.925n 10n)", f"rck{name} ck{name} clk{name} 50 noisy=0",
        f"vin{name} vs{name} 0 dc {vtap:.9f} ac 1", f"rin{name} vs{name} vin{name} {SOURCE:g} noisy=0",
        f"cwin{name} vin{name} 0 4f",
        f"{xc} vin{name} t{tap}{name} clk{name} {' '.join(bits)} {th} {tl} vdd 0 comparator "
        f"wt={params['wt']} cs_w={params['cs_w']}",
        "* next stage: an encoder row's input device and 5 fF of wire on each of th, tl",
        trim._fet(f"lh{name}", "nfet_01v8", "0", th, "0", "0", 0.84, 0.15), f"cwh{name} {th} 0 5f",
        trim._fet(f"ll{name}", "nfet_01v8", "0", tl, "0", "0", 0.84, 0.15), f"cwl{name} {tl} 0 5f",
        "* the done latch starts cleared, so that the comparator's own clock is high at the operating point",
        f".nodeset v({xc}.done)=0 v({xc}.doneb)={vdd}",
        "* integration phase, frozen: on and op held at vdd and the pair's current fed into p and q through noiseless",
        "* 4 kohm from vdd, so that p and q sit a few hundred mV below vdd with the NMOS latch still off, as early in the",
        "* integration; the latch and the bench's parts add no noise, and the pair carries its tail current, saturated.",
        "* The transient runs the copy free: these four resistors are then 1e12 ohm.",
        f"vfon{name} fon{name} 0 dc {{vdd}}", f"rfon{name} fon{name} {xc}.on {hold:g} noisy=0",
        f"vfop{name} fop{name} 0 dc {{vdd}}", f"rfop{name} fop{name} {xc}.op {hold:g} noisy=0",
        f"rfp{name} {xc}.p vdd {feed:g} noisy=0", f"rfq{name} {xc}.q vdd {feed:g} noisy=0",
    ]


def release(taps):
    """The alter commands that run the frozen copies of taps_deck free."""
    return [f"alter r{part}_{k} {RELEASE:g}" for k in taps for part in ("fon", "fop", "fp", "fq")]


def _deck(header, netlist, title, copies):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      "vdd vdd 0 dc {vdd}", "vrh vrefh 0 dc {vrefh}", "vrl vrefl 0 dc {vrefl}"]
                     + [line for copy in copies for line in copy]) + "\n"


def noise_deck(header, netlist, tap, params, vdd, code=tester.RESET_CODE, frozen=True):
    """Comparator `tap` on its ladder tap, vin from a noiseless source through SOURCE at the tap's ideal level;
    frozen: the latch outputs held at vdd, so that the operating point is the integration phase."""
    return _deck(header, netlist,
                 f"* plaquant noise: comparator {tap} on its ladder tap, .noise at its integration-phase operating point",
                 [_copy(tap, params, vdd, code, frozen)])


def taps_deck(header, netlist, taps, params, vdd, code=tester.RESET_CODE, frozen=True):
    """noise_deck's circuit once for each of `taps` ({tap: params}), copy k's names ending in _k, in one deck."""
    taps = tuple(taps)
    if not taps or len(set(taps)) != len(taps):
        raise NoiseError(f"the comparators must be distinct and at least one, not {list(taps)}")
    return _deck(header, netlist,
                 f"* plaquant noise: comparators {', '.join(map(str, taps))}, each on its own ladder, .noise at the "
                 "integration-phase operating point",
                 [_copy(k, params[k], vdd, code, frozen, f"_{k}") for k in taps])


def input_resistor_share(total, without):
    """The input res_high_po's share (rms) of the total output noise, from the total with them and without
    them (noisy=0); they must make noise."""
    if not all(isinstance(v, float) and math.isfinite(v) and v > 0 for v in (total, without)):
        raise NoiseError(f"total output noise {total!r} with the input res_high_po and {without!r} without them")
    if not without < total * (1 - 1e-9):
        raise NoiseError(f"the input res_high_po make no noise: {total:.6e} V with them, {without:.6e} V without")
    return math.sqrt(total * total - without * without) / total


# ---- the estimate ----------------------------------------------------------------------------------------

def taps_noise(header, netlist, folder, taps, params, temp, vdd):
    """{tap: {name: number}} for the comparators `taps` ({tap: params}) in one ngspice session and one deck,
    a copy for each: one operating point and one ac analysis, a .noise analysis for each copy, then the copies
    released for one transient that gives the integration times. Figures: noise_mv, t_int_ps,
    input_resistor_share, and points (the frequency points of the copy's two .noise analyses)."""
    taps = tuple(taps)
    sweep = f"dec {POINTS} {F_LOW:g} {F_HIGH:g}"
    spectra, gains, totals, shares = {}, {}, {}, {}
    with Session(log=Path(folder) / f"ngspice_noise_{'_'.join(map(str, taps))}.log") as ng:
        ng.load(taps_deck(header, netlist, taps, params, vdd))
        ng.cmd(f"option temp={temp}")
        ng.cmd("op")
        for k in taps:
            p, q, tail, clki = (ng.vector(f"v(xc_{k}.{n})")[-1] for n in ("p", "q", "tail", "clki"))
            if clki < 0.9 * vdd:
                raise NoiseError(f"comparator {k}: its clock is {clki:.3f} V at the operating point, not the integration phase")
            if abs(p - q) > METASTABLE or min(p, q) - tail < SATURATED:
                raise NoiseError(f"comparator {k}: p {p:.3f} V, q {q:.3f} V, tail {tail:.3f} V at the operating point: "
                                 "the pair is not balanced and saturated")
        # the copies share only ideal sources, so each vin's ac 1 reaches its own comparator alone
        ng.cmd(f"ac {sweep}")
        ng.cmd("let ac_freq = real(frequency)")
        ac_freq = ng.vector("ac_freq")
        for k in taps:
            ng.cmd(f"let gate_gain = mag(v(xc_{k}.vin_i) - v(xc_{k}.vref_i))")
            gains[k] = ng.vector("gate_gain")
        for k in taps:
            ng.cmd(f"noise v(xc_{k}.p, xc_{k}.q) vin_{k} {sweep}")
            spectrum, integrated = _noise_plots(ng)
            ng.cmd(f"setplot {spectrum}")
            spectra[k] = (ng.vector("frequency"), ng.vector("inoise_spectrum"))
            ng.cmd(f"setplot {integrated}")
            totals[k] = float(ng.vector("onoise_total")[0])
        # The input resistors' share from a second .noise with them noiseless: ngspice's per-device summary
        # costs about ten times the analysis in a deck of three copies.
        for k in taps:
            for device in INPUT_RESISTORS:
                ng.cmd(f"alter @r.xc_{k}.{device}[noisy] = 0")
        for k in taps:
            ng.cmd(f"noise v(xc_{k}.p, xc_{k}.q) vin_{k} {sweep}")
            _noise_plots(ng)
            try:
                shares[k] = input_resistor_share(totals[k], float(ng.vector("onoise_total")[0]))
            except NoiseError as error:
                raise NoiseError(f"comparator {k}: {error}") from None
        for command in release(taps):
            ng.cmd(command)
        ng.cmd("save " + " ".join(f"v(xc_{k}.{n})" for k in taps for n in ("clki", "p", "q")))
        ng.cmd(f"tran 2p {EDGE_TIME + 2e-9:g} 0 {STEP_MAX:g}")
        t = ng.vector("time")
        waves = {k: [ng.vector(f"v(xc_{k}.{n})") for n in ("clki", "p", "q")] for k in taps}
    out = {}
    for k in taps:
        freq, density = spectra[k]
        if freq.shape != ac_freq.shape or np.max(np.abs(freq / ac_freq - 1)) > 1e-6:
            raise NoiseError("the ac and noise analyses gave different frequency grids")
        t_int = integration_time(t, *waves[k], vdd, after=EDGE_TIME - 0.5e-9)
        out[k] = {"noise_mv": 1e3 * window_noise(freq, density, gains[k], t_int),
                  "t_int_ps": 1e12 * t_int,
                  "input_resistor_share": shares[k],
                  "points": 2 * int(freq.size)}
    return out


def _noise_plots(ng):
    """(spectrum plot, integrated plot) of the .noise analysis just run: ngspice leaves the integrated one
    current, named noiseN, with the spectrum as noiseN-1."""
    integrated = ng.plot()
    listing = ng.cmd("setplot")
    number = integrated[len("noise"):]
    if not (integrated.startswith("noise") and number.isdigit() and int(number) >= 2):
        raise NoiseError(f"after .noise the current plot is {integrated!r}, not an integrated noise plot")
    spectrum = f"noise{int(number) - 1}"
    found = {name: line for line in listing for name in (integrated, spectrum)
             if line.replace("Current", "").split()[:1] == [name]}
    if "(Integrated Noise)" not in found.get(integrated, "") or "(Noise Spectral Density Curves)" not in found.get(spectrum, ""):
        raise NoiseError(f"ngspice's plots after .noise are not {spectrum} (spectrum) and {integrated} (integrated): "
                         + " | ".join(line.strip() for line in listing))
    return spectrum, integrated


def main():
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
        out = taps_noise(header, netlist, folder, taps, {k: params[k] for k in taps}, temp, vdd)
    except (OSError, KeyError, SpiceError, NoiseError, trim.BenchError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    print("# noise bench: an estimate from .noise at the integration-phase operating point")
    print(f"noise_rms_mv = {worst_noise(out):.4f}")
    for k in taps:
        print(f"noise_{k}_mv = {out[k]['noise_mv']:.4f}")
        print(f"t_int_{k}_ps = {out[k]['t_int_ps']:.4f}")
        print(f"input_resistor_share_{k} = {out[k]['input_resistor_share']:.4f}")
    print(f"points = {sum(out[k]['points'] for k in taps)}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


def worst_noise(out):
    """The largest noise_mv of {tap: figures}."""
    if not out:
        raise NoiseError("no comparator's noise to judge")
    return max(figures["noise_mv"] for figures in out.values())




if __name__ == "__main__":
    sys.exit(main())
