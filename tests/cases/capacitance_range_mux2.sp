* sg13g2_inv_1 into four sg13g2_mux2_1 S pins, and into a capacitor of four written range ends
* Written by hand for the capacitance range test: one case for each end of the rise and the
* fall range of S, each at the point that sets that end, each with its own source. The test
* fills in each source edge and capacitor and reads the delays from the raw file.
.lib cornerMOSlv.lib mos_tt
.include KIT_NETLIST

.temp 25
.option reltol=1e-3

vdd supply 0 1.2
rsupply supply vdd 1m

* rise low end: source falls at 18.6 ps, pins rise, A0=1 A1=0, 64.8 fF on each mux output
v1 a1 0 pwl(SOURCE_1)
xreal1 p1 a1 vdd 0 sg13g2_inv_1
xm1_0 y1_0 vdd 0 p1 vdd 0 sg13g2_mux2_1
xm1_1 y1_1 vdd 0 p1 vdd 0 sg13g2_mux2_1
xm1_2 y1_2 vdd 0 p1 vdd 0 sg13g2_mux2_1
xm1_3 y1_3 vdd 0 p1 vdd 0 sg13g2_mux2_1
c1_0 y1_0 0 64.8f
c1_1 y1_1 0 64.8f
c1_2 y1_2 0 64.8f
c1_3 y1_3 0 64.8f
xcap1 q1 a1 vdd 0 sg13g2_inv_1
ccap1 q1 0 CAP_1

* rise high end: source falls at 2507.4 ps, pins rise, A0=0 A1=1, 5 fF on each mux output
v2 a2 0 pwl(SOURCE_2)
xreal2 p2 a2 vdd 0 sg13g2_inv_1
xm2_0 y2_0 0 vdd p2 vdd 0 sg13g2_mux2_1
xm2_1 y2_1 0 vdd p2 vdd 0 sg13g2_mux2_1
xm2_2 y2_2 0 vdd p2 vdd 0 sg13g2_mux2_1
xm2_3 y2_3 0 vdd p2 vdd 0 sg13g2_mux2_1
c2_0 y2_0 0 5f
c2_1 y2_1 0 5f
c2_2 y2_2 0 5f
c2_3 y2_3 0 5f
xcap2 q2 a2 vdd 0 sg13g2_inv_1
ccap2 q2 0 CAP_2

* fall low end: source rises at 18.6 ps, pins fall, A0=0 A1=1, 5 fF on each mux output
v3 a3 0 pwl(SOURCE_3)
xreal3 p3 a3 vdd 0 sg13g2_inv_1
xm3_0 y3_0 0 vdd p3 vdd 0 sg13g2_mux2_1
xm3_1 y3_1 0 vdd p3 vdd 0 sg13g2_mux2_1
xm3_2 y3_2 0 vdd p3 vdd 0 sg13g2_mux2_1
xm3_3 y3_3 0 vdd p3 vdd 0 sg13g2_mux2_1
c3_0 y3_0 0 5f
c3_1 y3_1 0 5f
c3_2 y3_2 0 5f
c3_3 y3_3 0 5f
xcap3 q3 a3 vdd 0 sg13g2_inv_1
ccap3 q3 0 CAP_3

* fall high end: source rises at 2507.4 ps, pins fall, A0=0 A1=1, 5 fF on each mux output
v4 a4 0 pwl(SOURCE_4)
xreal4 p4 a4 vdd 0 sg13g2_inv_1
xm4_0 y4_0 0 vdd p4 vdd 0 sg13g2_mux2_1
xm4_1 y4_1 0 vdd p4 vdd 0 sg13g2_mux2_1
xm4_2 y4_2 0 vdd p4 vdd 0 sg13g2_mux2_1
xm4_3 y4_3 0 vdd p4 vdd 0 sg13g2_mux2_1
c4_0 y4_0 0 5f
c4_1 y4_1 0 5f
c4_2 y4_2 0 5f
c4_3 y4_3 0 5f
xcap4 q4 a4 vdd 0 sg13g2_inv_1
ccap4 q4 0 CAP_4

.tran 1p 8n 0 2p
.save v(a1) v(p1) v(q1) v(a2) v(p2) v(q2) v(a3) v(p3) v(q3) v(a4) v(p4) v(q4)
.end
