# ------------------------------------------------------------------
# sheet.py   schematic writer for the generated leaf cells
# ------------------------------------------------------------------

from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Junction areas and perimeters of the kit's MOSFET symbols, from W and nf (xschem evaluates them).
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0')


class Sheet:
    """One schematic. Every pin of every device gets a label; two different nets on one point are refused."""

    def __init__(self, generator, title, at=(-400, -1500)):
        self.lines = []
        self.n = 0
        self.pos = {}
        self.generator, self.title, self.at = generator, title, at

    def _claim(self, x, y, net, what):
        """Give the point (x, y) to net; a second net there would short the two in xschem."""
        key = (round(x, 3), round(y, 3))
        if key in self.pos and self.pos[key] != net:
            raise SystemExit(f"{what} collision at {key}: {self.pos[key]} / {net}")
        self.pos[key] = net
        self.n += 1

    def lab(self, x, y, net):
        self._claim(x, y, net, "label")
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} sig_type=std_logic lab={net}}}")

    def text(self, x, y, s, size=0.25):
        s = s.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet(self, kind, name, x, y, W, L, d, g, s, b, note, nf=1, model=None):
        model = model or ("nfet_01v8" if kind == "n" else "pfet_01v8")
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\nnf={nf}\nmult=1\n"
                          f"{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n}}")
        if kind == "n":
            self.lab(x + 20, y - 30, d); self.lab(x + 20, y + 30, s)
        else:
            self.lab(x + 20, y + 30, d); self.lab(x + 20, y - 30, s)
        self.lab(x - 20, y, g); self.lab(x + 20, y, b)
        if note:
            self.text(x + 90, y - 20, note)

    def nmos(self, name, x, y, W, L, d, g, s, note="", b="vss", **k):
        self.fet("n", name, x, y, W, L, d, g, s, b, note, **k)

    def pmos(self, name, x, y, W, L, d, g, s, note="", b="vdd", **k):
        self.fet("p", name, x, y, W, L, d, g, s, b, note, **k)

    def mim(self, name, x, y, W, L, top, bottom, note="", MF=1):
        """The kit's cap_mim_m3_1, W x L um each, MF copies; c0 (top of the symbol) first."""
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_mim_m3_1\nW={W}\nL={L}\n"
                          f"MF={MF}\nspiceprefix=X\n}}")
        self.lab(x, y - 30, top); self.lab(x, y + 30, bottom)
        if note:
            self.text(x + 40, y - 20, note)

    def res(self, name, x, y, W, L, p, m, b, note=""):
        """The kit's res_high_po, W x L um; b is the body (substrate) terminal."""
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\nmodel=res_high_po\n"
                          f"spiceprefix=X\nmult=1\n}}")
        self.lab(x, y - 30, p); self.lab(x, y + 30, m); self.lab(x - 20, y, b)
        if note:
            self.text(x + 40, y - 20, note)

    def cap(self, name, x, y, value, p, m, note=""):
        """A wire estimate (a plain capacitor): never a designed capacitor, which is the kit's MIM."""
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"wire estimate\"}}")
        self.lab(x, y - 30, p); self.lab(x, y + 30, m)
        if note:
            self.text(x + 30, y - 20, note)

    def pin(self, kind, x, y, net):
        self._claim(x, y, net, "pin")
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.n} lab={net}}}")

    def inst(self, sym, name, x, y, pins, conn, note="", params=""):
        """pins: [(pinname, dx, dy)] of the symbol; conn: {pinname: net}"""
        extra = f" {params}" if params else ""
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name}{extra}}}")
        for pname, dx, dy in pins:
            self.lab(x + dx, y + dy, conn[pname])
        if note:
            self.text(x - 60, y - 20 - 20 * ((len(pins) + 1) // 2) - 10, note)

    def write(self, path):
        rule = "-" * 60
        banner = (f"T {{{rule}\n{Path(path).name}   {self.title}, written by {self.generator}\n{rule}}} "
                  f"{self.at[0]} {self.at[1]} 0 0 0.3 0.3 {{}}")
        with open(path, "w") as f:
            f.write(HEADER)
            f.write("\n".join([banner] + self.lines) + "\n")


def symbol(path, cell, left, right, params=()):
    """Box symbol: left pins (inputs, top to bottom), then right pins; the port order is left then right.
    params: [(name, default)], the cell's parameters (xschem writes them on the instance line)."""
    n = max(len(left), len(right))
    h = 20 * n + 20
    fmt = "@name @pinlist @symname" + "".join(f" {k}=@{k}" for k, _ in params)
    template = "name=x1" + "".join(f" {k}={v}" for k, v in params)
    out = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}",
           f'K {{type=subcircuit\nformat="{fmt}"\ntemplate="{template}"\n}}', "V {}", "S {}", "E {}"]
    out.append("L 4 -60 -20 60 -20 {}")
    out.append(f"L 4 -60 {h - 20} 60 {h - 20} {{}}")
    out.append(f"L 4 -60 -20 -60 {h - 20} {{}}")
    out.append(f"L 4 60 -20 60 {h - 20} {{}}")
    pins = []
    for i, (p, d) in enumerate(left):
        y = 20 * i
        out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir={d}}}")
        out.append(f"L 4 -80 {y} -60 {y} {{}}")
        out.append(f"T {{{p}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
        pins.append((p, -80, y))
    for i, (p, d) in enumerate(right):
        y = 20 * i
        out.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={p} dir={d}}}")
        out.append(f"L 4 60 {y} 80 {y} {{}}")
        out.append(f"T {{{p}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
        pins.append((p, 80, y))
    out.append(f"T {{@symname}} -55 {h - 15} 0 0 0.2 0.2 {{}}")
    out.append("T {@name} -55 -35 0 0 0.2 0.2 {}")
    for i, (k, _) in enumerate(params):
        out.append(f"T {{{k}=@{k}}} -55 {h + 20 * i} 0 0 0.15 0.15 {{}}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return pins
