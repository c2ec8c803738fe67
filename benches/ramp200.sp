* ------------------------------------------------------------------
* ramp200.sp   whole macro on a slow input ramp, 200 MS/s
* ------------------------------------------------------------------

.include ../netlist/plaquant.spice

.param fclk = 200e6
.param tper = {1/fclk}
.param duty = 0.55
.param t0 = 2n
.param tedge = 75p
.param nsettle = 4
.param nramp = 180
.param vstart = 0.70
.param vstop = 1.60
.param tstop = {t0 + (nsettle + nramp + 1.9) * tper}

vdd   vdd   0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}

* clock: 0 to vdd, 75 ps ramps (60 ps 10-90 %), 50 % crossing of the first rising edge at t0 + tedge/2
vclk clks 0 pulse(0 {vdd} {t0} {tedge} {tedge} {duty*tper - tedge} {tper})
rclk clks clk 50

* input: 0.70 V until the nsettle-th edge, then 5 mV a period to 1.60 V, through 100 ohm; the record ends
* with the code of the edge at 1.60 V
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
* largest step 100 ps (the print step), as benches/ramp.sp: TMAX 1 ns gave the same codes at slow in the
* same CPU time, run beside it (325.6 against 323.2 s), and moved the transition 44 uV
* KLU: 1.6 times faster on the macro with its extracted encoder, the same codes
* bypass 1: 20 % less time run beside the deck without it at slow, the same codes, the transition within 3.3 uV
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
