# wireladder

## 1. Purpose

wireladder turns long on-chip wires over lossy silicon into SPICE ladders of ideal R, L, C and G elements and controlled sources, and writes the Liberty of the cells that drive them. It serves a low-voltage sensor-chip team on IHP SG13G2. The method is that of "CAD-Oriented Equivalent-Circuit Modeling of On-Chip Interconnects on Lossy Silicon Substrate", sections II and III.

This release holds both halves. The line half solves the cross-section of a line case for its per-unit-length R, L, G and C over frequency, synthesises a passive unit cell of ideal elements, and writes an N-cell SPICE ladder and the SPEF of its RC part. The default case is the asymmetric pair of the interconnect paper's section IV. The driver half characterises the six driver cells sg13g2_inv_2, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_xor2_1 at slow_1p08V_125C in ngspice and writes `lib/slow_1p08V_125C/wireladder.lib`. `signoff/pending` lists every part of the plan that is still open.

## 2. Driver characterisation

The characteriser simulates the netlists that `signoff extract` writes from the kit's layouts, with the kit's device models at the corner. Each cell's pins, output and function are read from the kit's Verilog model of that cell (`sg13g2_stdcell.v`, with the primitive tables of `sg13g2_udp.v` for mux2_1). A cell that the Verilog does not hold, or whose module does not read, stops the run with an error that names it. `wireladder/characterise/drivers.toml` holds only what the Verilog cannot give, the settling resistance that sizes each run. One ngspice session covers every slew and load of one arc and side state, with `alterparam` and `reset` between points. The input is a straight ramp whose slew between the kit header's thresholds, with its derate, equals the index value. Delay, slew, internal energy and input charge are measured from each point's waveform in Python at the header's thresholds. A point that fails to measure or to settle stops the run, and the error names the arc, the point and the log.

Every side state in which an input controls the output is its own arc, simulated in its own session, and its own timing group with `when`, `sdf_cond` and timing sense. The internal_power group of that arc carries the same `when`. Each input of a cell with side inputs has one more timing group without `when`. At every point it holds the delay of the slowest side state and that state's slew, edge by edge, which is what a tool without state information must assume. Its sense is that of its states where they agree and `non_unate` where they differ, as for xor2_1.

Leakage of every input state comes from its own operating point. One ngspice session per cell loops over the states, sets the input sources with `alter` and runs `op` (`decks/leak_states.sp`). The session prints each input node's voltage with the supply current, and a state whose inputs do not sit at their levels is an error.

Internal energy of an edge is the supply energy over the edge, less the leakage of the state it ends in over the same time and, on a rising output, less the load's C V^2. A power tool that adds the load's switching energy therefore counts it once. Liberty's `rise_power` holds the energy of a rising output and `fall_power` that of a falling one.

Each cell's grid starts from the index of the kit header's delay template, extended to 8 ns and 0.8 pF (design review R3). `make models` then probes the midpoint of every interval and adds the midpoint of the worst slew and the worst load interval while bilinear interpolation there errs by more than 5 % or 2 ps, for at most four rounds. Every side state's delay and slew tables are judged, and so is each input's slowest-state delay, because where two states trade places between points the interpolation of their maximum can lie above both. The slowest state's slew jumps there from one state's slew to the other's, so it is held to the range of the states' slews at each probe, as signoff's `arcs` check holds it. The chosen grids are committed in `lib/grids/`.

## 3. Line model

The line model runs in three stages, each of which reads only what the stage before it wrote under `build/CASE/`. The table below names each stage, its output and the datasheet that describes it.

| stage | command | output | datasheet |
|---|---|---|---|
| 1 solve | `python3 -m wireladder.solver CASE` | `shunt.csv`, `params.csv`, `edges.json` | `doc/solver.rst` |
| 2 synthesise | `python3 -m wireladder.synth CASE` | `cell.json` | `doc/synthesis.rst` |
| 3 cascade | `python3 -m wireladder.cascade CASE` | `ladder.sp`, `line.spef` | `doc/cascade.rst` |

The solver is the quasi-static spectral-domain method of the interconnect paper's section II, for strips on the oxide over silicon and a ground plane. It gives R, L, G and C on 41 training frequencies from 1 MHz to 50 GHz and 60 held-out frequencies. Conductor thickness enters through two edge extensions per conductor, fitted to a finite-difference solver of the real cross-section in both static limits of the silicon. The metal adds its DC resistance.

The synthesis follows the paper's section III. The shunt network is that of figure 8, in which every silicon branch is Csi || Gsi || Cf with Gsi / Csi = sigma / eps0 eps_si exactly and Cf a lossless capacitor. The series impedance is the eq 14 cell, and z11, z22 and z12 each have substrate loops and poles of their own, as figure 9 gives each its own network, fitted under linear constraints that make the cell passive. The four shared loops of the first release were replaced by up to three loops per entry, the least count that meets the fit rows at the training frequencies. On `paper_pair` z11 and z22 meet with three loops, but z12 misses R12 by 2.55 % with three, so synthesis writes no cell for that case and it stands in `signoff/pending` (`reports/fit.md`, section 3).

The cascade takes f_max = 0.35 / t_r, with t_r the smallest slew index of the written Liberty, and chooses the least cell count whose pi-cell phase error at f_max is at most 0.02 rad. `paper_pair` keeps the ten cells of the paper's section IV, and the band over which ten cells meet that bound is reported. The ladder is one subcircuit of symmetric pi cells with the coupling one-ports of figure 9. The SPEF holds the RC part alone, because SPEF has no element for the loops, the controlled sources and the silicon branches.

The line cases sit in `lines/`. The paper gives no metal resistivity for its lines, so they take that of SG13G2 TopMetal1, 3.6e-8 ohm-m, and the case files say so. `paper_pair_50ohmcm` is the same pair over the 50 ohm-cm substrate of SG13G2.

## 4. Coupled lines in OpenSTA

OpenSTA reads `line.spef` with `read_spef -keep_capacitive_coupling -coupling_reduction_factor F`. This OpenSTA ignores the factor without `-keep_capacitive_coupling`, and `tests/test_paths.py` checks that factor 2 adds exactly Cm to each net's load. The factors below were measured by the `paths` bench (`reports/paths.md`), which times whole paths of `tests/cases/pair_paths.v` in OpenSTA and in ngspice with every cell as its extracted netlist and the full ladder.

| neighbour | setup | hold |
|---|---|---|
| quiet | F = 1 | F = 1 |
| no stronger than the path's driver | F = 2 | F = 0 |
| stronger than the path's driver | F = 3 | none |

The specification holds each case to 10 % over whole paths. The factors hold it on every path of the design but the four pairings of `benches/paths_left_out.toml`, which are kept out of the rows and listed in `signoff/pending` with their errors. Beside a weaker neighbour (sg13g2_nand2_1 beside an sg13g2_inv_2 path) factor 2 was 19.45 % pessimistic. Beside an equal sg13g2_xor2_1 whose opposing edge is the stronger one, factor 2 was 11.43 % optimistic for setup and factor 0 was 11.66 % pessimistic, so a hold check there was optimistic. A neighbour counts as no stronger when, on each output edge, the slope of its delay against load is at least that of the driver. That rule does not see an opposing edge that is stronger. With sg13g2_buf_8 switching with an sg13g2_nand2_1 path, OpenSTA at factor 0 was 41 % slower than ngspice, and one Cm in SPEF has no factor below 0 that could express it, so no factor serves hold beside a stronger neighbour.

## 5. Commands

Two commands do all set-up and work. Both run from the repository's root.

| command | what it does |
|---|---|
| `make models` | Checks the tools, installs the pinned Python packages, extracts the driver cells' netlists with `signoff extract`, chooses the index grids anew, characterises every cell, writes `lib/slow_1p08V_125C/wireladder.lib`, then runs the three line stages of the default case into `build/paper_pair/`, and writes the path design's SPEF and SDF into `build/paths/` |
| `make test` | Checks the tools, installs the pinned Python packages, extracts the netlists and runs the pytest tests |

Both commands first check that ngspice, Magic and `signoff` are on PATH and that `PDK_ROOT` names the folder that holds `ihp-sg13g2`, and stop naming whatever is missing. They then compare the installed packages with `requirements.txt` and call pip only when one is missing or at another version.

`make models` takes the three variables below.

| variable | default | meaning |
|---|---|---|
| `CORNER` | `slow_1p08V_125C` | corner to characterise, which must be a corner of `signoff/wireladder.limits.toml` |
| `CELLS` | the six library cells | cells to characterise |
| `CASE` | `paper_pair` | line case of `lines/` for the line stages |

A run whose `CELLS` is exactly the library's cells, in any order, writes `lib/CORNER/wireladder.lib` and `lib/grids/CORNER/`. Any other set of cells writes `build/lib/subset/CORNER/wireladder.lib` and `build/lib/subset/grids/CORNER/`, says so before it starts, and leaves `lib/` as it is. The characteriser itself also refuses to overwrite a library that holds a cell the run does not characterise.

Every input is read and checked before the first ngspice run starts: the limits file, the corner, the kit header, each cell's Verilog model, driver entry, netlist and grid. A corner that is not in the limits file is reported with the corners that are. The library and the grids are written only when the whole run succeeds, under temporary names that are then renamed. A failed or interrupted run (Ctrl-C) stops its ngspice processes, prints that the library and grids are as they were, and leaves them so.

Other targets serve CI and study.

| target | what it does |
|---|---|
| `make sample` | characterises the CI sample, sg13g2_inv_2 and sg13g2_nand2_1, on the committed grids into `build/lib/` |
| `make bench-char` | times one ngspice session per arc against one ngspice process per point, in turn, for sg13g2_inv_2 three times and for sg13g2_a21oi_1 once, into `build/bench_char.txt` |
| `make line` | runs the three line stages of `CASE` |
| `make formats` | writes the SPEF and SDF of each module of `tests/cases/pair_paths.v` into `build/paths/` |
| `make solve` | runs stage 1 of `CASE` alone |
| `make figures` | draws the interconnect paper's figures 2, 3, 6, 7 and 10 to 13 into `build/figures/` |
| `make solver-report` | rewrites `reports/solver.md` |
| `make fit-report` | rewrites `reports/fit.md` |
| `make cells-report` | rewrites `reports/cells.md` |
| `make bench-solver` | times one `paper_pair` sweep of each solver side against the finite-difference solver |
| `make signoff` | runs `signoff run signoff/wireladder.toml` |
| `make report` | reads the last signoff run in `build/signoff/wireladder/`, draws one error histogram per figure kind into `build/reports/`, writes `reports/accuracy.md` and fails naming any input that is missing, garbled or of another run |
| `make clean` | removes `build/`, with the extracted netlists and every run folder |

## 6. Progress and run folders

On a terminal a run shows one bar that counts simulated points, with each cell and its refinement round in the description. Without a terminal it prints a line when each ngspice session starts and ends, with its point count. After each round of refinement a line gives the worst ratio of a slew interval and of a load interval. The ratio is the largest error of bilinear interpolation at an interval's midpoint, divided by the bound of 5 % or 2 ps, over every arc, edge, delay and slew. A ratio below 1 means that interval needs no further point, and refinement ends when both are below 1.

Each session runs in its own folder under `build/runs/CORNER/CELL/`. Once its points are measured, its waveforms are deleted and its deck and log stay. A session that failed keeps everything.

## 7. Tools

The tools below must be on PATH. `.ci/run` checks each one and fails naming any that is missing.

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's models and its `.spiceinit` |
| Magic | extraction of the cells' layouts, through `signoff extract` |
| OpenSTA (`sta`) | reading the written Liberty through signoff, and `line.spef` in `tests/test_spef.py` |
| Yosys | reading the written Liberty through signoff, and mapping `tests/cases/map_small.v` in `tests/test_formats.py` |
| `signoff` | the project's sign-off, with `signoff run signoff/wireladder.toml` |
| GNU make | the two commands |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`, and `PDK_ROOT` must be set to the folder that holds it. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`, and is not a sign-off.

## 8. Run time and memory

The table below gives the wall time, CPU time and peak memory of each command, measured with `/usr/bin/time -v` on this repository's shared 8-core machine, one thread per process. Figures on a shared machine vary by a factor of about 2 from run to run, and the 2-core CI time of one commit measured 74 s and 164 s on two runs.

| command | commit | cores | wall time | CPU time | peak memory |
|---|---|---|---|---|---|
| `make models` (six cells, with refinement) | 3bed3c1 | `taskset -c 0-2` | 1398 s | 4126 s (69 CPU-minutes) | 451 MB |
| `make sample` (inv_2 and nand2_1) | df71fca | `taskset -c 0,1` | 72 s | 114 s | 199 MB |
| `signoff run signoff/wireladder.toml` | 41a156d | `taskset -c 0,1` | 7.5 s | 13 s | 132 MB |
| `make models` (inv_2 and buf_8, with refinement) | b265f1f | `taskset -c 0-3` | 93 s | | 232 MB |
| `make models CELLS=sg13g2_nand2_1` | 7fc1678 | `taskset -c 0-3` | 90 s | | 240 MB |
| `make test` | 1d4db7d | `taskset -c 0-3` | 8 s | | 109 MB |

The six-cell run is the one that wrote the committed library and grids, held to three cores. Its CPU time is user plus system time, and the plan's estimate of about 35 CPU-minutes for the six cells did not count refinement. Refinement took two or three rounds per cell and left grids of 9 by 10 to 10 by 11 points.

## 9. Python packages

The packages are pinned in `requirements.txt` and `pyproject.toml`. The plan names `liberty-parser`, which is served and used as planned.

| package | version | use |
|---|---|---|
| liberty-parser | 0.0.29 | reading the kit Liberty header and the written library |
| numpy | 2.4.6 | waveforms, integrals, tables and the spectral solver |
| scipy | 1.17.1 | the finite-difference solver's sparse systems, the edge and shunt fits, the constrained series fit |
| matplotlib | 3.11.2 | the paper's figures |
| scikit-rf | 2.2.0 | the vector-fitting comparison of `reports/fit.md` and one network-algebra test |
| pandas | 3.1.2 | a dependency of scikit-rf, pinned here |
| tqdm | 4.70.1 | the progress bar on a terminal |
| pytest | 9.2.0 | the tests |

## 10. Continuous integration

`.ci/run` installs what it uses, checks the tools, runs `make test` and `make sample`, prints `signoff/pending`, runs `signoff run signoff/wireladder.toml` whole and then `make report`, and prints the wall time of each step. It fails when any step fails, and `make report` fails when one of its inputs is missing or of another run.

The table below gives the wall time of each step of one run. It is the run of `CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 8c0a448, with an empty HOME. The packages were already installed on that machine, so a new machine adds the time pip takes to fetch them.

| step | wall time |
|---|---|
| install | 2 s |
| tools | 0 s |
| test | 140 s |
| sample | 69 s |
| pending | 0 s |
| signoff | 495 s |
| report | 5 s |
| total | 711 s |

Within the signoff step, `arcs` took 308 s and `spec` 433 s, which runs the `fit`, `sparams`, `step`, `stage` and `paths` benches side by side, and `faults` 62 s. Earlier runs of the same checks at commits f45e701 and a1c374d took 815 s and 751 s in all. The sample step characterises sg13g2_inv_2 and sg13g2_nand2_1 afresh on the committed grids and carries the library's four other cells over unchanged, so `[[rebuilt]]` compares whole libraries and judges the two sample cells alone. signoff's `arcs` and `reference` checks judge all six cells of the committed library at every run. That clone had no copy of the locked files beside it, so signoff's lock check reported N/A there. `signoff lock` in the project's own folder passes. The run ended SIGNOFF PASS, with 293 of 293 arcs items, 24 of 24 spec items and 4 of 4 faults passed.

The budget is 60 minutes on two cores with 10 minutes to spare (design review R4).

## 11. Reports

The reports below are each written by a generator that is committed with it, and each names its run.

| report | what it gives |
|---|---|
| `reports/solver.md` | the solver's values at 1, 10 and 50 GHz for each figure, the edge extensions and their residual, and C and G against the finite-difference solver |
| `reports/difference.md` | the finite-difference solver's figures for the section IV pair, with their extrapolated errors |
| `reports/fit.md` | the shunt elements, the fit errors at held-out frequencies, the shunt fit without Cf, and the comparison with scikit-rf |
| `reports/cells.md` | S error, step error and ladder size of `paper_pair` against the cell count from 2 to 40 |
| `reports/stages.md` | the `stage` bench's points with the ten-cell ladder against 40 cells, and the stage figures against the cell count |
| `reports/paths.md` | every path's OpenSTA and ngspice arrival in each neighbour case, the misses and the formats read back |
| `reports/accuracy.md` | per figure kind of architecture section 7, the count of points, the median and worst error with the point that set it and a text histogram on bins fixed at shares of the limit, from one signoff run |
| `reports/characterisation.md` | the driver cells, as below |

`reports/characterisation.md` gives, for each cell, the kit-median and arcs errors, the number of side states and table points, the pin capacitance, leakage per state and internal energy against their second simulations, each beside its limit, and the session benchmark, and names its run. `doc/design_review.rst` states the failing case of each finding of the design reviews and names the test or run that shows its fix, or the part of the plan that will build it.
