* ------------------------------------------------------------------
* out_latch.sp   output latch setup, clock-to-out and power
* ------------------------------------------------------------------

.param tsu2 = 1n
.param tsu4 = 1n
.param tper = 10n
.param tr = 100p

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
* latch 1 (timing) has its own supply; the power figure is latches 2 to 4, which toggle every cycle
vddm vddm 0 {vdd}

* clock: pin source with 60 ps 10-90 % edges (75 ps ramps) through 50 ohm
vclk clks 0 pulse(0 {vdd} {tper/2} 75p 75p {tper/2-76p} {tper})
rclk clks clk 50
xclk clk clk_cmp clk_enc clk_lat vdd 0 clkgen
* clkgen's other branches carry their estimated loads (15 comparators' clock gates, the encoder's generator)
ccmp clk_cmp 0 180f
cenc clk_enc 0 20f
* wire estimate: clk_lat runs about 125 um to the latches at the macro's right edge (0.2 fF/um)
clat clk_lat 0 25f

* d of latch 1 (the one measured): low until the second rising edge, up at tclk2 - tsu2, down at tclk4 - tsu4
* (edge 3 takes d high whatever edge 2 did, so the two searches are independent). tclk2 and tclk4 are the
* clk_lat 50 % crossings; ramps of tr are centred on tclk - tsu.
.param tclk2 = 15.1n
.param tclk4 = 35.1n
vd1 ds1 0 pwl(0 0 {tclk2-tsu2-tr/2} 0 {tclk2-tsu2+tr/2} {vdd} {tclk4-tsu4-tr/2} {vdd} {tclk4-tsu4+tr/2} 0)
rd1 ds1 d1 1k
* wire and drain estimate of one OR column's dynamic node (8 row drains, keeper, 100 um of wire)
cd1 d1 0 30f
xl1 d1 clk_lat q1 vddm 0 out_latch
cq1 q1 0 20f

* latches 2 to 4: d toggles at every falling clock edge (worst-case data activity for the power figure)
vd2 ds2 0 pulse(0 {vdd} {tper+0.3n} {tr} {tr} {tper-tr} {2*tper})
rd2 ds2 d2 1k
cd2 d2 0 30f
xl2 d2 clk_lat q2 vddl 0 out_latch
cq2 q2 0 20f
vd3 ds3 0 pulse({vdd} 0 {tper+0.3n} {tr} {tr} {tper-tr} {2*tper})
rd3 ds3 d3 1k
cd3 d3 0 30f
xl3 d3 clk_lat q3 vddl 0 out_latch
cq3 q3 0 20f
vd4 ds4 0 pulse(0 {vdd} {tper+0.3n} {tr} {tr} {tper-tr} {2*tper})
rd4 ds4 d4 1k
cd4 d4 0 30f
xl4 d4 clk_lat q4 vddl 0 out_latch
cq4 q4 0 20f

.save v(clk_lat) .save v(clk_lat) v(d1) v(q1) v(vdd) i(vddl)
.tran 5p 42n

.control
set num_threads=1
* Vectors belong to the plot of one run: what a later run needs is kept in variables (set).
* --- reference run: long setup; the supply sets the thresholds (50 %, 10 %, 90 % of vdd) ---
alterparam tsu2 = 2n
alterparam tsu4 = 2n
reset
run
meas tran vv find v(vdd) at=1n
let v50 = vv / 2
let v10 = vv * 0.1
let v90 = vv * 0.9
set vv = $&vv
set v50 = $&v50
set v10 = $&v10
set v90 = $&v90
meas tran tc2 when v(clk_lat)=$v50 rise=2
meas tran tc4 when v(clk_lat)=$v50 rise=4
set t2 = $&tc2
set t4 = $&tc4
* place d's edges on the measured clock edges at the latch
alterparam tclk2 = $t2
alterparam tclk4 = $t4
reset
run
* q = ~d: the d rise before edge 2 makes q fall, the d fall before edge 4 makes q rise
meas tran c2q_f trig v(clk_lat) val=$v50 rise=2 targ v(q1) val=$v50 td=$t2 fall=1
meas tran c2q_r trig v(clk_lat) val=$v50 rise=4 targ v(q1) val=$v50 td=$t4 rise=1
meas tran clk_r10 when v(clk_lat)=$v10 rise=2
meas tran clk_r90 when v(clk_lat)=$v90 rise=2
meas tran clk_f90 when v(clk_lat)=$v90 fall=2
meas tran clk_f10 when v(clk_lat)=$v10 fall=2
* d settles (90 % rising, 10 % falling) this long after its source ramp's centre, at any setup
meas tran td90 when v(d1)=$v90 rise=1
meas tran td10 when v(d1)=$v10 fall=1
meas tran td50r when v(d1)=$v50 rise=1
meas tran td50f when v(d1)=$v50 fall=1
let off2 = td90 - ($t2 - 2e-9)
let off4 = td10 - ($t4 - 2e-9)
let off2m = td50r - ($t2 - 2e-9)
let off4m = td50f - ($t4 - 2e-9)
set off2 = $&off2
set off4 = $&off4
set off2m = $&off2m
set off4m = $&off4m
* power of four latches: 4/3 of latches 2 to 4 over two whole cycles (6 to 26 ns), each toggling every cycle
meas tran qtot integ i(vddl) from=6n to=26n
let ref = c2q_r
if c2q_f > ref
  let ref = c2q_f
end
let edger = clk_r90 - clk_r10
let edgef = clk_f10 - clk_f90
let edge = edger
if edgef > edge
  let edge = edgef
end
let pw = -qtot * $vv / 20e-9 * 4 / 3
let c2q_ps = ref * 1e12
let power_uw = pw * 1e6
let clk_edge_ps = edge * 1e12
let c2qr_ps = c2q_r * 1e12
let c2qf_ps = c2q_f * 1e12
set ref = $&ref
set c2q_ps = $&c2q_ps
set c2qr_ps = $&c2qr_ps
set c2qf_ps = $&c2qf_ps
set power_uw = $&power_uw
set clk_edge_ps = $&clk_edge_ps
let tq2 = $t2 + 1.1 * ref
let tq4 = $t4 + 1.1 * ref
set tq2 = $&tq2
set tq4 = $&tq4
* --- setup of each edge: bisection on tsu2 (d rising, q falling) and tsu4 (d falling, q rising) between
* -300 ps and 500 ps; a pass has q past 50 % within 1.1 x c2q_ps of its clock edge ---
set lo2 = -300e-12
set hi2 = 500e-12
set lo4 = -300e-12
set hi4 = 500e-12
set nfail2 = 0
set nfail4 = 0
set k = 0
while $k < 10
  let mid2 = ($lo2 + $hi2) / 2
  let mid4 = ($lo4 + $hi4) / 2
  set mid2 = $&mid2
  set mid4 = $&mid4
  alterparam tsu2 = $mid2
  alterparam tsu4 = $mid4
  reset
  run
  meas tran qa find v(q1) at=$tq2
  meas tran qb find v(q1) at=$tq4
  if qa < $v50
    set hi2 = $mid2
  else
    set lo2 = $mid2
    let nf = $nfail2 + 1
    set nfail2 = $&nf
  end
  if qb > $v50
    set hi4 = $mid4
  else
    set lo4 = $mid4
    let nf = $nfail4 + 1
    set nfail4 = $&nf
  end
  let kk = $k + 1
  set k = $&kk
end
if $nfail2 = 0
  echo "out_latch: the setup search of a rising d never failed down to -300 ps: no setup figure"
  quit 1
end
if $nfail4 = 0
  echo "out_latch: the setup search of a falling d never failed down to -300 ps: no setup figure"
  quit 1
end
let su_r = ($hi2 - $off2) * 1e12
let su_f = ($hi4 - $off4) * 1e12
let su = su_r
if su_f > su
  let su = su_f
end
echo "c2q_ps = $c2q_ps"
echo "c2q_rise_ps = $c2qr_ps"
echo "c2q_fall_ps = $c2qf_ps"
echo "setup_ps = $&su"
echo "setup_drise_ps = $&su_r"
echo "setup_dfall_ps = $&su_f"
let su50_r = ($hi2 - $off2m) * 1e12
let su50_f = ($hi4 - $off4m) * 1e12
let su50 = su50_r
if su50_f > su50
  let su50 = su50_f
end
echo "setup50_ps = $&su50"
echo "power_uw = $power_uw"
echo "clk_edge_ps = $clk_edge_ps"

* count and cost: 12 runs (two references, ten bisection steps) of 42 ns, 4.2 clock periods each
echo "cycles = 50"
rusage all
.endc
.end
