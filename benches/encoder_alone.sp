* ------------------------------------------------------------------
* encoder_alone.sp   the drawn encoder's phi_or margin by itself
* ------------------------------------------------------------------

* ---- timing ---------------------------------------------------------------------------------------------
* six conversions, codes 0 10 5 9 15 10: the slowest finishes (all columns, or the one of a long row) and
* both directions; conversion 0 only settles the planes
.param tclk = 10n
.param t0   = 2n
.param ncv  = 6
.csparam tclk = {tclk}
.csparam t0   = {t0}
.csparam ncv  = {ncv}

* ---- supply ----------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- clk_enc: clkgen's output, inverted clk, as a source with 60 ps ramps through 100 ohm ---------------
vce cee 0 pulse(0 {vdd} {t0 + tclk/2} 60p 60p {tclk/2-60p} {tclk} {ncv})
rce cee clk_enc 100
* wire estimate, the macro's: clk_enc's 45 um
cenc clk_enc 0 9f

* ---- thermometer ------------------------------------------------------------------------------------------
* The code moves 0.5 ns after each rising edge, as the comparators' latches do, and holds through the
* low phase that this bench times. Each input comes through 2 kohm (about the latch's NOR output) onto 5 fF.
vcode ctab 0 pwl(0 0 12.5n 0 12.51n 10 22.5n 10 22.51n 5 32.5n 5 32.51n 9 42.5n 9 42.51n 15 52.5n 15 52.51n 10)
rcode ctab 0 1meg
.subckt thermo ctab th tl vdd vss k=1
bh hs vss v = v(vdd) * (v(ctab) > {k - 0.5} ? 1 : 0)
bl ls vss v = v(vdd) * (v(ctab) < {k - 0.5} ? 1 : 0)
rh hs th 2k
rl ls tl 2k
ch th vss 5f
cl tl vss 5f
.ends
xt1  ctab th1  tl1  vdd 0 thermo k=1
xt2  ctab th2  tl2  vdd 0 thermo k=2
xt3  ctab th3  tl3  vdd 0 thermo k=3
xt4  ctab th4  tl4  vdd 0 thermo k=4
xt5  ctab th5  tl5  vdd 0 thermo k=5
xt6  ctab th6  tl6  vdd 0 thermo k=6
xt7  ctab th7  tl7  vdd 0 thermo k=7
xt8  ctab th8  tl8  vdd 0 thermo k=8
xt9  ctab th9  tl9  vdd 0 thermo k=9
xt10 ctab th10 tl10 vdd 0 thermo k=10
xt11 ctab th11 tl11 vdd 0 thermo k=11
xt12 ctab th12 tl12 vdd 0 thermo k=12
xt13 ctab th13 tl13 vdd 0 thermo k=13
xt14 ctab th14 tl14 vdd 0 thermo k=14
xt15 ctab th15 tl15 vdd 0 thermo k=15

* ---- the encoder and its loads: each column's route, ~25 um (wire estimate, the macro's), and the output
* latch's input inverter (n 0.84, p 1.68) driving about the master stage's 5 fF
xenc th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 clk_enc gb0 gb1 gb2 gb3 vdd 0 encoder
.subckt latch_in d vdd vss
xmp g d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
xmn g d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
cg g vss 5f
cw d vss 5f
.ends
xl0 gb0 vdd 0 latch_in
xl1 gb1 vdd 0 latch_in
xl2 gb2 vdd 0 latch_in
xl3 gb3 vdd 0 latch_in

.save v(clk_enc) v(ctab) v(vdd) v(xenc.phi_or)
.save v(xenc.row0) v(xenc.row1) v(xenc.row2) v(xenc.row3) v(xenc.row4) v(xenc.row5) v(xenc.row6) v(xenc.row7)
.save v(xenc.row8) v(xenc.row9) v(xenc.row10) v(xenc.row11) v(xenc.row12) v(xenc.row13) v(xenc.row14) v(xenc.row15)

.control
option reltol=1e-4
tran 5p 62n 0 1n

* measures start from a sentinel; one that finds nothing counts in nfail, and then no figure is printed
let nofig = -1e30
let nfail = 0
let vddv = nofig
meas tran vddv find v(vdd) at=1n > /dev/null
if vddv lt -1e29
  let nfail = nfail + 1
end
let v10 = 0.1*vddv
let v50 = 0.5*vddv

* conversions 1 .. ncv-1: phi_or's rise less the slowest falling row's settling
let c = 1
let worst = 1
while c lt ncv
  let tfrom = t0 + c*tclk + 1n
  let codev = nofig
  meas tran codev find v(ctab) at=$&tfrom > /dev/null
  let code = floor(codev + 0.5)
  let tfrom = t0 + c*tclk + tclk/2 - 0.5n
  let tce = nofig
  meas tran tce when v(clk_enc)=$&v50 rise=1 from=$&tfrom > /dev/null
  let tpo = nofig
  meas tran tpo when v(xenc.phi_or)=$&v50 rise=1 from=$&tce > /dev/null
  if (codev lt -1e29) or (tce lt -1e29) or (tpo lt -1e29)
    let nfail = nfail + 1
  end
  let tslow = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $r ne code
      let trow = nofig
      meas tran trow when v(xenc.row$r)=$&v10 fall=1 from=$&tce > /dev/null
      if trow lt -1e29
        let nfail = nfail + 1
      end
      if trow gt tslow
        let tslow = trow
      end
    end
  end
  let m = tpo - tslow
  if m lt worst
    let worst = m
  end
  echo "conversion $&c code $&code: phi_or $&m s after the slowest row"
  let c = c + 1
end

let phi_or_margin_ps = worst*1e12
if nfail = 0
  echo "phi_or_margin_ps = $&phi_or_margin_ps"
else
  echo "$&nfail measures found nothing: no figure is printed"
end

* count and cost: one 62 ns run at 10 ns
echo "cycles = 6"
rusage all
.endc
.end
