* Three-gate path written by hand for the timed-path test, cell by cell
* a rises (the project's edge at 329.4 ps table slew, which the test writes in for
* EDGE_RISE and EDGE_FALL), b and c held high, y loaded by 64.8 fF; the same path again
* with a falling. The test reads the arrivals from the raw file.
.lib cornerMOSlv.lib mos_tt
.include KIT_NETLIST

.temp 25
.option reltol=1e-3

vdd supply 0 1.2
rsupply supply vdd 1m
vb b 0 1.2
vc c 0 1.2

* a rises
var ar 0 pwl(EDGE_RISE)
xinv_r n0r ar vdd 0 sg13g2_inv_1
xnand1_r n1r n0r b vdd 0 sg13g2_nand2_1
xnand2_r yr c n1r vdd 0 sg13g2_nand2_1
cy_r yr 0 64.8f

* a falls
vaf af 0 pwl(EDGE_FALL)
xinv_f n0f af vdd 0 sg13g2_inv_1
xnand1_f n1f n0f b vdd 0 sg13g2_nand2_1
xnand2_f yf c n1f vdd 0 sg13g2_nand2_1
cy_f yf 0 64.8f

.tran 1p 4n 0 2p
.save v(ar) v(yr) v(af) v(yf)
.end
