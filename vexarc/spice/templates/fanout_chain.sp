* vexarc fan-out chain ${title}, ${count} lines, ${corner}
.lib cornerMOSlv.lib ${section}

${subckts}

.temp ${temperature}
.option ${options}

* The supply is fed through 1 mohm, as in the nominal deck, because an ideal
* source on the cells' VDD stopped ngspice 45 on "timestep too small".
vdd supply 0 ${vdd}
rsupply supply vdd 1m

* per line: the input edge into the driver, then four copies of the pin at each
* level; the first copy drives the next level and the others carry the line's load
${stimulus}

.tran ${step} ${stop} 0 ${max_step}
.save ${saved}
.end
