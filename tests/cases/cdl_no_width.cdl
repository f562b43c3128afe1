* Test case: a device without a width
.SUBCKT x A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos m=1 l=130n ng=1
.ENDS
