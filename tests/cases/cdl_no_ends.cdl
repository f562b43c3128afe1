* Test case: a subcircuit that is never closed
.SUBCKT x A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
