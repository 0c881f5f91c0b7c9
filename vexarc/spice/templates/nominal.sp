* vexarc nominal ${cell} ${pin} to ${output}, side ${side}, load ${load_ff} fF, ${corner}
.lib cornerMOSlv.lib ${section}

${subckt}

.temp ${temperature}
.option ${options}

* The supply is fed through 1 mohm. With an ideal source on the cell's VDD,
* ngspice 45 stopped at some ramp corners on "timestep too small" at vdd#branch.
vdd supply 0 ${vdd}
rsupply supply vdd 1m

* one cell copy per edge, so every edge starts from its DC operating point
${stimulus}

.tran ${step} ${stop} 0 ${max_step}
.save ${saved}
.end
