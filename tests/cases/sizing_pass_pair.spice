* aplv_dffpg probe for the pass-pair search: the pMOS has its drain on gd
* and its length on a continuation line
.subckt aplv_dffpg CLK D Q VDD VSS
X0 Q s2 VDD VDD sg13_lv_pmos ad=0.64p pd=3.2u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X1 dl c1 gd VSS sg13_lv_nmos ad=0.16p pd=1.2u as=0.32p ps=2.4u w=0.4u l=0.13u pre_layout=0
X5 gd c1 dl VDD sg13_lv_pmos ad=0.48p pd=2.8u as=0.24p ps=1.4u w=0.6u
+ l=0.13u pre_layout=0
X6 VDD m2 dl VDD sg13_lv_pmos ad=0.24p pd=1.4u as=0.24p ps=1.4u w=0.6u l=0.13u pre_layout=0
X8 VSS gd nc1 VSS sg13_lv_nmos ad=0.172p pd=1.26u as=0.1p ps=0.9u w=0.4u l=0.13u pre_layout=0
X29 nc1 m1 c1 VSS sg13_lv_nmos ad=0.1p pd=0.9u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X36 VSS m2 dl VSS sg13_lv_nmos ad=0.16p pd=1.2u as=0.16p ps=1.2u w=0.4u l=0.13u pre_layout=0
Cw59 VSS gd 8.181e-17
Cw60 c1 dl 2.3695e-17
.ends
