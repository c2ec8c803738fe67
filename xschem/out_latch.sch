v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
out_latch.sch   one bit of the static output register
------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=d}
C {ipin.sym} 0 40 0 0 {name=p2 lab=clk}
C {opin.sym} 100 0 0 0 {name=p3 lab=q}
C {iopin.sym} 0 -100 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 -60 0 1 {name=p5 lab=vss}
C {lat_inv.sym} 300 -200 0 0 {name=xin wn=0.84 wp=1.68}
C {lab_pin.sym} 260 -200 0 0 {name=l1 lab=d}
C {lab_pin.sym} 340 -200 0 1 {name=l2 lab=g}
C {lab_pin.sym} 300 -240 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -160 0 1 {name=l4 lab=vss}
T {input inverter d -> g, 0.84/1.68: about 4 fF on the OR column's dynamic node (setup from d's 50 % point 88 ps at tt), and it keeps the master's} 380 -240 0 0 0.2 0.2 {}
T {gate from sharing charge with that node; balanced threshold near vdd/2 (a held column above 1.2 V reads high)} 380 -215 0 0 0.2 0.2 {}
C {lat_inv.sym} 300 -40 0 0 {name=xcn wn=0.84 wp=1.68}
C {lab_pin.sym} 260 -40 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 340 -40 0 1 {name=l6 lab=cn}
C {lab_pin.sym} 300 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
T {local clock inverter clk -> cn, 0.84/1.68: drives about 9 fF (both gates' halves, both feedback enables, xcp)} 380 -60 0 0 0.2 0.2 {}
T {and is the only load a bit puts on clk_lat (about 4 fF)} 380 -35 0 0 0.2 0.2 {}
C {lat_inv.sym} 300 120 0 0 {name=xcp wn=0.64 wp=1.28}
C {lab_pin.sym} 260 120 0 0 {name=l9 lab=cn}
C {lab_pin.sym} 340 120 0 1 {name=l10 lab=cp}
C {lab_pin.sym} 300 80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 300 160 0 1 {name=l12 lab=vss}
T {second local clock inverter cn -> cp, 0.64/1.28 (about 6 fF): both phases come from this cell, so their overlap} 380 100 0 0 0.2 0.2 {}
T {is one inverter delay, the same for all four bits whatever clk_lat's wire} 380 125 0 0 0.2 0.2 {}
C {lat_stage.sym} 300 320 0 0 {name=xm wtn=0.64 wtp=0.64 wn=1.5 wp=3}
C {lab_pin.sym} 240 320 0 0 {name=l13 lab=g}
C {lab_pin.sym} 240 290 0 0 {name=l14 lab=cn}
C {lab_pin.sym} 240 350 0 0 {name=l15 lab=cp}
C {lab_pin.sym} 360 300 0 1 {name=l16 lab=m}
C {lab_pin.sym} 360 340 0 1 {name=l17 lab=mb}
C {lab_pin.sym} 300 250 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 300 390 0 1 {name=l19 lab=vss}
T {master: transparent while clk is low (en = cn). Gate 0.64/0.64: m is light (the forward inverter's gates);} 400 280 0 0 0.2 0.2 {}
T {forward inverter 1.5/3 because mb charges the slave's node s (about 12 fF) through the slave's gate, on the} 400 305 0 0 0.2 0.2 {}
T {clock-to-out path (PMOS in series when s rises)} 400 330 0 0 0.2 0.2 {}
C {lat_stage.sym} 300 520 0 0 {name=xs wtn=1.5 wtp=1.5 wn=1.5 wp=3}
C {lab_pin.sym} 240 520 0 0 {name=l20 lab=mb}
C {lab_pin.sym} 240 490 0 0 {name=l21 lab=cp}
C {lab_pin.sym} 240 550 0 0 {name=l22 lab=cn}
C {lab_pin.sym} 360 500 0 1 {name=l23 lab=s}
C {lab_pin.sym} 360 540 0 1 {name=l24 lab=q}
C {lab_pin.sym} 300 450 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 300 590 0 1 {name=l26 lab=vss}
T {slave: transparent while clk is high (en = cp); s = ~g. Gate 1.5/1.5 to charge s quickly. Its forward inverter} 400 480 0 0 0.2 0.2 {}
T {s -> q, 1.5/3, is the output driver for 20 fF (clock-to-out 166 ps at tt, 244 ps at slow). The hold loop's clocked inverter} 400 505 0 0 0.2 0.2 {}
T {reads q; a disturbance on q must overcome this driver before it reaches s.} 400 530 0 0 0.2 0.2 {}
