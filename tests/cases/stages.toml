# ============================================================================
# stages.toml  Timed stages held to the written tables' range
# ============================================================================

# The line model does not exist yet, so these are the corners of design
# review R3 (0.8 pF and 8 ns) for every written cell. The stage and path
# benches add their own stages when they exist.

[[stage]]
label = "largest load, largest slew"
slew  = 8.0
load  = 0.8

[[stage]]
label = "paper pair against a switching neighbour"
slew  = 5.0
load  = 0.45

[[stage]]
label = "smallest kit index"
slew  = 0.0186
load  = 0.001
