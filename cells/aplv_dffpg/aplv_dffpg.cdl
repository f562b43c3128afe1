* ----------------------------------------------------------------------------
* aplv_dffpg.cdl    Pass-transistor guard-gate D flip-flop, schematic
* ----------------------------------------------------------------------------

.SUBCKT aplv_dffpg CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* local clock inverters
MN1 ckn CLK VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP1 ckn CLK VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN2 ckp ckn VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP2 ckp ckn VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* input tristate inverter, open while CLK is low
MN3 ni1 ckn VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MN4 m1 D ni1 VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP3 pi1 ckp VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP4 m1 D pi1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* guard-gate filter: forward and delay inverters, pass pair gated by c1
MN5 m2 m1 VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP5 m2 m1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN6 dl m2 VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP6 dl m2 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN7 gd c1 dl VSS sg13_lv_nmos m=1 w=400n l=740n ng=1
MP7 gd c1 dl VDD sg13_lv_pmos m=1 w=600n l=195n ng=1
* second pass pair gated by c1b, from m2, and its inverter onto gdp
MN23 c1b c1 VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP23 c1b c1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN20 gdb c1b m2 VSS sg13_lv_nmos m=1 w=400n l=1u ng=1
MP20 gdb c1b m2 VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN21 gdp gdb ng1 VSS sg13_lv_nmos m=1 w=400n l=1u ng=1
MN22 ng1 m2 VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP21 gdp gdb VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
* C-element: m1 and gd pull c1 down, m1 and gdp pull it up
MN8 c1 m1 nc1 VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MN9 nc1 gd VSS VSS sg13_lv_nmos m=1 w=400n l=1u ng=1
MP8 c1 m1 pc1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP9 pc1 gdp VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* recovery tristate inverter from c1 onto m1, open while CLK is high,
* clock devices at m1
MN10 m1 ckp nk1 VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MN11 nk1 c1 VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP10 m1 ckn pk1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP11 pk1 c1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* transfer tristate inverter, open while CLK is high, data at the rail
MN12 s1 ckp nt1 VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MN13 nt1 m1 VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP12 s1 ckn pt1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP13 pt1 m1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* secondary latch: RSR inverter and stacked feedback inverter, clock at the rail
MN14 s2 s1 nr1 VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MN15 nr1 s1 VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP14 s2 s1 pr1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP15 pr1 s1 VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN16 nf1 ckn VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MN17 nf2 s2 nf1 VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MN18 s1 s2 nf2 VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP16 pf1 ckp VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP17 pf1 s2 pf2 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP18 pf2 s2 s1 VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* output inverter
MN19 Q s2 VSS VSS sg13_lv_nmos m=1 w=540n l=130n ng=1
MP19 Q s2 VDD VDD sg13_lv_pmos m=1 w=800n l=130n ng=1
.ENDS
