* ------------------------------------------------------------------
* clkgen.sp   clock generator edges, skew and power
* ------------------------------------------------------------------

.param tper = 10n

vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}

vclk clks 0 pulse(0 {vdd} {tper/2} 75p 75p {tper/2-76p} {tper})
rclk clks clk 50
xclk clk cc8 clk_enc clk_lat vddc 0 clkgen

* clk_cmp spine: taps cc1 ... cc15 at 20 um pitch, driven at cc8
rs1  cc1  cc2  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs2  cc2  cc3  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs3  cc3  cc4  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs4  cc4  cc5  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs5  cc5  cc6  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs6  cc6  cc7  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs7  cc7  cc8  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs8  cc8  cc9  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs9  cc9  cc10 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs10 cc10 cc11 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs11 cc11 cc12 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs12 cc12 cc13 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs13 cc13 cc14 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rs14 cc14 cc15 sky130_fd_pr__res_generic_m2 w=0.4 l=20
* per tap: 4 fF of wire estimate (20 um at 0.2 fF/um) plus 8 fF for a comparator's clock gates
* The cell's clock pin drives about 3 fF of gates (its early-reset logic), so the estimate errs high; the
* ramp bench measures the real cells.
cc1  cc1  0 12f
cc2  cc2  0 12f
cc3  cc3  0 12f
cc4  cc4  0 12f
cc5  cc5  0 12f
cc6  cc6  0 12f
cc7  cc7  0 12f
cc8  cc8  0 12f
cc9  cc9  0 12f
cc10 cc10 0 12f
cc11 cc11 0 12f
cc12 cc12 0 12f
cc13 cc13 0 12f
cc14 cc14 0 12f
cc15 cc15 0 12f

* clk_enc: encoder generator's gates and wire (estimate)
cenc clk_enc 0 20f
* clk_lat: wire estimate to the latches at the macro's right edge, then four real latches (d held, q loaded)
clat clk_lat 0 25f
xl1 vdd clk_lat q1 vdd 0 out_latch
xl2 0   clk_lat q2 vdd 0 out_latch
xl3 vdd clk_lat q3 vdd 0 out_latch
xl4 0   clk_lat q4 vdd 0 out_latch
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f

.save v(clk) v(cc1) v(cc2) v(cc3) v(cc4) v(cc5) v(cc6) v(cc7) v(cc8) v(cc9) v(cc10) v(cc11) v(cc12)
+ v(cc13) v(cc14) v(cc15) v(clk_enc) v(clk_lat) v(vdd) i(vddc)
.tran 2p 52n

.control
set num_threads=1
run
meas tran vv find v(vdd) at=1n
let v50 = vv / 2
let v10 = vv * 0.1
let v90 = vv * 0.9
* edges on the fourth cycle (after 35 ns)
set nodes = ( cc1 cc15 clk_enc clk_lat )
let e = 0 * vector(4)
let i = 0
foreach n $nodes
  meas tran r10 when v($n)=$&v10 rise=1 td=35n
  meas tran r90 when v($n)=$&v90 rise=1 td=35n
  meas tran f90 when v($n)=$&v90 fall=1 td=35n
  meas tran f10 when v($n)=$&v10 fall=1 td=35n
  let er = r90 - r10
  let ef = f10 - f90
  if ef > er
    let er = ef
  end
  let e[i] = er
  let i = i + 1
end
let edge_cmp = e[0]
if e[1] > edge_cmp
  let edge_cmp = e[1]
end
let edge_all = edge_cmp
if e[2] > edge_all
  let edge_all = e[2]
end
if e[3] > edge_all
  let edge_all = e[3]
end
* skew: 50 % crossings of the 15 taps on the rising edge near 45 ns and the falling edge near 40 ns
let tr = 0 * vector(15)
let tf = 0 * vector(15)
let j = 0
foreach n cc1 cc2 cc3 cc4 cc5 cc6 cc7 cc8 cc9 cc10 cc11 cc12 cc13 cc14 cc15
  meas tran tcr when v($n)=$&v50 rise=1 td=42n
  meas tran tcf when v($n)=$&v50 fall=1 td=37n
  let tr[j] = tcr
  let tf[j] = tcf
  let j = j + 1
end
let skew_r = maximum(tr) - minimum(tr)
let skew_f = maximum(tf) - minimum(tf)
let skew = skew_r
if skew_f > skew
  let skew = skew_f
end
meas tran dly trig v(clk) val=$&v50 rise=5 targ v(cc8) val=$&v50 rise=5
* power over four whole cycles, 12 to 52 ns
meas tran qc integ i(vddc) from=12n to=52n
let pw = -qc * vv / 40e-9
let edge_cmp_ps = edge_cmp * 1e12
let edge_enc_ps = e[2] * 1e12
let edge_lat_ps = e[3] * 1e12
let edge_ps = edge_all * 1e12
let skew_cmp_ps = skew * 1e12
let delay_cmp_ps = dly * 1e12
let power_uw = pw * 1e6
echo "edge_cmp_ps = $&edge_cmp_ps"
echo "edge_enc_ps = $&edge_enc_ps"
echo "edge_lat_ps = $&edge_lat_ps"
echo "edge_ps = $&edge_ps"
echo "skew_cmp_ps = $&skew_cmp_ps"
echo "delay_cmp_ps = $&delay_cmp_ps"
echo "power_uw = $&power_uw"

* count and cost: one 52 ns run, 5.2 clock periods
echo "cycles = 5"
rusage all
.endc
.end
