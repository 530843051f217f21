${header}
* whole-cell states at every input vector, or stage output currents with the stack nodes free
${models}
.temp ${temp}
.options reltol=${reltol} abstol=1e-12 vntol=1e-9 gmin=${gmin} method=gear itl1=500 itl2=200

${netlist}

.control
set num_threads=1
set filetype=binary
${analysis}
${control}
quit
.endc
.end
