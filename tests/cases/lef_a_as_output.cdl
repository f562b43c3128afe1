* Test case: the input declared an output, so its pin reaches no diffusion
.SUBCKT aplv_inv_s1 A Y VDD VSS
*.PININFO A:O Y:O VDD:B VSS:B
.ENDS
