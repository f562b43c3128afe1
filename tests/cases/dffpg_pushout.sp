aplv_dffpg CLK to Q of a rising D a given time before the clock, tt
* ----------------------------------------------------------------------------
* dffpg_pushout.sp    Flip-flop CLK to Q with a late rising D at tt
* ----------------------------------------------------------------------------
* The test fills in the marked NETLIST, MODELS (cornerMOSlv.lib), SLEW (ns,
* both the D and the clock slew), LOAD (pF) and GAP (ns, D 50 % ahead of
* clock 50 %).

* Kit and cell
.lib @MODELS@ mos_tt
.include @NETLIST@
.temp 25

* Timing
.param supply = 1.2
.param slew = @SLEW@n
.param load = @LOAD@p
.param gap = @GAP@n
.param ramp = {slew / 0.6}
.param quick = 50p
.param edge = 4n

* A first clock pulse stores 0 with D low; D then rises gap ahead of the
* clock edge at 4 ns.
VDD vdd 0 {supply}
VCLK clk 0 PWL(0 0 0.2n 0 {0.2n + quick} {supply} 1.2n {supply} {1.2n + quick} 0
+ {edge - ramp / 2} 0 {edge + ramp / 2} {supply})
VD d 0 PWL(0 0 {edge - gap - ramp / 2} 0 {edge - gap + ramp / 2} {supply})
X1 clk d q vdd 0 aplv_dffpg
C1 q 0 {load}

* Fixed 0.8 ps maximum step, as in dffpg_delay.sp
.tran 1p 9n 0 0.8p

* Clock 50 % to Q 50 %, after the second clock rise
.meas tran q_before find v(q) at={edge - ramp / 2}
.meas tran clk_to_q trig v(clk) val={supply / 2} rise=2 targ v(q) val={supply / 2} td={edge - ramp / 2} rise=1

.end
