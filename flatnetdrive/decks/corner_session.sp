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
dc VRAMPO ${low} ${high} ${fine}
wrdata outbank.txt v(rampo) ${outbank_vectors}
dc VRAMPI ${low} ${high} ${fine}
wrdata inbank.txt v(rampi) ${inbank_vectors}
tran ${tstep} ${tstop} 0 ${tmax}
wrdata ramps.txt v(rampo) v(rampi) ${ramp_vectors}
quit
.endc
.end
