* ------------------------------------------------------------------
* encoder_done.sp   the drawn encoder's finish behind clkgen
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

* ---- supplies ---------------------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdde vdde 0 {vdd}

* ---- clock: the pin's source, 60 ps ramps, through 50 ohm; clkgen with the macro's other loads -----------
vck cks 0 pulse(0 {vdd} {t0} 60p 60p {tclk/2-60p} {tclk} {ncv})
rck cks clk 50
xcg clk clk_cmp clk_enc clk_lat vdd 0 clkgen
* wire estimates, the macro's: the comparators' clock line and gates, clk_enc's 45 um, clk_lat's 125 um
ccmp clk_cmp 0 180f
cenc clk_enc 0 9f
clat clk_lat 0 25f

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

* ---- the encoder (own supply) and its loads: the four output latches --------------------------------------
xenc th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 clk_enc gb0 gb1 gb2 gb3 vdde 0 encoder
* wire estimate, the macro's: each column's route to its latch, ~25 um; each q drives 20 fF
cgb0 gb0 0 5f
cgb1 gb1 0 5f
cgb2 gb2 0 5f
cgb3 gb3 0 5f
xol0 gb0 clk_lat dout0 vdd 0 out_latch
xol1 gb1 clk_lat dout1 vdd 0 out_latch
xol2 gb2 clk_lat dout2 vdd 0 out_latch
xol3 gb3 clk_lat dout3 vdd 0 out_latch
cq0 dout0 0 20f
cq1 dout1 0 20f
cq2 dout2 0 20f
cq3 dout3 0 20f

.save v(clk) v(ctab) v(vdd) v(gb0) v(gb1) v(gb2) v(gb3)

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
let worst = -1

* conversions 1 .. ncv-1: the last falling column after clk's fall
let c = 1
while c lt ncv
  let tfrom = t0 + c*tclk + 1n
  let codev = nofig
  meas tran codev find v(ctab) at=$&tfrom > /dev/null
  let code = floor(codev + 0.5)
  let tfrom = t0 + c*tclk + tclk/2 - 0.5n
  let tckf = nofig
  meas tran tckf when v(clk)=$&v50 fall=1 from=$&tfrom > /dev/null
  if (codev lt -1e29) or (tckf lt -1e29)
    let nfail = nfail + 1
  end
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  let g0 = b0 + b1 - 2*b0*b1
  let g1 = b1 + b2 - 2*b1*b2
  let g2 = b2 + b3 - 2*b2*b3
  let g3 = b3
  let tcol = 0
  foreach j 0 1 2 3
    if g$j = 1
      let tg = nofig
      meas tran tg when v(gb$j)=$&v10 fall=1 from=$&tckf > /dev/null
      if tg lt -1e29
        let nfail = nfail + 1
      end
      if tg gt tcol
        let tcol = tg
      end
    end
  end
  let done = tcol - tckf
  if done gt worst
    let worst = done
  end
  echo "conversion $&c code $&code: last column settled $&done s after clk fell"
  let c = c + 1
end

let done_ps = worst*1e12
* clock cycles simulated
echo "cycles = $&ncv"
if nfail = 0
  echo "done_ps = $&done_ps"
else
  echo "$&nfail measures found nothing: no figure is printed"
end
rusage all
.endc
.end
