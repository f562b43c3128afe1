* Test case: a width that is not a number
.SUBCKT x A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.6x l=130n ng=1
.ENDS
