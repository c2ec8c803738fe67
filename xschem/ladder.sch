v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ladder.sch   reference ladder, written by gen_ladder.py
------------------------------------------------------------} 0 -1460 0 0 0.3 0.3 {}
T {Segment W 5.73 L 2.8: 232 ohm at tt (head 59 + body 174). 16 x 232 = 3.7 kohm: 0.17 mW at 0.8 V (budget 0.2 mW);} 0 -1340 0 0 0.25 0.25 {}
T {mid-tap Thevenin 4 R = 0.93 kohm (budget 1 kohm). Matching: body 2.06 %um/sqrt(WL) = 0.51 %, head 6.3 %um/sqrt(W) = 2.6 % of 59 ohm,} 0 -1310 0 0 0.25 0.25 {}
T {so sigma(R)/R = 0.77 % and a mid tap's sigma = 0.1 V x 0.77 % = 0.77 mV (40 samples: 0.85 mV at worst; budget 1 mV). Bodies, MIM bottoms on vss.} 0 -1280 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vrefh}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=vrefl}
C {devices/iopin.sym} -400 -1120 0 0 {name=p3 lab=t1}
C {devices/iopin.sym} -400 -1080 0 0 {name=p4 lab=t2}
C {devices/iopin.sym} -400 -1040 0 0 {name=p5 lab=t3}
C {devices/iopin.sym} -400 -1000 0 0 {name=p6 lab=t4}
C {devices/iopin.sym} -400 -960 0 0 {name=p7 lab=t5}
C {devices/iopin.sym} -400 -920 0 0 {name=p8 lab=t6}
C {devices/iopin.sym} -400 -880 0 0 {name=p9 lab=t7}
C {devices/iopin.sym} -400 -840 0 0 {name=p10 lab=t8}
C {devices/iopin.sym} -400 -800 0 0 {name=p11 lab=t9}
C {devices/iopin.sym} -400 -760 0 0 {name=p12 lab=t10}
C {devices/iopin.sym} -400 -720 0 0 {name=p13 lab=t11}
C {devices/iopin.sym} -400 -680 0 0 {name=p14 lab=t12}
C {devices/iopin.sym} -400 -640 0 0 {name=p15 lab=t13}
C {devices/iopin.sym} -400 -600 0 0 {name=p16 lab=t14}
C {devices/iopin.sym} -400 -560 0 0 {name=p17 lab=t15}
C {devices/iopin.sym} -400 -520 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -1100 0 0 {name=R16
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -1130 0 0 {name=l19 sig_type=std_logic lab=vrefh}
C {devices/lab_pin.sym} 200 -1070 0 0 {name=l20 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {segment: 232 ohm, sigma 0.77 %} 240 -1120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 -980 0 0 {name=R15
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -1010 0 0 {name=l22 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 200 -950 0 0 {name=l23 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 180 -980 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -860 0 0 {name=R14
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -890 0 0 {name=l25 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l26 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -740 0 0 {name=R13
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l28 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 200 -710 0 0 {name=l29 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 180 -740 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -620 0 0 {name=R12
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -650 0 0 {name=l31 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l32 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=R11
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l34 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l35 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -380 0 0 {name=R10
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -410 0 0 {name=l37 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l38 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -260 0 0 {name=R9
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -290 0 0 {name=l40 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l41 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -140 0 0 {name=R8
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l43 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 200 -110 0 0 {name=l44 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l45 sig_type=std_logic lab=vss}
T {segment: 232 ohm, sigma 0.77 %} 240 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 -20 0 0 {name=R7
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l46 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 200 10 0 0 {name=l47 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R6
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 70 0 0 {name=l49 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 200 130 0 0 {name=l50 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 180 100 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 220 0 0 {name=R5
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 190 0 0 {name=l52 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 200 250 0 0 {name=l53 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 180 220 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 340 0 0 {name=R4
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 310 0 0 {name=l55 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 200 370 0 0 {name=l56 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 180 340 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 460 0 0 {name=R3
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 430 0 0 {name=l58 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 200 490 0 0 {name=l59 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 180 460 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 580 0 0 {name=R2
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 550 0 0 {name=l61 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 200 610 0 0 {name=l62 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 180 580 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R1
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 670 0 0 {name=l64 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 200 730 0 0 {name=l65 sig_type=std_logic lab=vrefl}
C {devices/lab_pin.sym} 180 700 0 0 {name=l66 sig_type=std_logic lab=vss}
T {segment: 232 ohm, sigma 0.77 %} 240 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 -1250 0 0 {name=RD1
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -1280 0 0 {name=l67 sig_type=std_logic lab=vrefh}
C {devices/lab_pin.sym} 200 -1220 0 0 {name=l68 sig_type=std_logic lab=vrefh}
C {devices/lab_pin.sym} 180 -1250 0 0 {name=l69 sig_type=std_logic lab=vss}
T {dummy: same as a segment, shorted, so the end segments see the same neighbours} 240 -1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 820 0 0 {name=RD2
W=5.73
L=2.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 790 0 0 {name=l70 sig_type=std_logic lab=vrefl}
C {devices/lab_pin.sym} 200 850 0 0 {name=l71 sig_type=std_logic lab=vrefl}
C {devices/lab_pin.sym} 180 820 0 0 {name=l72 sig_type=std_logic lab=vss}
T {dummy at the vrefl end} 240 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 760 0 0 {name=C1
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 730 0 0 {name=l73 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 900 790 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 640 0 0 {name=C2
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 610 0 0 {name=l75 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 900 670 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=C3
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 490 0 0 {name=l77 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 900 550 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C4
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 370 0 0 {name=l79 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 900 430 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 280 0 0 {name=C5
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 250 0 0 {name=l81 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 900 310 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 160 0 0 {name=C6
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 130 0 0 {name=l83 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 900 190 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 40 0 0 {name=C7
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 10 0 0 {name=l85 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 900 70 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -80 0 0 {name=C8
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -110 0 0 {name=l87 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 900 -50 0 0 {name=l88 sig_type=std_logic lab=vss}
T {tap decap 20 x 20 um = 0.82 pF: holds the tap against the comparator's (filtered) kick; with 0.93 kohm, tau 0.8 ns} 940 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C9
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l89 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -320 0 0 {name=C10
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -350 0 0 {name=l91 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 900 -290 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -440 0 0 {name=C11
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l93 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 900 -410 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=C12
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -590 0 0 {name=l95 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -680 0 0 {name=C13
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -710 0 0 {name=l97 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 900 -650 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -800 0 0 {name=C14
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -830 0 0 {name=l99 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 900 -770 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -920 0 0 {name=C15
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -950 0 0 {name=l101 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 900 -890 0 0 {name=l102 sig_type=std_logic lab=vss}
