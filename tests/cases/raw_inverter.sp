* raw inverter
* binary raw: ngspice -b -r raw_inverter.raw raw_inverter.sp
* ASCII raw: the same run with SPICE_ASCIIRAWFILE=1 gives raw_inverter_ascii.raw
.lib cornerMOSlv.lib mos_tt
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
.temp 25
vdd vdd 0 1.2
vin a 0 pwl(0 0 100p 0 200p 1.2 2n 1.2 2.1n 0)
x1 y a vdd 0 sg13g2_inv_1
cl y 0 10f
.save v(a) v(y)
.tran 5p 1n
.end
