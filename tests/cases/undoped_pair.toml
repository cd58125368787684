# ============================================================================
# undoped_pair.toml  Paper pair over undoped silicon, 500 um long
# ============================================================================

# The stack and cross-sections of the interconnect paper's section IV pair,
# with silicon_ohm_cm = inf for undoped silicon. The silicon then carries no
# conduction current, so its cell has no Gsi. The length is a tenth of the
# paper's, so the stages run in a test.

[case]
title     = "Interconnect paper section IV pair over undoped silicon"
length_um = 500.0
cells     = 2

[stack]
silicon_um     = 300.0
silicon_eps    = 11.9
silicon_ohm_cm = inf       # undoped
oxide_um       = 3.0
oxide_eps      = 3.9

[[conductor]]
name         = "aggressor"
left_um      = 0.0
width_um     = 2.0
thickness_um = 1.0
metal_ohm_m  = 3.6e-8      # TopMetal1, 0.018 ohm/sq x 2.0 um

[[conductor]]
name         = "victim"
left_um      = 4.0
width_um     = 1.0
thickness_um = 1.0
metal_ohm_m  = 3.6e-8

[solver]
basis         = 8
low_panels    = 32
high_panels   = 400
points        = 16
tail_argument = 400.0
