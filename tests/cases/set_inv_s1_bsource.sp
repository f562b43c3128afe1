aplv_inv_s1 SET widths with a behavioural strike current, tt
* ----------------------------------------------------------------------------
* set_inv_s1_bsource.sp    Inverter output SET widths from B-source strikes
* ----------------------------------------------------------------------------
* The test fills in the marked NETLIST (extracted aplv_inv_s1), LOAD
* (extracted aplv_dffpg) and MODELS (cornerMOSlv.lib).

* Kit and cells
.lib @MODELS@ mos_tt
.include @NETLIST@
.include @LOAD@
.temp 25

* Strike
.param supply = 1.2
.param charge = 50f
.param rise = 5p
.param fall = 50p
.param start = 0.5n
.param peak = {charge / (fall - rise)}

* Supply, shared by two copies
VDD vdd 0 {supply}

* A low, Y high: nMOS strike, current from y_high to ground
XH 0 y_high vdd 0 aplv_inv_s1
XHL 0 y_high q_high vdd 0 aplv_dffpg
BH y_high 0 I = {peak} * (exp(-max(time - {start}, 0) / {fall}) - exp(-max(time - {start}, 0) / {rise}))

* A high, Y low: pMOS strike, current from the supply into y_low
XL vdd y_low vdd 0 aplv_inv_s1
XLL 0 y_low q_low vdd 0 aplv_dffpg
BL vdd y_low I = {peak} * (exp(-max(time - {start}, 0) / {fall}) - exp(-max(time - {start}, 0) / {rise}))

* Each load flip-flop's secondary latch starts from a stored 0
.ic v(xhl.s1)=0 v(xll.s1)=0

* A B-source sets no breakpoint, so the step is fixed at 1 ps
.tran 1p 1.5n 0 1p

* Widths, 50 % to 50 %
.meas tran high_down when v(y_high)={supply / 2} fall=1
.meas tran high_up when v(y_high)={supply / 2} rise=1
.meas tran low_up when v(y_low)={supply / 2} rise=1
.meas tran low_down when v(y_low)={supply / 2} fall=1
.meas tran width_high param='high_up - high_down'
.meas tran width_low param='low_down - low_up'

.end
