* vexarc fanout ${driver} drives ${fanout} x ${cell} ${pin}, side ${side}, slew ${slew_ps} ps, ${references} reference capacitors, ${corner}
.lib cornerMOSlv.lib ${section}

${subckts}

.temp ${temperature}
.option ${options}

* The supply is fed through 1 mohm, as in the nominal deck, because an ideal
* source on the cell's VDD stopped ngspice 45 on "timestep too small".
vdd supply 0 ${vdd}
rsupply supply vdd 1m

* per input edge: the driver into the real pins, then the same driver into each reference capacitor
${stimulus}

.tran ${step} ${stop} 0 ${max_step}
.save ${saved}
.end
