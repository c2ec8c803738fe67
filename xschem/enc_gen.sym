v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk_enc dir=in}
L 4 -80 0 -60 0 {}
T {clk_enc} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=phi_and dir=out}
L 4 60 0 80 0 {}
T {phi_and} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=phi_or dir=out}
L 4 60 20 80 20 {}
T {phi_or} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=c1 dir=inout}
L 4 60 40 80 40 {}
T {c1} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=c2 dir=inout}
L 4 60 60 80 60 {}
T {c2} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
L 4 60 80 80 80 {}
T {vdd} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 4 60 100 80 100 {}
T {vss} 55 94 0 1 0.2 0.2 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
