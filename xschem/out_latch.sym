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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 10 -50 20 {}
L 4 -60 30 -50 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {d (~g)} -55 -28 0 0 0.15 0.15 {}
T {clk} -45 12 0 0 0.15 0.15 {}
T {q} 45 -8 0 0 0.15 0.15 {}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {out_latch} -30 -5 0 0 0.2 0.2 {}
