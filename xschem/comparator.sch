v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch   StrongARM comparator with trim banks and early reset} 0 -1400 0 0 0.5 0.5 {}
T {per-tap parameters (set in the macro): wt tail width (um), cs_w series MIM side (um)} 0 -1340 0 0 0.25 0.25 {}
T {one code moves the threshold by about (I/gm) 2 dC/C(p), dC = 9.2 fF (Cs/(Cs+Cx))^2} 0 -1290 0 0 0.25 0.25 {}
T {th: vin above, tl: below, held until the next decision; 0/0 while undecided} 0 -1265 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 -1160 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -1080 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=trim2}
C {devices/opin.sym} -400 -960 0 0 {name=p7 lab=th}
C {devices/opin.sym} -400 -920 0 0 {name=p8 lab=tl}
C {devices/iopin.sym} -400 -880 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -840 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RS1
W=1.41
L=3.26
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 30 0 0 {name=l12 sig_type=std_logic lab=vin_i}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {1 kohm kick filter, a kit width} 40 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RS2
W=1.41
L=3.26
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 230 0 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 290 0 0 {name=l15 sig_type=std_logic lab=vref_i}
C {devices/lab_pin.sym} -20 260 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tap side alike} 40 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CL1
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 490 0 0 {name=l17 sig_type=std_logic lab=vin_i}
C {devices/lab_pin.sym} 0 550 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1 pF: the kick draws on CL, not the driver} 40 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CL2
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 750 0 0 {name=l19 sig_type=std_logic lab=vref_i}
C {devices/lab_pin.sym} 0 810 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matched to CL1} 40 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=MT
W=wt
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
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l23 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail W = wt: alike pair overdrive at every tap} 1490 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 780 0 0 {name=M1
W=10
L=0.8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 750 0 0 {name=l25 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 720 810 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 780 0 0 {name=l27 sig_type=std_logic lab=vin_i}
C {devices/lab_pin.sym} 720 780 0 0 {name=l28 sig_type=std_logic lab=vss}
T {8 um2 lvt: 2.7 mV sigma} 790 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 780 0 0 {name=M2
W=10
L=0.8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l29 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l31 sig_type=std_logic lab=vref_i}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 520 0 0 {name=M3
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 490 0 0 {name=l33 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 720 550 0 0 {name=l34 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 680 520 0 0 {name=l35 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 720 520 0 0 {name=l36 sig_type=std_logic lab=vss}
T {lvt: metastable point 0.7 V at slow} 790 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 520 0 0 {name=M4
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l37 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l38 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l39 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 260 0 0 {name=M5
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 290 0 0 {name=l41 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 720 230 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 260 0 0 {name=l43 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 720 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {lvt, L 0.35: tau 37-44 ps at slow} 790 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 260 0 0 {name=M6
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l45 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l47 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MR1
W=0.42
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
C {devices/lab_pin.sym} 720 30 0 0 {name=l49 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l51 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 720 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {latch reset} 790 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MR2
W=0.42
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
C {devices/lab_pin.sym} 2120 30 0 0 {name=l53 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l55 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MR3
W=1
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
C {devices/lab_pin.sym} 1420 30 0 0 {name=l57 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l59 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {1 um: p, q back in 1.2 ns at slow} 1490 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=MR4
W=1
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
C {devices/lab_pin.sym} 1420 290 0 0 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l63 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CS_p
model=cap_mim_m3_1
W=cs_w
L=cs_w
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l65 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l66 sig_type=std_logic lab=xp}
T {series Cs: bank attenuated to ~0.04} 40 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1560 0 0 {name=CSH_p
model=cap_mim_m3_1
W=3.6
L=3.6
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1530 0 0 {name=l67 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 700 1590 0 0 {name=l68 sig_type=std_logic lab=vss}
T {28 fF shunt: +-15 % step bend} 740 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1560 0 0 {name=CU0_p
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l69 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1400 1590 0 0 {name=l70 sig_type=std_logic lab=bp0}
T {2 x 2 um unit, MF for binary weights} 1440 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1820 0 0 {name=MS0_p
W=1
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
C {devices/lab_pin.sym} 1420 1850 0 0 {name=l71 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l73 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {1 um a unit: RC < 40 ps} 1490 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1560 0 0 {name=CU1_p
model=cap_mim_m3_1
W=2
L=2
MF=2
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l75 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2100 1590 0 0 {name=l76 sig_type=std_logic lab=bp1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1820 0 0 {name=MS1_p
W=2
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
C {devices/lab_pin.sym} 2120 1850 0 0 {name=l77 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l79 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 2120 1820 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1560 0 0 {name=CU2_p
model=cap_mim_m3_1
W=2
L=2
MF=4
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 1530 0 0 {name=l81 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2800 1590 0 0 {name=l82 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1820 0 0 {name=MS2_p
W=4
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
C {devices/lab_pin.sym} 2820 1850 0 0 {name=l83 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2820 1790 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 1820 0 0 {name=l85 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 2820 1820 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1820 0 0 {name=MX_p
W=0.42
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
C {devices/lab_pin.sym} 720 1850 0 0 {name=l87 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 720 1790 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1820 0 0 {name=l89 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 720 1820 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {Cs starts each decision at 0 V} 790 1800 0 0 0.25 0.25 {}
T {vin-side bank on p: units in for bits = 1} 0 1430.0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2340 0 0 {name=CS_q
model=cap_mim_m3_1
W=cs_w
L=cs_w
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l92 sig_type=std_logic lab=xq}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2340 0 0 {name=CSH_q
model=cap_mim_m3_1
W=3.6
L=3.6
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2310 0 0 {name=l93 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2340 0 0 {name=CU0_q
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 2310 0 0 {name=l95 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l96 sig_type=std_logic lab=bq0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=MS0_q
W=1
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
C {devices/lab_pin.sym} 1420 2630 0 0 {name=l97 sig_type=std_logic lab=bq0}
C {devices/lab_pin.sym} 1420 2570 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l99 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2340 0 0 {name=CU1_q
model=cap_mim_m3_1
W=2
L=2
MF=2
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2310 0 0 {name=l101 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l102 sig_type=std_logic lab=bq1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2600 0 0 {name=MS1_q
W=2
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
C {devices/lab_pin.sym} 2120 2630 0 0 {name=l103 sig_type=std_logic lab=bq1}
C {devices/lab_pin.sym} 2120 2570 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l105 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 2120 2600 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2340 0 0 {name=CU2_q
model=cap_mim_m3_1
W=2
L=2
MF=4
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 2310 0 0 {name=l107 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 2800 2370 0 0 {name=l108 sig_type=std_logic lab=bq2}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2600 0 0 {name=MS2_q
W=4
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
C {devices/lab_pin.sym} 2820 2630 0 0 {name=l109 sig_type=std_logic lab=bq2}
C {devices/lab_pin.sym} 2820 2570 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 2600 0 0 {name=l111 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2820 2600 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 2600 0 0 {name=MX_q
W=0.42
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
C {devices/lab_pin.sym} 720 2630 0 0 {name=l113 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 720 2570 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l115 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 720 2600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {vref-side bank on q: units in for bits = 0, load constant} 0 2210.0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1820 0 0 {name=MCN0
W=0.42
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
C {devices/lab_pin.sym} 3520 1790 0 0 {name=l117 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 3520 1850 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 1820 0 0 {name=l119 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 3520 1820 0 0 {name=l120 sig_type=std_logic lab=vss}
T {code inverters} 3590 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1560 0 0 {name=MCP0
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
C {devices/lab_pin.sym} 3520 1590 0 0 {name=l121 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 3520 1530 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 1560 0 0 {name=l123 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 3520 1560 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1820 0 0 {name=MCN1
W=0.42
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
C {devices/lab_pin.sym} 4220 1790 0 0 {name=l125 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 4220 1850 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 1820 0 0 {name=l127 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 4220 1820 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1560 0 0 {name=MCP1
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
C {devices/lab_pin.sym} 4220 1590 0 0 {name=l129 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 4220 1530 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 1560 0 0 {name=l131 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 4220 1560 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2340 0 0 {name=MCN2
W=0.42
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
C {devices/lab_pin.sym} 3520 2310 0 0 {name=l133 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 3520 2370 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 2340 0 0 {name=l135 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 3520 2340 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2080 0 0 {name=MCP2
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
C {devices/lab_pin.sym} 3520 2110 0 0 {name=l137 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 3520 2050 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 2080 0 0 {name=l139 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 3520 2080 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 260 0 0 {name=MIN1
W=0.42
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
C {devices/lab_pin.sym} 2820 230 0 0 {name=l141 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 260 0 0 {name=l143 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2820 260 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MIP1
W=1.26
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
C {devices/lab_pin.sym} 2820 30 0 0 {name=l145 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l147 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {p 3 x n: trip above the metastable level, so 0/0 while undecided} 2890 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 780 0 0 {name=MIN2
W=0.42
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
C {devices/lab_pin.sym} 2820 750 0 0 {name=l149 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2820 810 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 780 0 0 {name=l151 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 520 0 0 {name=MIP2
W=1.26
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
C {devices/lab_pin.sym} 2820 550 0 0 {name=l153 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2820 490 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 520 0 0 {name=l155 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 2820 520 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 520 0 0 {name=MNA
W=0.42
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
C {devices/lab_pin.sym} 3520 490 0 0 {name=l157 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 3520 550 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 520 0 0 {name=l159 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 3520 520 0 0 {name=l160 sig_type=std_logic lab=vss}
T {th = NOR(sp, tl)} 3590 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 780 0 0 {name=MNB
W=0.42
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
C {devices/lab_pin.sym} 3520 750 0 0 {name=l161 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 3520 810 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 780 0 0 {name=l163 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 3520 780 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPA
W=1.26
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
C {devices/lab_pin.sym} 3520 30 0 0 {name=l165 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l167 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {output SR latch} 3590 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 260 0 0 {name=MPB
W=1.26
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
C {devices/lab_pin.sym} 3520 290 0 0 {name=l169 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 3520 230 0 0 {name=l170 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3480 260 0 0 {name=l171 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 3520 260 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 520 0 0 {name=MNC
W=0.42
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
C {devices/lab_pin.sym} 4220 490 0 0 {name=l173 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 4220 550 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 520 0 0 {name=l175 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 4220 520 0 0 {name=l176 sig_type=std_logic lab=vss}
T {tl = NOR(sn, th)} 4290 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 780 0 0 {name=MND
W=0.42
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
C {devices/lab_pin.sym} 4220 750 0 0 {name=l177 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 4220 810 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 780 0 0 {name=l179 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 4220 780 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MPC
W=1.26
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
C {devices/lab_pin.sym} 4220 30 0 0 {name=l181 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l183 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 260 0 0 {name=MPD
W=1.26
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
C {devices/lab_pin.sym} 4220 290 0 0 {name=l185 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 4220 230 0 0 {name=l186 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 4180 260 0 0 {name=l187 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 4220 260 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {early reset: the comparator resets once its latch holds the decision} 5600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MAP1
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
C {devices/lab_pin.sym} 5620 30 0 0 {name=l901 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=l902 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l903 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l904 sig_type=std_logic lab=vdd}
T {AOI22: low once th or tl holds the new decision} 5690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 0 0 0 {name=MAP2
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
C {devices/lab_pin.sym} 6320 30 0 0 {name=l905 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 6320 -30 0 0 {name=l906 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l907 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 6320 0 0 0 {name=l908 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5600 260 0 0 {name=MAP3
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
C {devices/lab_pin.sym} 5620 290 0 0 {name=l909 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 5620 230 0 0 {name=l910 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 5580 260 0 0 {name=l911 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 5620 260 0 0 {name=l912 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6300 260 0 0 {name=MAP4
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
C {devices/lab_pin.sym} 6320 290 0 0 {name=l913 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 6320 230 0 0 {name=l914 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 6280 260 0 0 {name=l915 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 6320 260 0 0 {name=l916 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5600 520 0 0 {name=MAN1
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
C {devices/lab_pin.sym} 5620 490 0 0 {name=l917 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 5620 550 0 0 {name=l918 sig_type=std_logic lab=an1}
C {devices/lab_pin.sym} 5580 520 0 0 {name=l919 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 5620 520 0 0 {name=l920 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5600 780 0 0 {name=MAN2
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
C {devices/lab_pin.sym} 5620 750 0 0 {name=l921 sig_type=std_logic lab=an1}
C {devices/lab_pin.sym} 5620 810 0 0 {name=l922 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5580 780 0 0 {name=l923 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 5620 780 0 0 {name=l924 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6300 520 0 0 {name=MAN3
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
C {devices/lab_pin.sym} 6320 490 0 0 {name=l925 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 6320 550 0 0 {name=l926 sig_type=std_logic lab=an2}
C {devices/lab_pin.sym} 6280 520 0 0 {name=l927 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 6320 520 0 0 {name=l928 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6300 780 0 0 {name=MAN4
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
C {devices/lab_pin.sym} 6320 750 0 0 {name=l929 sig_type=std_logic lab=an2}
C {devices/lab_pin.sym} 6320 810 0 0 {name=l930 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6280 780 0 0 {name=l931 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 6320 780 0 0 {name=l932 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MDP1
W=0.42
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
C {devices/lab_pin.sym} 7020 30 0 0 {name=l933 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 7020 -30 0 0 {name=l934 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l935 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 7020 0 0 0 {name=l936 sig_type=std_logic lab=vdd}
T {done = NAND(a, doneb), doneb = NAND(clk, done)} 7090 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 7700 0 0 0 {name=MDP2
W=0.42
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
C {devices/lab_pin.sym} 7720 30 0 0 {name=l937 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 7720 -30 0 0 {name=l938 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7680 0 0 0 {name=l939 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 7720 0 0 0 {name=l940 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7000 260 0 0 {name=MDN1
W=0.42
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
C {devices/lab_pin.sym} 7020 230 0 0 {name=l941 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 7020 290 0 0 {name=l942 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 6980 260 0 0 {name=l943 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 7020 260 0 0 {name=l944 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7000 520 0 0 {name=MDN2
W=0.42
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
C {devices/lab_pin.sym} 7020 490 0 0 {name=l945 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 7020 550 0 0 {name=l946 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6980 520 0 0 {name=l947 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 7020 520 0 0 {name=l948 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7000 780 0 0 {name=MEP1
W=0.42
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
C {devices/lab_pin.sym} 7020 810 0 0 {name=l949 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 7020 750 0 0 {name=l950 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6980 780 0 0 {name=l951 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 7020 780 0 0 {name=l952 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7700 780 0 0 {name=MEP2
W=0.42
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
C {devices/lab_pin.sym} 7720 810 0 0 {name=l953 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 7720 750 0 0 {name=l954 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7680 780 0 0 {name=l955 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 7720 780 0 0 {name=l956 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1040 0 0 {name=MEN1
W=0.42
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
C {devices/lab_pin.sym} 7020 1010 0 0 {name=l957 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 7020 1070 0 0 {name=l958 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 6980 1040 0 0 {name=l959 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 7020 1040 0 0 {name=l960 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1300 0 0 {name=MEN2
W=0.42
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
C {devices/lab_pin.sym} 7020 1270 0 0 {name=l961 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 7020 1330 0 0 {name=l962 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6980 1300 0 0 {name=l963 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 7020 1300 0 0 {name=l964 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5600 1300 0 0 {name=MGP1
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
C {devices/lab_pin.sym} 5620 1330 0 0 {name=l965 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 5620 1270 0 0 {name=l966 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5580 1300 0 0 {name=l967 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 5620 1300 0 0 {name=l968 sig_type=std_logic lab=vdd}
T {clki = AND(clk, doneb)} 5690 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1300 0 0 {name=MGP2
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
C {devices/lab_pin.sym} 6320 1330 0 0 {name=l969 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 6320 1270 0 0 {name=l970 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6280 1300 0 0 {name=l971 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 6320 1300 0 0 {name=l972 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1560 0 0 {name=MGN1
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
C {devices/lab_pin.sym} 5620 1530 0 0 {name=l973 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 5620 1590 0 0 {name=l974 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 5580 1560 0 0 {name=l975 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 5620 1560 0 0 {name=l976 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1820 0 0 {name=MGN2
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
C {devices/lab_pin.sym} 5620 1790 0 0 {name=l977 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 5620 1850 0 0 {name=l978 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5580 1820 0 0 {name=l979 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 5620 1820 0 0 {name=l980 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1820 0 0 {name=MIP3
W=2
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
C {devices/lab_pin.sym} 6320 1850 0 0 {name=l981 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 6320 1790 0 0 {name=l982 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6280 1820 0 0 {name=l983 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 6320 1820 0 0 {name=l984 sig_type=std_logic lab=vdd}
T {drives the tail and 7 resets, 30 ps edges} 6390 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2080 0 0 {name=MIN3
W=1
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
C {devices/lab_pin.sym} 6320 2050 0 0 {name=l985 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 6320 2110 0 0 {name=l986 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6280 2080 0 0 {name=l987 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 6320 2080 0 0 {name=l988 sig_type=std_logic lab=vss}
