* ============================================================================
* pin_ac.sp  Small-signal input capacitance over the input's swing
* ============================================================================
${models}
.include ${netlist}
.temp ${temp}
.option method=gear reltol=1e-4

Vvdd VDD 0 ${vdd}
Vvss VSS 0 0
Vin  ${pin} 0 dc 0 ac 1
${sides}
Xdut ${ports} ${cell}

.control
set num_threads=1
${points}
quit
.endc
.end
