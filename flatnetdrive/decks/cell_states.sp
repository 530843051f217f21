${header}
* cell states at every input vector and stage output tables with the stack nodes free
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-12 vntol=1e-9 gmin=1e-15 method=gear itl1=500 itl2=200

${netlist}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
${control}
quit
.endc
.end
