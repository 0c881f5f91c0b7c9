* Three sg13g2_inv_1 stages with 23.4 fF on each output, one chain per input edge
* Written by hand for the input edge test: the second stage is driven by a real
* cell, and the test reads its delay and its input slew from the raw file.
.lib cornerMOSlv.lib mos_tt
.include KIT_NETLIST

.temp 25
.option reltol=1e-3

vdd supply 0 1.2
rsupply supply vdd 1m

* chain input rises, a 96.6 ps ramp
vrise ar 0 pwl(0 0 100p 0 261p 1.2 4n 1.2)
x1r br ar vdd 0 sg13g2_inv_1
x2r cr br vdd 0 sg13g2_inv_1
x3r dr cr vdd 0 sg13g2_inv_1
c1r br 0 23.4f
c2r cr 0 23.4f
c3r dr 0 23.4f

* chain input falls
vfall af 0 pwl(0 1.2 100p 1.2 261p 0 4n 0)
x1f bf af vdd 0 sg13g2_inv_1
x2f cf bf vdd 0 sg13g2_inv_1
x3f df cf vdd 0 sg13g2_inv_1
c1f bf 0 23.4f
c2f cf 0 23.4f
c3f df 0 23.4f

.tran 1p 4n 0 1p
.save v(ar) v(br) v(cr) v(dr) v(af) v(bf) v(cf) v(df)
.end
