* ============================================================================
* gates.sp  Gate-loaded path of library cells from its DC state
* ============================================================================
* ${module}, input ${edge}
${models}
${netlists}
.temp ${temp}
.option method=gear reltol=1e-4 trtol=0.1

* supplies and primary input
Vvdd         VDD          0 ${vdd}
Vvss         VSS          0 0
Vin          ${source}    0 pwl(${source_edge})

* design
${instances}

.control
set num_threads=1
tran ${step} ${stop} 0 ${largest}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ${table} v(${source}) v(${endpoint})
quit
.endc
.end
