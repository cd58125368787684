# ============================================================================
# synthetic.toml  Known cells for the synthesis tests
# ============================================================================

# Element values are per unit length in SI units. They are chosen for the
# tests and stand for no solved line.

# ----------------------------------------------------------------------------
# Frequencies
# ----------------------------------------------------------------------------

[grid]
low    = 1e6
high   = 50e9
points = 41
drawn  = 20
seed   = 7

# ----------------------------------------------------------------------------
# Silicon, S/m
# ----------------------------------------------------------------------------

[silicon]
heavy = 1.0e4
light = 2.0

# ----------------------------------------------------------------------------
# Shunt networks of figure 8
# ----------------------------------------------------------------------------

[shunt.single]
Cox1 = 40e-12
Csi1 = 100e-12
Cf1  = 12e-12

[shunt.pair]
Cox1  = 58e-12
Cox2  = 43e-12
Cm    = 16e-12
Csi1  = 150e-12
Csi2  = 120e-12
Csi12 = 40e-12
Cf1   = 20e-12
Cf2   = 15e-12
Cf12  = 5e-12

# Best Cf12 negative, so the bound at zero must hold
[shunt.negative]
Cox1  = 58e-12
Cox2  = 43e-12
Cm    = 16e-12
Csi1  = 150e-12
Csi2  = 120e-12
Csi12 = 40e-12
Cf1   = 20e-12
Cf2   = 15e-12
Cf12  = -12e-12

# ----------------------------------------------------------------------------
# Series cells of eq 14, poles in Hz (p_i / 2 pi)
# ----------------------------------------------------------------------------

[series.one]
Rdc   = [18e3]
L0    = [[1.2e-6]]
poles = [2e9]
c11   = [0.4e-6]

[series.two]
Rdc   = [18e3, 36e3]
L0    = [[1.2e-6, 0.9e-6], [0.9e-6, 1.3e-6]]
poles = [0.3e9, 20e9]
c11   = [0.25e-6, 0.2e-6]
c22   = [0.27e-6, 0.2e-6]
c12   = [0.24e-6, 0.15e-6]

[series.three]
Rdc   = [18e3, 36e3]
L0    = [[1.2e-6, 0.9e-6], [0.9e-6, 1.3e-6]]
poles = [0.5e9, 5e9, 40e9]
c11   = [0.2e-6, 0.15e-6, 0.1e-6]
c22   = [0.22e-6, 0.16e-6, 0.1e-6]
c12   = [0.19e-6, 0.14e-6, 0.08e-6]

# Five well parted loops, beyond three loops and within four
[series.five]
Rdc   = [18e3]
L0    = [[1.2e-6]]
poles = [2e6, 60e6, 1.5e9, 40e9, 1e12]
c11   = [0.15e-6, 0.15e-6, 0.15e-6, 0.15e-6, 0.15e-6]

# Seven well parted loops, beyond three loops and within four
[series.seven]
Rdc   = [18e3]
L0    = [[1.2e-6]]
poles = [1e6, 8e6, 60e6, 500e6, 4e9, 30e9, 250e9]
c11   = [0.12e-6, 0.12e-6, 0.12e-6, 0.12e-6, 0.12e-6, 0.12e-6, 0.12e-6]

# Nine loops over six decades, beyond what four loops can follow
[series.nine]
Rdc   = [18e3]
L0    = [[1.2e-6]]
poles = [1e6, 4.838e6, 2.34e7, 1.132e8, 5.477e8, 2.65e9, 1.282e10, 6.201e10, 3e11]
c11   = [0.11e-6, 0.11e-6, 0.11e-6, 0.11e-6, 0.11e-6, 0.11e-6, 0.11e-6, 0.11e-6, 0.11e-6]

# Mutual loops past L0_12, which no passive z12 one-port realises
[series.overcoupled]
Rdc   = [18e3, 36e3]
L0    = [[1.2e-6, 0.5e-6], [0.5e-6, 1.3e-6]]
poles = [2e9]
c11   = [0.6e-6]
c22   = [0.6e-6]
c12   = [0.55e-6]

# ----------------------------------------------------------------------------
# Series cells whose entries have poles of their own, poles in Hz
# ----------------------------------------------------------------------------

# z12 has a pole at 3 GHz that z11 and z22 lack
[series.own]
Rdc     = [18e3, 36e3]
L0      = [[1.2e-6, 0.6e-6], [0.6e-6, 1.3e-6]]
poles11 = [1e9, 20e9]
c11     = [0.2e-6, 0.2e-6]
poles22 = [1e9, 20e9]
c22     = [0.22e-6, 0.2e-6]
poles12 = [3e9]
c12     = [0.15e-6]

# z12 with five well parted loops, beyond three loops and within four
[series.crowded]
Rdc     = [18e3, 36e3]
L0      = [[1.2e-6, 0.8e-6], [0.8e-6, 1.3e-6]]
poles11 = [2e9]
c11     = [0.3e-6]
poles22 = [2e9]
c22     = [0.3e-6]
poles12 = [2e6, 20e6, 200e6, 2e9, 20e9]
c12     = [0.05e-6, 0.05e-6, 0.05e-6, 0.05e-6, 0.05e-6]

# z12 with nine loops over six decades, beyond what four loops can follow
[series.packed]
Rdc     = [18e3, 36e3]
L0      = [[1.2e-6, 1.0e-6], [1.0e-6, 1.3e-6]]
poles11 = [2e9]
c11     = [0.3e-6]
poles22 = [2e9]
c22     = [0.3e-6]
poles12 = [1e6, 4.838e6, 2.34e7, 1.132e8, 5.477e8, 2.65e9, 1.282e10, 6.201e10, 3e11]
c12     = [0.09e-6, 0.09e-6, 0.09e-6, 0.09e-6, 0.09e-6, 0.09e-6, 0.09e-6, 0.09e-6, 0.09e-6]
