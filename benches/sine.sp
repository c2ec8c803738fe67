* ------------------------------------------------------------------
* sine.sp   whole macro converting a near-full-scale sine
* ------------------------------------------------------------------

.include ../netlist/plaquant.spice

.param fclk = 100e6
.param tper = {1/fclk}
.param t0 = 2n
.param tedge = 75p
.param nsettle = 4
.param nrecord = 128
.param ncycles = 13
.param vmid = 1.15
.param vamp = {0.4 * 10**(-0.5/20)}
.param fin = {ncycles / nrecord * fclk}
.param tstop = {t0 + (nsettle + nrecord + 0.9) * tper}

vdd   vdd   0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}

* clock: 0 to vdd, 75 ps ramps (60 ps 10-90 %), 50 % crossing of the first rising edge at t0 + tedge/2
vclk clks 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2 - tedge} {tper})
rclk clks clk 50

* input: the sine from t = 0, through 100 ohm
vvin vins 0 sin({vmid} {vamp} {fin} 0 0 20)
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

.save v(clk) v(vin) v(vdd) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vrefl) v(dout0) v(dout1) v(dout2) v(dout3)
* Keep the largest step at the 50 ps print step: the power converges from above as the step shrinks. With
* TMAX 200 ps or 1 ns the codes stay and the power reads 1.0 % higher (tt); over 16 cycles it reads 1.241,
* 1.228 and 1.223 mW at largest steps of 200, 50 and 25 ps.
* KLU: 1.6 times faster on the macro with its extracted encoder, the same codes
* bypass 1: 17 % less time run beside the deck without it, the same codes and SNDR, the power within 0.003 %
.options klu bypass=1
.tran 50p {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata dout.dat v(clk) v(vin) v(vdd) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vrefl) v(dout0) v(dout1) v(dout2) v(dout3)

* conversions simulated
let np = length(time)
let high = v(clk) gt (vecmax(v(clk)) / 2)
let rises = high[1, np - 1] - high[0, np - 2]
let conversions = floor(mean(rises gt 0) * (np - 1) + 0.5)
echo "conversions = $&conversions"
rusage all
.endc
.end
