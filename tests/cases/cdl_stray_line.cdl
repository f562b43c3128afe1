* Test case: a line that is no device
.SUBCKT x A Y VDD VSS
R1 Y A 1k
.ENDS
