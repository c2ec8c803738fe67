* ------------------------------------------------------------------
* ramp.sp   whole macro on a slow input ramp, 100 MS/s
* ------------------------------------------------------------------

.include ../netlist/plaquant.spice

.param fclk = 100e6
.param tper = {1/fclk}
.param duty = 0.5
.param t0 = 2n
.param tedge = 75p
.param nsettle = 4
.param nramp = 120
.param vstart = 0.75
.param vstop = 1.55
.param tstop = {t0 + (nsettle + nramp + 1.9) * tper}

vdd   vdd   0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}

* clock: 0 to vdd, 75 ps ramps (60 ps 10-90 %), 50 % crossing of the first rising edge at t0 + tedge/2
vclk clks 0 pulse(0 {vdd} {t0} {tedge} {tedge} {duty*tper - tedge} {tper})
rclk clks clk 50

* input: 0.75 V (one LSB below tap 1) until the nsettle-th edge, then 6.7 mV a period (7.5 conversions
* an LSB) to 1.55 V (one LSB above tap 15), through 100 ohm; the record ends with the code of the edge at
* 1.55 V
vvin vins 0 pwl(0 {vstart} {t0 + nsettle*tper} {vstart} {t0 + (nsettle + nramp)*tper} {vstop} {tstop} {vstop})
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
+ v(xadc.cc1) v(xadc.cc8) v(xadc.cc15)
* Keep the largest step at the 100 ps print step: the edge row is the slowest of some 250 interpolated
* edges. TMAX 1 ns kept the codes at tt, slow and fast and saved 25 % of the CPU at tt (run beside this
* deck), but moved clk_cmp_edge from 63.98 to 76.98 ps and the skew from 1.34 to 1.57 ps at slow.
* KLU: 1.6 times faster on the macro with its extracted encoder, the same codes
* bypass 1: 17 to 20 % less time run beside the deck without it, the same codes at tt and slow, the worst
* transition within 1.4 uV and clk_cmp_edge within 0.5 ps
.options klu bypass=1
.tran 100p {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata dout.dat v(clk) v(vin) v(vdd) v(vrefh) v(vrefl) v(dout0) v(dout1) v(dout2) v(dout3) v(xadc.cc1) v(xadc.cc8) v(xadc.cc15)

* conversions simulated
let np = length(time)
let high = v(clk) gt (vecmax(v(clk)) / 2)
let rises = high[1, np - 1] - high[0, np - 2]
let conversions = floor(mean(rises gt 0) * (np - 1) + 0.5)
echo "conversions = $&conversions"
rusage all
.endc
.end
