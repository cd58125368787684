* ============================================================================
* arc.sp  Transient deck of one arc and side state
* ============================================================================
* ${cell} pin ${pin} side state ${state}, ${start}
${models}
.include ${netlist}
.temp ${temp}
.option method=gear reltol=1e-4 trtol=0.1

.param vdd=${vdd} cload=1f tlead=0.1n tedge=0.1n ramp=1n rampback=1n
.param vfrom=0 vto=${vdd}

* supplies and input edge
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vin  ${pin} 0 ${source}
${sides}

* cell under test
Xdut ${ports} ${cell}
Cload ${output} 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${points}
quit
.endc
.end
