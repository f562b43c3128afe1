* ----------------------------------------------------------------------------
* set_latch.sp    Inverter and a small latch for the SET bench tests
* ----------------------------------------------------------------------------
* Y follows A through an inverter and recovers from a strike. q and qb
* form a latch of minimum-width devices with no input, which a 50 fC
* strike on q flips.

.subckt set_latch A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN1 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN2 qb q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends set_latch
