* Test case: a device of a kit that does not exist
.SUBCKT x A Y VDD VSS
MN1 Y A VSS VSS nokit_nmos m=1 w=600n l=130n ng=1
.ENDS
