# ============================================================================
# spiral_loop.toml  Wide loop over 0.01 ohm-cm silicon for the image check
# ============================================================================

# Two lossless strips of a wide loop, for the spectral solver's side of the
# silicon increment check of the spiral field solution (design review T5).
# The silicon is thick enough that its ground plane lies far below every
# skin depth at 1 GHz and above.

[case]
title = "Wide loop over 0.01 ohm-cm silicon"

[stack]
silicon_um     = 3000.0
silicon_eps    = 11.9      # relative permittivity of silicon
silicon_ohm_cm = 0.01
oxide_um       = 5.0
oxide_eps      = 3.9

[[conductor]]
name         = "signal"
left_um      = 0.0
width_um     = 10.0
thickness_um = 0.0
metal_ohm_m  = 0.0

[[conductor]]
name         = "return"
left_um      = 70.0
width_um     = 10.0
thickness_um = 0.0
metal_ohm_m  = 0.0

[solver]
basis         = 8
low_panels    = 32
high_panels   = 400
points        = 16
tail_argument = 400.0
