${header}
* whole cells with the inputs at their levels and the output on a dc source with an ac drive
${models}
.temp ${temp}
.options reltol=${reltol} abstol=1e-12 vntol=1e-9 gmin=${gmin} method=gear itl1=500 itl2=200

${netlist}

.control
set num_threads=1
set filetype=binary
ac lin 1 ${frequency} ${frequency}
write outcap.raw
quit
.endc
.end
