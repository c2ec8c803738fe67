v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clk_inv.sch   one tapered stage of the clock buffers
------------------------------------------------------------} 0 -280 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {opin.sym} 500 0 0 0 {name=p2 lab=y}
C {iopin.sym} 0 -100 0 1 {name=p3 lab=vdd}
C {iopin.sym} 0 100 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP
W=wp
L=0.15
nf=fp
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} 220 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=y}
T {pull-up, W = wp in fp fingers, L = 0.15 um} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN
W=wn
L=0.15
nf=fn
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 60 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 220 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l8 lab=vss}
T {pull-down, W = wn in fn fingers, L = 0.15 um} 290 50 0 0 0.2 0.2 {}
