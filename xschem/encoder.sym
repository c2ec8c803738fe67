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
L 4 -60 620 60 620 {}
L 4 -60 -20 -60 620 {}
L 4 60 -20 60 620 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=th1 dir=in}
L 4 -80 0 -60 0 {}
T {th1} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=th2 dir=in}
L 4 -80 20 -60 20 {}
T {th2} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=th3 dir=in}
L 4 -80 40 -60 40 {}
T {th3} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=th4 dir=in}
L 4 -80 60 -60 60 {}
T {th4} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=th5 dir=in}
L 4 -80 80 -60 80 {}
T {th5} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=th6 dir=in}
L 4 -80 100 -60 100 {}
T {th6} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=th7 dir=in}
L 4 -80 120 -60 120 {}
T {th7} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=th8 dir=in}
L 4 -80 140 -60 140 {}
T {th8} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=th9 dir=in}
L 4 -80 160 -60 160 {}
T {th9} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=th10 dir=in}
L 4 -80 180 -60 180 {}
T {th10} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=th11 dir=in}
L 4 -80 200 -60 200 {}
T {th11} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=th12 dir=in}
L 4 -80 220 -60 220 {}
T {th12} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=th13 dir=in}
L 4 -80 240 -60 240 {}
T {th13} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=th14 dir=in}
L 4 -80 260 -60 260 {}
T {th14} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=th15 dir=in}
L 4 -80 280 -60 280 {}
T {th15} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=tl1 dir=in}
L 4 -80 300 -60 300 {}
T {tl1} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=tl2 dir=in}
L 4 -80 320 -60 320 {}
T {tl2} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=tl3 dir=in}
L 4 -80 340 -60 340 {}
T {tl3} -55 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=tl4 dir=in}
L 4 -80 360 -60 360 {}
T {tl4} -55 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=tl5 dir=in}
L 4 -80 380 -60 380 {}
T {tl5} -55 374 0 0 0.2 0.2 {}
B 5 -82.5 397.5 -77.5 402.5 {name=tl6 dir=in}
L 4 -80 400 -60 400 {}
T {tl6} -55 394 0 0 0.2 0.2 {}
B 5 -82.5 417.5 -77.5 422.5 {name=tl7 dir=in}
L 4 -80 420 -60 420 {}
T {tl7} -55 414 0 0 0.2 0.2 {}
B 5 -82.5 437.5 -77.5 442.5 {name=tl8 dir=in}
L 4 -80 440 -60 440 {}
T {tl8} -55 434 0 0 0.2 0.2 {}
B 5 -82.5 457.5 -77.5 462.5 {name=tl9 dir=in}
L 4 -80 460 -60 460 {}
T {tl9} -55 454 0 0 0.2 0.2 {}
B 5 -82.5 477.5 -77.5 482.5 {name=tl10 dir=in}
L 4 -80 480 -60 480 {}
T {tl10} -55 474 0 0 0.2 0.2 {}
B 5 -82.5 497.5 -77.5 502.5 {name=tl11 dir=in}
L 4 -80 500 -60 500 {}
T {tl11} -55 494 0 0 0.2 0.2 {}
B 5 -82.5 517.5 -77.5 522.5 {name=tl12 dir=in}
L 4 -80 520 -60 520 {}
T {tl12} -55 514 0 0 0.2 0.2 {}
B 5 -82.5 537.5 -77.5 542.5 {name=tl13 dir=in}
L 4 -80 540 -60 540 {}
T {tl13} -55 534 0 0 0.2 0.2 {}
B 5 -82.5 557.5 -77.5 562.5 {name=tl14 dir=in}
L 4 -80 560 -60 560 {}
T {tl14} -55 554 0 0 0.2 0.2 {}
B 5 -82.5 577.5 -77.5 582.5 {name=tl15 dir=in}
L 4 -80 580 -60 580 {}
T {tl15} -55 574 0 0 0.2 0.2 {}
B 5 -82.5 597.5 -77.5 602.5 {name=clk_enc dir=in}
L 4 -80 600 -60 600 {}
T {clk_enc} -55 594 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=gb0 dir=out}
L 4 60 0 80 0 {}
T {gb0} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=gb1 dir=out}
L 4 60 20 80 20 {}
T {gb1} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=gb2 dir=out}
L 4 60 40 80 40 {}
T {gb2} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=gb3 dir=out}
L 4 60 60 80 60 {}
T {gb3} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
L 4 60 80 80 80 {}
T {vdd} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 4 60 100 80 100 {}
T {vss} 55 94 0 1 0.2 0.2 {}
T {@symname} -55 625 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
