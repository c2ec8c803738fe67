* ------------------------------------------------------------------
* metastable.sp   whole macro held at comparator 8's threshold
* ------------------------------------------------------------------

.include ../netlist/plaquant.spice

.param fclk = 100e6
.param tper = {1/fclk}
.param t0 = 2n
.param tedge = 75p
.param vbase = {(vrefh + vrefl)/2}
.param dv0 = -0.04
.param q = {0.08 / 262144}
.param n = 131072
.param ttrial = {t0 + 6.9 * tper}

vdd   vdd   0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}

vclk clks 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2 - tedge} {tper})
rclk clks clk 50

vvin vins 0 dc {vbase + dv0 + n * q}
rvin vins vin 100

* comparator k's trim[3k-3], trim[3k-2], trim[3k-1] = 0, 0, 1 (code 3'b100)
xadc vdd 0 vin vrefh vrefl clk
+ 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd
+ 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd
+ 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd
+ dout0 dout1 dout2 dout3 plaquant
cd0 dout0 0 20f
cd1 dout1 0 20f
cd2 dout2 0 20f
cd3 dout3 0 20f

.save v(clk) v(vin) v(vdd) v(vrefh) v(vrefl) v(dout0) v(dout1) v(dout2) v(dout3)
* KLU: 1.6 times faster on the macro with its extracted encoder, the same codes
.options klu
.tran 50p {ttrial}

.control
set num_threads=1
set numdgt=12
* vin = vbase + dv0 + n q with n an integer, because $& writes only 6 digits (10 uV at 1.15 V). Each trial
* reads the sixth conversion, when the input filters and the ladder carry the held run's kick history.
* --- the lower end: n = 0 (dv = -40 mV) must read below the threshold ---
alterparam n = 0
reset
run
meas tran vv find v(vdd) at=1n
let v50 = vv / 2
set v50 = $&v50
meas tran te0 when v(clk)=$v50 rise=1
meas tran te6 when v(clk)=$v50 rise=7
let tp = (te6 - te0) / 6
let tread = te6 + 0.75 * tp
let thold = te0 + 20.9 * tp
set tread = $&tread
set thold = $&thold
meas tran d3 find v(dout3) at=$tread
if d3 > $v50
  echo "metastable: vin 40 mV below tap 8 reads code 8 or more: the bisection has no lower end"
  quit 1
end
* --- the upper end: n = 2^18 (dv = +40 mV) must read above ---
alterparam n = 262144
reset
run
meas tran d3 find v(dout3) at=$tread
if d3 < $v50
  echo "metastable: vin 40 mV above tap 8 reads below code 8: the bisection has no upper end"
  quit 1
end
* --- 17 halvings of n ---
set lo = 0
set hi = 262144
set k = 0
while $k < 17
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alterparam n = $mid
  reset
  run
  meas tran d3 find v(dout3) at=$tread
  if d3 > $v50
    set hi = $mid
  else
    set lo = $mid
  end
  let kk = $k + 1
  set k = $&kk
end
let nhold = $lo + 1
set nhold = $&nhold
* --- hold: 4 settling and 16 held conversions at the middle of the last window ---
alterparam n = $nhold
reset
tran 50p $thold
set wr_singlescale
set wr_vecnames
wrdata dout.dat v(clk) v(vin) v(vdd) v(vrefh) v(vrefl) v(dout0) v(dout1) v(dout2) v(dout3)
meas tran vh find v(vrefh) at=1n
meas tran vl find v(vrefl) at=1n
let v_base = (vh + vl) / 2
let dv_lo = -0.04 + $lo * 0.08 / 262144
let dv_hi = -0.04 + $hi * 0.08 / 262144
let dv_hold = -0.04 + $nhold * 0.08 / 262144
print v_base dv_lo dv_hi dv_hold > search.txt
.endc
.end
