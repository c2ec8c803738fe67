* ------------------------------------------------------------------
* encoder.sp   encoder, latches and clkgen fed by comparator latches
* ------------------------------------------------------------------

.param tclk = 10n
.param t0 = 2n
* 16 conversions in the first burst, then the clock is held low for the keepers; the restart burst has two
.param nc1 = 16
.param tstop = 1u
.param tr0 = {t0 + nc1*tclk + tstop}
.param tend = {tr0 + 2*tclk}
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam nc1 = {nc1}
.csparam tr0 = {tr0}
.csparam tend = {tend}

* ---- supplies: the encoder has its own source, for its power --------------------------------------------
vdd  vdd  0 {vdd}
vdde vdde 0 {vdd}

* ---- clock: the pin's source, 60 ps ramps, through 50 ohm; two bursts in series, one stop between ------
vck1 ck1 0   pulse(0 {vdd} {t0} 60p 60p {tclk/2-60p} {tclk} {nc1})
vck2 cks ck1 pulse(0 {vdd} {tr0} 60p 60p {tclk/2-60p} {tclk} 2)
rck  cks clk 50
xcg  clk clk_cmp clk_enc clk_lat vdd 0 clkgen
* clkgen's other loads: the 15 comparators' clock gates with their line (estimate, as the
* out_latch bench); clk_enc's route to the generator, ~45 um, and clk_lat's to the latches, ~125 um (wire
* estimates, the macro's)
ccmp clk_cmp 0 180f
cenc clk_enc 0 9f
clat clk_lat 0 25f

* ---- the code each conversion carries: a staircase that moves mid-reset (2.5 ns before clk rises) ---------
* conversion c is taken at t0 + c*tclk (c = 0..15), then at tr0 and tr0 + tclk (c = 16, 17)
* c:     0 1 2 6 7 8 9 10 11 12 10 0 10 15 9 0 | 5 10
* A conversion's figures follow from its code and the one before it alone (a pair rerun elsewhere repeats
* them), so the sequence holds each pair that set a worst figure on the earlier 28-conversion staircase at
* one of the six corner points, with F1 or without: 0-1-2 and 6 to 12 upward, row 10 falling through tl10
* with row 9 hot (8-9, 15-9) and through th11 with row 11 hot the cycle after its own hot one (10-11), 12-10
* (the OR plane's latest finish), 0-10 and 9-10 (the hot row's lowest precharge), 9-0 before the stop and 5
* after it.
vcode ctab 0 pwl(0 0
+ 9.5n 0 9.51n 1   19.5n 1 19.51n 2   29.5n 2 29.51n 6   39.5n 6 39.51n 7   49.5n 7 49.51n 8
+ 59.5n 8 59.51n 9   69.5n 9 69.51n 10   79.5n 10 79.51n 11   89.5n 11 89.51n 12   99.5n 12 99.51n 10
+ 109.5n 10 109.51n 0   119.5n 0 119.51n 10   129.5n 10 129.51n 15   139.5n 15 139.51n 9   149.5n 9 149.51n 0
+ 1159.5n 0 1159.51n 5   1169.5n 5 1169.51n 10)
rcode ctab 0 1meg

* decision window: 0 in reset, 1 from ~300 ps after clk_cmp rises (about 100 ps after the pin) until
* ~100 ps after clk falls (the StrongARM's reset), edges 50 ps (regeneration) and 80 ps (reset)
vwin1 win1 0   pulse(0 1 {t0+0.4n} 50p 80p {tclk/2-0.35n} {tclk} {nc1})
vwin2 win  win1 pulse(0 1 {tr0+0.4n} 50p 80p {tclk/2-0.35n} {tclk} 2)
rwin win 0 1meg

* ---- fifteen comparator output latches -------------------------------------------------------------------
* cmp_latch copies the comparator's output latch: an inverter on each StrongARM output node, then a NOR
* SR latch. dp falls when vin is above the tap (th = 1), dn when below (tl = 1); both high (reset) hold;
* both low (undecided) read th = tl = 0.
.subckt cmp_latch dp dn th tl vdd vss
* inverters n 0.42/0.15, p 1.26/0.15 (the comparator's MIN1/MIP1, MIN2/MIP2)
xmip sh dp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0
xmin sh dp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmjp sl dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0
xmjn sl dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* th = NOR(sl, tl), tl = NOR(sh, th): n 0.42/0.15, p 1.26/0.15 (two in series; MNA..MND, MPA..MPD)
xmh1 nh sl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0
xmh2 th tl nh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0
xmh3 th sl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xmh4 th tl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xml1 nl sh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0
xml2 tl th nl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0
xml3 tl sh vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xml4 tl th vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends

* StrongARM output nodes of comparator k: dp_k falls in the window when code >= k, dn_k when code < k.
* Each is a bench source through 1 kohm (about the StrongARM's regenerating pull-down) and 5 fF of node.
* th_k / tl_k wire estimates: the macro's (netlist/plaquant.spice, from the drawn row pitch)
bp1 dps1 0 v = {vdd} * (1 - v(win) * (v(ctab) > 0.5 ? 1 : 0))
rp1 dps1 dp1 1k
cp1 dp1 0 5f
bn1 dns1 0 v = {vdd} * (1 - v(win) * (v(ctab) < 0.5 ? 1 : 0))
rn1 dns1 dn1 1k
cn1 dn1 0 5f
xlat1 dp1 dn1 th1 tl1 vdd 0 cmp_latch
cth1 th1 0 26.8f
ctl1 tl1 0 27.4f
bp2 dps2 0 v = {vdd} * (1 - v(win) * (v(ctab) > 1.5 ? 1 : 0))
rp2 dps2 dp2 1k
cp2 dp2 0 5f
bn2 dns2 0 v = {vdd} * (1 - v(win) * (v(ctab) < 1.5 ? 1 : 0))
rn2 dns2 dn2 1k
cn2 dn2 0 5f
xlat2 dp2 dn2 th2 tl2 vdd 0 cmp_latch
cth2 th2 0 23.5f
ctl2 tl2 0 24.1f
bp3 dps3 0 v = {vdd} * (1 - v(win) * (v(ctab) > 2.5 ? 1 : 0))
rp3 dps3 dp3 1k
cp3 dp3 0 5f
bn3 dns3 0 v = {vdd} * (1 - v(win) * (v(ctab) < 2.5 ? 1 : 0))
rn3 dns3 dn3 1k
cn3 dn3 0 5f
xlat3 dp3 dn3 th3 tl3 vdd 0 cmp_latch
cth3 th3 0 20.2f
ctl3 tl3 0 20.9f
bp4 dps4 0 v = {vdd} * (1 - v(win) * (v(ctab) > 3.5 ? 1 : 0))
rp4 dps4 dp4 1k
cp4 dp4 0 5f
bn4 dns4 0 v = {vdd} * (1 - v(win) * (v(ctab) < 3.5 ? 1 : 0))
rn4 dns4 dn4 1k
cn4 dn4 0 5f
xlat4 dp4 dn4 th4 tl4 vdd 0 cmp_latch
cth4 th4 0 17.0f
ctl4 tl4 0 17.6f
bp5 dps5 0 v = {vdd} * (1 - v(win) * (v(ctab) > 4.5 ? 1 : 0))
rp5 dps5 dp5 1k
cp5 dp5 0 5f
bn5 dns5 0 v = {vdd} * (1 - v(win) * (v(ctab) < 4.5 ? 1 : 0))
rn5 dns5 dn5 1k
cn5 dn5 0 5f
xlat5 dp5 dn5 th5 tl5 vdd 0 cmp_latch
cth5 th5 0 13.7f
ctl5 tl5 0 14.4f
bp6 dps6 0 v = {vdd} * (1 - v(win) * (v(ctab) > 5.5 ? 1 : 0))
rp6 dps6 dp6 1k
cp6 dp6 0 5f
bn6 dns6 0 v = {vdd} * (1 - v(win) * (v(ctab) < 5.5 ? 1 : 0))
rn6 dns6 dn6 1k
cn6 dn6 0 5f
xlat6 dp6 dn6 th6 tl6 vdd 0 cmp_latch
cth6 th6 0 10.5f
ctl6 tl6 0 11.1f
bp7 dps7 0 v = {vdd} * (1 - v(win) * (v(ctab) > 6.5 ? 1 : 0))
rp7 dps7 dp7 1k
cp7 dp7 0 5f
bn7 dns7 0 v = {vdd} * (1 - v(win) * (v(ctab) < 6.5 ? 1 : 0))
rn7 dns7 dn7 1k
cn7 dn7 0 5f
xlat7 dp7 dn7 th7 tl7 vdd 0 cmp_latch
cth7 th7 0 7.2f
ctl7 tl7 0 7.8f
bp8 dps8 0 v = {vdd} * (1 - v(win) * (v(ctab) > 7.5 ? 1 : 0))
rp8 dps8 dp8 1k
cp8 dp8 0 5f
bn8 dns8 0 v = {vdd} * (1 - v(win) * (v(ctab) < 7.5 ? 1 : 0))
rn8 dns8 dn8 1k
cn8 dn8 0 5f
xlat8 dp8 dn8 th8 tl8 vdd 0 cmp_latch
cth8 th8 0 4.1f
ctl8 tl8 0 4.6f
bp9 dps9 0 v = {vdd} * (1 - v(win) * (v(ctab) > 8.5 ? 1 : 0))
rp9 dps9 dp9 1k
cp9 dp9 0 5f
bn9 dns9 0 v = {vdd} * (1 - v(win) * (v(ctab) < 8.5 ? 1 : 0))
rn9 dns9 dn9 1k
cn9 dn9 0 5f
xlat9 dp9 dn9 th9 tl9 vdd 0 cmp_latch
cth9 th9 0 7.3f
ctl9 tl9 0 6.7f
bp10 dps10 0 v = {vdd} * (1 - v(win) * (v(ctab) > 9.5 ? 1 : 0))
rp10 dps10 dp10 1k
cp10 dp10 0 5f
bn10 dns10 0 v = {vdd} * (1 - v(win) * (v(ctab) < 9.5 ? 1 : 0))
rn10 dns10 dn10 1k
cn10 dn10 0 5f
xlat10 dp10 dn10 th10 tl10 vdd 0 cmp_latch
cth10 th10 0 10.6f
ctl10 tl10 0 9.9f
bp11 dps11 0 v = {vdd} * (1 - v(win) * (v(ctab) > 10.5 ? 1 : 0))
rp11 dps11 dp11 1k
cp11 dp11 0 5f
bn11 dns11 0 v = {vdd} * (1 - v(win) * (v(ctab) < 10.5 ? 1 : 0))
rn11 dns11 dn11 1k
cn11 dn11 0 5f
xlat11 dp11 dn11 th11 tl11 vdd 0 cmp_latch
cth11 th11 0 13.8f
ctl11 tl11 0 13.2f
bp12 dps12 0 v = {vdd} * (1 - v(win) * (v(ctab) > 11.5 ? 1 : 0))
rp12 dps12 dp12 1k
cp12 dp12 0 5f
bn12 dns12 0 v = {vdd} * (1 - v(win) * (v(ctab) < 11.5 ? 1 : 0))
rn12 dns12 dn12 1k
cn12 dn12 0 5f
xlat12 dp12 dn12 th12 tl12 vdd 0 cmp_latch
cth12 th12 0 17.1f
ctl12 tl12 0 16.5f
bp13 dps13 0 v = {vdd} * (1 - v(win) * (v(ctab) > 12.5 ? 1 : 0))
rp13 dps13 dp13 1k
cp13 dp13 0 5f
bn13 dns13 0 v = {vdd} * (1 - v(win) * (v(ctab) < 12.5 ? 1 : 0))
rn13 dns13 dn13 1k
cn13 dn13 0 5f
xlat13 dp13 dn13 th13 tl13 vdd 0 cmp_latch
cth13 th13 0 20.4f
ctl13 tl13 0 19.7f
bp14 dps14 0 v = {vdd} * (1 - v(win) * (v(ctab) > 13.5 ? 1 : 0))
rp14 dps14 dp14 1k
cp14 dp14 0 5f
bn14 dns14 0 v = {vdd} * (1 - v(win) * (v(ctab) < 13.5 ? 1 : 0))
rn14 dns14 dn14 1k
cn14 dn14 0 5f
xlat14 dp14 dn14 th14 tl14 vdd 0 cmp_latch
cth14 th14 0 23.6f
ctl14 tl14 0 23.0f
bp15 dps15 0 v = {vdd} * (1 - v(win) * (v(ctab) > 14.5 ? 1 : 0))
rp15 dps15 dp15 1k
cp15 dp15 0 5f
bn15 dns15 0 v = {vdd} * (1 - v(win) * (v(ctab) < 14.5 ? 1 : 0))
rn15 dns15 dn15 1k
cn15 dn15 0 5f
xlat15 dp15 dn15 th15 tl15 vdd 0 cmp_latch
cth15 th15 0 26.9f
ctl15 tl15 0 26.2f

* ---- the encoder (own supply) -----------------------------------------------------------------------------
xenc th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 clk_enc gb0 gb1 gb2 gb3 vdde 0 encoder

* ---- output latches: each column's route to its latch, ~25 um (wire estimate, the macro's); each q
* drives the dout pin's 20 fF
cgb0 gb0 0 5f
xol0 gb0 clk_lat dout0 vdd 0 out_latch
cq0 dout0 0 20f
cgb1 gb1 0 5f
xol1 gb1 clk_lat dout1 vdd 0 out_latch
cq1 dout1 0 20f
cgb2 gb2 0 5f
xol2 gb2 clk_lat dout2 vdd 0 out_latch
cq2 dout2 0 20f
cgb3 gb3 0 5f
xol3 gb3 clk_lat dout3 vdd 0 out_latch
cq3 dout3 0 20f

.save v(clk) v(clk_enc) v(clk_lat) v(ctab) v(vdd) i(vdde) v(xenc.phi_and) v(xenc.phi_or)
.save v(gb0) v(gb1) v(gb2) v(gb3) v(dout0) v(dout1) v(dout2) v(dout3)
.save v(xenc.row0) v(xenc.row1) v(xenc.row2) v(xenc.row3) v(xenc.row4) v(xenc.row5) v(xenc.row6) v(xenc.row7)
.save v(xenc.row8) v(xenc.row9) v(xenc.row10) v(xenc.row11) v(xenc.row12) v(xenc.row13) v(xenc.row14) v(xenc.row15)
.save v(xenc.xgen.r1) v(xenc.c1) v(xenc.c2) v(th10) v(tl10) v(th11) v(tl11)

.control
* reltol 2e-4 with KLU: on the extracted encoder within 6.4 ps (encoder_done, slow 85 C), 2 ps (phi_or margin)
* and 0.4 ps (replica_lag) of a reltol 1e-4 run, in 47 s a run instead of 73 s. At slow -40 C one cycle's
* figures move by up to 6 ps (phi_or margin), 4 ps (replica_lag) and 12 ps (OR settle) against reltol 5e-5.
option reltol=2e-4 klu
tran 5p $&tend 0 1n
* the clocks of every cycle, for the datasheet's plot (make plots)
set wr_singlescale
set wr_vecnames
wrdata clocks.dat v(clk) v(clk_enc) v(xenc.phi_and) v(xenc.phi_or) v(clk_lat) v(xenc.row10) v(xenc.c1) v(gb0) v(gb1) v(gb2) v(gb3)
* Every measure below starts from a sentinel and is checked after it: a measure that finds nothing
* (ngspice also reports it in the log) counts in nfail, and no figure is printed then.
let nofig = -1e30
let nfail = 0
let vddv = nofig
meas tran vddv find v(vdd) at=1n > /dev/null
if vddv lt -1e29
  let nfail = nfail + 1
end
let v10 = 0.1*vddv
let v50 = 0.5*vddv
let v90 = 0.9*vddv
let half = tclk/2
let worst_phi = 1
let worst_set = 1
let worst_done = -1
let worst_lag = 1
let worst_rowpre = 10
let worst_hotpre = 10
let worst_colpre = 10
let errors = 0
let nset = 0
* conversions 0 .. nc1 (the first of the restart burst): c's planes evaluate in its clk low, and dout
* shows it after the next rising edge (c = nc1 - 1, code 0, spans the 1 us stop)
let c = 0
while c le nc1
  if c lt nc1
    let te = t0 + c*tclk
  else
    let te = tr0
  end
  if c lt nc1 - 1
    let tn = te + tclk
  else
    if c = nc1 - 1
      let tn = tr0
    else
      let tn = tr0 + tclk
    end
  end
  let tfrom = te + 1n
  let codev = nofig
  meas tran codev find v(ctab) at=$&tfrom > /dev/null
  let code = floor(codev + 0.5)
  * Times are measured against an edge of the same cycle (trig/targ, find/when): ngspice writes a value
  * substituted with $& to six digits, which is 1 ps after 100 ns and 10 ps after 1 us.
  let tfck = te + half - 0.5n
  let tckf = nofig
  meas tran tckf when v(clk)=$&v50 fall=1 from=$&tfck > /dev/null
  if (codev lt -1e29) or (tckf lt -1e29)
    let nfail = nfail + 1
  end
  * the slowest AND row: every row but the hot one falls after phi_and rises; every row is precharged then
  let dslow = -1
  let rslow = -1
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let rr = $r
    let vpre = nofig
    meas tran vpre find v(xenc.row$r) when v(xenc.phi_and)=$&v50 rise=1 from=$&tckf > /dev/null
    if vpre lt -1e29
      let nfail = nfail + 1
    end
    if vpre lt worst_rowpre
      let worst_rowpre = vpre
      let worst_rowpre_r = rr
      let worst_rowpre_c = c
    end
    if (rr = code) and (vpre lt worst_hotpre)
      let worst_hotpre = vpre
    end
    if rr ne code
      * the row's fall after phi_or's rise
      let drow = nofig
      meas tran drow trig v(xenc.phi_or) val=$&v50 rise=1 td=$&tckf targ v(xenc.row$r) val=$&v10 fall=1 td=$&tckf > /dev/null
      if drow lt -1e29
        let nfail = nfail + 1
      end
      if drow gt dslow
        let dslow = drow
        let rslow = rr
      end
      if rr = 10
        let drow10 = drow
      end
    end
  end
  let m = -dslow
  * replica tracking: copy 1 (gate at vdd) against row 10 (one input on), the same phi_and edge
  if code ne 10
    let dc1 = nofig
    meas tran dc1 trig v(xenc.phi_or) val=$&v50 rise=1 td=$&tckf targ v(xenc.c1) val=$&v10 fall=1 td=$&tckf > /dev/null
    if dc1 lt -1e29
      let nfail = nfail + 1
    end
    let lag = dc1 - drow10
    if lag lt worst_lag
      let worst_lag = lag
    end
  end
  if c gt 0
    if m lt worst_phi
      let worst_phi = m
      let worst_phi_c = c
      let worst_phi_r = rslow
    end
  end
  * Gray bits of the code; the columns whose bit is 1 fall after phi_or rises; all are precharged then
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  let g0 = b0 + b1 - 2*b0*b1
  let g1 = b1 + b2 - 2*b1*b2
  let g2 = b2 + b3 - 2*b2*b3
  let g3 = b3
  let tpo = nofig
  meas tran tpo when v(xenc.phi_or)=$&v50 rise=1 from=$&tckf > /dev/null
  if tpo lt -1e29
    let nfail = nfail + 1
  end
  * column falls after clk's fall
  let md = -1
  let tfrom = tpo - 50p
  foreach j 0 1 2 3
    let vpre = nofig
    meas tran vpre find v(gb$j) when v(xenc.phi_or)=$&v50 rise=1 from=$&tckf > /dev/null
    if vpre lt -1e29
      let nfail = nfail + 1
    end
    if vpre lt worst_colpre
      let worst_colpre = vpre
    end
    if g$j = 1
      let dg = nofig
      meas tran dg trig v(clk) val=$&v50 fall=1 td=$&tfck targ v(gb$j) val=$&v10 fall=1 td=$&tfrom > /dev/null
      if dg lt -1e29
        let nfail = nfail + 1
      end
      if dg gt md
        let md = dg
      end
    end
  end
  * the latches' sampling edge after clk's fall
  let tfrom = tn - 0.3n
  let dlat = nofig
  meas tran dlat trig v(clk) val=$&v50 fall=1 td=$&tfck targ v(clk_lat) val=$&v50 rise=1 td=$&tfrom > /dev/null
  if dlat lt -1e29
    let nfail = nfail + 1
  end
  if md gt 0
    let nset = nset + 1
    let ms = dlat - md
    if ms lt worst_set
      let worst_set = ms
    end
    if md gt worst_done
      let worst_done = md
    end
  end
  * dout after the next rising edge, against the Gray code
  let tq = tn + 8n
  let bad = 0
  foreach j 0 1 2 3
    let q = nofig
    meas tran q find v(dout$j) at=$&tq > /dev/null
    if q lt -1e29
      let nfail = nfail + 1
    end
    let bad = bad + abs((q gt v50) - g$j)
  end
  if bad gt 0
    let bad = 1
  end
  let errors = errors + bad
  echo "cycle $&c code $&code: phi_or margin $&m s (slowest row $&rslow), OR settled $&md s after clk fell, dout wrong $&bad"
  let c = c + 1
end
* the clock stop: row 0 (hot) and the four columns float high, held by their keepers alone
let ts1 = t0 + (nc1 - 1)*tclk + half + 5n
let hold = 10
foreach n xenc.row0 gb0 gb1 gb2 gb3
  let h = nofig
  meas tran h min v($n) from=$&ts1 to=$&tr0 > /dev/null
  if h lt -1e29
    let nfail = nfail + 1
  end
  if h lt hold
    let hold = h
  end
end
* the encoder's power over the first burst's whole cycles but its first and last
let tp1 = t0 + tclk
let tp2 = t0 + (nc1 - 1)*tclk
let ienc = nofig
meas tran ienc avg i(vdde) from=$&tp1 to=$&tp2 > /dev/null
if ienc lt -1e29
  let nfail = nfail + 1
end
let pw = -ienc*vddv*1e3
let phi_or_margin_ps = worst_phi*1e12
let or_settle_margin_ps = worst_set*1e12
let encoder_done_ps = worst_done*1e12
let replica_lag_ps = worst_lag*1e12
echo "worst phi_or cycle $&worst_phi_c, slowest row $&worst_phi_r; cycles with a falling column $&nset"
echo "lowest row at phi_and's rise $&worst_rowpre V (row $&worst_rowpre_r, cycle $&worst_rowpre_c), lowest column at phi_or's rise $&worst_colpre V"
let hot_row_precharge_v = worst_hotpre
* clock periods simulated: both bursts and the stop
let cycles = floor(tend/tclk)
echo "cycles = $&cycles"
if nfail = 0
  echo "phi_or_margin_ps = $&phi_or_margin_ps"
  echo "or_settle_margin_ps = $&or_settle_margin_ps"
  echo "encoder_done_ps = $&encoder_done_ps"
  echo "replica_lag_ps = $&replica_lag_ps"
  echo "code_errors = $&errors"
  echo "hot_row_precharge_v = $&hot_row_precharge_v"
  echo "keeper_hold_min_v = $&hold"
  echo "encoder_power_mw = $&pw"
else
  echo "$&nfail measures found nothing: no figure is printed"
end
rusage all
.endc
.end
