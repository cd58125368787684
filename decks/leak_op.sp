* ============================================================================
* leak_op.sp  Supply current of one input state at the operating point
* ============================================================================
${models}
.include ${netlist}
.temp ${temp}
.option method=gear reltol=1e-4

Vvdd VDD 0 ${vdd}
Vvss VSS 0 0
${inputs}
Xdut ${ports} ${cell}

.control
set num_threads=1
op
print -i(Vvdd)
quit
.endc
.end
