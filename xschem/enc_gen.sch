v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
enc_gen.sch   replica-row generator, written by gen_encoder.py
------------------------------------------------------------} -400 -1160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=clk_enc}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=phi_and}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=phi_or}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=c1}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=c2}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {phi_and = NAND(clk_enc, ~R1): it falls one gate after clk_enc rises (clk falls), the rows and copies precharge, and it} -400 -1060 0 0 0.25 0.25 {}
T {rises again once R1 (a row with both inputs on, clocked by ~clk_enc: the slowest precharge) is up past its detector.} -400 -1035 0 0 0.25 0.25 {}
T {The copies of row 10 then evaluate: copy 1's gate is at vdd, copy 2's is driven by copy 1's keeper inverter.} -400 -1010 0 0 0.25 0.25 {}
T {phi_or = AND(~last copy, phi_and): it rises when the last copy has fallen, and falls with phi_and so that the} -400 -985 0 0 0.25 0.25 {}
T {columns stop evaluating as the rows start to precharge. N = 2 copies; c1, c2 carry their OR gates in enc_col.} -400 -960 0 0 0.25 0.25 {}
T {The copies sit at the far end of the phi_and line, the generator's NAND at its near end.} -400 -935 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=MP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -670 0 0 {name=l8 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 120 -730 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l10 sig_type=std_logic lab=clk_enc}
C {devices/lab_pin.sym} 120 -700 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {~clk_enc for R1's precharge and foot (~3 fF)} 190 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -550 0 0 {name=MN1
W=0.64
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -580 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 120 -520 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -550 0 0 {name=l14 sig_type=std_logic lab=clk_enc}
C {devices/lab_pin.sym} 120 -550 0 0 {name=l15 sig_type=std_logic lab=vss}
T {0.64: clkb's fall starts R1's precharge, so it is on phi_and's path} 190 -570 0 0 0.25 0.25 {}
C {enc_r1.sym} 700 -650 0 0 {name=XPRE}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l17 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 780 -630 0 0 {name=l18 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 780 -610 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -590 0 0 {name=l20 sig_type=std_logic lab=vss}
T {R1: precharges while clk_enc is high, evaluates (falls) while it is low} 640 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=MP2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l21 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l23 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {~R1 detector: its ~3 fF on R1 keeps R1 slower to precharge than any row} 190 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN2
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l25 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l27 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {n 2.0: pulls the NAND's input (~25 fF) down soon after R1 is up} 190 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=MP4
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l29 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l31 sig_type=std_logic lab=clk_enc}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {holds phi_and high while clk is high (R1 then discharged): small} 990 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=MP5
W=12.0
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l33 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l35 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {phi_and's rise once R1 has precharged: 12 um for the drawn line (~38 fF) and 18 rows' gates} 1290 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN4
W=5.0
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l37 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l38 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l39 sig_type=std_logic lab=clk_enc}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {series pull-downs: phi_and falls one gate after clk_enc; clk_enc, the late input, on top} 990 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=MN5
W=5.0
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l41 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l43 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l44 sig_type=std_logic lab=vss}
C {enc_row.sym} 300 200 0 0 {name=XC1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 220 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 240 0 0 {name=l47 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 380 200 0 0 {name=l48 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 380 220 0 0 {name=l49 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 380 240 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 260 0 0 {name=l51 sig_type=std_logic lab=vss}
T {copy 1 of row 10 (enc_row, b grounded): gate at vdd} 240 90 0 0 0.25 0.25 {}
C {enc_row.sym} 800 200 0 0 {name=XC2}
C {devices/lab_pin.sym} 720 200 0 0 {name=l52 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 720 220 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 240 0 0 {name=l54 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 880 200 0 0 {name=l55 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 880 220 0 0 {name=l56 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 880 240 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 260 0 0 {name=l58 sig_type=std_logic lab=vss}
T {copy 2: gate from copy 1's keeper inverter} 740 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MP6
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 630 0 0 {name=l59 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 120 570 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l61 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 120 600 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {NAND(~last copy, phi_and): the last copy's keeper inverter fires it} 190 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 600 0 0 {name=MP7
W=3.0
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 370 630 0 0 {name=l63 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 370 570 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 330 600 0 0 {name=l65 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 370 600 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {3 um: phi_or falls soon after phi_and} 440 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 750 0 0 {name=MN6
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 720 0 0 {name=l67 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 120 780 0 0 {name=l68 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 80 750 0 0 {name=l69 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 120 750 0 0 {name=l70 sig_type=std_logic lab=vss}
T {series pull-downs 2 um: the drawn chain left the margin 340 ps at fast, so the gate may be quick} 190 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MN7
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 870 0 0 {name=l71 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 120 930 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 900 0 0 {name=l73 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 120 900 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MP8
W=6.0
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 630 0 0 {name=l75 sig_type=std_logic lab=phi_or}
C {devices/lab_pin.sym} 720 570 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l77 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 720 600 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {phi_or driver: 4 columns' precharge and feet and the drawn line (~12 fF)} 790 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=MN8
W=3.5
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 720 0 0 {name=l79 sig_type=std_logic lab=phi_or}
C {devices/lab_pin.sym} 720 780 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 750 0 0 {name=l81 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 720 750 0 0 {name=l82 sig_type=std_logic lab=vss}
