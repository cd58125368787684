.. ===========================================================================
.. synthesis.rst  Shunt and series synthesis of one unit-length cell
.. ===========================================================================

Synthesis of the unit-length cell
=================================

1. Design
---------

Stage 2 turns the solver's per-unit-length matrices into the element values of one cell, by the method of the interconnect paper, section III. The core in ``wireladder/synth/`` takes plain arrays: the training frequencies, Z(w) = R + jwL and Y(w) = G + jwC shaped (frequencies, n, n) for n = 1 or 2, and the silicon's rate sigma / (eps0 eps_si). ``wireladder/synth/params.py`` reads ``build/CASE/params.csv`` into those arrays, and ``python3 -m wireladder.synth CASE`` writes ``build/CASE/cell.json``. Held-out frequencies never enter the synthesis.

1.1 Shunt network
~~~~~~~~~~~~~~~~~

The pair's shunt network is that of figure 8. Cox1 and Cox2 join each line to the silicon node under it, Cm joins the lines, and a silicon pi network joins the two silicon nodes and ground. Each of its three branches (1, 2 and 12) is Csi || Gsi || Cf, with Gsi = Csi sigma / (eps0 eps_si) exactly and Cf a lossless capacitor bounded at zero. The single line is Cox1 in series with branch 1.

The fit starts from eq 15. Every entry of jw [Zy] = jw [Ysh]^-1 is fitted by a rational function with two shared real poles, and its value at w = 0 gives the residue matrix of the pole at zero. Its inverse is the low-frequency capacitance matrix, which yields Cox1, Cox2 and Cm. The silicon branches are then fitted one by one to the entries of ([Zy] - [Zox])^-1 by bounded linear least squares.

The decomposition of eq 15 is exact without Cm and inexact with it. Cm adds to [Ysh] in parallel, so [Zy] is no sum of an oxide and a silicon matrix. On a known network the start recovers Cox1, Cox2 and Cm to 1e-6 but misses Csi12 by more than 100 %. The whole network is therefore always refined by bounded least squares of its own admittance matrix against Y(w) at the training frequencies. The residuals are the C and G errors of every entry, each as a share of its row's limit. An element whose lower bound is active at the end is set to that bound exactly, so a Cf held at the bound is written as 0.

1.2 Series network
~~~~~~~~~~~~~~~~~~

Each entry of Z(w) follows eq 14, written with residues c_i = M_i^2 / Ls_i and poles p_i = Rs_i / Ls_i.

    z(s) = Rdc + s L0 - sum_i c_i s^2 / (s + p_i)

The poles are shared by z11, z22 and z12. They come from Levy's linearised least squares, reweighted by the previous denominator (Sanathanan-Koerner) for a fixed count of 20 steps. Each step is written in partial fractions over the previous poles, the pole relocation of vector fitting, for conditioning. The rows of R and of L of each entry are weighted by the reference the fit rows use, so the fit is in relative terms. A pole that comes out complex keeps its real part, and poles closer than 1e-3 of their size are parted.

For fixed poles the model is linear in Rdc, L0 and the residues, which are found by least squares under every constraint of architecture table 4.2. The table below gives the constraints as the solver holds them, with the margin m = 0.02.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - constraint
     - held as
   * - Rdc_ii, L0 and every residue at least zero
     - bounds
   * - each loop's residue matrix positive semidefinite
     - least eigenvalue at least 1e-8 of L11 (section 5)
   * - L0 positive definite with the margin
     - least eigenvalue of L0 - m diag(L0) at least zero
   * - L0 - sum c_i positive definite with the margin
     - least eigenvalue of L0 - sum c_i - m diag(L0) at least zero
   * - sum c_ii below (1 - m) L0_ii
     - the diagonal of the row above
   * - sum c_12 below (1 - m) L0_12
     - a linear row
   * - Rdc_12 = 0
     - no unknown

The solver is SLSQP on the scaled unknowns. Where SLSQP stops short, an interior-point run (trust-constr) starts from the same point, and the better of the two that holds every constraint within 1e-9 is taken. The loop count is the least from one to four whose training rows meet the limits of section 3. The plan allowed three, but on `paper_pair` the best three-loop fit missed the R12 row by 3.80 % at the training frequencies, and an exploratory minimax search over the poles found no three-loop fit below 2.55 %. Four loops meet every row (`python3 benches/fit.py paper_pair`). A case that no count meets is an error that names the case, the best count, its worst row and its error, and nothing is written.

1.3 Elements
~~~~~~~~~~~~

Each one-port 11, 22 and 12 is written with Ls_i = L0, Rs_i = p_i Ls_i, M_i = sqrt(c_i Ls_i) and K_i = M_i / sqrt(L0 Ls_i), where L0 is that one-port's own. The 12 one-port has no Rdc. It is the z12 one-port of figure 9, which the cascade drives by unit-gain current-controlled current sources and voltage-controlled voltage sources. Before writing, the cell is held to the positive-element, coupling and inductance checks of section 4, and a miss stops the write. ``cell.json`` is written under a temporary name and renamed.

2. Output
---------

The table below gives the keys of ``cell.json``. Values are per metre in SI units.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - key
     - meaning
   * - ``case``, ``conductors``, ``names``
     - case name, conductor count (1 or 2) and conductor names in matrix order
   * - ``silicon``
     - ``sigma`` (S/m) and ``eps_si`` of the case, and ``rate`` = sigma / (eps0 eps_si) (1/s) as fitted
   * - ``solver``
     - the solver's fixed counts from the case file
   * - ``fit``
     - ``loops``, ``iterations`` (Sanathanan-Koerner steps), ``series_steps`` (SLSQP iterations), ``shunt_evaluations``, ``margin``, and ``training`` with the worst error and entry of each row at the training frequencies
   * - ``shunt``
     - ``Cox1``, ``Cox2``, ``Cm`` (F/m), and ``Csi``, ``Gsi`` (S/m), ``Cf`` of branches ``1``, ``2`` and ``12``. Cf is written where it is zero.
   * - ``series.11``, ``series.22``
     - ``Rdc`` (ohm/m), ``L0`` (H/m) and ``loops``, each with ``Ls``, ``Rs``, ``M`` and ``K``
   * - ``series.12``
     - ``L0`` and ``loops`` of the z12 one-port

A loop whose residue is zero in a one-port is left out of that one-port, so its loop list can be shorter than ``fit.loops``.

3. Fit rows
-----------

The rows are those of architecture section 7. The table below gives each with its limit. Synthesis judges them at the training frequencies to choose the loop count and to refuse a cell. The ``fit`` bench judges them at the held-out frequencies alone.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - row
     - error of each entry and frequency
     - limit, worst
   * - C
     - C of y11, y22 and y12 against its own value
     - 1 %
   * - G
     - G of y11, y22 and y12 against its own value
     - 5 %
   * - R
     - R of z11 and z22 against its own value
     - 2 %
   * - L
     - L of z11 and z22 against its own value
     - 2 %
   * - R12
     - R12 against the larger of its own value and 1 % of sqrt(R11 R22)
     - 2 %
   * - L12
     - L12 against its own value
     - 2 %

4. Structural checks
--------------------

``wireladder/synth/stored.py`` reads a written ``cell.json``, and ``wireladder/verify/structure.py`` returns every miss. A missing file, bad JSON, a missing key or a value that is no finite number raises ``CellError``. The checks are below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - check
     - bound
   * - every element positive, Cf not negative
     - exact
   * - Gsi / Csi of every branch, Cf not included
     - sigma / (eps0 eps_si) of the case, within 1e-6 relative
   * - M_i^2 below L0 Ls_i, every K below 1, K equal to M / sqrt(L0 Ls)
     - exact, and 1e-9 relative for the last
   * - L0 and L0 - sum c_i positive definite
     - least eigenvalue above zero
   * - Re Z(w) and Re Y(w) positive semidefinite
     - at w = 0, at 2001 points spaced evenly in log up to 100 f_max and at every loop pole, least eigenvalue at least -1e-12 of the largest at that frequency

f_max is 0.35 over the smallest slew index of the corner's Liberty header (architecture 5.1). The allowance of -1e-12 covers rounding where Re Y(w) is nearly singular near w = 0.

5. Special cases
----------------

Over 0.01 ohm-cm silicon the relaxation lies near 15 THz, so Cf hardly changes Y(w) in the band and its fitted value carries little weight. The ratio fault of design review R2 in the large direction is then visible only to the ratio check.

L11 at the lowest training frequency is the unit of the least-eigenvalue rows. They are smoothed by 1e-6 of it, so that SLSQP sees a gradient where a residue matrix is zero, and the smoothed value is never above the true one. With the floor of 1e-8 this keeps c11 and c22 of every loop of a pair above zero, so no self loop is dropped there.

6. Commands
-----------

The commands below run from the repository's root.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - what it does
   * - ``python3 -m wireladder.synth CASE``
     - reads ``build/CASE/params.csv`` and writes ``build/CASE/cell.json``, or names the row it misses and writes nothing
   * - ``python3 benches/fit.py [CASE ...]``
     - solves and synthesises each case, prints the worst held-out error of each row in per cent and writes the error of every row, entry and held-out frequency to ``build/benches/fit/CASE/held_out.csv`` for ``make report``
   * - ``python3 benches/fit_compare.py [CASE ...]``
     - prints the held-out rows, element counts and passivity of the own series fit and of scikit-rf's vector fit at the same pole count, and the shunt rows with every Cf forced to zero
