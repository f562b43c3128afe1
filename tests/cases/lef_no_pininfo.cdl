* Test case: ports without directions
.SUBCKT aplv_inv_s1 A Y VDD VSS
.ENDS
