* ------------------------------------------------------------------
* plaquant.spice   the macro: leaves, pins and estimated wires
* ------------------------------------------------------------------
* Hand-written. signoff supplies the leaves from build/xschem. Wires not yet drawn are estimates from the
* floorplan below: 0.2 fF/um to the substrate (plain C, marked "wire estimate"), and on the two long lines
* (vin and clk_cmp along the comparator column) the metal's own resistance with the kit's res_generic_m2.

* floorplan (an estimate until the core is drawn)
*   ladder      a column on the left; tap k level with comparator k
*   comparators a column beside it, 20 um pitch: comparator k at 20 (k - 1) um from the bottom (300 um tall)
*   vin         the pin at the column's bottom end, 40 um to comparator 1, then up the column on metal 2
*               (1 um wide): 14 segments of 20 um, one at each comparator
*   clkgen      right of the column at comparator 8's height; clk_cmp runs 20 um to the column's middle
*               and up and down it on metal 2 (0.4 um wide), 7 segments of 20 um each way
*   encoder     drawn (layout/encoder.tcl, 27.1 x 90.4 um, its own wires extracted), 20 um right of the
*               column: rows at a 3.7 um pitch, row 8's bottom level with comparator 8, so its origin is at
*               97.48 um; th_k enters row k-1 at 110.06 + 3.7 k um, tl_k row k at 113.30 + 3.7 k um, and each
*               runs 20 um across plus the height between (th_k: 20 + |16.3 k - 130.06| um, tl_k:
*               20 + |16.3 k - 133.30| um, 20 to 137 um); clk_enc enters the generator at the encoder's
*               bottom, 105 um, about 45 um from clkgen
*   out_latch   four beside the encoder's column ends (its top edge), gb routes about 25 um; clk_lat about
*               125 um from clkgen; dout about 10 um to the pins
*
* pins: vdd vss | vin (0.75-1.55 V) | vrefh vrefl (ladder ends) | clk (rising edge samples) |
*       trim0 ... trim44 (comparator k takes trim[3k-3] as trim0, trim[3k-2] as trim1, trim[3k-1] as trim2) |
*       dout0 ... dout3 (Gray code of the conversion one rising edge earlier)

.subckt plaquant vdd vss vin vrefh vrefl clk
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ dout0 dout1 dout2 dout3

* ---- ladder: taps t1 ... t15 --------------------------------------------------------------------------
xlad vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* ---- vin: pin to comparator 1 (40 um), then up the column ----------------------------------------------
* wire estimate: 40 um stub from the pin
cvin0 vin vss 8f
rvin0  vin  vin1  sky130_fd_pr__res_generic_m2 w=1 l=40
rvin1  vin1  vin2  sky130_fd_pr__res_generic_m2 w=1 l=20
rvin2  vin2  vin3  sky130_fd_pr__res_generic_m2 w=1 l=20
rvin3  vin3  vin4  sky130_fd_pr__res_generic_m2 w=1 l=20
rvin4  vin4  vin5  sky130_fd_pr__res_generic_m2 w=1 l=20
rvin5  vin5  vin6  sky130_fd_pr__res_generic_m2 w=1 l=20
rvin6  vin6  vin7  sky130_fd_pr__res_generic_m2 w=1 l=20
rvin7  vin7  vin8  sky130_fd_pr__res_generic_m2 w=1 l=20
rvin8  vin8  vin9  sky130_fd_pr__res_generic_m2 w=1 l=20
rvin9  vin9  vin10 sky130_fd_pr__res_generic_m2 w=1 l=20
rvin10 vin10 vin11 sky130_fd_pr__res_generic_m2 w=1 l=20
rvin11 vin11 vin12 sky130_fd_pr__res_generic_m2 w=1 l=20
rvin12 vin12 vin13 sky130_fd_pr__res_generic_m2 w=1 l=20
rvin13 vin13 vin14 sky130_fd_pr__res_generic_m2 w=1 l=20
rvin14 vin14 vin15 sky130_fd_pr__res_generic_m2 w=1 l=20
* wire estimate: 20 um of the vin line at each comparator (half segments at the ends)
cvin1  vin1 vss 2f
cvin2  vin2 vss 4f
cvin3  vin3 vss 4f
cvin4  vin4 vss 4f
cvin5  vin5 vss 4f
cvin6  vin6 vss 4f
cvin7  vin7 vss 4f
cvin8  vin8 vss 4f
cvin9  vin9 vss 4f
cvin10 vin10 vss 4f
cvin11 vin11 vss 4f
cvin12 vin12 vss 4f
cvin13 vin13 vss 4f
cvin14 vin14 vss 4f
cvin15 vin15 vss 2f

* ---- clocks ----------------------------------------------------------------------------------------------
xclk clk clk_cmp clk_enc clk_lat vdd vss clkgen
* clk_cmp: 20 um to the column's middle (comparator 8), then 7 segments up and 7 down
rcc0  clk_cmp cc8  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc1  cc1  cc2  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc2  cc2  cc3  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc3  cc3  cc4  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc4  cc4  cc5  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc5  cc5  cc6  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc6  cc6  cc7  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc7  cc7  cc8  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc8  cc8  cc9  sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc9  cc9  cc10 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc10 cc10 cc11 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc11 cc11 cc12 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc12 cc12 cc13 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc13 cc13 cc14 sky130_fd_pr__res_generic_m2 w=0.4 l=20
rcc14 cc14 cc15 sky130_fd_pr__res_generic_m2 w=0.4 l=20
* wire estimate: the 20 um stub at clkgen, and 20 um of the spine at each comparator (half at the ends)
ccc0  clk_cmp vss 4f
ccc1  cc1 vss 2f
ccc2  cc2 vss 4f
ccc3  cc3 vss 4f
ccc4  cc4 vss 4f
ccc5  cc5 vss 4f
ccc6  cc6 vss 4f
ccc7  cc7 vss 4f
ccc8  cc8 vss 4f
ccc9  cc9 vss 4f
ccc10 cc10 vss 4f
ccc11 cc11 vss 4f
ccc12 cc12 vss 4f
ccc13 cc13 vss 4f
ccc14 cc14 vss 4f
ccc15 cc15 vss 2f
* wire estimate: clk_enc about 45 um to the encoder's generator; clk_lat about 125 um to the latches
cenc clk_enc vss 9f
clat clk_lat vss 25f

* ---- comparators: vin (its line at row k), vref = tap k, clk (spine at row k), trim bits, th, tl ----------
* Per-tap parameters (xschem/comparator.sym; design review D2), set here only: the trim bench's fixture
* (plaquant/trim.py) reads them from this file. wt, the tail width in um, min(2, 0.65 / (T_k - 0.5 V))
* rounded to 0.01, so the pair's overdrive (hence I/gm, kick and latch-referred offset) stays alike from
* tap 1 (0.8 V) to tap 15 (1.5 V); cs_w, the series MIM's side in um, fitted per tap for a 4.5 mV trim step
* at typical (a first run at cs_w = 2.8 everywhere; the step goes about as cs_w^2.3), then 0.02 um less
* everywhere with the early reset, which raised the step 1.5 %: 4.9 - 5.0 mV on a nominal slow die at
* 27 C / 1.8 V, against the 5 mV the trim allows.
xc1  vin1  t1  cc1  trim0  trim1  trim2  th1  tl1  vdd vss comparator wt=2 cs_w=2.99
xc2  vin2  t2  cc2  trim3  trim4  trim5  th2  tl2  vdd vss comparator wt=1.86 cs_w=2.88
xc3  vin3  t3  cc3  trim6  trim7  trim8  th3  tl3  vdd vss comparator wt=1.62 cs_w=2.82
xc4  vin4  t4  cc4  trim9  trim10 trim11 th4  tl4  vdd vss comparator wt=1.44 cs_w=2.78
xc5  vin5  t5  cc5  trim12 trim13 trim14 th5  tl5  vdd vss comparator wt=1.3 cs_w=2.75
xc6  vin6  t6  cc6  trim15 trim16 trim17 th6  tl6  vdd vss comparator wt=1.18 cs_w=2.71
xc7  vin7  t7  cc7  trim18 trim19 trim20 th7  tl7  vdd vss comparator wt=1.08 cs_w=2.73
xc8  vin8  t8  cc8  trim21 trim22 trim23 th8  tl8  vdd vss comparator wt=1 cs_w=2.75
xc9  vin9  t9  cc9  trim24 trim25 trim26 th9  tl9  vdd vss comparator wt=0.93 cs_w=2.78
xc10 vin10 t10 cc10 trim27 trim28 trim29 th10 tl10 vdd vss comparator wt=0.87 cs_w=2.78
xc11 vin11 t11 cc11 trim30 trim31 trim32 th11 tl11 vdd vss comparator wt=0.81 cs_w=2.78
xc12 vin12 t12 cc12 trim33 trim34 trim35 th12 tl12 vdd vss comparator wt=0.76 cs_w=2.8
xc13 vin13 t13 cc13 trim36 trim37 trim38 th13 tl13 vdd vss comparator wt=0.72 cs_w=2.82
xc14 vin14 t14 cc14 trim39 trim40 trim41 th14 tl14 vdd vss comparator wt=0.68 cs_w=2.85
xc15 vin15 t15 cc15 trim42 trim43 trim44 th15 tl15 vdd vss comparator wt=0.65 cs_w=2.87

* wire estimate: th_k to row k - 1 and tl_k to row k, at the drawn row pitch (floorplan above)
cth1  th1 vss 26.8f
cth2  th2 vss 23.5f
cth3  th3 vss 20.2f
cth4  th4 vss 17.0f
cth5  th5 vss 13.7f
cth6  th6 vss 10.5f
cth7  th7 vss 7.2f
cth8  th8 vss 4.1f
cth9  th9 vss 7.3f
cth10 th10 vss 10.6f
cth11 th11 vss 13.8f
cth12 th12 vss 17.1f
cth13 th13 vss 20.4f
cth14 th14 vss 23.6f
cth15 th15 vss 26.9f
ctl1  tl1 vss 27.4f
ctl2  tl2 vss 24.1f
ctl3  tl3 vss 20.9f
ctl4  tl4 vss 17.6f
ctl5  tl5 vss 14.4f
ctl6  tl6 vss 11.1f
ctl7  tl7 vss 7.8f
ctl8  tl8 vss 4.6f
ctl9  tl9 vss 6.7f
ctl10 tl10 vss 9.9f
ctl11 tl11 vss 13.2f
ctl12 tl12 vss 16.5f
ctl13 tl13 vss 19.7f
ctl14 tl14 vss 23.0f
ctl15 tl15 vss 26.2f

* ---- encoder: thermometer in, ~Gray out (gbj = ~g_j, OR column j's dynamic node) ------------------------
xenc th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15
+ clk_enc gb0 gb1 gb2 gb3 vdd vss encoder
* wire estimate: OR columns to the latches, about 25 um each
cgb0 gb0 vss 5f
cgb1 gb1 vss 5f
cgb2 gb2 vss 5f
cgb3 gb3 vss 5f

* ---- output latches: dout_j = g_j, one cycle after the conversion -------------------------------------
xlat0 gb0 clk_lat dout0 vdd vss out_latch
xlat1 gb1 clk_lat dout1 vdd vss out_latch
xlat2 gb2 clk_lat dout2 vdd vss out_latch
xlat3 gb3 clk_lat dout3 vdd vss out_latch
* wire estimate: latches to the dout pins, about 10 um each
cdo0 dout0 vss 2f
cdo1 dout1 vss 2f
cdo2 dout2 vss 2f
cdo3 dout3 vss 2f

.ends plaquant
