* gate charge of sg13g2_inv_1 pin A, both pins driven by ideal sources
* Each edge is split into two slow legs. The output swings first with the input
* held (Miller charge), then the input swings with the output at its final rail.
.lib cornerMOSlv.lib mos_tt
.include KIT_NETLIST

.temp 25
.option method=gear reltol=1e-4 rshunt=1e12

vdd  vdd 0 1.2
vin  in  0 pwl(0 0   10n 0   20n 1.2 40n 1.2 50n 0   60n 0)
vout out 0 pwl(0 1.2 1n  1.2 9n  0   30n 0   38n 1.2 60n 1.2)
xdut out in vdd 0 sg13g2_inv_1

.tran 10p 60n 0 50p
.save v(in) v(out) i(vin)
.end
