${header}
* free-output instances of every input vector, one operating point at each gmin
${models}
.temp ${temp}
.options reltol=${reltol} abstol=${abstol} vntol=${vntol} gmin=${gmin} method=gear itl1=500 itl2=200

${netlist}

.control
set num_threads=1
set filetype=binary
${control}
quit
.endc
.end
