* sg13g2_inv_1 into four sg13g2_inv_1 pins, and into a capacitor of four written pin capacitances
* Written by hand for the pin capacitance test: each edge has its own driver pair
* fed by one source, and the test reads the delays from the raw file.
.lib cornerMOSlv.lib mos_tt
.include KIT_NETLIST

.temp 25
.option reltol=1e-3

vdd supply 0 1.2
rsupply supply vdd 1m

* input falls, driver output (the pins) rises
vfall inf 0 pwl(0 1.2 100p 1.2 649p 0 3n 0)
xreal_r pr inf vdd 0 sg13g2_inv_1
xl0_r y0r pr vdd 0 sg13g2_inv_1
xl1_r y1r pr vdd 0 sg13g2_inv_1
xl2_r y2r pr vdd 0 sg13g2_inv_1
xl3_r y3r pr vdd 0 sg13g2_inv_1
c0r y0r 0 64.8f
c1r y1r 0 64.8f
c2r y2r 0 64.8f
c3r y3r 0 64.8f
xcap_r qr inf vdd 0 sg13g2_inv_1
ccap_r qr 0 CAP_RISE

* input rises, driver output falls
vrise inr 0 pwl(0 0 100p 0 649p 1.2 3n 1.2)
xreal_f pf inr vdd 0 sg13g2_inv_1
xl0_f y0f pf vdd 0 sg13g2_inv_1
xl1_f y1f pf vdd 0 sg13g2_inv_1
xl2_f y2f pf vdd 0 sg13g2_inv_1
xl3_f y3f pf vdd 0 sg13g2_inv_1
c0f y0f 0 64.8f
c1f y1f 0 64.8f
c2f y2f 0 64.8f
c3f y3f 0 64.8f
xcap_f qf inr vdd 0 sg13g2_inv_1
ccap_f qf 0 CAP_FALL

.tran 1p 3n 0 2p
.save v(inf) v(pr) v(qr) v(inr) v(pf) v(qf)
.end
