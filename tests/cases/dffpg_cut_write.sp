aplv_dffpg capture after a D pulse that cuts a write short, tt
* ----------------------------------------------------------------------------
* dffpg_cut_write.sp    Flip-flop capture after short D pulses at tt
* ----------------------------------------------------------------------------
* The test fills in the marked NETLIST, MODELS (cornerMOSlv.lib), SLEW (ns,
* both the D and the clock slew), GAP (ns, the pulse's falling D 50 % ahead
* of clock 50 %) and WIDTHS (D pulse widths in s, 50 % to 50 %).

* Kit and cell
.lib @MODELS@ mos_tt
.include @NETLIST@
.temp 25

* Timing
.param supply = 1.2
.param slew = @SLEW@n
.param width = 1n
.param gap = @GAP@n
.param ramp = {slew / 0.6}
.param quick = 50p
.param rise = 5n
.param edge = {rise + width + gap}

* Supply and sources
* A first clock pulse stores 1 with D high. D falls at 1.5 ns and stays low
* long enough for that write to finish, pulses high from 5 ns, and the
* clock edge follows gap after the pulse.
VDD vdd 0 {supply}
VCLK clk 0 PWL(0 0 0.2n 0 {0.2n + quick} {supply} 1.2n {supply} {1.2n + quick} 0
+ {edge - ramp / 2} 0 {edge + ramp / 2} {supply})
VD d 0 PWL(0 {supply} 1.5n {supply} {1.5n + quick} 0 {rise - ramp / 2} 0 {rise + ramp / 2} {supply}
+ {rise + width - ramp / 2} {supply} {rise + width + ramp / 2} 0)
X1 clk d q vdd 0 aplv_dffpg
C1 q 0 1f

* One run a width, 10 ps largest step; Q before the clock edge and 4 ns after
.control
let k = 0
foreach w @WIDTHS@
  alterparam width = $w
  reset
  tran 1p 14n 0 10p
  let before = 5e-9 + $w + @GAP@e-9 - @SLEW@e-9 / 1.2
  let after = 5e-9 + $w + @GAP@e-9 + 4e-9
  meas tran q_before find v(q) at=$&before
  meas tran q_end find v(q) at=$&after
  echo "q_before_$&k = $&q_before"
  echo "q_end_$&k = $&q_end"
  let k = k + 1
  destroy all
end
quit
.endc

.end
