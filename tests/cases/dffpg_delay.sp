aplv_dffpg CLK to Q delay at one table point, tt
* ----------------------------------------------------------------------------
* dffpg_delay.sp    Flip-flop CLK to Q rise and fall delay at tt
* ----------------------------------------------------------------------------
* The test fills in the marked NETLIST, MODELS (cornerMOSlv.lib), SLEW (ns,
* an index_1 of the Liberty table) and LOAD (pF, an index_2).

* Kit and cell
.lib @MODELS@ mos_tt
.include @NETLIST@
.temp 25

* Table point
.param supply = 1.2
.param slew = @SLEW@n
.param load = @LOAD@p
.param ramp = {slew / 0.6}
.param quick = 50p
.param edge = 4n

* Supply and clock, shared by two copies
* A first clock pulse stores the old value; the clock edge at 4 ns is measured.
VDD vdd 0 {supply}
VCLK clk 0 PWL(0 0 0.2n 0 {0.2n + quick} {supply} 1.2n {supply} {1.2n + quick} 0
+ {edge - ramp / 2} 0 {edge + ramp / 2} {supply})

* D rises at 1.5 ns: Q from 0 to 1
VDR d_rise 0 PWL(0 0 1.5n 0 {1.5n + quick} {supply})
XR clk d_rise q_rise vdd 0 aplv_dffpg
CR q_rise 0 {load}

* D falls at 1.5 ns: Q from 1 to 0
VDF d_fall 0 PWL(0 {supply} 1.5n {supply} {1.5n + quick} 0)
XF clk d_fall q_fall vdd 0 aplv_dffpg
CF q_fall 0 {load}

* Fixed 0.8 ps maximum step
* At 1 ps, steps on the whole-picosecond grid met the clock edge's
* breakpoint at 3.7255 ns half a step late and ngspice stopped there.
.tran 1p 7n 0 0.8p

* Delays, clock 50 % to Q 50 %, after the second clock rise. The
* operating point can leave the secondary latch between the rails, so Q
* crosses 50 % at the first pulse too and is read only from the edge on.
.meas tran cell_rise trig v(clk) val={supply / 2} rise=2 targ v(q_rise) val={supply / 2} td={edge - ramp / 2} rise=1
.meas tran cell_fall trig v(clk) val={supply / 2} rise=2 targ v(q_fall) val={supply / 2} td={edge - ramp / 2} fall=1

.end
