* ============================================================================
* arc.sp  Transient deck of one arc and side state
* ============================================================================
* ${cell} pin ${pin} side state ${state}
${models}
.include ${netlist}
.temp ${temp}
.option method=gear reltol=1e-4 trtol=0.1

.param vdd=${vdd} cload=1f tlead=0.1n tsettle=1n
.param ramprise=1n rampfall=1n
.param tfall={tlead+ramprise+tsettle}

* supplies and input edges
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vin  ${pin} 0 pwl(0 0 {tlead} 0 {tlead+ramprise} {vdd} {tfall} {vdd} {tfall+rampfall} 0)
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
