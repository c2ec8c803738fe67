v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
enc_r1.sch   precharge replica row R1, written by gen_encoder.py
------------------------------------------------------------} -400 -960 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=phi}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=r}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=rb}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
T {Both inputs on join the foot node to the row, so R1 charges the most a row ever charges: the slowest precharge.} -400 -860 0 0 0.25 0.25 {}
T {Clocked by ~clk_enc; a detector in enc_gen reads R1 for phi_and's NAND; rb only serves R1's own keeper.} -400 -835 0 0 0.25 0.25 {}
C {enc_row.sym} 200 -300 0 0 {name=XR}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -260 0 0 {name=l8 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l9 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l10 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l12 sig_type=std_logic lab=vss}
T {the row itself, both inputs at vdd} 140 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MO1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l15 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 620 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {OR gate load: the same device as in enc_col, drain and source at vss as on a column discharged in the last cycle} 690 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MO2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 270 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 300 0 0 {name=l19 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 870 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {OR gate load 2 of 4} 940 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MO3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l23 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {OR gate load 3 of 4} 1190 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MO4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 270 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l27 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1370 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {OR gate load 4 of 4} 1440 280 0 0 0.25 0.25 {}
