v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
enc_row.sch   one dynamic AND-plane row, written by gen_encoder.py
------------------------------------------------------------} -400 -960 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=phi}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=r}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=rb}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {phi low: precharge (foot off); phi high: evaluate. A weak keeper holds the row high when no input is on,} -400 -860 0 0 0.25 0.25 {}
T {so the clock may stop. rb (the keeper's inverter) is a port: the replica copies chain through it.} -400 -835 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MNA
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
C {devices/lab_pin.sym} 120 -330 0 0 {name=l8 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l9 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l11 sig_type=std_logic lab=vss}
T {input tl_k: 0.64 um; at 0.42 the extracted encoder finished 2.57 ns after clk fell at slow (budget 2.0 ns)} 190 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MNB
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
C {devices/lab_pin.sym} 120 -180 0 0 {name=l12 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l13 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l15 sig_type=std_logic lab=vss}
T {input th_k+1: as MNA, so either input pulls the row down alike} 190 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNF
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
C {devices/lab_pin.sym} 120 -30 0 0 {name=l16 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 120 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l18 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 120 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {foot: 2x an input, the stack pulls nearly as one device; off while phi is low} 190 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MPP
W=1.0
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
C {devices/lab_pin.sym} 120 -470 0 0 {name=l20 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l22 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {precharge: 1.0 um, so R1 and the rows are up sooner and phi_and rises sooner} 190 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MPK
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 720 -470 0 0 {name=l24 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l26 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {keeper: L = 0.5 um, ~20 uA against the input stack's ~130 uA (tt, row at vdd/2); holds through the 1 us stop at ff, 85 C} 790 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MKN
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
C {devices/lab_pin.sym} 720 -180 0 0 {name=l28 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l30 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l31 sig_type=std_logic lab=vss}
T {keeper inverter: n 0.84, p 1.26, switching a little below vdd/2; in a replica copy} 790 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MKP
W=1.26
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
C {devices/lab_pin.sym} 720 -270 0 0 {name=l32 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l34 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {it is the chain's inverter, sized for the drawn chain's ~5 fF (0.5/0.64 was 270 ps a stage at slow)} 790 -320 0 0 0.25 0.25 {}
