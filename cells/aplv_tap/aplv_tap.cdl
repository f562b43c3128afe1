* ----------------------------------------------------------------------------
* aplv_tap.cdl    Well and substrate tap schematic
* ----------------------------------------------------------------------------

.SUBCKT aplv_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
