* vexarc toggle ${cell}, ${count} members, slew ${slew_ps} ps, load ${load_ff} fF, ${corner}
.lib cornerMOSlv.lib ${section}

${subckt}

.temp ${temperature}
.option ${options}

* The supply is fed through 1 mohm, as in the nominal deck, because an ideal
* source on the cell's VDD stopped ngspice 45 on "timestep too small".
vdd supply 0 ${vdd}
rsupply supply vdd 1m

* one cell copy per member, each input rising and then falling
${stimulus}

.tran ${step} ${stop} 0 ${max_step}
.save ${saved}
.end
