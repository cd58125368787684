* ============================================================================
* spiral_dc.sp  Low-frequency impedance of a written spiral.sp
* ============================================================================
.include ${netlist}

* Unit AC current into port1, port2 and the substrate contact grounded,
* so V(port1) is the series impedance of the levels.
Xspiral port1 0 0 ${subckt}
Ifeed 0 port1 dc 0 ac 1

.control
set num_threads=1
ac lin 1 ${frequency} ${frequency}
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata ${table} v(port1)
quit
.endc
.end
