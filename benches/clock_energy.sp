aplv_dffpg internal energy of a clock edge after a finished write
* ----------------------------------------------------------------------------
* clock_energy.sp    Flip-flop clock edge energy, write finished
* ----------------------------------------------------------------------------
* apsel.studies.energy reads the figures below from the log and sets them
* against the Liberty of the corner.

* Table point: CLK slew and Q load at index 3 of 5
.param slew = 0.3294n
.param load = 0.04536p
.param ramp = {slew / 0.6}
.param quick = 31p

* The measured clock ramp starts 8 ns and 40 ns per pF of load after D
* moves, so that the write through the filter and Q's first edge have
* finished
.param data = 1.5n
.param start = {data + 8n + 4e4 * load}
.param edge = {start + ramp / 2}
.param stop = {edge + ramp / 2 + 3n + 4e4 * load}

* Clock: a first pulse stores the old value, then the measured edge
VCLK clk 0 PWL(0 0 0.2n 0 {0.2n + quick} {vdd} 1.2n {vdd} {1.2n + quick} 0 {start} 0 {edge + ramp / 2} {vdd})

* Copy 0 stores 1, D falls, and the edge stores 0
V0 vdd0 0 {vdd}
VD0 d0 0 PWL(0 {vdd} {data} {vdd} {data + quick} 0)
X0 clk d0 q0 vdd0 0 aplv_dffpg
C0 q0 0 {load}

* Copy 1 stores 0, D rises, and the edge stores 1
V1 vdd1 0 {vdd}
VD1 d1 0 PWL(0 0 {data} 0 {data + quick} {vdd})
X1 clk d1 q1 vdd1 0 aplv_dffpg
C1 q1 0 {load}

.tran 1p {stop + 0.1n} 0 10p

* Energy from each supply over the window, less its current ahead of the
* edge; a rising Q also less the load's C V^2. The supply current rings
* from step to step by some 30 nA about its mean, so the current ahead is
* the mean over the last nanosecond before the edge, and the nanosecond
* before that shows whether it still moves.
.meas tran charge0 integ i(V0) from={start} to={stop}
.meas tran ahead0 avg i(V0) from={start - 1n} to={start - 10p}
.meas tran early0 avg i(V0) from={start - 2n} to={start - 1n}
.meas tran charge1 integ i(V1) from={start} to={stop}
.meas tran ahead1 avg i(V1) from={start - 1n} to={start - 10p}
.meas tran early1 avg i(V1) from={start - 2n} to={start - 1n}
.meas tran store0_fj param='-vdd * (charge0 - ahead0 * (stop - start)) * 1e15'
.meas tran store1_fj param='(-vdd * (charge1 - ahead1 * (stop - start)) - load * vdd * vdd) * 1e15'
.meas tran slew_ns param='slew * 1e9'
.meas tran load_pf param='load * 1e12'
.meas tran supply_v param='vdd'

* Levels ahead of the edge: the write has finished
.meas tran start0_q find v(q0) at={start}
.meas tran start0_m1 find v(x0.m1) at={start}
.meas tran start0_m2 find v(x0.m2) at={start}
.meas tran start0_dl find v(x0.dl) at={start}
.meas tran start0_gd find v(x0.gd) at={start}
.meas tran start0_gdb find v(x0.gdb) at={start}
.meas tran start0_gdp find v(x0.gdp) at={start}
.meas tran start0_c1 find v(x0.c1) at={start}
.meas tran start0_c1b find v(x0.c1b) at={start}
.meas tran start1_q find v(q1) at={start}
.meas tran start1_m1 find v(x1.m1) at={start}
.meas tran start1_m2 find v(x1.m2) at={start}
.meas tran start1_dl find v(x1.dl) at={start}
.meas tran start1_gd find v(x1.gd) at={start}
.meas tran start1_gdb find v(x1.gdb) at={start}
.meas tran start1_gdp find v(x1.gdp) at={start}
.meas tran start1_c1 find v(x1.c1) at={start}
.meas tran start1_c1b find v(x1.c1b) at={start}

* Levels at the end of the window: the edge has settled
.meas tran stop0_q find v(q0) at={stop}
.meas tran stop0_m1 find v(x0.m1) at={stop}
.meas tran stop0_c1 find v(x0.c1) at={stop}
.meas tran stop0_s1 find v(x0.s1) at={stop}
.meas tran stop0_s2 find v(x0.s2) at={stop}
.meas tran stop1_q find v(q1) at={stop}
.meas tran stop1_m1 find v(x1.m1) at={stop}
.meas tran stop1_c1 find v(x1.c1) at={stop}
.meas tran stop1_s1 find v(x1.s1) at={stop}
.meas tran stop1_s2 find v(x1.s2) at={stop}

.end
