* vexarc chain ${cell} ${pin} to ${output}, side ${side}, ${depth} stages, ${loads}, ${draw}, ${corner}
.lib cornerMOSlv.lib ${section}

${subckt}

.temp ${temperature}
.option ${options}${seed}

* The supply is fed through 1 mohm, as in the nominal deck, because an ideal
* source on the cells' VDD stopped ngspice 45 on "timestep too small".
vdd supply 0 ${vdd}
rsupply supply vdd 1m

* chain input rises, then falls, each edge in its own window
vin n0 0 pwl(${pwl})

* stage k drives the switching pin of stage k + 1
${stages}

.tran ${step} ${stop} 0 ${max_step}
.save ${saved}
.end
