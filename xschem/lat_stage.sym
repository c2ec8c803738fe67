v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wtn=@wtn wtp=@wtp wn=@wn wp=@wp"
template="name=x1 wtn=0.42 wtp=0.42 wn=0.42 wp=0.84"
}
V {}
S {}
E {}
P 4 5 -40 -50 40 -50 40 50 -40 50 -40 -50 {}
L 4 -60 0 -40 0 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 30 -40 30 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=d dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=en dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=enb dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=x dir=out}
B 5 57.5 17.5 62.5 22.5 {name=xn dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {d} -35 -5 0 0 0.15 0.15 {}
T {en} -35 -35 0 0 0.15 0.15 {}
T {enb} -35 25 0 0 0.15 0.15 {}
T {x} 28 -25 0 0 0.15 0.15 {}
T {xn} 22 15 0 0 0.15 0.15 {}
T {@name} -35 -65 0 0 0.2 0.2 {}
T {latch} -15 -15 0 0 0.2 0.2 {}
