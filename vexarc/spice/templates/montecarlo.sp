* vexarc monte carlo ${cell} ${pin} to ${output}, side ${side}, sample ${sample} (seed ${seed}), ${corner}
.lib cornerMOSlv.lib ${section}

${subckt}

.temp ${temperature}
.option ${options} seed=${seed}

* The supply is fed through 1 mohm, as in the nominal deck, because an ideal
* source on the cell's VDD stopped ngspice 45 on "timestep too small".
vdd supply 0 ${vdd}
rsupply supply vdd 1m

* One cell copy takes every edge at every load, so one draw of mismatch
* serves the whole sample. The loads and input waveforms are set by alter.
vin in 0 pwl(${pwl})
xdut ${nodes} ${cell}
cload out 0 ${load}

.control
set appendwrite
${runs}

* drawn device parameters, one plot of single values
setplot new
${draws}
write ${raw} ${drawn}
.endc
.end
