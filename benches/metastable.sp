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
* bypass 1: 15 % less time run beside the deck without it at slow, code_errors 0 at both rates; the
* threshold the search finds moves 12 to 16 uV, as it does with the time step (the numerics set it)
.options klu bypass=1
.tran 50p {ttrial}

.control
set num_threads=1
set numdgt=12
* vin = vbase + dv0 + n q with n an integer, because $& writes only 6 digits (10 uV at 1.15 V). What a later
* run needs is kept in set variables. Each trial reads the sixth conversion from a fresh operating point.
* The sixth conversion is not settled: at slow, comparator 8's filtered input moves a further 77 uV (100 MS/s)
* and 0.8 mV (200 MS/s) over the next ten to thirty conversions (a 14 ns mode, most likely the ladder's with
* its tap capacitors), so the held conversions after it sit that far from the threshold found here.
* Comparator 8 sits 3.4 mV (100 MS/s) and 1.9 mV (200 MS/s) above tap 8 at slow: the bracket is tap 8 +- 10 mV,
* on the same grid of q as the +- 40 mV it replaced, and both ends are still read.
* --- the lower end: n = 98304 (dv = -10 mV) must read below the threshold ---
set trials = 0
alterparam n = 98304
reset
run
let tt = $trials + 1
set trials = $&tt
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
  echo "metastable: vin 10 mV below tap 8 reads code 8 or more: the bisection has no lower end"
  quit 1
end
let np = length(time)
let high = v(clk) gt (vecmax(v(clk)) / 2)
let rises = high[1, np - 1] - high[0, np - 2]
let per_trial = floor(mean(rises gt 0) * (np - 1) + 0.5)
set per_trial = $&per_trial
* --- the upper end: n = 163840 (dv = +10 mV) must read above ---
alterparam n = 163840
reset
run
let tt = $trials + 1
set trials = $&tt
meas tran d3 find v(dout3) at=$tread
if d3 < $v50
  echo "metastable: vin 10 mV above tap 8 reads below code 8: the bisection has no upper end"
  quit 1
end
* --- 15 halvings of n, to a window of 2 q (0.61 uV) ---
set lo = 98304
set hi = 163840
set k = 0
while $k < 15
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alterparam n = $mid
  reset
  run
  let tt = $trials + 1
  set trials = $&tt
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

* conversions simulated: the trials and the hold
let np = length(time)
let high = v(clk) gt (vecmax(v(clk)) / 2)
let rises = high[1, np - 1] - high[0, np - 2]
let conversions = $trials * $per_trial + floor(mean(rises gt 0) * (np - 1) + 0.5)
echo "conversions = $&conversions"
rusage all
.endc
.end
