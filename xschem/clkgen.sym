v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=clk_cmp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=clk_enc dir=out}
B 5 77.5 27.5 82.5 32.5 {name=clk_lat dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clk} -55 -8 0 0 0.15 0.15 {}
T {clk_cmp} 15 -38 0 0 0.15 0.15 {}
T {clk_enc} 15 -8 0 0 0.15 0.15 {}
T {clk_lat} 15 22 0 0 0.15 0.15 {}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {clkgen} -50 30 0 0 0.2 0.2 {}
