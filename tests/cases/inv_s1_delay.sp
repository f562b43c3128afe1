aplv_inv_s1 delay at one table point, tt
* ----------------------------------------------------------------------------
* inv_s1_delay.sp    Inverter rise and fall delay at tt
* ----------------------------------------------------------------------------
* The test fills in the marked NETLIST, MODELS (cornerMOSlv.lib) and
* LOAD (pF). The slew is the middle index_1 of the Liberty tables.

* Kit and cell
.lib @MODELS@ mos_tt
.include @NETLIST@
.temp 25

* Table point
.param supply = 1.2
.param slew = 0.3294n
.param load = @LOAD@p
.param ramp = {slew / 0.6}
.param start = 0.2n

* Supply, shared by two copies
* Each copy starts from the DC point with its input at the starting rail.
VDD vdd 0 {supply}

* Rising input, falling output
VAF a_fall 0 PWL(0 0 {start} 0 {start + ramp} {supply})
XF a_fall y_fall vdd 0 aplv_inv_s1
CF y_fall 0 {load}

* Falling input, rising output
VAR a_rise 0 PWL(0 {supply} {start} {supply} {start + ramp} 0)
XR a_rise y_rise vdd 0 aplv_inv_s1
CR y_rise 0 {load}

* Fixed 1 ps maximum step
.tran 1p 4n 0 1p

* Delays, 50 % to 50 %
.meas tran cell_fall trig v(a_fall) val={supply / 2} rise=1 targ v(y_fall) val={supply / 2} fall=1
.meas tran cell_rise trig v(a_rise) val={supply / 2} fall=1 targ v(y_rise) val={supply / 2} rise=1

.end
