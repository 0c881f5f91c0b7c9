* A subckt opened inside another
.SUBCKT outer Y A VDD VSS
.SUBCKT inner Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
.ENDS
