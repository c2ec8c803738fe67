* ------------------------------------------------------------------
* startup.sp   whole macro converting from a supply ramp
* ------------------------------------------------------------------
.include ../netlist/plaquant.spice

* ---- stimulus ---------------------------------------------------------------------------------------
.param fclk    = 100e6
.param tper    = {1/fclk}
.param t0      = 2n
.param tedge   = 75p
.param tramp   = 1u
.param nafter  = 8
.param vhold   = {vrefl + 8.5 * (vrefh - vrefl) / 16}
.param tstop   = {t0 + tramp + nafter * tper}

* ---- supply: 0 to vdd in 1 us through the bench supply's 1 ohm --------------------------------------
vsup vsups 0 pwl(0 0 {tramp} {vdd})
rsup vsups vdd 1

* ---- bench reference, up before the supply ----------------------------------------------------------
vrh vrhs 0 {vrefh}
rrh vrhs vrefh 1
vrl vrls 0 {vrefl}
rrl vrls vrefl 1

* ---- clock: running from t = 0, buffered on the macro's own supply as on the chip --------------------
* The buffer's swing follows vdd up the ramp, so the macro sees the clock it would see on a die.
vclk clks 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2 - tedge} {tper})
rclk clks ck0 50
xdn1 ck1 ck0 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdp1 ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdn2 clk ck1 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdp2 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* ---- input: held mid-code 8 through 100 ohm ---------------------------------------------------------
vvin vins 0 {vhold}
rvin vins vin 100

* ---- macro: trims tied to 3'b100, dout into 20 fF ---------------------------------------------------
xadc vdd 0 vin vrefh vrefl clk
+ 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd
+ 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd
+ 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd
+ dout0 dout1 dout2 dout3 plaquant
cd0 dout0 0 20f
cd1 dout1 0 20f
cd2 dout2 0 20f
cd3 dout3 0 20f

* record: nafter periods after the ramp, 9 rising edges after vdd reaches 99 %, room for a count of up to 5
* with the last 4 conversions right
.save v(clks) v(clk) v(vin) v(vdd) v(vrefh) v(vrefl) i(vsup) v(dout0) v(dout1) v(dout2) v(dout3)
* largest step 100 ps (the print step): TMAX 200 ps to 1 ns keep the count (slow) but move vdd_up and
* valid_after_up by 0.09 to 0.27 ns and the supply peak by 4 to 7 %, where 100 and 50 ps differ by 0.06 ns
* and 3 %
* KLU: 1.6 times faster on the macro with its extracted encoder, the same codes
* bypass 1: 16 % less time run beside the deck without it at slow, one conversion to a valid code,
* valid_after_up within 4 ps and the supply peak 3.7 % higher (a sampled spike)
.options klu bypass=1
.tran 100p {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata dout.dat v(clk) v(vin) v(vdd) v(vrefh) v(vrefl) i(vsup) v(dout0) v(dout1) v(dout2) v(dout3)

* conversions simulated: the source's rising edges (the buffered clock is small while vdd rises)
let np = length(time)
let high = v(clks) gt (vecmax(v(clks)) / 2)
let rises = high[1, np - 1] - high[0, np - 2]
let conversions = floor(mean(rises gt 0) * (np - 1) + 0.5)
echo "conversions = $&conversions"
rusage all
.endc
.end
