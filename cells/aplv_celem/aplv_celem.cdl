* ----------------------------------------------------------------------------
* aplv_celem.cdl    Guard-gate C-element with keeper, schematic
* ----------------------------------------------------------------------------

.SUBCKT aplv_celem A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* stacked C-element, B next to the rails
MN1 Y A nmid VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MN2 nmid B VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP1 Y A pmid VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MP2 pmid B VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
* keeper: sense inverter and a narrow stacked feedback inverter
MN3 yk Y VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP3 yk Y VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN4 Y yk kn VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MN5 kn yk VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP4 Y yk kp VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MP5 kp yk VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
.ENDS
