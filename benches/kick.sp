* ------------------------------------------------------------------
* kick.sp   the comparators' kick at the vin pin
* ------------------------------------------------------------------

.include ../netlist/plaquant.spice

.param fclk   = 100e6
.param tper   = {1/fclk}
.param t0     = 2n
.param tedge  = 75p
.param nconv  = 8
.param tstop  = {t0 + (nconv + 0.9) * tper}
.param vheld  = {vrefl + 8 * (vrefh - vrefl) / 16 + 1.6e-3}

vdd   vdd   0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}

* clock: 0 to vdd, 75 ps ramps, through 50 ohm
vclk clks 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2 - tedge} {tper})
rclk clks clk 50

* input: held 1.6 mV above tap 8, through the pin's 100 ohm driver
vvin vins 0 dc {vheld}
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

.save v(vdd) v(clk) v(vin) v(xadc.vin8) v(xadc.xc8.vin_i)
.options klu
.tran 10p {tstop} 0 50p

.control
set num_threads=1
run

* the last whole conversion: from the 50 % crossing of its rising edge to the next one
meas tran vv find v(vdd) at=1n
let v50 = vv / 2
meas tran ta when v(clk)=$&v50 rise=8
meas tran tb when v(clk)=$&v50 rise=9
let tpre = ta - 50p

* level before the edge, deepest dip after it, and what is left at the next edge
meas tran pin0 find v(vin) at=$&tpre
meas tran pinlow min v(vin) from=$&ta to=$&tb
meas tran pinhigh max v(vin) from=$&ta to=$&tb
meas tran pinnext find v(vin) at=$&tb
meas tran in0 find v(xadc.xc8.vin_i) at=$&tpre
meas tran inlow min v(xadc.xc8.vin_i) from=$&ta to=$&tb
meas tran innext find v(xadc.xc8.vin_i) at=$&tb

* settling: the last time in the conversion that the pin lies 0.1 mV or more from its level before the edge
let dev = abs(v(vin) - pin0)
meas tran tlast when dev=1e-4 fall=last from=$&ta to=$&tb

let kick_pin_mv = (pin0 - pinlow) * 1e3
let kick_pin_up_mv = (pinhigh - pin0) * 1e3
let kick_input_mv = (in0 - inlow) * 1e3
let left_pin_uv = (pinnext - pin0) * 1e6
let left_input_uv = (innext - in0) * 1e6
let settle_pin_ns = (tlast - ta) * 1e9
echo "kick_pin_mv = $&kick_pin_mv"
echo "kick_pin_up_mv = $&kick_pin_up_mv"
echo "kick_input_mv = $&kick_input_mv"
echo "left_pin_uv = $&left_pin_uv"
echo "left_input_uv = $&left_input_uv"
echo "settle_pin_ns = $&settle_pin_ns"

* count and cost
echo "conversions = 8"
rusage all
.endc
.end
