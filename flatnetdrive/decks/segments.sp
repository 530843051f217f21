${header}
* segment ${kind} of distinct branches, each in its network's rail-referenced frame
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
