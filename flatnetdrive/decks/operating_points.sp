${header}
* free-output instances of every input vector, one operating point at each gmin
${models}
.temp ${temp}
${options}

${netlist}

.control
set num_threads=1
set filetype=binary
${control}
quit
.endc
.end
