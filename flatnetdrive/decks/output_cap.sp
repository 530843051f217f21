${header}
* whole cells with the inputs at their levels and the output on a dc source with an ac drive
${models}
.temp ${temp}
${options}

${netlist}

.control
set num_threads=1
set filetype=binary
${analyses}
quit
.endc
.end
