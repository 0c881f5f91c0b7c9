* Continuation lines, comment lines between them and mixed-case keywords
.SubCkt cont_nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XN0 Y A net1 VSS
* the series device next to the output
+ sg13_lv_nmos w=740.00n
+ l=130.00n ng=1 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1

XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos W=1.12u L=130.00n ng=1 m=1
.EnDs
