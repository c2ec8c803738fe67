v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
encoder.sch   dynamic NOR-NOR encoder planes, written by gen_encoder.py
------------------------------------------------------------} -800 -1760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -800 -1400 0 0 {name=p1 lab=th1}
C {devices/ipin.sym} -800 -1370 0 0 {name=p2 lab=th2}
C {devices/ipin.sym} -800 -1340 0 0 {name=p3 lab=th3}
C {devices/ipin.sym} -800 -1310 0 0 {name=p4 lab=th4}
C {devices/ipin.sym} -800 -1280 0 0 {name=p5 lab=th5}
C {devices/ipin.sym} -800 -1250 0 0 {name=p6 lab=th6}
C {devices/ipin.sym} -800 -1220 0 0 {name=p7 lab=th7}
C {devices/ipin.sym} -800 -1190 0 0 {name=p8 lab=th8}
C {devices/ipin.sym} -800 -1160 0 0 {name=p9 lab=th9}
C {devices/ipin.sym} -800 -1130 0 0 {name=p10 lab=th10}
C {devices/ipin.sym} -800 -1100 0 0 {name=p11 lab=th11}
C {devices/ipin.sym} -800 -1070 0 0 {name=p12 lab=th12}
C {devices/ipin.sym} -800 -1040 0 0 {name=p13 lab=th13}
C {devices/ipin.sym} -800 -1010 0 0 {name=p14 lab=th14}
C {devices/ipin.sym} -800 -980 0 0 {name=p15 lab=th15}
C {devices/ipin.sym} -800 -950 0 0 {name=p16 lab=tl1}
C {devices/ipin.sym} -800 -920 0 0 {name=p17 lab=tl2}
C {devices/ipin.sym} -800 -890 0 0 {name=p18 lab=tl3}
C {devices/ipin.sym} -800 -860 0 0 {name=p19 lab=tl4}
C {devices/ipin.sym} -800 -830 0 0 {name=p20 lab=tl5}
C {devices/ipin.sym} -800 -800 0 0 {name=p21 lab=tl6}
C {devices/ipin.sym} -800 -770 0 0 {name=p22 lab=tl7}
C {devices/ipin.sym} -800 -740 0 0 {name=p23 lab=tl8}
C {devices/ipin.sym} -800 -710 0 0 {name=p24 lab=tl9}
C {devices/ipin.sym} -800 -680 0 0 {name=p25 lab=tl10}
C {devices/ipin.sym} -800 -650 0 0 {name=p26 lab=tl11}
C {devices/ipin.sym} -800 -620 0 0 {name=p27 lab=tl12}
C {devices/ipin.sym} -800 -590 0 0 {name=p28 lab=tl13}
C {devices/ipin.sym} -800 -560 0 0 {name=p29 lab=tl14}
C {devices/ipin.sym} -800 -530 0 0 {name=p30 lab=tl15}
C {devices/ipin.sym} -800 -500 0 0 {name=p31 lab=clk_enc}
C {devices/opin.sym} -800 -470 0 0 {name=p32 lab=gb0}
C {devices/opin.sym} -800 -440 0 0 {name=p33 lab=gb1}
C {devices/opin.sym} -800 -410 0 0 {name=p34 lab=gb2}
C {devices/opin.sym} -800 -380 0 0 {name=p35 lab=gb3}
C {devices/iopin.sym} -800 -350 0 0 {name=p36 lab=vdd}
C {devices/iopin.sym} -800 -320 0 0 {name=p37 lab=vss}
T {AND plane: row k (1..14) = NOR(tl_k, th_k+1), row 0 = NOR(th_1), row 15 = NOR(tl_15): row k is high} -800 -1650 0 0 0.25 0.25 {}
T {alone when T_k < vin < T_k+1. OR plane: column j = NOR of the rows whose Gray code k^(k>>1) has bit j;} -800 -1625 0 0 0.25 0.25 {}
T {gbj = ~g_j. Drawn by layout/encoder.tcl: 16 row tiles at a 3.7 um pitch, R1 and the phi_and NAND at the} -800 -1600 0 0 0.25 0.25 {}
T {near (bottom) end of the phi_and line, the two replica copies (the same row tile, their OR gates in the columns)} -800 -1575 0 0 0.25 0.25 {}
T {at its far (top) end beside the column ends and the phi_or driver. No wire here: the extraction carries it.} -800 -1550 0 0 0.25 0.25 {}
C {enc_row.sym} 200 -1300 0 0 {name=XR0}
C {devices/lab_pin.sym} 120 -1300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -1280 0 0 {name=l39 sig_type=std_logic lab=th1}
C {devices/lab_pin.sym} 120 -1260 0 0 {name=l40 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 280 -1300 0 0 {name=l41 sig_type=std_logic lab=row0}
C {devices/lab_pin.sym} 280 -1280 0 0 {name=l42 sig_type=std_logic lab=row0b}
C {devices/lab_pin.sym} 280 -1260 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -1240 0 0 {name=l44 sig_type=std_logic lab=vss}
T {row 0 = NOR(th1): input a grounded (dummy)} 140 -1410 0 0 0.25 0.25 {}
C {enc_row.sym} 600 -1300 0 0 {name=XR1}
C {devices/lab_pin.sym} 520 -1300 0 0 {name=l45 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 520 -1280 0 0 {name=l46 sig_type=std_logic lab=th2}
C {devices/lab_pin.sym} 520 -1260 0 0 {name=l47 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 680 -1300 0 0 {name=l48 sig_type=std_logic lab=row1}
C {devices/lab_pin.sym} 680 -1280 0 0 {name=l49 sig_type=std_logic lab=row1b}
C {devices/lab_pin.sym} 680 -1260 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -1240 0 0 {name=l51 sig_type=std_logic lab=vss}
C {enc_row.sym} 1000 -1300 0 0 {name=XR2}
C {devices/lab_pin.sym} 920 -1300 0 0 {name=l52 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 920 -1280 0 0 {name=l53 sig_type=std_logic lab=th3}
C {devices/lab_pin.sym} 920 -1260 0 0 {name=l54 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1080 -1300 0 0 {name=l55 sig_type=std_logic lab=row2}
C {devices/lab_pin.sym} 1080 -1280 0 0 {name=l56 sig_type=std_logic lab=row2b}
C {devices/lab_pin.sym} 1080 -1260 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -1240 0 0 {name=l58 sig_type=std_logic lab=vss}
C {enc_row.sym} 1400 -1300 0 0 {name=XR3}
C {devices/lab_pin.sym} 1320 -1300 0 0 {name=l59 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 1320 -1280 0 0 {name=l60 sig_type=std_logic lab=th4}
C {devices/lab_pin.sym} 1320 -1260 0 0 {name=l61 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1480 -1300 0 0 {name=l62 sig_type=std_logic lab=row3}
C {devices/lab_pin.sym} 1480 -1280 0 0 {name=l63 sig_type=std_logic lab=row3b}
C {devices/lab_pin.sym} 1480 -1260 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1240 0 0 {name=l65 sig_type=std_logic lab=vss}
C {enc_row.sym} 200 -1050 0 0 {name=XR4}
C {devices/lab_pin.sym} 120 -1050 0 0 {name=l66 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 120 -1030 0 0 {name=l67 sig_type=std_logic lab=th5}
C {devices/lab_pin.sym} 120 -1010 0 0 {name=l68 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 280 -1050 0 0 {name=l69 sig_type=std_logic lab=row4}
C {devices/lab_pin.sym} 280 -1030 0 0 {name=l70 sig_type=std_logic lab=row4b}
C {devices/lab_pin.sym} 280 -1010 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -990 0 0 {name=l72 sig_type=std_logic lab=vss}
C {enc_row.sym} 600 -1050 0 0 {name=XR5}
C {devices/lab_pin.sym} 520 -1050 0 0 {name=l73 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 520 -1030 0 0 {name=l74 sig_type=std_logic lab=th6}
C {devices/lab_pin.sym} 520 -1010 0 0 {name=l75 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 680 -1050 0 0 {name=l76 sig_type=std_logic lab=row5}
C {devices/lab_pin.sym} 680 -1030 0 0 {name=l77 sig_type=std_logic lab=row5b}
C {devices/lab_pin.sym} 680 -1010 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -990 0 0 {name=l79 sig_type=std_logic lab=vss}
C {enc_row.sym} 1000 -1050 0 0 {name=XR6}
C {devices/lab_pin.sym} 920 -1050 0 0 {name=l80 sig_type=std_logic lab=tl6}
C {devices/lab_pin.sym} 920 -1030 0 0 {name=l81 sig_type=std_logic lab=th7}
C {devices/lab_pin.sym} 920 -1010 0 0 {name=l82 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1080 -1050 0 0 {name=l83 sig_type=std_logic lab=row6}
C {devices/lab_pin.sym} 1080 -1030 0 0 {name=l84 sig_type=std_logic lab=row6b}
C {devices/lab_pin.sym} 1080 -1010 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -990 0 0 {name=l86 sig_type=std_logic lab=vss}
C {enc_row.sym} 1400 -1050 0 0 {name=XR7}
C {devices/lab_pin.sym} 1320 -1050 0 0 {name=l87 sig_type=std_logic lab=tl7}
C {devices/lab_pin.sym} 1320 -1030 0 0 {name=l88 sig_type=std_logic lab=th8}
C {devices/lab_pin.sym} 1320 -1010 0 0 {name=l89 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1480 -1050 0 0 {name=l90 sig_type=std_logic lab=row7}
C {devices/lab_pin.sym} 1480 -1030 0 0 {name=l91 sig_type=std_logic lab=row7b}
C {devices/lab_pin.sym} 1480 -1010 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -990 0 0 {name=l93 sig_type=std_logic lab=vss}
C {enc_row.sym} 200 -800 0 0 {name=XR8}
C {devices/lab_pin.sym} 120 -800 0 0 {name=l94 sig_type=std_logic lab=tl8}
C {devices/lab_pin.sym} 120 -780 0 0 {name=l95 sig_type=std_logic lab=th9}
C {devices/lab_pin.sym} 120 -760 0 0 {name=l96 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l97 sig_type=std_logic lab=row8}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l98 sig_type=std_logic lab=row8b}
C {devices/lab_pin.sym} 280 -760 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -740 0 0 {name=l100 sig_type=std_logic lab=vss}
C {enc_row.sym} 600 -800 0 0 {name=XR9}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l101 sig_type=std_logic lab=tl9}
C {devices/lab_pin.sym} 520 -780 0 0 {name=l102 sig_type=std_logic lab=th10}
C {devices/lab_pin.sym} 520 -760 0 0 {name=l103 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l104 sig_type=std_logic lab=row9}
C {devices/lab_pin.sym} 680 -780 0 0 {name=l105 sig_type=std_logic lab=row9b}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -740 0 0 {name=l107 sig_type=std_logic lab=vss}
C {enc_row.sym} 1000 -800 0 0 {name=XR10}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l108 sig_type=std_logic lab=tl10}
C {devices/lab_pin.sym} 920 -780 0 0 {name=l109 sig_type=std_logic lab=th11}
C {devices/lab_pin.sym} 920 -760 0 0 {name=l110 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l111 sig_type=std_logic lab=row10}
C {devices/lab_pin.sym} 1080 -780 0 0 {name=l112 sig_type=std_logic lab=row10b}
C {devices/lab_pin.sym} 1080 -760 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -740 0 0 {name=l114 sig_type=std_logic lab=vss}
C {enc_row.sym} 1400 -800 0 0 {name=XR11}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l115 sig_type=std_logic lab=tl11}
C {devices/lab_pin.sym} 1320 -780 0 0 {name=l116 sig_type=std_logic lab=th12}
C {devices/lab_pin.sym} 1320 -760 0 0 {name=l117 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l118 sig_type=std_logic lab=row11}
C {devices/lab_pin.sym} 1480 -780 0 0 {name=l119 sig_type=std_logic lab=row11b}
C {devices/lab_pin.sym} 1480 -760 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -740 0 0 {name=l121 sig_type=std_logic lab=vss}
C {enc_row.sym} 200 -550 0 0 {name=XR12}
C {devices/lab_pin.sym} 120 -550 0 0 {name=l122 sig_type=std_logic lab=tl12}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l123 sig_type=std_logic lab=th13}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l124 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l125 sig_type=std_logic lab=row12}
C {devices/lab_pin.sym} 280 -530 0 0 {name=l126 sig_type=std_logic lab=row12b}
C {devices/lab_pin.sym} 280 -510 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -490 0 0 {name=l128 sig_type=std_logic lab=vss}
C {enc_row.sym} 600 -550 0 0 {name=XR13}
C {devices/lab_pin.sym} 520 -550 0 0 {name=l129 sig_type=std_logic lab=tl13}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l130 sig_type=std_logic lab=th14}
C {devices/lab_pin.sym} 520 -510 0 0 {name=l131 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l132 sig_type=std_logic lab=row13}
C {devices/lab_pin.sym} 680 -530 0 0 {name=l133 sig_type=std_logic lab=row13b}
C {devices/lab_pin.sym} 680 -510 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -490 0 0 {name=l135 sig_type=std_logic lab=vss}
C {enc_row.sym} 1000 -550 0 0 {name=XR14}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l136 sig_type=std_logic lab=tl14}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l137 sig_type=std_logic lab=th15}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l138 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l139 sig_type=std_logic lab=row14}
C {devices/lab_pin.sym} 1080 -530 0 0 {name=l140 sig_type=std_logic lab=row14b}
C {devices/lab_pin.sym} 1080 -510 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -490 0 0 {name=l142 sig_type=std_logic lab=vss}
C {enc_row.sym} 1400 -550 0 0 {name=XR15}
C {devices/lab_pin.sym} 1320 -550 0 0 {name=l143 sig_type=std_logic lab=tl15}
C {devices/lab_pin.sym} 1320 -530 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -510 0 0 {name=l145 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l146 sig_type=std_logic lab=row15}
C {devices/lab_pin.sym} 1480 -530 0 0 {name=l147 sig_type=std_logic lab=row15b}
C {devices/lab_pin.sym} 1480 -510 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -490 0 0 {name=l149 sig_type=std_logic lab=vss}
T {row 15 = NOR(tl15): input b grounded (dummy)} 1340 -660 0 0 0.25 0.25 {}
C {enc_col.sym} 200 -100 0 0 {name=XCOL0}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l150 sig_type=std_logic lab=row1}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l151 sig_type=std_logic lab=row2}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l152 sig_type=std_logic lab=row5}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l153 sig_type=std_logic lab=row6}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l154 sig_type=std_logic lab=row9}
C {devices/lab_pin.sym} 120 0 0 0 {name=l155 sig_type=std_logic lab=row10}
C {devices/lab_pin.sym} 120 20 0 0 {name=l156 sig_type=std_logic lab=row13}
C {devices/lab_pin.sym} 120 40 0 0 {name=l157 sig_type=std_logic lab=row14}
C {devices/lab_pin.sym} 120 60 0 0 {name=l158 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 120 80 0 0 {name=l159 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 120 100 0 0 {name=l160 sig_type=std_logic lab=phi_or}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l161 sig_type=std_logic lab=gb0}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l163 sig_type=std_logic lab=vss}
T {column 0: rows 1 2 5 6 9 10 13 14} 140 -270 0 0 0.25 0.25 {}
C {enc_col.sym} 600 -100 0 0 {name=XCOL1}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l164 sig_type=std_logic lab=row2}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l165 sig_type=std_logic lab=row3}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l166 sig_type=std_logic lab=row4}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l167 sig_type=std_logic lab=row5}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l168 sig_type=std_logic lab=row10}
C {devices/lab_pin.sym} 520 0 0 0 {name=l169 sig_type=std_logic lab=row11}
C {devices/lab_pin.sym} 520 20 0 0 {name=l170 sig_type=std_logic lab=row12}
C {devices/lab_pin.sym} 520 40 0 0 {name=l171 sig_type=std_logic lab=row13}
C {devices/lab_pin.sym} 520 60 0 0 {name=l172 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 520 80 0 0 {name=l173 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 520 100 0 0 {name=l174 sig_type=std_logic lab=phi_or}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l175 sig_type=std_logic lab=gb1}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l177 sig_type=std_logic lab=vss}
T {column 1: rows 2 3 4 5 10 11 12 13} 540 -270 0 0 0.25 0.25 {}
C {enc_col.sym} 1000 -100 0 0 {name=XCOL2}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l178 sig_type=std_logic lab=row4}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l179 sig_type=std_logic lab=row5}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l180 sig_type=std_logic lab=row6}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l181 sig_type=std_logic lab=row7}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l182 sig_type=std_logic lab=row8}
C {devices/lab_pin.sym} 920 0 0 0 {name=l183 sig_type=std_logic lab=row9}
C {devices/lab_pin.sym} 920 20 0 0 {name=l184 sig_type=std_logic lab=row10}
C {devices/lab_pin.sym} 920 40 0 0 {name=l185 sig_type=std_logic lab=row11}
C {devices/lab_pin.sym} 920 60 0 0 {name=l186 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 920 80 0 0 {name=l187 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 920 100 0 0 {name=l188 sig_type=std_logic lab=phi_or}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l189 sig_type=std_logic lab=gb2}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l191 sig_type=std_logic lab=vss}
T {column 2: rows 4 5 6 7 8 9 10 11} 940 -270 0 0 0.25 0.25 {}
C {enc_col.sym} 1400 -100 0 0 {name=XCOL3}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l192 sig_type=std_logic lab=row8}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l193 sig_type=std_logic lab=row9}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l194 sig_type=std_logic lab=row10}
C {devices/lab_pin.sym} 1320 -40 0 0 {name=l195 sig_type=std_logic lab=row11}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l196 sig_type=std_logic lab=row12}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l197 sig_type=std_logic lab=row13}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l198 sig_type=std_logic lab=row14}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l199 sig_type=std_logic lab=row15}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l200 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l201 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l202 sig_type=std_logic lab=phi_or}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l203 sig_type=std_logic lab=gb3}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l205 sig_type=std_logic lab=vss}
T {column 3: rows 8 9 10 11 12 13 14 15} 1340 -270 0 0 0.25 0.25 {}
C {enc_gen.sym} 200 300 0 0 {name=XGEN}
C {devices/lab_pin.sym} 120 300 0 0 {name=l206 sig_type=std_logic lab=clk_enc}
C {devices/lab_pin.sym} 280 300 0 0 {name=l207 sig_type=std_logic lab=phi_and}
C {devices/lab_pin.sym} 280 320 0 0 {name=l208 sig_type=std_logic lab=phi_or}
C {devices/lab_pin.sym} 280 340 0 0 {name=l209 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 280 360 0 0 {name=l210 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 280 380 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l212 sig_type=std_logic lab=vss}
T {replica-row generator; c1, c2: the copies, whose OR gates sit in the four columns} 140 190 0 0 0.25 0.25 {}
