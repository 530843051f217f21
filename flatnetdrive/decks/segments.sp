${header}
* segment ${kind} of distinct branches, each in its network's rail-referenced frame
${models}
.temp ${temp}
.options reltol=${reltol} abstol=1e-12 vntol=1e-9 chgtol=1e-16 gmin=1e-15 method=gear maxord=2 itl1=500 itl2=200

${netlist}

.control
set num_threads=1
set filetype=binary
${control}
quit
.endc
.end
