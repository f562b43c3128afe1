aplv_inv_s1 leakage with A high, tt
* ----------------------------------------------------------------------------
* inv_s1_leakage.sp    Inverter leakage currents with A high
* ----------------------------------------------------------------------------
* The test fills in the marked NETLIST and MODELS (cornerMOSlv.lib).
* ngspice gives a source's current into its plus node, so a source
* that delivers current prints a negative figure.

* Kit and cell
.lib @MODELS@ mos_tt
.include @NETLIST@
.temp 25

* State A high
.param supply = 1.2
VDD vdd 0 {supply}
VA a 0 {supply}
X1 a y vdd 0 aplv_inv_s1

* DC point
.op

.control
run
print i(vdd) i(va)
quit
.endc

.end
