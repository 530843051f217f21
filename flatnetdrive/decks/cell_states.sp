${header}
* whole-cell states at every input vector, or stage output currents with the stack nodes free
${models}
.temp ${temp}
${options}

${netlist}

.control
set num_threads=1
set filetype=binary
${analysis}
${control}
quit
.endc
.end
