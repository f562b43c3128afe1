* Test case: the output declared an input, so its pin reaches no gate
.SUBCKT aplv_inv_s1 A Y VDD VSS
*.PININFO A:I Y:I VDD:B VSS:B
.ENDS
