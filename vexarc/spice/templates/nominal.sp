* vexarc nominal ${cell} ${pin} to ${output}, side ${side}, load ${load_ff} fF, ${corner}
.lib cornerMOSlv.lib ${section}

${subckt}

.temp ${temperature}
.option ${options}

vdd vdd 0 ${vdd}
vin in 0 pwl(${pwl})
xdut ${connections} ${cell}
cload out 0 ${load}

.tran ${step} ${stop} 0 ${max_step}
.save v(in) v(out) i(vin)
.end
