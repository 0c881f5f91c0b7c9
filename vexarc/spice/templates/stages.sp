* vexarc stages ${title}, ${count} lines, ${corner}
.lib cornerMOSlv.lib ${section}

${subckts}

.temp ${temperature}
.option ${options}

* The supply is fed through 1 mohm, as in the nominal deck, because an ideal
* source on the cells' VDD stopped ngspice 45 on "timestep too small".
vdd supply 0 ${vdd}
rsupply supply vdd 1m

* per line: the input edge, then each stage driving the next, with its output load
${stimulus}

.tran ${step} ${stop} 0 ${max_step}
.save ${saved}
.end
