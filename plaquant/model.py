# ------------------------------------------------------------------
# model.py   model bench: fixture, noise, linearity and SNDR
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import bisect, noise, spectrum, tester, trim
from .costs import cpu_seconds
from .spice import SpiceError

TAPS = tester.TAPS
ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "plaquant_model.sv", ROOT / "logic" / "trim_search.sv", ROOT / "model" / "model_bench.sv")
NOISE_TAPS = (1, 8, 15)

# ---- fixture ---------------------------------------------------------------------------------------------
# The loosest trtol that keeps the thresholds at codes 0 and 7 within 1 mV of trtol 1 on the nominal die
# (bisection to 1/16 mV, both conditions): 2 moves them by up to 0.30 mV at slow; 3 by 1.09 mV at slow,
# -40 C, 1.62 V, and 4 by 2.25 mV. A threshold is found to a 1 mV bracket, its midpoint within 0.5 mV.
TRTOL = 2
RESOLUTION = 1e-3

# brackets (V, or a share of a step)
OFFSET_CENTRE = 3.2e-3  # code-4 threshold less its tap: the mean of the trim bench's 1200 at slow
OFFSET_SPAN = 16e-3     # either side of it: 4.6 of their 3.44 mV sigma; a 32 mV bracket halves 5 times to 1 mV
STEP_SPAN = 4e-3        # code 7 from code 0 and the nominal step, either side: 12 % of 7 steps
RUN_DRIFT = 2e-3        # run condition: the held code's threshold moves this much at code 4 (plaquant.trim.RESET_DRIFT)
STEP_DRIFT = 0.2        # and the step within 20 % of its trim-condition value (plaquant.trim.STEP_DRIFT)

# Conversions before the first decision is read. Fewer than the trim bench's: the bisection reads every
# decision with a window for the operating point's tail (plaquant.trim.OP_TAIL), so a decision taken early
# still narrows the bracket.
WARM_TRIM = 2
WARM_RUN = 1

# ---- model -----------------------------------------------------------------------------------------------
BAND = 1e-6             # undecided band (V): the metastable row resolves 1 uV within the half period


class ModelError(RuntimeError):
    """The bench could not produce its figures."""


# ---- linearity from a sine histogram (pure) ----------------------------------------------------------------

def _codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ModelError("a record of codes must be a non-empty list")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ModelError(f"codes must be whole numbers, not {codes.dtype}")
    if codes.min() < 0 or codes.max() > TAPS:
        raise ModelError(f"a code outside 0..{TAPS} ({codes.min()} to {codes.max()})")
    return codes


def histogram_thresholds(codes, amplitude, centre):
    """{k: T_k (V)} from the code densities of a sine of known amplitude and centre (arcsine law): the share
    of samples below code k is the share of phases whose level lies below T_k, so
    T_k = centre - amplitude * cos(pi * share)."""
    codes = _codes(codes)
    if not (math.isfinite(amplitude) and amplitude > 0 and math.isfinite(centre)):
        raise ModelError(f"a sine of amplitude {amplitude!r} about {centre!r}")
    below = np.cumsum(np.bincount(codes, minlength=TAPS + 1))[:-1] / codes.size
    return {k: float(centre - amplitude * math.cos(math.pi * below[k - 1])) for k in range(1, TAPS + 1)}


def linearity(thresholds, vrefl, lsb):
    """({k: DNL_k}, {k: INL_k}) in LSB: DNL_k = (T_k+1 - T_k) / LSB - 1 for k = 1..14,
    INL_k = (T_k - (vrefl + k LSB)) / LSB for k = 1..15, with no fit."""
    if set(thresholds) != set(range(1, TAPS + 1)):
        raise ModelError(f"need the thresholds of comparators 1..{TAPS}, got {sorted(thresholds)}")
    if not all(isinstance(t, (int, float)) and math.isfinite(t) for t in thresholds.values()):
        raise ModelError("a threshold that is not a finite number")
    dnl = {k: (thresholds[k + 1] - thresholds[k]) / lsb - 1 for k in range(1, TAPS)}
    inl = {k: (thresholds[k] - (vrefl + k * lsb)) / lsb for k in range(1, TAPS + 1)}
    return dnl, inl


def missing_codes(codes):
    """The codes of 0..15 that no conversion gave."""
    counts = np.bincount(_codes(codes), minlength=TAPS + 1)
    return [code for code in range(TAPS + 1) if counts[code] == 0]


# ---- model parameters (pure) -------------------------------------------------------------------------------

def comparator_parameters(t0, t7, noise_v, vrefl=tester.VREFL, lsb=tester.LSB):
    """{k: (offset, step, noise)} in V: the line through codes 0 and 7 at code 4 less the tap, (T7 - T0) / 7."""
    out = {}
    for k in range(1, TAPS + 1):
        step = (t7[k] - t0[k]) / 7
        if not step > 0:
            raise ModelError(f"comparator {k}: code 7's threshold {t7[k]:.6f} V is not above code 0's {t0[k]:.6f} V")
        if not (math.isfinite(noise_v[k]) and noise_v[k] >= 0):
            raise ModelError(f"comparator {k}: noise {noise_v[k]!r}")
        out[k] = (t0[k] + tester.RESET_CODE * step - tester.tap_voltage(k, vrefl, lsb), step, noise_v[k])
    return out


def parameter_text(parameters, title):
    lines = [f"# {title}", f"band {BAND:.3e}"]
    lines += [f"{k} {offset:.9f} {step:.9f} {noise_v:.9f}" for k, (offset, step, noise_v) in sorted(parameters.items())]
    return "\n".join(lines) + "\n"


def interpolated_noise(at_taps):
    """{k: volts} for comparators 1..15, linear between the taps that were simulated."""
    taps = sorted(at_taps)
    if len(taps) < 2 or taps[0] != 1 or taps[-1] != TAPS:
        raise ModelError(f"noise needs the end comparators 1 and {TAPS} at least, got {taps}")
    return {k: float(np.interp(k, taps, [at_taps[t] for t in taps])) for k in range(1, TAPS + 1)}


# ---- fixture thresholds at codes 0 and 7 --------------------------------------------------------------------

class LooseFixture(trim.Fixture):
    """The trim fixture, its transient run at the model's trtol."""

    def __init__(self, header, netlist, folder, params, trtol=TRTOL):
        super().__init__(header, netlist, folder, params)
        self.ng.cmd(f"option trtol={trtol}")

    # The operating point is taken at the levels and codes of the first conversions: a bisection whose first
    # decision followed a 32 mV jump from the operating point (code 7's levels to code 0's) read above at
    # every comparator at slow, and closed on that false end.
    def condition_at(self, temp, vdd, levels, codes):
        """condition(temp, vdd) with the sources at levels {k: volts} and codes {k: code} before its operating point."""
        for k in range(1, TAPS + 1):
            if levels[k] != self.levels[k]:
                self.ng.cmd(f"alter vin{k} dc={levels[k]:.9f}")
                self.levels[k] = levels[k]
            self.codes[k] = codes[k]
        self.condition(temp, vdd)


def trim_targets(k):
    """Codes 0 and 7 at 27 C / 1.8 V: code 0 about the mean offset, code 7 seven nominal steps above it."""
    step = 1e-3 * tester.NOMINAL_STEP_MV[k]
    centre = tester.tap_voltage(k) + OFFSET_CENTRE - tester.RESET_CODE * step
    return [bisect.Target("code0", 0, lambda found: (centre - OFFSET_SPAN, centre + OFFSET_SPAN), RESOLUTION),
            bisect.Target("code7", 7, lambda found: (found["code0"] + 7 * step - STEP_SPAN,
                                                     found["code0"] + 7 * step + STEP_SPAN), RESOLUTION)]


def held_targets(t0, t7, code):
    """The held code's threshold at the run condition, about the trim condition's line through codes 0 and 7."""
    step = (t7 - t0) / 7
    centre = t0 + code * step
    span = RUN_DRIFT + abs(code - tester.RESET_CODE) * STEP_DRIFT * step
    return [bisect.Target("held", code, lambda found: (centre - span, centre + span), RESOLUTION)]


def trim_thresholds(fx):
    """(t0, t7) {k: volts} at 27 C / 1.8 V in the fixture's session."""
    ks = range(1, TAPS + 1)
    plans = {k: trim_targets(k) for k in ks}
    start = {k: 0.5 * sum(plans[k][0].bracket({})) for k in ks}
    fx.condition_at(trim.TRIM_TEMP, trim.TRIM_VDD, start, {k: 0 for k in ks})
    fx.warm(WARM_TRIM)
    found = fx.queued(plans)
    return {k: found[k]["code0"] for k in ks}, {k: found[k]["code7"] for k in ks}


def held_thresholds(fx, temp, vdd, t0, t7, codes):
    """{k: volts} at the run condition, each comparator at its held code, in the same session (and sample)."""
    ks = range(1, TAPS + 1)
    plans = {k: held_targets(t0[k], t7[k], codes[k]) for k in ks}
    fx.condition_at(temp, vdd, {k: 0.5 * sum(plans[k][0].bracket({})) for k in ks}, codes)
    fx.warm(WARM_RUN)
    found = fx.queued(plans)
    return {k: found[k]["held"] for k in ks}


def held_parameters(trim_parameters, held, codes, vrefl=tester.VREFL, lsb=tester.LSB):
    """{k: (offset, step, noise)} at the run condition: the line through the held code's threshold with the
    trim condition's step, so that the model's threshold at the held code is the fixture's."""
    out = {}
    for k, (_, step, noise_v) in trim_parameters.items():
        offset = held[k] - tester.tap_voltage(k, vrefl, lsb) - (codes[k] - tester.RESET_CODE) * step
        out[k] = (offset, step, noise_v)
    return out


# ---- noise ----------------------------------------------------------------------------------------------

# The noise deck needs its pair balanced at the operating point with vin on the ideal tap, which a mismatch
# sample's offset upsets (p and q 11 mV apart at tt): the noise is estimated on the nominal die of the run's
# corner, at the run's temperature and supply.
def nominal_header(text):
    """The sign-off header with the kit's mismatch switched off."""
    lines = text.split("\n")
    at = [i for i, line in enumerate(lines) if line.replace(" ", "").lower().startswith(".parammc_mm_switch=")]
    if len(at) != 1:
        raise ModelError(f"the header sets MC_MM_SWITCH {len(at)} times, not once")
    lines[at[0]] = ".param MC_MM_SWITCH=0"
    return "\n".join(lines)


# ---- Icarus ------------------------------------------------------------------------------------------------

def compile_model(folder, seed):
    """The model with the trim search and its harness, compiled by Icarus into folder/model.vvp."""
    image = Path(folder) / "model.vvp"
    _tool(folder, ["iverilog", "-g2012", "-o", str(image), f"-Pmodel_bench.SEED={seed}", *map(str, SOURCES)], "iverilog")
    return image


def run_model(folder, image, sequence, name="sequence"):
    """Run the compiled model on `sequence` (written to folder/NAME.txt); the output's lines."""
    path = Path(folder) / f"{name}.txt"
    path.write_text(sequence)
    return _tool(folder, ["vvp", "-n", str(image), f"+sequence={path}"], f"vvp_{name}" if name != "sequence" else "vvp").split("\n")


def _tool(folder, command, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"can't run {command[0]}: {error}") from None
    (Path(folder) / f"{log}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        tail = (done.stdout + done.stderr).strip().split("\n")[-3:]
        raise ModelError(f"{command[0]} failed (exit {done.returncode}): {' | '.join(tail)}")
    return done.stdout


def simulate(folder, seed, sequence):
    """Compile the model with the trim search and its harness, run `sequence`; the output's lines."""
    return run_model(folder, compile_model(folder, seed), sequence)


# ---- the bench ---------------------------------------------------------------------------------------------

def figures(codes, histogram, spectrum_codes, amplitude, centre, signal_bin, vrefl, lsb):
    """The bench's figures from the trim codes and the two records of codes."""
    thresholds = histogram_thresholds(histogram, amplitude, centre)
    dnl, inl = linearity(thresholds, vrefl, lsb)
    out = {"dnl_worst_lsb": trim.worst_signed(dnl.values()),
           "inl_worst_lsb": trim.worst_signed(inl.values()),
           "missing_codes": len(missing_codes(histogram)),
           "sndr_db": spectrum.sndr_db(np.asarray(spectrum_codes, dtype=float), signal_bin)}
    for k in range(1, TAPS + 1):
        out[f"threshold_{k}_mv"] = 1e3 * thresholds[k]
        out[f"code_{k}"] = codes[k]
    return out


def run(header, netlist, folder, temp, vdd, seed, params, vrefh, vrefl):
    """Figures of one run, and the CPU seconds of its parts."""
    folder = Path(folder)
    lsb = (vrefh - vrefl) / (TAPS + 1)

    # The run condition's noise estimate stands for the trim condition's too: one deck for the three taps. It runs
    # first, because libngspice holds one session at a time and the fixture keeps its own for both conditions.
    clock = cpu_seconds()
    nominal = folder / "header_nominal.spice"
    nominal.write_text(nominal_header(Path(header).read_text()))
    found = noise.taps_noise(str(nominal), netlist, str(folder), NOISE_TAPS, {k: params[k] for k in NOISE_TAPS}, temp, vdd)
    at_taps = {k: 1e-3 * found[k]["noise_mv"] for k in NOISE_TAPS}
    noise_v = interpolated_noise(at_taps)
    timing = {"noise_s": cpu_seconds() - clock}

    fx = LooseFixture(header, netlist, folder, params)
    try:
        clock = cpu_seconds()
        t0, t7 = trim_thresholds(fx)
        timing["fixture_s"] = cpu_seconds() - clock

        # the searches, at the trim condition's parameters
        clock = cpu_seconds()
        parameters = {"trim": comparator_parameters(t0, t7, noise_v, vrefl, lsb)}
        (folder / "parameters_trim.txt").write_text(parameter_text(
            parameters["trim"], "plaquant model parameters at the trim condition, from the trim fixture's codes 0 and 7 (written by plaquant.model)"))
        image = compile_model(folder, seed)
        codes = tester.read_search_run(run_model(folder, image, tester.search_sequence("parameters_trim.txt", vrefh, vrefl), "search"))
        timing["icarus_s"] = cpu_seconds() - clock

        # the run condition: each comparator's threshold at its held code (the trim condition's own line at tt)
        clock = cpu_seconds()
        if (temp, vdd) == (trim.TRIM_TEMP, trim.TRIM_VDD):
            held = {k: t0[k] + codes[k] * (t7[k] - t0[k]) / 7 for k in range(1, TAPS + 1)}
        else:
            held = held_thresholds(fx, temp, vdd, t0, t7, codes)
        timing["fixture_s"] += cpu_seconds() - clock
        timing["conversions"] = fx.conversions
    finally:
        fx.close()
    parameters["run"] = held_parameters(parameters["trim"], held, codes, vrefl, lsb)
    (folder / "parameters_run.txt").write_text(parameter_text(
        parameters["run"], "plaquant model parameters at the run condition, from the trim fixture at the held codes (written by plaquant.model)"))

    # the records, the codes held
    clock = cpu_seconds()
    histogram, amplitude, centre = tester.histogram_stimulus(vrefh, vrefl)
    sine, signal_bin = tester.spectrum_stimulus(vrefh, vrefl)
    sequence = tester.held_sequence("parameters_run.txt", codes, [histogram, sine], vrefh, vrefl)
    restored, (histogram_codes, spectrum_codes) = tester.read_model_run(run_model(folder, image, sequence),
                                                                         [len(histogram), len(sine)])
    if restored != codes:
        raise ModelError(f"the load port gave codes {restored}, not the searched {codes}")
    timing["icarus_s"] += cpu_seconds() - clock

    out = figures(codes, histogram_codes, spectrum_codes, amplitude, centre, signal_bin, vrefl, lsb)
    for k in range(1, TAPS + 1):
        offset, step, noise_k = parameters["run"][k]
        out[f"offset_{k}_mv"] = 1e3 * offset
        out[f"step_{k}_mv"] = 1e3 * step
        out[f"noise_{k}_mv"] = 1e3 * noise_k
        out[f"held_{k}_mv"] = 1e3 * held[k]
    return out, timing


def main():
    start, cpu = time.time(), cpu_seconds()
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        vrefh, vrefl = float(os.environ["SIGNOFF_VREFH"]), float(os.environ["SIGNOFF_VREFL"])
        seed = int(os.environ["SIGNOFF_SEED"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set; run it through signoff (signoff sim ... model)", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"model bench: SIGNOFF_TEMP, _VDD, _VREFH, _VREFL or _SEED is not a number ({error})", file=sys.stderr)
        return 2
    try:
        params = trim.macro_params(trim.MACRO)
        missing = [k for k in range(1, TAPS + 1) if k not in params or not {"wt", "cs_w"} <= set(params[k])]
        if missing:
            raise ModelError(f"{trim.MACRO} gives no wt and cs_w for comparators {missing}")
        out, timing = run(header, netlist, folder, temp, vdd, seed, params, vrefh, vrefl)
    except (OSError, SpiceError, trim.BenchError, bisect.BisectError, tester.TesterError, noise.NoiseError,
            spectrum.SpectrumError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"conversions = {timing['conversions']}")
    print(f"cpu_s = {cpu_seconds() - cpu:.1f}")
    print(f"# model bench, CPU seconds: fixture {timing['fixture_s']:.1f} ({timing['conversions']} conversions, trtol {TRTOL}), "
          f"noise estimate from .noise at comparators {', '.join(map(str, NOISE_TAPS))} {timing['noise_s']:.1f}, "
          f"Icarus {timing['icarus_s']:.1f}; {cpu_seconds() - cpu:.1f} s CPU, {time.time() - start:.1f} s wall in all", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
