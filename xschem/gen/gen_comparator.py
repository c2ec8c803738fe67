"""Writes xschem/comparator.sch and comparator.sym: plaquant's StrongARM comparator with its trim banks."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sheet import Sheet, symbol  # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]


def G(col, row):
    return 700 * col, 260 * row


s = Sheet("gen_comparator.py")
s.text(0, -1400, "comparator: input RC, StrongARM (NMOS lvt pair, clocked tail), series-MIM trim banks on the integration nodes p/q, NOR SR latch", 0.5)
s.text(0, -1340, "Parameters (per tap, set by the macro): wt = tail width (um): sets the pair's current, so that its overdrive, hence I/gm, the kick and the")
s.text(0, -1315, "latch-referred offset, stay alike from tap 1 (0.8 V common mode, wt 2) to tap 15 (1.5 V, wt 0.65); cs_w = side of the series MIM Cs (um), the")
s.text(0, -1290, "step's fine scale. One code moves the threshold by about (I/gm) x 2 dC/C(p), dC = Cu' (Cs/(Cs+Cx))^2, Cu' = 9.2 fF (2 x 2 um) less the off unit.")
s.text(0, -1265, "th = 1: vin above the threshold; tl = 1: below; both held while clk is low; th = tl = 0 while undecided (D6). Higher code: higher threshold.")
pins = [("vin", "i"), ("vref", "i"), ("clk", "i"), ("trim0", "i"), ("trim1", "i"), ("trim2", "i"), ("th", "o"), ("tl", "o"), ("vdd", "io"), ("vss", "io")]
for i, (p, kind) in enumerate(pins):
    s.pin(kind + "pin", -400, -1200 + 40 * i, p)
# ---- input network
s.res("RS1", *G(0, 0), 1, 2, "vin", "vin_i", "vss", "kick isolation: 1.0 kohm; with CL 1 pF the pair's 15-30 fC kick is a common-mode dip of 15-30 mV on both inputs")
s.res("RS2", *G(0, 1), 1, 2, "vref", "vref_i", "vss", "same on the tap side, so both gates dip alike whatever drives vin (0-100 ohm) or the tap")
s.mim("CL1", *G(0, 2), 22, 22, "vin_i", "vss", "1 pF: the kick draws on CL, not on the driver; tau (1 k + source) x 1 pF = 1-2.5 ns, bandwidth >= 64 MHz", MF=1)
s.mim("CL2", *G(0, 3), 22, 22, "vref_i", "vss", "1 pF, matched to CL1", MF=1)
# ---- StrongARM core
s.fet("n", "MT", *G(2, 4), "wt", 0.15, "tail", "clk", "vss", "vss", "clocked tail, W = wt: strong (2 um) at tap 1 for overdrive >= 100 mV at slow; weak (0.65 um) at tap 15 so the pair's Vov stays low", model="nfet_01v8")
s.fet("n", "M1", *G(1, 3), 10, 0.8, "p", "vin_i", "tail", "vss", "input pair, lvt: 8 um2 each, sigma(dVt) = 5.46 mV um x sqrt(2) / sqrt(8 um2) = 2.7 mV; lvt for the 0.8 V common mode at tap 1", nf=2, model="nfet_01v8_lvt")
s.fet("n", "M2", *G(3, 3), 10, 0.8, "q", "vref_i", "tail", "vss", "", nf=2, model="nfet_01v8_lvt")
s.fet("n", "M3", *G(1, 2), 4, 0.15, "on", "op", "p", "vss", "NMOS latch, lvt: the metastable point sits at 0.7 V at slow (1.62 V, -40 C), where a standard nfet is near off; W 4: 1-2 mV referred", model="nfet_01v8_lvt")
s.fet("n", "M4", *G(3, 2), 4, 0.15, "op", "on", "q", "vss", "", model="nfet_01v8_lvt")
s.fet("p", "M5", *G(1, 1), 3, 0.35, "on", "op", "vdd", "vdd", "PMOS latch, lvt (L 0.35 is its minimum): tau 37-44 ps at slow (1.62 V, -40 C), where standard devices gave 150 ps", model="pfet_01v8_lvt")
s.fet("p", "M6", *G(3, 1), 3, 0.35, "op", "on", "vdd", "vdd", "", model="pfet_01v8_lvt")
s.fet("p", "MR1", *G(1, 0), 0.42, 0.15, "on", "clk", "vdd", "vdd", "reset: smallest pfet; resets 20 fF in 0.2 ns against a 5 ns phase", model="pfet_01v8")
s.fet("p", "MR2", *G(3, 0), 0.42, 0.15, "op", "clk", "vdd", "vdd", "", model="pfet_01v8")
s.fet("p", "MR3", *G(2, 0), 0.42, 0.15, "p", "clk", "vdd", "vdd", "reset of the integration nodes (no memory of the last decision)", model="pfet_01v8")
s.fet("p", "MR4", *G(2, 1), 0.42, 0.15, "q", "clk", "vdd", "vdd", "", model="pfet_01v8")
# ---- trim banks: vin side on p (unit in when trim = 1, gate tb), vref side on q (unit in when trim = 0, gate trim)


def bank(side, node, row, gates, note):
    s.mim(f"CS_{side}", *G(0, row), "cs_w", "cs_w", node, f"x{side}", "series MIM Cs (cs_w x cs_w um, 17 fF at 2.8): attenuates the bank by (Cs/(Cs+Cx))^2 ~ 0.04, so a 9.2 fF unit moves p by 0.4 fF" if side == "p" else "", MF=1)
    s.mim(f"CSH_{side}", *G(1, row), 3.6, 3.6, f"x{side}", "vss", "shunt 28 fF: sets Cx (with the units) so the 7 units bend the step by +-15 % about its mean (end steps 1.3 x the middle)" if side == "p" else "", MF=1)
    for b, mf in enumerate((1, 2, 4)):
        s.mim(f"CU{b}_{side}", *G(2 + b, row), 2, 2, f"x{side}", f"b{side}{b}", f"bit {b}: {mf} x the smallest drawable MIM (2 x 2 um, 9.2 fF); copies by MF give exact binary weights" if side == "p" and b == 0 else "", MF=mf)
        s.fet("p", f"MS{b}_{side}", *G(2 + b, row + 1), mf, 0.15, f"b{side}{b}", gates[b], "vdd", "vdd", "switch to vdd: x only falls below vdd, so an off switch (gate vdd) never conducts; W 1 um per unit: R C < 40 ps" if side == "p" and b == 0 else "", model="pfet_01v8")
    s.fet("p", f"MX_{side}", *G(1, row + 1), 0.42, 0.15, f"x{side}", "clk", "vdd", "vdd", "ties x to vdd with the reset, so Cs starts each decision at 0 V" if side == "p" else "", model="pfet_01v8")
    s.text(*G(0, row - 0.5), note)


bank("p", "p", 6, ["tb0", "tb1", "tb2"], "vin-side bank on p: units in for trim bits = 1 (more load on p: higher threshold)")
bank("q", "q", 9, ["trim0", "trim1", "trim2"], "vref-side bank on q: units in for trim bits = 0, so the total load does not change with code")
# ---- code inverters
for b in range(3):
    s.fet("n", f"MCN{b}", *G(5 + b % 2, 6 + 2 * (b // 2) + 1), 0.42, 0.15, f"tb{b}", f"trim{b}", "vss", "vss", "code inverter: static, smallest devices" if b == 0 else "", model="nfet_01v8")
    s.fet("p", f"MCP{b}", *G(5 + b % 2, 6 + 2 * (b // 2)), 0.84, 0.15, f"tb{b}", f"trim{b}", "vdd", "vdd", "", model="pfet_01v8")
# ---- output inverters and NOR SR latch
s.fet("n", "MIN1", *G(4, 1), 0.42, 0.15, "sn", "on", "vss", "vss", "", model="nfet_01v8")
s.fet("p", "MIP1", *G(4, 0), 1.26, 0.15, "sn", "on", "vdd", "vdd", "inverters on on/op: p 3 x n puts the trip point above the 0.7-0.9 V metastable level, so an undecided comparator reads 0/0", model="pfet_01v8")
s.fet("n", "MIN2", *G(4, 3), 0.42, 0.15, "sp", "op", "vss", "vss", "", model="nfet_01v8")
s.fet("p", "MIP2", *G(4, 2), 1.26, 0.15, "sp", "op", "vdd", "vdd", "", model="pfet_01v8")
s.fet("n", "MNA", *G(5, 2), 0.42, 0.15, "th", "sp", "vss", "vss", "th = NOR(sp, tl)", model="nfet_01v8")
s.fet("n", "MNB", *G(5, 3), 0.42, 0.15, "th", "tl", "vss", "vss", "", model="nfet_01v8")
s.fet("p", "MPA", *G(5, 0), 1.26, 0.15, "n1", "sp", "vdd", "vdd", "NOR pull-ups in series: 3 x n each; both inputs 0 (reset) holds", model="pfet_01v8")
s.fet("p", "MPB", *G(5, 1), 1.26, 0.15, "th", "tl", "n1", "vdd", "", model="pfet_01v8")
s.fet("n", "MNC", *G(6, 2), 0.42, 0.15, "tl", "sn", "vss", "vss", "tl = NOR(sn, th)", model="nfet_01v8")
s.fet("n", "MND", *G(6, 3), 0.42, 0.15, "tl", "th", "vss", "vss", "", model="nfet_01v8")
s.fet("p", "MPC", *G(6, 0), 1.26, 0.15, "n2", "sn", "vdd", "vdd", "", model="pfet_01v8")
s.fet("p", "MPD", *G(6, 1), 1.26, 0.15, "tl", "th", "n2", "vdd", "", model="pfet_01v8")
s.write(OUT / "comparator.sch")
symbol(OUT / "comparator.sym", "comparator", [(p, "in") for p, k in pins if k == "i"],
       [(p, {"o": "out", "io": "inout"}[k]) for p, k in pins if k != "i"], params=[("wt", "1.0"), ("cs_w", "2.8")])

