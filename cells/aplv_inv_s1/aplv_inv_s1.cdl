* ----------------------------------------------------------------------------
* aplv_inv_s1.cdl    Stacked inverter schematic
* ----------------------------------------------------------------------------

.SUBCKT aplv_inv_s1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 nmid A VSS VSS sg13_lv_nmos m=1 w=680n l=130n ng=1
MN2 Y A nmid VSS sg13_lv_nmos m=1 w=680n l=130n ng=1
MP1 pmid A VDD VDD sg13_lv_pmos m=1 w=1.04u l=130n ng=1
MP2 Y A pmid VDD sg13_lv_pmos m=1 w=1.04u l=130n ng=1
.ENDS
