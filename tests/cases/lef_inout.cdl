* Test case: both signal pins declared INOUT
.SUBCKT aplv_inv_s1 A Y VDD VSS
*.PININFO A:B Y:B VDD:B VSS:B
.ENDS
