# ------------------------------------------------------------------
# encoder.tcl   Magic layout of the encoder and its generator
# ------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/encoder.tcl
# writes $env(LAYOUT_OUT)/encoder.gds (default build/layout). Lengths are integer nm.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
snap internal
drc off

# ================================================================== drawing primitives

proc um {nm} { format %.3fum [expr {$nm / 1000.0}] }

proc rect {layer x0 y0 x1 y1} {
    foreach v [list $x0 $y0 $x1 $y1] {
        if {$v % 5} { error "$layer rectangle off the 5 nm grid: $x0 $y0 $x1 $y1" }
    }
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via1 on a vertical metal1 stub and a horizontal metal2 track
proc via1 {x y} {
    rect m1 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}]
    rect m2 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]
    rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 185}] [expr {$y - 140}] [expr {$x + 185}] [expr {$y + 140}]
    rect m3 [expr {$x - 165}] [expr {$y - 165}] [expr {$x + 165}] [expr {$y + 165}]
    rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 165}] [expr {$y - 190}] [expr {$x + 165}] [expr {$y + 190}]
    rect m4 [expr {$x - 170}] [expr {$y - 170}] [expr {$x + 170}] [expr {$y + 170}]
    rect via3 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
}

# vertical and horizontal wires, centred on the given line
proc vline {layer x y0 y1 w} { rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1 }
proc hline {layer y x0 x1 w} { rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}] }

# ================================================================== devices

# Each device is the kit's generator cell (nf = 1, no guard ring, gate contact on top), placed with its
# gate centred on x and its diffusion's bottom edge at yb. A wider device of the schematic is drawn as
# fingers in parallel.
array set kind {}

proc edit {name} {
    global current
    cellname create $name
    load $name
    set current $name
}

proc devcell {type w l} {
    global kind
    set key "$type/$w/$l"
    if {[info exists kind($key)]} { return $kind($key) }
    global current
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l $l nf 1 m 1 \
                  guard 0 topc 1 botc 0 full_metal 1]
    load $name
    box values -40um -40um 40um 40um
    select area ${type}
    lassign [select bbox] gx0 gy0 gx1 gy1
    select clear
    select area pc
    lassign [select bbox] px0 py0 px1 py1
    select clear
    load $current
    set kind($key) [list $name [expr {($gx0 + $gx1) * 5 / 2}] [expr {$gy0 * 5}] [expr {($py0 + $py1) * 5 / 2}]]
    return $kind($key)
}

# fet NAME TYPE W L X YB: records the stripes' and the gate contact's places as dev(NAME,*)
proc fet {name type w l x yb} {
    global dev
    lassign [devcell $type $w $l] cell gcx gby pcy
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um [expr {$x - $gcx}]] [um [expr {$yb - $gby}]]
    set half [expr {round($l * 500 + 145)}]
    set dev($name,L) [expr {$x - $half}]
    set dev($name,R) [expr {$x + $half}]
    set dev($name,x) $x
    set dev($name,yb) $yb
    set dev($name,pc) [expr {$yb - $gby + $pcy}]
    set dev($name,pw) [expr {max(290, round($l * 1000) - 40)}]
}

# ================================================================== tracks
# A strip's horizontal tracks are metal2 at fixed heights. Every connection adds a point (net, x) to its
# track; `segments` draws each net's segment from its first point to its last and refuses two nets
# closer than metal2's spacing on one track.
array set track {}

proc on {net y x} {
    global track
    lappend track($y) [list $net $x]
}

proc segments {} {
    global track
    foreach y [lsort -integer [array names track]] {
        array unset span
        foreach point $track($y) {
            lassign $point net x
            if {![info exists span($net)]} { set span($net) [list $x $x] }
            lassign $span($net) a b
            set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
        set pieces {}
        foreach net [array names span] {
            lassign $span($net) a b
            lappend pieces [list [expr {$a - 185}] [expr {$b + 185}] $net]
        }
        set pieces [lsort -integer -index 0 $pieces]
        set last {}
        foreach piece $pieces {
            lassign $piece a b net
            hline m2 $y $a $b 260
            if {$last ne ""} {
                lassign $last la lb lnet
                if {$a - $lb < 140} { error "track at $y nm: $lnet and $net are [expr {$a - $lb}] nm apart" }
            }
            set last $piece
        }
    }
    array unset track
}

# Source and drain: the device's stripe runs down to a track (via1 there) or into the rail.
proc sd {name side net y} {
    global dev rail_y
    set x $dev($name,$side)
    if {$y eq "rail"} {
        vline m1 $x $rail_y [expr {$dev($name,yb) + 100}] 230
    } else {
        vline m1 $x $y [expr {$dev($name,yb) + 100}] 230
        via1 $x $y
        on $net $y $x
    }
}

# Gate: from the gate contact up to a track, as wide as the contact's metal1 so that no notch is left.
proc gate {name net y} {
    global dev
    vline m1 $dev($name,x) $dev($name,pc) [expr {$y + 160}] $dev($name,pw)
    via1 $dev($name,x) $y
    on $net $y $dev($name,x)
}

# riser NET X Y0 Y1: a metal1 link between two tracks of one net
proc riser {net x y0 y1} {
    vline m1 $x $y0 $y1 140
    via1 $x $y0
    via1 $x $y1
    on $net $y0 $x
    on $net $y1 $x
}

# link NET X Y: a via2 from the net's track up to a metal3 line drawn in the top cell
proc link {net x y} {
    via2 $x $y
    on $net $y $x
}

# ================================================================== supply rails and taps
set rail_y 240

proc ptap {x0 x1} {
    rect psd $x0 40 $x1 440
    rect psc [expr {$x0 + 120}] 155 [expr {$x1 - 120}] 325
    rect li [expr {$x0 + 40}] 155 [expr {$x1 - 40}] 325
    rect mcon [expr {$x0 + 140}] 155 [expr {$x1 - 140}] 325
}

proc ntap {x0 x1} {
    rect nsd $x0 40 $x1 440
    rect nsc [expr {$x0 + 120}] 155 [expr {$x1 - 120}] 325
    rect li [expr {$x0 + 40}] 155 [expr {$x1 - 40}] 325
    rect mcon [expr {$x0 + 140}] 155 [expr {$x1 - 140}] 325
}

proc rail {x0 x1} { rect m1 $x0 0 $x1 480 }

# ================================================================== floorplan (nm)
# Tracks of every strip: s2 and s1 below the devices, g1 to g3 above them.
set S2   800
set S1   1260
set YB   1500

# row tile: pitch 3.7 um, the AND devices at x1 ... x7, four OR columns at a 3.6 um pitch
set H    3700
set G1   2900
set G2   3360
set X1   1600
set X2   2700
set X3   3800
set X4   5100
set X4B  6100
set X5   7600
set X6   8800
set X6B  9800
set X7   11100
set XPHI 4450
set XRR  6750
set XRB  10450
set XA   1000
set XC   9300
set XO0  12700
set PCOL 3600
set RLEN [expr {$XO0 + 3 * $PCOL + 300}]
set WT   27100
set NW0  4530
set NW1  10370
set STRAP 600

proc xo {j} { global XO0 PCOL; expr {$XO0 + $j * $PCOL} }

# vss rails and taps on both sides of the nwell band, vdd rail and tap in it
proc band_rails {} {
    global NW0 NW1 WT H
    rail 0 4400
    rail 4560 [expr {$NW1 - 120}]
    rail [expr {$NW1 + 30}] $WT
    ptap 700 4380
    ntap 4710 [expr {$NW1 - 180}]
    ptap [expr {$NW1 + 150}] [expr {$WT - 700}]
    rect nwell $NW0 -200 $NW1 $H
}

# ================================================================== AND row tile
# One dynamic NOR row: inputs a (g1) and b (g2) from the tile's left edge, precharge and foot on phi (g1,
# its via2 at XPHI), keeper, and the row line r on g1 across the four OR columns. The precharge and the
# keeper inverter's PMOS are two fingers each, since the tile's height takes devices up to 0.85 um.
edit enc_and
band_rails

fet MNA  nfet 0.64 0.15 $X1  $YB
fet MNB  nfet 0.64 0.15 $X2  $YB
fet MNF  nfet 0.84 0.15 $X3  $YB
fet MPPa pfet 0.5  0.15 $X4  $YB
fet MPPb pfet 0.5  0.15 $X4B $YB
fet MPK  pfet 0.42 0.5  $X5  $YB
fet MKPa pfet 0.63 0.15 $X6  $YB
fet MKPb pfet 0.63 0.15 $X6B $YB
fet MKN  nfet 0.84 0.15 $X7  $YB

# inputs and their stack
sd MNA L r $S2
sd MNA R f $S1
sd MNB L f $S1
sd MNB R r $S2
sd MNF L f $S1
sd MNF R vss rail
gate MNA a $G1
gate MNB b $G2
on a $G1 185
on b $G2 185

# precharge and foot
gate MNF phi $G1
gate MPPa phi $G1
gate MPPb phi $G1
sd MPPa L vdd rail
sd MPPa R r $S2
sd MPPb L r $S2
sd MPPb R vdd rail
link phi $XPHI $G1

# keeper and its inverter
sd MPK L r $S2
sd MPK R vdd rail
gate MPK rb $G2
sd MKPa L vdd rail
sd MKPa R rb $S1
sd MKPb L rb $S1
sd MKPb R vdd rail
gate MKPa r $G1
gate MKPb r $G1
sd MKN L rb $S1
sd MKN R vss rail
gate MKN r $G1
riser r  $XRR $S2 $G1
riser rb $XRB $S1 $G2

# row line across the OR plane
on r $G1 $RLEN
segments

# ================================================================== OR gate and OR load
# An OR device at a crosspoint: drain to the column node gb (its metal3 line 0.75 um left), source to the
# column foot fo (0.75 um right), gate on the row line.
edit enc_or
fet MO nfet 0.84 0.15 0 $YB
sd MO L gb $S1
sd MO R fo $S2
gate MO r $G1
link gb -750 $S1
link fo 750 $S2
segments

# R1's OR load: the same device with drain and source on vss, as on a column discharged in the last cycle
edit enc_or_load
fet MO nfet 0.84 0.15 0 $YB
sd MO L vss rail
sd MO R vss rail
gate MO r $G1
segments

# ================================================================== generator, near end (below row 0)
# B2: PMOS of the ~clk_enc inverter, the R1 detector and the phi_and NAND
set HB2  4360
set XD2  16000
set XR1  17100
edit enc_gen_p
rail 800 [expr {$WT - 800}]
ntap 900 [expr {$WT - 900}]
rect nwell 700 -200 [expr {$WT - 700}] 3700
set GB1 3560
set GB2 4020
fet MP1 pfet 0.84 0.15 3300  $YB
fet MP4 pfet 1.0  0.15 5200  $YB
set x 7400
foreach f {a b c d e f g h} {
    fet MP5$f pfet 1.5 0.15 $x $YB
    incr x 1100
}
fet MP2 pfet 0.84 0.15 16700 $YB
sd MP1 L vdd rail
sd MP1 R clkb $S1
gate MP1 clk_enc $GB1
sd MP4 L phi_and $S1
sd MP4 R vdd rail
gate MP4 clk_enc $GB1
foreach f {a c e g} {
    sd MP5$f L phi_and $S1
    sd MP5$f R vdd rail
}
foreach f {b d f h} {
    sd MP5$f L vdd rail
    sd MP5$f R phi_and $S1
}
foreach f {a b c d e f g h} { gate MP5$f d2 $GB1 }
sd MP2 L d2 $S1
sd MP2 R vdd rail
gate MP2 r1 $GB2
link clkb    $XPHI $S1
link clk_enc 3750  $GB1
link phi_and 5600  $S1
link d2      $XD2 $S1
link d2      $XD2 $GB1
link r1      $XR1 $GB2
segments

# B1: NMOS of the same
set HB1  5360
edit enc_gen_n
rail 0 $WT
ptap 700 [expr {$WT - 700}]
set GN1 4560
set GN2 5020
fet MN1  nfet 0.64 0.15 4100  $YB
fet MN4a nfet 2.5  0.15 5150  $YB
fet MN4b nfet 2.5  0.15 6400  $YB
fet MN5a nfet 2.5  0.15 7400  $YB
fet MN5b nfet 2.5  0.15 8500  $YB
fet MN2  nfet 2.0  0.15 16700 $YB
sd MN1 L vss rail
sd MN1 R clkb $S1
gate MN1 clk_enc $GN1
sd MN4a L phi_and $S2
sd MN4a R na $S1
sd MN4b L na $S1
sd MN4b R phi_and $S2
gate MN4a clk_enc $GN1
gate MN4b clk_enc $GN1
sd MN5a L na $S1
sd MN5a R vss rail
sd MN5b L vss rail
sd MN5b R na $S1
gate MN5a d2 $GN1
gate MN5b d2 $GN1
sd MN2 L d2 $S1
sd MN2 R vss rail
gate MN2 r1 $GN2
link clkb    $XPHI $S1
link clk_enc 3750  $GN1
link phi_and 5600  $S2
link phi_and 5600  $GN2
link phi_and $XPHI $GN2
link d2      $XD2 $S1
link d2      $XD2 $GN1
link r1      $XR1 $GN2
segments

# ================================================================== column ends and phi_or, far end
# T1: NMOS of the phi_or gate and driver; each column's foot (two fingers) and keeper inverter
set HT1  5320
edit enc_end_n
rail 0 $WT
ptap 700 4380
ptap [expr {$NW1 + 150}] [expr {$WT - 700}]
set GT1 4060
set GT2 4520
set GT3 4980
set XPC 6700
set XPO 8450
fet MN7  nfet 2.0  0.15 3900 $YB
fet MN8a nfet 1.75 0.15 5300 $YB
fet MN8b nfet 1.75 0.15 6500 $YB
fet MN6  nfet 2.0  0.15 $XC  $YB
sd MN7 L vss rail
sd MN7 R nb $S2
gate MN7 phi_and $GT3
sd MN8a L phi_or $S1
sd MN8a R vss rail
sd MN8b L vss rail
sd MN8b R phi_or $S1
gate MN8a pc $GT2
gate MN8b pc $GT2
sd MN6 L nb $S2
sd MN6 R pc $S1
gate MN6 c2b $GT3
riser phi_or 7150 $S1 $GT1
riser pc 10000 $S1 $GT2
link phi_and $XPHI $GT3
link c2b     $XC   $GT3
link pc      $XPC  $GT2
link phi_or  $XPO  $GT1
for {set j 0} {$j < 4} {incr j} {
    set x [xo $j]
    fet MNFa$j nfet 2.0 0.15 [expr {$x + 100}]  $YB
    fet MNFb$j nfet 2.0 0.15 [expr {$x + 1100}] $YB
    fet MKN$j  nfet 0.5 0.15 [expr {$x + 2300}] $YB
    sd MNFa$j L fo$j $S1
    sd MNFa$j R vss rail
    sd MNFb$j L vss rail
    sd MNFb$j R fo$j $S1
    gate MNFa$j phi_or $GT1
    gate MNFb$j phi_or $GT1
    sd MKN$j L gbk$j $S2
    sd MKN$j R vss rail
    gate MKN$j gb$j $GT2
    link fo$j  [expr {$x + 750}]  $S1
    link gbk$j [expr {$x + 1500}] $S2
    link gb$j  [expr {$x - 750}]  $GT2
}
on phi_or $GT1 $RLEN
segments

# T2: PMOS of the same; each column's precharge, keeper and keeper inverter
set HT2  5070
edit enc_end_p
rail 800 [expr {$WT - 800}]
ntap 900 [expr {$WT - 900}]
rect nwell 700 -200 [expr {$WT - 700}] $HT2
set GP1 3810
set GP2 4270
set GP3 4730
set x 1500
foreach f {a b c d} {
    fet MP8$f pfet 1.5 0.15 $x $YB
    incr x 1300
}
fet MP7a pfet 1.5 0.15 6500 $YB
fet MP7b pfet 1.5 0.15 7600 $YB
fet MP6  pfet 1.0 0.15 $XC  $YB
foreach f {a c} {
    sd MP8$f L vdd rail
    sd MP8$f R phi_or $S1
}
foreach f {b d} {
    sd MP8$f L phi_or $S1
    sd MP8$f R vdd rail
}
foreach f {a b c d} { gate MP8$f pc $GP2 }
sd MP7a L vdd rail
sd MP7a R pc $S1
sd MP7b L pc $S1
sd MP7b R vdd rail
gate MP7a phi_and $GP1
gate MP7b phi_and $GP1
sd MP6 L pc $S1
sd MP6 R vdd rail
gate MP6 c2b $GP1
riser phi_or 2150 $S1 $GP3
riser phi_or 10000 $GP1 $GP3
link phi_and $XPHI $GP1
link c2b     $XC   $GP1
link pc      $XPC  $S1
link pc      $XPC  $GP2
link phi_or  $XPO  $GP3
for {set j 0} {$j < 4} {incr j} {
    set x [xo $j]
    fet MPP$j pfet 1.0  0.15 [expr {$x - 1200}] $YB
    fet MPK$j pfet 0.42 0.5  $x $YB
    fet MKP$j pfet 0.64 0.15 [expr {$x + 1200}] $YB
    sd MPP$j L vdd rail
    sd MPP$j R gb$j $S1
    gate MPP$j phi_or $GP1
    sd MPK$j L gb$j $S1
    sd MPK$j R vdd rail
    gate MPK$j gbk$j $GP2
    sd MKP$j L vdd rail
    sd MKP$j R gbk$j $S1
    gate MKP$j gb$j $GP3
    link gb$j  [expr {$x - 750}]  $S1
    link gb$j  [expr {$x - 750}]  $GP3
    link gbk$j [expr {$x + 1500}] $S1
    link gbk$j [expr {$x + 1500}] $GP2
}
on phi_or $GP1 $RLEN
segments

# ================================================================== the encoder
edit encoder

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc gray {k} { expr {$k ^ ($k >> 1)} }

# heights, bottom to top: R1, B2, B1, rows 0 ... 15, copies 1 and 2, T1, T2
set yR1   0
set yB2   $H
set yB1   [expr {$yB2 + $HB2}]
set yrow0 [expr {$yB1 + $HB1}]
proc yrow {k} { global yrow0 H; expr {$yrow0 + $k * $H} }
set yC1   [yrow 16]
set yC2   [yrow 17]
set yT1   [yrow 18]
set yT2   [expr {$yT1 + $HT1}]
set ytop  [expr {$yT2 + $HT2}]

# R1: the row tile with both inputs on, clocked by ~clk_enc (clkb), four OR loads
place enc_and 0 $yR1
for {set j 0} {$j < 4} {incr j} { place enc_or_load [xo $j] $yR1 }

place enc_gen_p 0 $yB2
place enc_gen_n 0 $yB1

# rows: OR devices where the row's Gray code has a 1
for {set k 0} {$k < 16} {incr k} {
    place enc_and 0 [yrow $k]
    for {set j 0} {$j < 4} {incr j} {
        if {[gray $k] >> $j & 1} { place enc_or [xo $j] [yrow $k] }
    }
}

# replica copies of row 10 (Gray 1111) at the far end of phi_and: the row tile with all four OR gates
foreach y [list $yC1 $yC2] {
    place enc_and 0 $y
    for {set j 0} {$j < 4} {incr j} { place enc_or [xo $j] $y }
}

place enc_end_n 0 $yT1
place enc_end_p 0 $yT2

# ================================================================== wiring between the strips

# vss straps at both edges (metal1), vdd strap through the nwell band (metal3) with a via stack on each
# vdd rail
rect m1 0 0 $STRAP $ytop
rect m1 [expr {$WT - $STRAP}] 0 $WT $ytop
vline m3 $X5 0 $ytop 600
set vdd_rails [list $yR1 $yB2 $yT2]
for {set k 0} {$k < 18} {incr k} { lappend vdd_rails [yrow $k] }
foreach y $vdd_rails {
    via1 $X5 [expr {$y + $rail_y}]
    via2 $X5 [expr {$y + $rail_y}]
}

# phi_and: from the NAND's output (B1's g2) along every row to the phi_or gate (T1, T2)
vline m3 $XPHI [expr {$yB1 + $GN2}] [expr {$yT2 + $GP1}] 330
# clkb: from the inverter (B2, B1) down to R1's precharge and foot
vline m3 $XPHI [expr {$yR1 + $G1}] [expr {$yB1 + $S1}] 330
# B2 to B1: clk_enc, phi_and, d2; R1's row line to the detector
vline m3 3750  [expr {$yB2 + $GB1}] [expr {$yB1 + $GN1}] 330
vline m3 5600  [expr {$yB2 + $S1}]  [expr {$yB1 + $GN2}] 330
vline m3 $XD2 [expr {$yB2 + $S1}]  [expr {$yB1 + $GN1}] 330
vline m3 $XR1 [expr {$yR1 + $G1}]  [expr {$yB1 + $GN2}] 330
via2 $XR1 [expr {$yR1 + $G1}]

# columns: gb and fo from row 0 to the column ends, gbk between T1 and T2
for {set j 0} {$j < 4} {incr j} {
    set x [xo $j]
    vline m3 [expr {$x - 750}] [expr {$yrow0 + $S1 - 165}] [expr {$yT2 + $GP3}] 330
    vline m3 [expr {$x + 750}] [expr {$yrow0 + $S2 - 165}] [expr {$yT1 + $S1}] 330
    vline m3 [expr {$x + 1500}] [expr {$yT1 + $S2}] [expr {$yT2 + $GP2}] 330
}

# T1 to T2: pc, phi_or, c2b from copy 2's keeper inverter
vline m3 $XPC [expr {$yT1 + $GT2}] [expr {$yT2 + $GP2}] 330
vline m3 $XPO [expr {$yT1 + $GT1}] [expr {$yT2 + $GP3}] 330
vline m3 $XC  [expr {$yC2 + $G2}]  [expr {$yT2 + $GP1}] 330
via2 $XC [expr {$yC2 + $G2}]

# row inputs: a = tl_k, b = th_k+1; the one-input rows' dummies and the copies' b on vss (left strap)
via1 300 [expr {[yrow 0] + $G1}]
via1 300 [expr {[yrow 15] + $G2}]
via1 300 [expr {$yC1 + $G2}]
via1 300 [expr {$yC2 + $G2}]

# R1's inputs and copy 1's gate on vdd: metal4 to the vdd strap
proc to_vdd {args} {
    global XA X5
    foreach y $args { via2 $XA $y }
    set y0 [tcl::mathfunc::min {*}$args]
    set y4 [expr {[tcl::mathfunc::max {*}$args] + 500}]
    vline m3 $XA $y0 $y4 330
    via3 $XA $y4
    via3 $X5 $y4
    hline m4 $y4 $XA $X5 340
}
to_vdd [expr {$yR1 + $G1}] [expr {$yR1 + $G2}]
to_vdd [expr {$yC1 + $G1}]

# copy 1's keeper inverter drives copy 2's gate: metal4 from copy 1's rb (g2) to copy 2's a (g1)
set y0 [expr {$yC1 + $G2}]
set y4 [expr {$y0 + 500}]
set yh [expr {$yC2 + 2000}]
set y5 [expr {$yC2 + $G1 + 500}]
via2 $XC $y0
vline m3 $XC $y0 $y4 330
via3 $XC $y4
vline m4 $XC $y4 [expr {$yh + 170}] 340
hline m4 $yh [expr {$XA - 170}] [expr {$XC + 170}] 340
vline m4 $XA [expr {$yh - 170}] $y5 340
via3 $XA $y5
vline m3 $XA [expr {$yC2 + $G1}] $y5 330
via2 $XA [expr {$yC2 + $G1}]

# ================================================================== labels
# Ports on metal in the top cell; the nets a bench probes are labelled too. Each label gets a square of
# its metal in the top cell, over the subcell's wire, since Magic drops a label that lies on no paint of
# its own cell.
proc mark {name layer x y} {
    rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
for {set k 0} {$k < 16} {incr k} {
    if {$k > 0}  { mark tl$k metal2 100 [expr {[yrow $k] + $G1}] }
    if {$k < 15} { mark th[expr {$k + 1}] metal2 100 [expr {[yrow $k] + $G2}] }
    mark row$k metal2 [expr {$RLEN - 100}] [expr {[yrow $k] + $G1}]
}
mark c1 metal2 [expr {$RLEN - 100}] [expr {$yC1 + $G1}]
mark c2 metal2 [expr {$RLEN - 100}] [expr {$yC2 + $G1}]
mark xgen_r1 metal2 [expr {$RLEN - 100}] [expr {$yR1 + $G1}]
mark phi_and metal3 $XPHI [expr {[yrow 8] + $G1}]
mark phi_or metal2 [expr {$RLEN - 100}] [expr {$yT1 + $GT1}]
mark clk_enc metal3 3750 [expr {$yB2 + $GB2}]
for {set j 0} {$j < 4} {incr j} { mark gb$j metal3 [expr {[xo $j] - 750}] [expr {$yT2 + $GP3 - 100}] }
mark vdd metal3 $X5 [expr {$ytop - 300}]
mark vss metal1 300 [expr {$ytop - 300}]

# ================================================================== output
select top cell
gds write $out/encoder.gds
puts "encoder.tcl: wrote $out/encoder.gds, [expr {$WT / 1000.0}] um x [expr {$ytop / 1000.0}] um"
quit -noprompt
