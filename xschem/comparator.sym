v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wt=@wt cs_w=@cs_w"
template="name=x1 wt=1.0 cs_w=2.8"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vin dir=in}
L 4 -80 0 -60 0 {}
T {vin} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vref dir=in}
L 4 -80 20 -60 20 {}
T {vref} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
L 4 -80 40 -60 40 {}
T {clk} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trim0 dir=in}
L 4 -80 60 -60 60 {}
T {trim0} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=trim1 dir=in}
L 4 -80 80 -60 80 {}
T {trim1} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=trim2 dir=in}
L 4 -80 100 -60 100 {}
T {trim2} -55 94 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=th dir=out}
L 4 60 0 80 0 {}
T {th} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=tl dir=out}
L 4 60 20 80 20 {}
T {tl} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 60 40 80 40 {}
T {vdd} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 60 60 80 60 {}
T {vss} 55 54 0 1 0.2 0.2 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
T {wt=@wt} -55 140 0 0 0.15 0.15 {}
T {cs_w=@cs_w} -55 160 0 0 0.15 0.15 {}
