aplv_dffpg capture of a rising D a given time before the clock, tt
* ----------------------------------------------------------------------------
* dffpg_setup.sp    Flip-flop capture of a late rising D at tt
* ----------------------------------------------------------------------------
* The test fills in the marked NETLIST, MODELS (cornerMOSlv.lib), SLEW (ns,
* both the D and the clock slew) and GAP (ns, D 50 % ahead of clock 50 %).

* Kit and cell
.lib @MODELS@ mos_tt
.include @NETLIST@
.temp 25

* Timing
.param supply = 1.2
.param slew = @SLEW@n
.param gap = @GAP@n
.param ramp = {slew / 0.6}
.param quick = 50p
.param edge = 4n

* Supply and sources
* A first clock pulse stores 0 with D low; D then rises gap ahead of the
* clock edge at 4 ns.
VDD vdd 0 {supply}
VCLK clk 0 PWL(0 0 0.2n 0 {0.2n + quick} {supply} 1.2n {supply} {1.2n + quick} 0
+ {edge - ramp / 2} 0 {edge + ramp / 2} {supply})
VD d 0 PWL(0 0 {edge - gap - ramp / 2} 0 {edge - gap + ramp / 2} {supply})
X1 clk d q vdd 0 aplv_dffpg
C1 q 0 1f

* Fixed 0.8 ps maximum step, as in dffpg_delay.sp
.tran 1p 7n 0 0.8p

* Q before the clock edge and at the end
.meas tran q_before find v(q) at={edge - ramp / 2}
.meas tran q_end find v(q) at=7n

.end
