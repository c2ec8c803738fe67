# ------------------------------------------------------------------
# gen_encoder.py   writes the encoder's schematics and symbols
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# gen_encoder.py   writes the encoder's schematics and symbols
# ------------------------------------------------------------------
# The encoder is drawn by layout/encoder.tcl; its extraction carries the wires, so these schematics hold
# devices only (LVS refuses ideal elements). Sizes change here and in the layout together.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sheet import Sheet, symbol  # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]


def P(name):
    return OUT / name


# ------------------------------------------------------------------ sizes (the layout draws the same)
# A device wider than the layout's row tile takes (0.85 um) is drawn as nf fingers side by side.
S = dict(
    in_w=0.64, foot_w=0.84, pre_w=1.0, kp_w=0.42, kp_l=0.5, ki_n=0.84, ki_p=1.26,
    or_w=0.84, ofoot_w=4.0, opre_w=1.0, col_ki_n=0.5, col_ki_p=0.64,
    det_n=2.0, det_p=0.84, na_p4=1.0, na_p5=12.0, na_n=5.0, no_p=1.0, no_p7=3.0, no_n=2.0, po_p=6.0, po_n=3.5,
)
N = 2  # replica copies of row 10: with 3 the encoder finished 2.05 ns after clk fell at slow (budget 2.0 ns)


def gray(k):
    return k ^ (k >> 1)


# ================================================================== enc_row
row_pins = symbol(P("enc_row.sym"), "enc_row",
                  [("a", "in"), ("b", "in"), ("phi", "in")],
                  [("r", "inout"), ("rb", "out"), ("vdd", "inout"), ("vss", "inout")])
s = Sheet("gen_encoder.py", "one dynamic AND-plane row", (-400, -960))
y0 = -600
for i, (p, kind) in enumerate([("a", "ipin"), ("b", "ipin"), ("phi", "ipin"), ("r", "iopin"), ("rb", "opin"),
                               ("vdd", "iopin"), ("vss", "iopin")]):
    s.pin(kind, -400, y0 + 40 * i, p)
s.text(-400, -860, "phi low: precharge (foot off); phi high: evaluate. A weak keeper holds the row high when no input is on,", 0.25)
s.text(-400, -835, "so the clock may stop. rb (the keeper's inverter) is a port: the replica copies chain through it.", 0.25)
s.nmos("MNA", 100, -300, S["in_w"], 0.15, "r", "a", "f", "input tl_k: 0.64 um; at 0.42 the extracted encoder finished 2.57 ns after clk fell at slow (budget 2.0 ns)")
s.nmos("MNB", 100, -150, S["in_w"], 0.15, "r", "b", "f", "input th_k+1: as MNA, so either input pulls the row down alike")
s.nmos("MNF", 100, 0, S["foot_w"], 0.15, "f", "phi", "vss", "foot: 2x an input, the stack pulls nearly as one device; off while phi is low")
s.pmos("MPP", 100, -500, S["pre_w"], 0.15, "r", "phi", "vdd", "precharge: 1.0 um, so R1 and the rows are up sooner and phi_and rises sooner", nf=2)
s.pmos("MPK", 700, -500, S["kp_w"], S["kp_l"], "r", "rb", "vdd",
       "keeper: L = 0.5 um, ~20 uA against the input stack's ~130 uA (tt, row at vdd/2); holds through the 1 us stop at ff, 85 C")
s.nmos("MKN", 700, -150, S["ki_n"], 0.15, "rb", "r", "vss", "keeper inverter: n 0.84, p 1.26, switching a little below vdd/2; in a replica copy")
s.pmos("MKP", 700, -300, S["ki_p"], 0.15, "rb", "r", "vdd", "it is the chain's inverter, sized for the drawn chain's ~5 fF (0.5/0.64 was 270 ps a stage at slow)", nf=2)
s.write(P("enc_row.sch"))

# ================================================================== enc_col
col_pins = symbol(P("enc_col.sym"), "enc_col",
                  [(f"r{i}", "in") for i in range(8)] + [(f"x{i}", "in") for i in range(1, N + 1)] + [("phi", "in")],
                  [("gb", "inout"), ("vdd", "inout"), ("vss", "inout")])
s = Sheet("gen_encoder.py", "one dynamic OR-plane column", (-400, -1060))
for i, p in enumerate([f"r{i}" for i in range(8)] + [f"x{i}" for i in range(1, N + 1)] + ["phi"]):
    s.pin("ipin", -400, -700 + 40 * i, p)
for i, p in enumerate(["gb", "vdd", "vss"]):
    s.pin("iopin", -400, -700 + 40 * (12 + i), p)
s.text(-400, -960, "phi (phi_or) low: precharge; high: evaluate. Keeper as in the rows.", 0.25)
s.text(-400, -935, "x1, x2: the replica copies of row 10 (Gray 1111) continue the column and carry their OR gates here, in the", 0.25)
s.text(-400, -910, "column's own node and foot, as row 10's do. A copy is always low while phi_or is high (phi_or rises after the", 0.25)
s.text(-400, -885, "last copy has fallen, and falls with phi_and before they precharge), so the column stays NOR of its 8 rows.", 0.25)
for i in range(8):
    s.nmos(f"MN{i}", 100 + 250 * (i % 4), -300 + 200 * (i // 4), S["or_w"], 0.15, "gb", f"r{i}", "fo",
           "OR device: 0.84 um, the column (~30 fF with its route) to 10 % ~270 ps after phi_or at tt; a light gate on the rows" if i == 0 else "")
for i in range(1, N + 1):
    s.nmos(f"MX{i}", 100 + 250 * (i - 1), 150, S["or_w"], 0.15, "gb", f"x{i}", "fo",
           "replica copies' OR gates: the same device" if i == 1 else "")
s.nmos("MNF", 100, 400, S["ofoot_w"], 0.15, "fo", "phi", "vss", "foot: 4 um, shared by the column, for the drawn foot node (~15 fF)", nf=2)
s.pmos("MPP", 100, -550, S["opre_w"], 0.15, "gb", "phi", "vdd", "precharge: the column up within phi_or's low time")
s.pmos("MPK", 1200, -550, S["kp_w"], S["kp_l"], "gb", "gbk", "vdd", "keeper as the rows'; its inverter n 0.5, p 0.64")
s.nmos("MKN", 1200, -200, S["col_ki_n"], 0.15, "gbk", "gb", "vss", "")
s.pmos("MKP", 1200, -350, S["col_ki_p"], 0.15, "gbk", "gb", "vdd", "")
s.write(P("enc_col.sch"))


# ================================================================== OR-gate loads (replica copies and R1)
def or_loads(s, n, x, y):
    """n OR devices on R1, drain and source at vss: the most gate charge a row's OR gate takes (its column
    and foot discharged in the last cycle), so R1 stays the slowest precharge."""
    for i in range(n):
        s.nmos(f"MO{i + 1}", x + 250 * i, y, S["or_w"], 0.15, "vss", "r", "vss",
               "OR gate load: the same device as in enc_col, drain and source at vss as on a column discharged in the last cycle" if i == 0 else f"OR gate load {i + 1} of 4")


# ================================================================== enc_r1
r1_pins = symbol(P("enc_r1.sym"), "enc_r1",
                 [("phi", "in")],
                 [("r", "inout"), ("rb", "out"), ("vdd", "inout"), ("vss", "inout")])
s = Sheet("gen_encoder.py", "precharge replica row R1", (-400, -960))
for i, (p, kind) in enumerate([("phi", "ipin"), ("r", "iopin"), ("rb", "opin"), ("vdd", "iopin"), ("vss", "iopin")]):
    s.pin(kind, -400, -600 + 40 * i, p)
s.text(-400, -860, "Both inputs on join the foot node to the row, so R1 charges the most a row ever charges: the slowest precharge.", 0.25)
s.text(-400, -835, "Clocked by ~clk_enc; a detector in enc_gen reads R1 for phi_and's NAND; rb only serves R1's own keeper.", 0.25)
s.inst("enc_row", "XR", 200, -300, row_pins,
       dict(a="vdd", b="vdd", phi="phi", r="r", rb="rb", vdd="vdd", vss="vss"),
       "the row itself, both inputs at vdd")
or_loads(s, 4, 600, 300)
s.write(P("enc_r1.sch"))

# ================================================================== enc_gen
gen_pins = symbol(P("enc_gen.sym"), "enc_gen",
                  [("clk_enc", "in")],
                  [("phi_and", "out"), ("phi_or", "out")] + [(f"c{i}", "inout") for i in range(1, N + 1)] +
                  [("vdd", "inout"), ("vss", "inout")])
s = Sheet("gen_encoder.py", "replica-row generator", (-400, -1160))
for i, (p, kind) in enumerate([("clk_enc", "ipin"), ("phi_and", "opin"), ("phi_or", "opin")] +
                              [(f"c{i}", "iopin") for i in range(1, N + 1)] + [("vdd", "iopin"), ("vss", "iopin")]):
    s.pin(kind, -400, -600 + 40 * i, p)
s.text(-400, -1060, "phi_and = NAND(clk_enc, ~R1): it falls one gate after clk_enc rises (clk falls), the rows and copies precharge, and it", 0.25)
s.text(-400, -1035, "rises again once R1 (a row with both inputs on, clocked by ~clk_enc: the slowest precharge) is up past its detector.", 0.25)
s.text(-400, -1010, "The copies of row 10 then evaluate: copy 1's gate is at vdd, copy 2's is driven by copy 1's keeper inverter.", 0.25)
s.text(-400, -985, "phi_or = AND(~last copy, phi_and): it rises when the last copy has fallen, and falls with phi_and so that the", 0.25)
s.text(-400, -960, "columns stop evaluating as the rows start to precharge. N = 2 copies; c1, c2 carry their OR gates in enc_col.", 0.25)
s.text(-400, -935, "The copies sit at the far end of the phi_and line, the generator's NAND at its near end.", 0.25)
# ~clk_enc for R1
s.pmos("MP1", 100, -700, 0.84, 0.15, "clkb", "clk_enc", "vdd", "~clk_enc for R1's precharge and foot (~3 fF)")
s.nmos("MN1", 100, -550, 0.64, 0.15, "clkb", "clk_enc", "vss", "0.64: clkb's fall starts R1's precharge, so it is on phi_and's path")
s.inst("enc_r1", "XPRE", 700, -650, r1_pins, dict(phi="clkb", r="r1", rb="r1b", vdd="vdd", vss="vss"),
       "R1: precharges while clk_enc is high, evaluates (falls) while it is low")
# ~R1 detector on R1's node: one stage to the NAND
s.pmos("MP2", 100, -350, S["det_p"], 0.15, "d2", "r1", "vdd", "~R1 detector: its ~3 fF on R1 keeps R1 slower to precharge than any row")
s.nmos("MN2", 100, -200, S["det_n"], 0.15, "d2", "r1", "vss", "n 2.0: pulls the NAND's input (~25 fF) down soon after R1 is up")
# NAND2(clk_enc, d2) drives phi_and directly: one stage from clk_enc, so the rows start precharging about when R1 does
s.pmos("MP4", 900, -350, S["na_p4"], 0.15, "phi_and", "clk_enc", "vdd",
       "holds phi_and high while clk is high (R1 then discharged): small")
s.pmos("MP5", 1200, -350, S["na_p5"], 0.15, "phi_and", "d2", "vdd",
       "phi_and's rise once R1 has precharged: 12 um for the drawn line (~38 fF) and 18 rows' gates", nf=8)
s.nmos("MN4", 900, -200, S["na_n"], 0.15, "phi_and", "clk_enc", "na",
       "series pull-downs: phi_and falls one gate after clk_enc; clk_enc, the late input, on top", nf=2)
s.nmos("MN5", 900, -50, S["na_n"], 0.15, "na", "d2", "vss", nf=2)
# copies
prev = "vdd"
for i in range(1, N + 1):
    s.inst("enc_row", f"XC{i}", 300 + 500 * (i - 1), 200, row_pins,
           dict(a=prev, b="vss", phi="phi_and", r=f"c{i}", rb=f"c{i}b", vdd="vdd", vss="vss"),
           f"copy {i} of row 10 (enc_row, b grounded): gate at vdd" if i == 1 else f"copy {i}: gate from copy {i - 1}'s keeper inverter")
    prev = f"c{i}b"
# phi_or = AND(cNb, phi_and)
s.pmos("MP6", 100, 600, S["no_p"], 0.15, "pc", prev, "vdd", "NAND(~last copy, phi_and): the last copy's keeper inverter fires it")
s.pmos("MP7", 350, 600, S["no_p7"], 0.15, "pc", "phi_and", "vdd", "3 um: phi_or falls soon after phi_and", nf=2)
s.nmos("MN6", 100, 750, S["no_n"], 0.15, "pc", prev, "nb",
       "series pull-downs 2 um: the drawn chain left the margin 340 ps at fast, so the gate may be quick")
s.nmos("MN7", 100, 900, S["no_n"], 0.15, "nb", "phi_and", "vss")
s.pmos("MP8", 700, 600, S["po_p"], 0.15, "phi_or", "pc", "vdd", "phi_or driver: 4 columns' precharge and feet and the drawn line (~12 fF)", nf=4)
s.nmos("MN8", 700, 750, S["po_n"], 0.15, "phi_or", "pc", "vss", nf=2)
s.write(P("enc_gen.sch"))

# ================================================================== encoder
enc_left = [(f"th{k}", "in") for k in range(1, 16)] + [(f"tl{k}", "in") for k in range(1, 16)] + [("clk_enc", "in")]
enc_right = [(f"gb{j}", "out") for j in range(4)] + [("vdd", "inout"), ("vss", "inout")]
symbol(P("encoder.sym"), "encoder", enc_left, enc_right)
s = Sheet("gen_encoder.py", "dynamic NOR-NOR encoder planes", (-800, -1760))
for i, (p, d) in enumerate(enc_left):
    s.pin("ipin", -800, -1400 + 30 * i, p)
for i, (p, d) in enumerate(enc_right):
    s.pin("opin" if p.startswith("gb") else "iopin", -800, -1400 + 30 * (len(enc_left) + i), p)
s.text(-800, -1650, "AND plane: row k (1..14) = NOR(tl_k, th_k+1), row 0 = NOR(th_1), row 15 = NOR(tl_15): row k is high", 0.25)
s.text(-800, -1625, "alone when T_k < vin < T_k+1. OR plane: column j = NOR of the rows whose Gray code k^(k>>1) has bit j;", 0.25)
s.text(-800, -1600, "gbj = ~g_j. Drawn by layout/encoder.tcl: 16 row tiles at a 3.7 um pitch, R1 and the phi_and NAND at the", 0.25)
s.text(-800, -1575, "near (bottom) end of the phi_and line, the two replica copies (the same row tile, their OR gates in the columns)", 0.25)
s.text(-800, -1550, "at its far (top) end beside the column ends and the phi_or driver. No wire here: the extraction carries it.", 0.25)
for k in range(16):
    a = "vss" if k == 0 else f"tl{k}"
    b = "vss" if k == 15 else f"th{k + 1}"
    note = ""
    if k == 0:
        note = "row 0 = NOR(th1): input a grounded (dummy)"
    elif k == 15:
        note = "row 15 = NOR(tl15): input b grounded (dummy)"
    s.inst("enc_row", f"XR{k}", 200 + 400 * (k % 4), -1300 + 250 * (k // 4), row_pins,
           dict(a=a, b=b, phi="phi_and", r=f"row{k}", rb=f"row{k}b", vdd="vdd", vss="vss"), note)
for j in range(4):
    rows = [k for k in range(16) if gray(k) >> j & 1]
    conn = {f"r{i}": f"row{k}" for i, k in enumerate(rows)}
    conn.update({f"x{i}": f"c{i}" for i in range(1, N + 1)})
    conn.update(phi="phi_or", gb=f"gb{j}", vdd="vdd", vss="vss")
    s.inst("enc_col", f"XCOL{j}", 200 + 400 * j, -100, col_pins, conn,
           f"column {j}: rows " + " ".join(map(str, rows)))
s.inst("enc_gen", "XGEN", 200, 300, gen_pins, dict(clk_enc="clk_enc", phi_and="phi_and", phi_or="phi_or",
                                                   vdd="vdd", vss="vss", **{f"c{i}": f"c{i}" for i in range(1, N + 1)}),
       "replica-row generator; c1, c2: the copies, whose OR gates sit in the four columns")
s.write(P("encoder.sch"))
