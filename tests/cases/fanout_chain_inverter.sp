* sg13g2_inv_1 into four levels of four sg13g2_inv_1 pins, source rising at 96.6 ps
* Written by hand for the fan-out chain test: copy a of each level drives the next
* level, copies b to d and every level-4 copy carry CLOAD, and the test reads the
* arrivals at n0 to n4 from the raw file. The source is the project's input edge
* at 96.6 ps, copied out point by point, so it must be copied again when the edge changes.
.lib cornerMOSlv.lib mos_tt
.include KIT_NETLIST

.temp 25
.option reltol=1e-3

vdd supply 0 1.2
rsupply supply vdd 1m

vin a 0 pwl(0 0 100p 0 130.5165p 0.06 145.7748p 0.09 155.6474p 0.12 172.0376p 0.18 184.4643p 0.24 203.3111p 0.36 219.4900p 0.48 235.4914p 0.6 251.2097p 0.72 266.0339p 0.84 281.0643p 0.96 289.7004p 1.02 301.8595p 1.08 310.0672p 1.11 321.3607p 1.14 343.9477p 1.2 3n 1.2)
xdrive n0 a vdd 0 sg13g2_inv_1

* level 1, on n0
x1a n1 n0 vdd 0 sg13g2_inv_1
x1b m1b n0 vdd 0 sg13g2_inv_1
x1c m1c n0 vdd 0 sg13g2_inv_1
x1d m1d n0 vdd 0 sg13g2_inv_1
c1b m1b 0 CLOAD
c1c m1c 0 CLOAD
c1d m1d 0 CLOAD

* level 2, on n1
x2a n2 n1 vdd 0 sg13g2_inv_1
x2b m2b n1 vdd 0 sg13g2_inv_1
x2c m2c n1 vdd 0 sg13g2_inv_1
x2d m2d n1 vdd 0 sg13g2_inv_1
c2b m2b 0 CLOAD
c2c m2c 0 CLOAD
c2d m2d 0 CLOAD

* level 3, on n2
x3a n3 n2 vdd 0 sg13g2_inv_1
x3b m3b n2 vdd 0 sg13g2_inv_1
x3c m3c n2 vdd 0 sg13g2_inv_1
x3d m3d n2 vdd 0 sg13g2_inv_1
c3b m3b 0 CLOAD
c3c m3c 0 CLOAD
c3d m3d 0 CLOAD

* level 4, on n3
x4a n4 n3 vdd 0 sg13g2_inv_1
x4b m4b n3 vdd 0 sg13g2_inv_1
x4c m4c n3 vdd 0 sg13g2_inv_1
x4d m4d n3 vdd 0 sg13g2_inv_1
c4a n4 0 CLOAD
c4b m4b 0 CLOAD
c4c m4c 0 CLOAD
c4d m4d 0 CLOAD

.tran 1p 3n 0 5p
.save v(a) v(n0) v(n1) v(n2) v(n3) v(n4)
.end
