* ${title}
* ============================================================================
* spiral.sp  RL-branch model of one spiral inductor
* ============================================================================
* Case ${case}, case file ${case_file}, sha256 ${case_sha256}.
* Fitted by wireladder.spiral stage 3 to -1 / Y21 of the field solution at
* its ${training} training frequencies, ${branches}.
* Worst training error ${l_pct} % on L and ${r_pct} % on R.
${shunt_note}
*
* The ports of ${subckt} are, in order,
*   port1       outer end of the spiral
*   port2       inner end, out through the underpass where there is one
*   substrate   substrate contact, reference of the shunt part
*
* Values are in ohm, henry and farad, with no scale suffix. Each level is
* L0 in series with R0 and its RL branches in parallel, the levels stand in
* shunt between the ports, and K couples the L0 of every pair of levels.

.subckt ${subckt} port1 port2 substrate
${body}
.ends ${subckt}
