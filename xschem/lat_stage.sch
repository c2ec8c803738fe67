v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lat_stage.sch   one static latch of the master-slave pair
------------------------------------------------------------} 0 -460 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=d}
C {ipin.sym} 0 40 0 0 {name=p2 lab=en}
C {ipin.sym} 0 80 0 0 {name=p3 lab=enb}
C {opin.sym} 100 0 0 0 {name=p4 lab=x}
C {opin.sym} 100 40 0 0 {name=p5 lab=xn}
C {iopin.sym} 0 -100 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 -60 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MTN
W=wtn
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -200 0 0 {name=l1 lab=en}
C {lab_pin.sym} 320 -230 0 1 {name=l2 lab=d}
C {lab_pin.sym} 320 -200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -170 0 1 {name=l4 lab=x}
T {transmission gate, NMOS half: passes the low level; W = wtn} 380 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=MTP
W=wtp
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -80 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 320 -110 0 1 {name=l6 lab=d}
C {lab_pin.sym} 320 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -50 0 1 {name=l8 lab=x}
T {transmission gate, PMOS half: passes the high level; W = wtp} 380 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=MIP
W=wp
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 40 0 0 {name=l9 lab=x}
C {lab_pin.sym} 320 10 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 40 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 70 0 1 {name=l12 lab=xn}
T {forward inverter x -> xn, pull-up W = wp: drives the next stage} 380 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MIN
W=wn
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 140 0 0 {name=l13 lab=x}
C {lab_pin.sym} 320 110 0 1 {name=l14 lab=xn}
C {lab_pin.sym} 320 140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 170 0 1 {name=l16 lab=vss}
T {forward inverter, pull-down W = wn} 380 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MFP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -200 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 920 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l20 lab=fp}
T {feedback clocked inverter xn -> x, data PMOS: minimum width, stacked, so it only holds} 980 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=MFP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -80 0 0 {name=l21 lab=en}
C {lab_pin.sym} 920 -110 0 1 {name=l22 lab=fp}
C {lab_pin.sym} 920 -80 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -50 0 1 {name=l24 lab=x}
T {feedback enable PMOS: on while en is low (holding), off while the gate passes d} 980 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MFN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 40 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 920 10 0 1 {name=l26 lab=x}
C {lab_pin.sym} 920 40 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 70 0 1 {name=l28 lab=fn}
T {feedback enable NMOS: on while enb is high (holding)} 980 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MFN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 140 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 920 110 0 1 {name=l30 lab=fn}
C {lab_pin.sym} 920 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 170 0 1 {name=l32 lab=vss}
T {feedback data NMOS: minimum width} 980 130 0 0 0.2 0.2 {}
