v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
enc_col.sch   one dynamic OR-plane column, written by gen_encoder.py
------------------------------------------------------------} -400 -1060 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=r0}
C {devices/ipin.sym} -400 -660 0 0 {name=p2 lab=r1}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=r2}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=r3}
C {devices/ipin.sym} -400 -540 0 0 {name=p5 lab=r4}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=r5}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=r6}
C {devices/ipin.sym} -400 -420 0 0 {name=p8 lab=r7}
C {devices/ipin.sym} -400 -380 0 0 {name=p9 lab=x1}
C {devices/ipin.sym} -400 -340 0 0 {name=p10 lab=x2}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=phi}
C {devices/iopin.sym} -400 -220 0 0 {name=p12 lab=gb}
C {devices/iopin.sym} -400 -180 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
T {phi (phi_or) low: precharge; high: evaluate. Keeper as in the rows.} -400 -960 0 0 0.25 0.25 {}
T {x1, x2: the replica copies of row 10 (Gray 1111) continue the column and carry their OR gates here, in the} -400 -935 0 0 0.25 0.25 {}
T {column's own node and foot, as row 10's do. A copy is always low while phi_or is high (phi_or rises after the} -400 -910 0 0 0.25 0.25 {}
T {last copy has fallen, and falls with phi_and before they precharge), so the column stays NOR of its 8 rows.} -400 -885 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MN0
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
C {devices/lab_pin.sym} 120 -330 0 0 {name=l15 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l16 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l17 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {OR device: 0.84 um, the column (~30 fF with its route) to 10 % ~270 ps after phi_or at tt; a light gate on the rows} 190 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -300 0 0 {name=MN1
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
C {devices/lab_pin.sym} 370 -330 0 0 {name=l19 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 370 -270 0 0 {name=l20 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l21 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 370 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN2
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
C {devices/lab_pin.sym} 620 -330 0 0 {name=l23 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l24 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=MN3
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
C {devices/lab_pin.sym} 870 -330 0 0 {name=l27 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 870 -270 0 0 {name=l28 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l29 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 870 -300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN4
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
C {devices/lab_pin.sym} 120 -130 0 0 {name=l31 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l32 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l33 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 -100 0 0 {name=MN5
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
C {devices/lab_pin.sym} 370 -130 0 0 {name=l35 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 370 -70 0 0 {name=l36 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l37 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 370 -100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN6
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
C {devices/lab_pin.sym} 620 -130 0 0 {name=l39 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l40 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l41 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -100 0 0 {name=MN7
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
C {devices/lab_pin.sym} 870 -130 0 0 {name=l43 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 870 -70 0 0 {name=l44 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 830 -100 0 0 {name=l45 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 870 -100 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MX1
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
C {devices/lab_pin.sym} 120 120 0 0 {name=l47 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 120 180 0 0 {name=l48 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 80 150 0 0 {name=l49 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 150 0 0 {name=l50 sig_type=std_logic lab=vss}
T {replica copies' OR gates: the same device} 190 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 150 0 0 {name=MX2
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
C {devices/lab_pin.sym} 370 120 0 0 {name=l51 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 370 180 0 0 {name=l52 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 330 150 0 0 {name=l53 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 370 150 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNF
W=4.0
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
C {devices/lab_pin.sym} 120 370 0 0 {name=l55 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 120 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 400 0 0 {name=l57 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 120 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {foot: 4 um, shared by the column, for the drawn foot node (~15 fF)} 190 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -550 0 0 {name=MPP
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
C {devices/lab_pin.sym} 120 -520 0 0 {name=l59 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 120 -580 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -550 0 0 {name=l61 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 120 -550 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {precharge: the column up within phi_or's low time} 190 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -550 0 0 {name=MPK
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
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l63 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l65 sig_type=std_logic lab=gbk}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {keeper as the rows'; its inverter n 0.5, p 0.64} 1290 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MKN
W=0.5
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
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l67 sig_type=std_logic lab=gbk}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l69 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=MKP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l71 sig_type=std_logic lab=gbk}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l73 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l74 sig_type=std_logic lab=vdd}
