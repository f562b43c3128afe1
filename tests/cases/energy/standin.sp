* ----------------------------------------------------------------------------
* standin.sp    Behavioural aplv_dffpg of known clock edge energy
* ----------------------------------------------------------------------------
* A rising CLK draws CX VDD from VDD, Q ramps with CLK towards the new value
* and its load's charge comes from VDD, and RLEAK draws a steady current.

.param cx = 20f
.param rleak = 1meg

.subckt aplv_dffpg clk d q vdd vss
* Clock edge: CX charged from VDD over the ramp
BCLK vdd vss I = {cx} * ddt(v(clk, vss))
RLEAK vdd vss {rleak}

* Q: the complement of D before the edge, D after it
BQ qi vss V = v(d, vss) * v(clk, vss) / v(vdd, vss) + (v(vdd, vss) - v(d, vss)) * (1 - v(clk, vss) / v(vdd, vss))
VSENSE qi q 0
BDRAW vdd vss I = max(i(VSENSE), 0)

* Labelled nets, held at VSS
RM1 m1 vss 1k
RM2 m2 vss 1k
RDL dl vss 1k
RGD gd vss 1k
RGDB gdb vss 1k
RGDP gdp vss 1k
RC1 c1 vss 1k
RC1B c1b vss 1k
RS1 s1 vss 1k
RS2 s2 vss 1k
.ends
