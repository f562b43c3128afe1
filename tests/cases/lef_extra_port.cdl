* Test case: a port the layout does not have
.SUBCKT aplv_inv_s1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS
