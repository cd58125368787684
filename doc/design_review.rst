.. ===========================================================================
.. design_review.rst  Findings of the design review and what shows each fix
.. ===========================================================================

Design review table
===================

1. Findings
-----------

The table below names each finding of the design review with the test or run that shows its fix. A finding whose part does not exist yet says so and names the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - finding
     - subject
     - shown by
   * - R1
     - cell count from the phase error at f_max
     - Not built yet. Issue 5, section 1, builds the cell-length rule and its tests.
   * - R2
     - Gsi / Csi off by 1000
     - Not built yet. Issue 4, sections 4 and 5, builds the ratio test and both faults, and issue 3 adds the 50 ohm-cm case.
   * - R3
     - four small drivers overloaded
     - Partly built. Every written cell covers loads to 0.8 pF and slews to 8 ns (``lib/grids/``), and ``tests/test_ranges.py`` fails when a stage of ``tests/cases/stages.toml`` lies outside the written tables, with cases just past each edge. nand2_1, a21oi_1, mux2_1 and xor2_1 are not characterised yet, and the stage and path benches that will feed real stages do not exist.
   * - R4
     - CI past its budget
     - Built. Grids are refined by ``make models`` and committed, CI characterises the sample on them, and ``[[rebuilt]]`` holds the committed library to it. ``.ci/run`` prints the time of each step, and the README gives the 2-core figure with its run.
   * - R5
     - S limit spent on the fit
     - Not built yet. Issue 5, section 3, builds the sparams and step benches against the exact chain matrix.
   * - R6
     - passive one-ports, non-physical inductance matrix
     - Not built yet. Issue 4, sections 2 and 4, builds the constrained fit and its structural tests.
   * - R7
     - z12 metric vacuous at low frequency
     - Not built yet. Issue 4, section 3, builds the fit rows with the 1 % floor.
   * - R8
     - Cox by formula too loose
     - Not built yet. Issue 3 builds the finite-difference solver, and issue 5 the per-net tests.
   * - R9
     - stage bench credited with the swap
     - Not built yet. Issue 5, section 5, builds the swap fault with references read from the case file.
