# ============================================================================
# paths.tcl  Arrivals and slews of one pair module
# ============================================================================

read_liberty $::env(WIRELADDER_LIBERTY)
read_verilog $::env(WIRELADDER_DESIGN)
link_design  $::env(WIRELADDER_TOP)
if {$::env(WIRELADDER_DELAY_CALCULATOR) ne ""} {
    set_delay_calculator $::env(WIRELADDER_DELAY_CALCULATOR)
}

# ----------------------------------------------------------------------------
# Parasitics or annotated delays
# ----------------------------------------------------------------------------

# This OpenSTA ignores -coupling_reduction_factor without -keep_capacitive_coupling,
# and an empty factor reads a decoupled SPEF as it stands
if {$::env(WIRELADDER_SDF_READ) ne ""} {
    read_sdf $::env(WIRELADDER_SDF_READ)
} elseif {$::env(WIRELADDER_SPEF) ne "" && $::env(WIRELADDER_FACTOR) eq ""} {
    read_spef $::env(WIRELADDER_SPEF)
} elseif {$::env(WIRELADDER_SPEF) ne ""} {
    read_spef -keep_capacitive_coupling -coupling_reduction_factor $::env(WIRELADDER_FACTOR) \
        $::env(WIRELADDER_SPEF)
}
foreach {net load} $::env(WIRELADDER_WIRE_LOADS) {
    set_load $load [get_nets $net]
}
set_input_transition $::env(WIRELADDER_INPUT_TRANSITION) [all_inputs]

# get_property on a design not yet timed crashes this OpenSTA, so a report times it first
report_checks -unconstrained -format end > /dev/null
puts "wireladder design read"

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

foreach pin $::env(WIRELADDER_PINS) {
    foreach edge {rise fall} {
        set found [get_pins $pin]
        puts "wireladder arrival $pin $edge [get_property $found arrival_max_$edge]"
        puts "wireladder earliest $pin $edge [get_property $found arrival_min_$edge]"
        puts "wireladder slew $pin $edge [get_property $found slew_max_$edge]"
    }
}
foreach net $::env(WIRELADDER_NETS) {
    report_net -digits 6 $net
}
if {$::env(WIRELADDER_SDF_WRITE) ne ""} {
    write_sdf -no_timestamp -no_version -digits 6 $::env(WIRELADDER_SDF_WRITE)
}
puts "wireladder paths reported"
