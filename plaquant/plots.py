# ------------------------------------------------------------------
# plots.py   the datasheet's curves from sign-off runs
# ------------------------------------------------------------------
"""usage: python3 -m plaquant.plots RUNS [OUT]

RUNS is a folder of sign-off runs (build/signoff/plaquant after `make check`, or a `signoff sim --out`
folder); OUT (default build/plots) gets linearity.png, model_spectrum.png, transfer.png and
encoder_clocks.png. A plot whose runs are missing is an error."""

import re
import sys
from pathlib import Path

import numpy as np

from plaquant import model, post, tester
from plaquant import spectrum as sp

TAPS = tester.TAPS
VREFH = tester.VREFL + (TAPS + 1) * tester.LSB   # 1.55 V, every corner's
DPI = 100
CLOCK_WINDOW = (100e-9, 125e-9)   # two and a half encoder cycles, well after the start and before the clock stop
CLOCKS = [("v(clk)", "clk"), ("v(xenc.phi_and)", "phi_and"), ("v(xenc.row10)", "row 10"),
          ("v(xenc.c1)", "replica copy 1"), ("v(xenc.phi_or)", "phi_or"), ("v(gb0)", "OR column 0"),
          ("v(clk_lat)", "clk_lat")]


class PlotError(RuntimeError):
    """A plot's runs are missing or unreadable."""


def _runs(root, bench, pattern, name):
    found = sorted(p for p in Path(root).rglob(name) if p.parent.parent.name == bench and re.fullmatch(pattern, p.parent.name))
    if not found:
        raise PlotError(f"{root}: no {bench} run matching {pattern} with a {name}")
    return found


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ---- DNL and INL over the mismatch samples -------------------------------------------------------------------

def model_thresholds(log):
    """{k: volts} from a model run's command.log (threshold_k_mv = X)."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"threshold_(\d+)_mv = (\S+)", line.strip())
        if match:
            values[int(match[1])] = 1e-3 * float(match[2])
    if sorted(values) != list(range(1, TAPS + 1)):
        raise PlotError(f"{log}: thresholds of comparators {sorted(values)}, not 1..{TAPS}")
    return values


def linearity_plot(root, png, corner="slow"):
    logs = _runs(root, "model", rf"{corner}_sample_\d+", "command.log")
    fig, (top, bottom) = _pyplot().subplots(2, 1, figsize=(7.0, 5.5), dpi=DPI, sharex=True)
    for log in logs:
        dnl, inl = model.linearity(model_thresholds(log), tester.VREFL, tester.LSB)
        top.plot(sorted(dnl), [dnl[c] for c in sorted(dnl)], ".-", lw=0.5, ms=2, color="C0", alpha=0.5)
        bottom.plot(sorted(inl), [inl[k] for k in sorted(inl)], ".-", lw=0.5, ms=2, color="C1", alpha=0.5)
    for axis, name in ((top, "DNL (LSB)"), (bottom, "INL (LSB)")):
        axis.axhline(0.6, color="0.4", ls="--", lw=0.8)
        axis.axhline(-0.6, color="0.4", ls="--", lw=0.8)
        axis.set_ylim(-0.7, 0.7)
        axis.set_ylabel(name)
    top.set_title(f"plaquant after trim, {len(logs)} mismatch samples at {corner} (model; limits ±0.6 LSB)", fontsize=9)
    bottom.set_xlabel("code (DNL) or threshold (INL)")
    bottom.set_xticks(range(1, TAPS + 1))
    _save(fig, png)
    return len(logs)


# ---- the model's spectrum ----------------------------------------------------------------------------------

def spectrum_plot(root, png, run=r"tt_sample_1"):
    (log,) = _runs(root, "model", run, "vvp.log")[:1]
    histogram, _, _ = tester.histogram_stimulus(VREFH, tester.VREFL)
    sine, signal_bin = tester.spectrum_stimulus(VREFH, tester.VREFL)
    _, (_, codes) = tester.read_model_run(log.read_text().splitlines(), [len(histogram), len(sine)])
    codes = np.asarray(codes, dtype=float)
    p = sp.one_sided_power(codes - codes.mean())
    p_db = 10 * np.log10(np.maximum(p, 1e-30) / p[signal_bin])
    sndr = sp.sndr_db(codes, signal_bin)
    fig, axis = _pyplot().subplots(figsize=(7.0, 3.5), dpi=DPI)
    bins = np.arange(1, p_db.size)
    axis.vlines(bins * 100.0 / len(codes), -140, p_db[1:], lw=0.5)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("MHz (100 MS/s)")
    axis.set_ylabel("dB to the signal")
    axis.set_title(f"plaquant model, {log.parent.name}: −0.5 dBFS at {signal_bin * 100.0 / len(codes):.3f} MHz, "
                   f"{len(codes)} samples, SNDR {sndr:.2f} dB", fontsize=9)
    _save(fig, png)
    return sndr


# ---- a measured transfer curve ---------------------------------------------------------------------------

def transfer_plot(root, png, run=r"tt"):
    (folder,) = [p.parent for p in _runs(root, "ramp", run, "dout.dat")][:1]
    table = post.read_wrdata(folder / "dout.dat", ["v(clk)", "v(vin)", "v(vdd)", "v(vrefh)", "v(vrefl)"] + post.DOUT)
    _, codes, _, vin = post.conversions(table, post.SETTLE)
    vrefh, vrefl = float(np.median(table["v(vrefh)"])), float(np.median(table["v(vrefl)"]))
    lsb = (vrefh - vrefl) / post.LSB_COUNT
    fig, axis = _pyplot().subplots(figsize=(7.0, 4.0), dpi=DPI)
    axis.step(vin, codes, where="post", lw=1.0, label="dout (whole macro, reset trim codes)")
    ideal = np.clip(np.floor((vin - vrefl) / lsb + 1e-9), 0, 15)
    axis.step(vin, ideal, where="post", lw=0.8, ls="--", color="0.5", label="ideal, thresholds vrefl + k × 50 mV")
    axis.set_xlabel("vin at the sampling edge (V)")
    axis.set_ylabel("code")
    axis.set_yticks(range(0, 16))
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"plaquant transfer, {folder.name}, 100 MS/s slow ramp: {codes.size} conversions "
                   "(schematic, extracted encoder)", fontsize=9)
    _save(fig, png)
    return codes.size


# ---- the encoder's clocks ----------------------------------------------------------------------------------

def clocks_plot(root, png, run=r"tt(_temp_-?\d+)?", window=CLOCK_WINDOW):
    (folder,) = [p.parent for p in _runs(root, "encoder", run, "clocks.dat")][:1]
    table = post.read_wrdata(folder / "clocks.dat", [name for name, _ in CLOCKS])
    t = table["time"]
    inside = (t >= window[0]) & (t <= window[1])
    if inside.sum() < 10:
        raise PlotError(f"{folder / 'clocks.dat'}: {inside.sum()} points within {window}")
    vdd = float(np.max(table["v(clk)"]))
    fig, axis = _pyplot().subplots(figsize=(7.0, 5.0), dpi=DPI)
    for row, (name, label) in enumerate(CLOCKS):
        offset = -row * 1.3 * vdd
        axis.plot(1e9 * t[inside], table[name][inside] + offset, lw=1.0)
        axis.text(1e9 * window[0] - 0.3, offset + 0.3 * vdd, label, ha="right", fontsize=8)
    axis.set_yticks([])
    axis.set_xlim(1e9 * window[0], 1e9 * window[1])
    axis.set_xlabel("ns")
    axis.set_title(f"plaquant encoder clocks, {folder.name} (extracted encoder, real clock generator)", fontsize=9)
    fig.subplots_adjust(left=0.2)
    _save(fig, png, tight=False)
    return int(inside.sum())


def _save(fig, png, tight=True):
    if tight:
        fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    _pyplot().close(fig)


PLOTS = {"linearity.png": linearity_plot, "model_spectrum.png": spectrum_plot, "transfer.png": transfer_plot,
         "encoder_clocks.png": clocks_plot}


def main(argv):
    if not 1 <= len(argv) <= 2:
        print(__doc__, file=sys.stderr)
        return 2
    root, out = Path(argv[0]), Path(argv[1] if len(argv) == 2 else "build/plots")
    if not root.is_dir():
        print(f"plaquant.plots: {root}: no such folder", file=sys.stderr)
        return 1
    status = 0
    for name, plot in PLOTS.items():
        try:
            result = plot(root, out / name)
            print(f"{out / name}: {result}")
        except (PlotError, post.PostError, tester.TesterError, ValueError) as error:
            print(f"plaquant.plots: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
