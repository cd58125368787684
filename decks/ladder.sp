* ============================================================================
* ladder.sp  N-cell pi ladder of one line case
* ============================================================================
* Case ${case}, ${length_um} um in ${cells} symmetric pi cells of ${step_um} um.
* Case file ${case_file}, sha256 ${case_sha256}.
* f_max ${f_max_ghz} GHz from the smallest slew index of ${liberty}.
* Cell-length rule at f_max ${rule_cells} cells, ${cells} cells meet the
* phase bound of ${bound} rad up to ${band_ghz} GHz.
* Every cell is written out. ${silicon_note}
*
* The ports of ${subckt} are, in order,
${port_rows}
*
* Values are in ohm, henry and farad, with no scale suffix. The file holds
* no title line, so that it can be read by .include.
*
* ngspice 45 notes each main inductor with its loops as an incomplete set
* of K couplings. The loops couple to their main inductor alone, so the
* couplings it finds missing are zero by design.

.subckt ${subckt} ${ports}
${body}
.ends ${subckt}
