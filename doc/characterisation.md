# Characterisation

The Liberty of the library is characterised by `python -m apsel.characterise` on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's `cornerMOSlv` models. Each ngspice process runs one table, every case of it in turn, on one thread and in a run folder of its own under `build/characterise`. The processes are spread over the cores by a process pool. ngspice chooses its own time step under a bound set by the input ramp.

## 1. Corners

The corners are read from the locked specification, so the Liberty and signoff use the same ones.

| Corner | Models | VDD | Temperature | File |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | lib/apsel_tt.lib |
| ss | mos_ss | 1.08 V | 125 C | lib/apsel_ss.lib |

## 2. Delay and slew tables

Delays are taken at 50 % of the supply and slews from 20 % to 80 %, with `slew_derate_from_library` 1, as in the kit's Liberty. The input is a straight ramp from rail to rail whose full length is the slew index over 0.6. Each input edge starts from the DC operating point, so the inner node of a stacked network starts where leakage leaves it. The load is a capacitor to ground.

The tables are 5 by 5. The index values are five of the kit's seven, and the loads are scaled by the cell's drive against sg13g2_inv_1 (0.5 for aplv_inv_s1, whose networks are two devices in series at about the kit's widths).

| Index | Values |
|---|---|
| Input slew (ns) | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 |
| Load at drive 1 (pF) | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| Load of aplv_inv_s1 (pF) | 0.0005, 0.0117, 0.0324, 0.09, 0.15 |

A case runs from the start of the input edge until 1 ns plus 40 ns per pF of load over the drive after the ramp ends. The output must then lie within 5 % of its rail, or the run is an error. The largest time step is 2 % of the input ramp, between 0.5 ps and 10 ps. A run of aplv_inv_s1 at both corners with a tenth of each of these bounds, on 2026-12-19, moved no delay by more than 0.3 ps and no slew by more than 1.1 ps (1.9 %), both at the third slew and the smallest load.

A cell with more than one input is run in every side state that lets the output follow the input, and each table takes the slowest state at each point. The largest slew index is the inputs' `max_transition`, and the largest load the outputs' `max_capacitance`.

## 3. Capacitance, energy and leakage

Pin capacitance is the charge that the input source gives over the whole edge, divided by the supply, at the middle point of the table (slew 0.3294 ns, the third load). `rise_capacitance` and `fall_capacitance` come from the rising and falling input, and `capacitance` is their mean.

The internal energy of an output edge is the charge from VDD over the case times the supply, less the leakage over the same time and, for a rising output, the load's C V². Charge that the input edge couples into VDD through the pMOS gates is returned on the next edge, so a falling output of the stacked inverter shows a small negative energy and its rising output carries the balance. The sum of the two is the cell's switching energy.

Leakage is taken from the DC operating point in every input state, as the power of every source: VDD, and each input held high, which feeds its gate's leakage. `cell_leakage_power` is the mean over the states.

## 4. Verilog models

`python -m apsel.verilog` writes each cell's model from the committed typical Liberty. Each specify delay is the table entry at the middle of the grid (slew index 3 of 5, load index 3 of 5), `cell_rise` for the output's rise and `cell_fall` for its fall. Cells with no logic (aplv_tap) get an empty module, as the kit's filler has.

## 5. aplv_inv_s1 beside sg13g2_inv_1

The figures below were read from lib/apsel_tt.lib and lib/apsel_ss.lib as written by `make libs` on 2026-12-19, and from the kit's Liberty of the same corners (`sg13g2_stdcell_typ_1p20V_25C`, `sg13g2_stdcell_slow_1p08V_125C`). The kit's values at loads that its grid does not hold are interpolated linearly along the load.

| Figure | Corner | aplv_inv_s1 | sg13g2_inv_1 |
|---|---|---|---|
| Area (um²) | | 4.2336 | 5.4432 |
| Input capacitance (fF) | tt | 4.78 | 2.87 |
| Rise delay, slew 0.3294 ns, 32.4 fF (ps) | tt | 376 | 250 |
| Fall delay, slew 0.3294 ns, 32.4 fF (ps) | tt | 325 | 236 |
| Rise delay, slew 0.3294 ns, 32.4 fF (ps) | ss | 514 | 334 |
| Fall delay, slew 0.3294 ns, 32.4 fF (ps) | ss | 440 | 320 |
| Leakage, A low (pW) | tt | 37.8 | 43.5 |
| Leakage, A high (pW) | tt | 56.4 | 82.5 |
| Leakage, A low (pW) | ss | 38.0 | 135 |
| Leakage, A high (pW) | ss | 231 | 478 |

At the same load the stacked inverter is 1.4 to 1.5 times slower than the kit's inverter, and it leaks less in both states. Its input capacitance is higher, because each input drives four gates. At 25 C most of the leakage with A high is gate current from the input, which stacking does not cut.
