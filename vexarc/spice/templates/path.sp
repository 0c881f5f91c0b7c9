* vexarc timed path ${path} of ${top}, ${launch} ${edge} at slew ${slew_ps} ps, side ${side}, outputs ${load_ff} fF, ${corner}
.lib cornerMOSlv.lib ${section}

${subckts}

.temp ${temperature}
.option ${options}

* The supply is fed through 1 mohm, as in the nominal deck, because an ideal
* source on the cells' VDD stopped ngspice 45 on "timestep too small".
vdd supply 0 ${vdd}
rsupply supply vdd 1m

* every cell of the mapped netlist, so each net carries its real pins
${cells}

* launch input, side inputs held at their rails, output loads
${stimulus}

.tran ${step} ${stop} 0 ${max_step}
.save ${saved}
.end
