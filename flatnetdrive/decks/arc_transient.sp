${header}
* transistor-level edge of one arc: straight input ramp, lumped load
${models}
.temp ${temp}
${options}

.include ${netlist}
${instances}
VHI vhi 0 ${vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${tstep} ${tstop} 0 ${tmax}
wrdata edges.txt ${vectors}
quit
.endc
.end
