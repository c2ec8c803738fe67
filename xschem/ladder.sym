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
L 4 -60 360 60 360 {}
L 4 -60 -20 -60 360 {}
L 4 60 -20 60 360 {}
B 5 77.5 -2.5 82.5 2.5 {name=vrefh dir=inout}
L 4 60 0 80 0 {}
T {vrefh} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vrefl dir=inout}
L 4 60 20 80 20 {}
T {vrefl} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=t1 dir=inout}
L 4 60 40 80 40 {}
T {t1} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=t2 dir=inout}
L 4 60 60 80 60 {}
T {t2} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=t3 dir=inout}
L 4 60 80 80 80 {}
T {t3} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=t4 dir=inout}
L 4 60 100 80 100 {}
T {t4} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=t5 dir=inout}
L 4 60 120 80 120 {}
T {t5} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=t6 dir=inout}
L 4 60 140 80 140 {}
T {t6} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=t7 dir=inout}
L 4 60 160 80 160 {}
T {t7} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=t8 dir=inout}
L 4 60 180 80 180 {}
T {t8} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=t9 dir=inout}
L 4 60 200 80 200 {}
T {t9} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=t10 dir=inout}
L 4 60 220 80 220 {}
T {t10} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=t11 dir=inout}
L 4 60 240 80 240 {}
T {t11} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=t12 dir=inout}
L 4 60 260 80 260 {}
T {t12} 55 254 0 1 0.2 0.2 {}
B 5 77.5 277.5 82.5 282.5 {name=t13 dir=inout}
L 4 60 280 80 280 {}
T {t13} 55 274 0 1 0.2 0.2 {}
B 5 77.5 297.5 82.5 302.5 {name=t14 dir=inout}
L 4 60 300 80 300 {}
T {t14} 55 294 0 1 0.2 0.2 {}
B 5 77.5 317.5 82.5 322.5 {name=t15 dir=inout}
L 4 60 320 80 320 {}
T {t15} 55 314 0 1 0.2 0.2 {}
B 5 77.5 337.5 82.5 342.5 {name=vss dir=inout}
L 4 60 340 80 340 {}
T {vss} 55 334 0 1 0.2 0.2 {}
T {@symname} -55 365 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
