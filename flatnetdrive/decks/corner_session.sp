${header}
* one session per kit and corner: cell states, dc banks and slow ramps
${models}
.temp ${temp}
.options reltol=1e-6 abstol=1e-12 vntol=1e-9 chgtol=1e-16 gmin=1e-15 method=gear maxord=2 itl1=500 itl2=200

${netlist}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata states.txt ${state_vectors}
dc VRAMP ${low} ${high} ${step}
wrdata banks.txt v(ramp) ${vectors}
option reltol=1e-5
tran ${tstep} ${tstop} 0 ${tmax}
wrdata ramps.txt v(ramp) ${vectors}
quit
.endc
.end
