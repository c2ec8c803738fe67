v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clkgen.sch   clock generator, three tapered inverter branches
------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {opin.sym} 100 0 0 0 {name=p2 lab=clk_cmp}
C {opin.sym} 100 40 0 0 {name=p3 lab=clk_enc}
C {opin.sym} 100 80 0 0 {name=p4 lab=clk_lat}
C {iopin.sym} 0 -100 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 -60 0 1 {name=p6 lab=vss}
C {clk_inv.sym} 300 -200 0 0 {name=xi0 wn=2 wp=5 fn=1 fp=2}
C {lab_pin.sym} 260 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 340 -200 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 300 -240 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -160 0 1 {name=l4 lab=vss}
T {input stage 2/5 um: about 12 fF on the clk pin; squares up the pin's 50-80 ps edge; drives xi1 and xl (about 40 fF)} 380 -240 0 0 0.2 0.2 {}
C {clk_inv.sym} 300 -40 0 0 {name=xi1 wn=3 wp=7 fn=1 fp=2}
C {lab_pin.sym} 260 -40 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 340 -40 0 1 {name=l6 lab=ck}
C {lab_pin.sym} 300 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
T {3/7 um: fan-out about 3.5 to xc2 and xe (about 55 fF)} 380 -60 0 0 0.2 0.2 {}
C {clk_inv.sym} 300 120 0 0 {name=xc2 wn=7 wp=16 fn=2 fp=4}
C {lab_pin.sym} 260 120 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 340 120 0 1 {name=l10 lab=ckcb}
C {lab_pin.sym} 300 80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 300 160 0 1 {name=l12 lab=vss}
T {7/16 um: fan-out about 4 to the clk_cmp driver's gates (about 110 fF)} 380 100 0 0 0.2 0.2 {}
C {clk_inv.sym} 300 280 0 0 {name=xc3 wn=18 wp=48 fn=6 fp=12}
C {lab_pin.sym} 260 280 0 0 {name=l13 lab=ckcb}
C {lab_pin.sym} 340 280 0 1 {name=l14 lab=clk_cmp}
C {lab_pin.sym} 300 240 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 300 320 0 1 {name=l16 lab=vss}
T {clk_cmp driver 18/48 um in 3 um and 4 um fingers: sized for about 180 fF of comparator clock gates and column wire (less since the early reset) with a 10-90 %} 380 260 0 0 0.2 0.2 {}
T {edge near 65 ps at tt; the macro drives the column spine from its middle, so the skew is the spine RC alone} 380 285 0 0 0.2 0.2 {}
C {clk_inv.sym} 300 440 0 0 {name=xe wn=3 wp=7 fn=1 fp=2}
C {lab_pin.sym} 260 440 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 340 440 0 1 {name=l18 lab=clk_enc}
C {lab_pin.sym} 300 400 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 300 480 0 1 {name=l20 lab=vss}
T {clk_enc driver 3/7 um: the generator's NAND and R1 clock gates plus the wire to the encoder (about 20 fF)} 380 430 0 0 0.2 0.2 {}
C {clk_inv.sym} 300 600 0 0 {name=xl wn=4 wp=10 fn=2 fp=4}
C {lab_pin.sym} 260 600 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 340 600 0 1 {name=l22 lab=clk_lat}
C {lab_pin.sym} 300 560 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 300 640 0 1 {name=l24 lab=vss}
T {clk_lat driver 4/10 um: four latches' clock inverters (about 4 fF each) plus the wire to the right edge (about 25 fF)} 380 590 0 0 0.2 0.2 {}
