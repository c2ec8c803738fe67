# ------------------------------------------------------------------
# gen_ladder.py   writes the ladder's schematic and symbol
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sheet import Sheet, symbol  # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]

pins = ["vrefh", "vrefl"] + [f"t{k}" for k in range(1, 16)] + ["vss"]
s = Sheet("gen_ladder.py", "reference ladder", (0, -1460))
s.text(0, -1340, "Segment W 5.73 L 2.8: 232 ohm at tt (head 59 + body 174). 16 x 232 = 3.7 kohm: 0.17 mW at 0.8 V (budget 0.2 mW);")
s.text(0, -1310, "mid-tap Thevenin 4 R = 0.93 kohm (budget 1 kohm). Matching: body 2.06 %um/sqrt(WL) = 0.51 %, head 6.3 %um/sqrt(W) = 2.6 % of 59 ohm,")
s.text(0, -1280, "so sigma(R)/R = 0.77 % and a mid tap's sigma = 0.1 V x 0.77 % = 0.77 mV (40 samples: 0.85 mV at worst; budget 1 mV). Bodies, MIM bottoms on vss.")
for i, p in enumerate(pins):
    s.pin("iopin", -400, -1200 + 40 * i, p)
# segments: R16 (vrefh-t15) at the top ... R1 (t1-vrefl) at the bottom, in one column
nodes = ["vrefl"] + [f"t{k}" for k in range(1, 16)] + ["vrefh"]
x = 200
for i in range(16, 0, -1):
    y = -1100 + (16 - i) * 120
    s.res(f"R{i}", x, y, 5.73, 2.8, nodes[i], nodes[i - 1], "vss",
          "segment: 232 ohm, sigma 0.77 %" if i in (16, 8, 1) else "")
s.res("RD1", x, -1250, 5.73, 2.8, "vrefh", "vrefh", "vss",
      "dummy: same as a segment, shorted, so the end segments see the same neighbours")
s.res("RD2", x, -1100 + 16 * 120, 5.73, 2.8, "vrefl", "vrefl", "vss", "dummy at the vrefl end")
for k in range(1, 16):
    y = -1100 + (16 - k) * 120 + 60
    s.mim(f"C{k}", 900, y, 20, 20, f"t{k}", "vss",
          "tap decap 20 x 20 um = 0.82 pF: holds the tap against the comparator's (filtered) kick; with 0.93 kohm, tau 0.8 ns"
          if k == 8 else "")
s.write(OUT / "ladder.sch")
symbol(OUT / "ladder.sym", "ladder", [], [(p, "inout") for p in pins])
