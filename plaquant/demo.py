# ------------------------------------------------------------------
# demo.py   whole macro converting a sine at typical
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from plaquant import post
from plaquant import spectrum as sp


def find_run(folder):
    """The sine run folder under folder: the one and only .../sine/... holding dout.dat."""
    folder = Path(folder)
    if not folder.is_dir():
        raise post.PostError(f"{folder}: no such folder (run signoff sim ... sine --out {folder} first)")
    runs = sorted(path.parent for path in folder.rglob("dout.dat") if "sine" in path.parts)
    if not runs:
        raise post.PostError(f"{folder}: no sine run with a dout.dat under it")
    if len(runs) > 1:
        raise post.PostError(f"{folder}: {len(runs)} sine runs under it ({', '.join(map(str, runs))}); give one")
    return runs[0]


def plot(codes, vin, figures, vrefh, vrefl, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lsb = (vrefh - vrefl) / post.LSB_COUNT
    n = np.arange(codes.size)
    p = sp.one_sided_power(codes - np.mean(codes))
    p_db = 10 * np.log10(np.maximum(p, 1e-30) / p[post.SINE_BIN])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 6.0), dpi=100)
    top.plot(n, vin, ".", ms=3, color="0.5", label="vin at the sampling edge")
    top.step(n, vrefl + (codes + 0.5) * lsb, where="mid", lw=1.0, color="C0", label="codes, vrefl + (code + 1/2) LSB")
    top.set_xlabel("sample")
    top.set_ylabel("V")
    top.set_title(f"plaquant, whole macro (schematic, extracted encoder), tt, 100 MS/s: SNDR {figures['sndr_db']:.1f} dB, "
                  f"{figures['power_mw']:.2f} mW", fontsize=9)
    top.legend(fontsize=8, loc="upper right")
    bins = np.arange(p_db.size)
    bottom.vlines(bins[1:], -120, p_db[1:], lw=1.0)
    bottom.set_ylim(-80, 5)
    bottom.set_xlabel("bin (f_s / 128); signal in bin 13")
    bottom.set_ylabel("dB to the signal")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if not argv or len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    png = Path(argv[1]) if len(argv) == 2 else Path("build/demo/sine.png")
    try:
        run = find_run(argv[0])
        figures = post.post_sine(run)
        codes, vin = post.sine_record(run)
        table = post.read_wrdata(run / "dout.dat", ["v(vrefh)", "v(vrefl)"])
        vrefh, vrefl = float(np.median(table["v(vrefh)"])), float(np.median(table["v(vrefl)"]))
    except (post.PostError, ValueError) as error:
        print(f"plaquant.demo: {error}", file=sys.stderr)
        return 1
    print(f"run: {run}")
    print(f"codes ({codes.size}):")
    for row in range(0, codes.size, 16):
        print("  " + " ".join(f"{int(c):2d}" for c in codes[row:row + 16]))
    print(post.format_figures(figures))
    plot(codes, vin, figures, vrefh, vrefl, png)
    print(f"plot: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
