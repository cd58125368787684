# wireladder

## 1. Purpose

wireladder turns long on-chip wires over lossy silicon into SPICE ladders of ideal R, L, C and G elements and controlled sources, and writes the Liberty of the cells that drive them. It serves a low-voltage sensor-chip team on IHP SG13G2. The method is that of "CAD-Oriented Equivalent-Circuit Modeling of On-Chip Interconnects on Lossy Silicon Substrate", sections II and III.

This release holds both halves. The line half solves the cross-section of a line case for its per-unit-length R, L, G and C over frequency, synthesises a passive unit cell of ideal elements, and writes an N-cell SPICE ladder and the SPEF of its RC part. The default case is the asymmetric pair of the interconnect paper's section IV. The driver half characterises the six driver cells sg13g2_inv_2, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_xor2_1 at slow_1p08V_125C in ngspice and writes `lib/slow_1p08V_125C/wireladder.lib`. `signoff/pending` lists every part of the plan that is still open.

## 2. Driver characterisation

The characteriser simulates the netlists that `signoff extract` writes from the kit's layouts, with the kit's device models at the corner. Each cell's pins, output and function are read from the kit's Verilog model of that cell (`sg13g2_stdcell.v`, with the primitive tables of `sg13g2_udp.v` for mux2_1). A cell that the Verilog does not hold, or whose module does not read, stops the run with an error that names it. `wireladder/characterise/drivers.toml` holds only what the Verilog cannot give, the settling resistance that sizes each run. One ngspice session covers every slew and load of one arc and side state, with `alterparam` and `reset` between points. Each point runs two transients, one per input edge, and each starts from the DC operating point of the input state before its edge (`decks/arc.sp`, `decks/arc_point.sp`). An edge that follows the opposite edge after a short settle finds internal stack nodes still moving, and its delay then depends on that settle (design review T2). The input is a straight ramp whose slew between the kit header's thresholds, with its derate, equals the index value. Delay, slew, internal energy and input charge are measured from each point's waveform in Python at the header's thresholds. A point that fails to measure or to settle stops the run, and the error names the arc, the point and the log.

Every side state in which an input controls the output is its own arc, simulated in its own session, and its own timing group with `when`, `sdf_cond` and timing sense. The internal_power group of that arc carries the same `when`. Each input of a cell with side inputs has one more timing group without `when`. At every point it holds the largest delay and, separately, the largest slew over the side states, edge by edge, which is what a tool without state information must assume. The slowest state's own slew can be a third of another state's, as on xor2_1 A to X at the largest input slew (design review T8). Its sense is that of its states where they agree and `non_unate` where they differ, as for xor2_1.

Leakage of every input state comes from its own operating point. One ngspice session per cell loops over the states, sets the input sources with `alter` and runs `op` (`decks/leak_states.sp`). The session prints each input node's voltage with the supply current, and a state whose inputs do not sit at their levels is an error.

Each input pin's `rise_capacitance` and `fall_capacitance` is the median, over the cell's table points and side states, of the charge that the input takes over its whole rising or falling edge divided by VDD, and `capacitance` is their mean. OpenSTA reads the library with its default delay calculator, `dmp_ceff_elmore`, and needs no setting beyond `read_liberty`. It loads a driver with the sum of its receivers' pin capacitances and its wire. A receiving gate takes much of that charge after its driver's 50 % crossing, once its own output switches, so on a net loaded by gates OpenSTA puts the driver's crossing late and its slew short. On a path that ends at the output of such a net's driver, OpenSTA is then slower than ngspice by up to 12.83 % on the paths of `tests/cases/gate_paths.v`, above the 10 % path bound (section 4.1). Along a chain of gate-loaded stages the short slew makes each later stage fast, and the chains of that file lie up to 7.30 % faster than ngspice. The library writes no `receiver_capacitance` group, since no delay calculator of this OpenSTA moves an arrival for one. A hold check on a short path between gates therefore carries the error of section 4.1.

Internal energy of an edge is the supply energy over the edge, less the leakage of the state it ends in over the same time and, on a rising output, less the load's C V^2. A power tool that adds the load's switching energy therefore counts it once. Liberty's `rise_power` holds the energy of a rising output and `fall_power` that of a falling one.

Each cell's grid starts from the index of the kit header's delay template, extended to 8 ns and 0.8 pF (design review R3). `make models` then probes the midpoint of every interval of both axes and the centre of every grid cell, where bilinear interpolation errs most when delay bends in both slew and load. A probe passes within 0.8 of the bound of 5 % or 2 ps, which leaves room for points between probes. While a probe fails, the midpoint of the worst slew interval and of the worst load interval is added, for at most four rounds, and a failed centre counts for both its slew and its load interval. Every side state's delay and slew tables are judged, and so are the largest delay and the largest slew over each input's states, because where two states trade places between points their maximum bends. The chosen grids are committed in `lib/grids/`.

`make spread` runs each arc at the first, middle and last point of its cell's grid diagonal once from DC and once 0.5 ns after the opposite output edge, and `reports/characterisation.md` section 5 gives the difference as the error a table carries for an input that toggles fast. It is a reported figure, not a gate. `python3 -m wireladder.characterise.offgrid` runs named off-grid points from DC against the written tables, and the ten points of the review draw that missed before (`tests/fixtures/review_points.toml`) are held by it.

## 3. Line model

The line model runs in three stages, each of which reads only what the stage before it wrote under `build/CASE/`. The table below names each stage, its output and the datasheet that describes it.

| stage | command | output | datasheet |
|---|---|---|---|
| 1 solve | `python3 -m wireladder.solver CASE` | `shunt.csv`, `params.csv`, `edges.json` | `doc/solver.rst` |
| 2 synthesise | `python3 -m wireladder.synth CASE` | `cell.json` | `doc/synthesis.rst` |
| 3 cascade | `python3 -m wireladder.cascade CASE` | `ladder.sp`, `line.spef` | `doc/cascade.rst` |

The solver is the quasi-static spectral-domain method of the interconnect paper's section II, for strips on the oxide over silicon and a ground plane. It gives R, L, G and C on 41 training frequencies from 1 MHz to 50 GHz and 60 held-out frequencies. Conductor thickness enters through two edge extensions per conductor on each side. The shunt side's are fitted to a finite-difference solver of the real cross-section in both static limits of the silicon, and the series side's to mu0 eps0 C_air^-1 of the real strips with the ground plane at the silicon's bottom and at its top. A finite-difference eddy-current solver of the real cross-section checks R and L. The metal adds its DC resistance. A case may also list a stack of any number of layers with a ground plane or air under the silicon, and strips on any interface. A conductor named `return` makes a coplanar case, whose matrices hold the signals' loops, and `paper_coplanar` is solved and checked against both finite-difference solvers. Stage 2 writes the coplanar cell of figure 4(b) and stage 3 its ladder, with one port for the return, and its SPEF, with the return as ground (`doc/synthesis.rst` section 1.4, `doc/cascade.rst` section 1.5). Setting `series_form = "sheets"` in a case's `[solver]` table models each thick conductor on the series side as two sheets at its faces (architecture 3.1). `paper_pair` sets it, since with the extensions its L12 lies up to 2.80 % above the eddy-current solver, and with the sheets every R and L entry lies within 0.087 % at 1, 10 and 50 GHz (`reports/solver.md`, sections 8 and 10, `make solver-report` at commit eedc77d). `paper_pair_50ohmcm` keeps the extensions, which hold every entry within 2 %. A case may instead name the kit in its `[stack]` and a metal for each conductor, and then takes its layers, metals and substrate resistivity from the kit's ITF and process specification. `sg13g2_metal3_coplanar`, `sg13g2_topmetal1_coplanar` and `sg13g2_topmetal1_pair` are such cases (`doc/solver.rst`, section 13). `sg13g2_topmetal1_pair` gets no cell, since its shunt fit misses G (`signoff/pending`).

The synthesis follows the paper's section III. The shunt network is that of figure 8, in which every silicon branch is Csi || Gsi || Cf with Gsi / Csi = sigma / eps0 eps_si exactly and Cf a lossless capacitor. The series impedance is the eq 14 cell, and z11, z22 and z12 each have substrate loops and poles of their own, as figure 9 gives each its own network, fitted under linear constraints that make the cell passive. The four shared loops of the first release were replaced by loops per entry, the least count that meets the fit rows at the training frequencies. The plan allows three per entry. On `paper_pair` z11 and z22 meet with three, but z12 misses R12 by 2.54 % with three, so it takes a fourth, which synthesis tries only after three miss. That departure stands in `signoff/pending` (`reports/fit.md`, section 3).

The cascade takes f_max = 0.35 / t_r, with t_r the smallest slew index of the written Liberty, and chooses the least cell count whose pi-cell phase error at f_max is at most 0.02 rad. `paper_pair` keeps the ten cells of the paper's section IV, and the band over which ten cells meet that bound is reported. The ladder is one subcircuit of symmetric pi cells with the coupling one-ports of figure 9. The SPEF holds the RC part alone, because SPEF has no element for the loops, the controlled sources and the silicon branches.

The line cases sit in `lines/`. The paper gives no metal resistivity for its lines, so they take that of SG13G2 TopMetal1, 3.6e-8 ohm-m, and the case files say so. `paper_pair_50ohmcm` is the same pair over the 50 ohm-cm substrate of SG13G2.

## 4. Coupled lines in OpenSTA

A SPEF holds each coupling capacitance Cm once, while a neighbour that switches adds to or takes from the load a line sees. `make formats` therefore writes, for each module of `tests/cases/pair_paths.v`, a folder `build/paths/MODULE/` with the quiet `line.spef`, four decoupled files and the module's SDF. In a decoupled file every Cm is split into two grounded capacitors, k Cm at the node of each line. With the neighbour switching against the line k = 1 + min(2, t_v / t_a), and with the neighbour switching with it k = 1 - min(2, t_v / t_a). Here t_v is the line's own slew and t_a the other line's slew on the edge it makes, each the mean of the line's near-end and far-end slews in a quiet OpenSTA run of `line.spef`. Equal slews give 2 and 0, and a much faster neighbour gives 3 and -1. A k below 0 is written as a negative grounded part, which OpenSTA reads with no warning and adds exactly (`tests/test_coupling.py`). Each file is named by its case and by the edge of the timed line, and its header comment gives both factors.

The table below gives the file to read for each check. An arrival whose transition on the coupled line is a rise is read from the rise file, and one whose transition is a fall from the fall file, each in an OpenSTA run of its own.

| check | neighbour | files | `read_spef` options |
|---|---|---|---|
| setup | switching against the line | `line_against_rise.spef`, `line_against_fall.spef` | none |
| hold | switching with the line | `line_with_rise.spef`, `line_with_fall.spef` | none |
| either | quiet | `line.spef` | `-keep_capacitive_coupling -coupling_reduction_factor 1` |

This OpenSTA ignores `-coupling_reduction_factor` without `-keep_capacitive_coupling`, and `tests/test_paths.py` checks that factor 2 then adds exactly Cm to each net's load. The decoupled files hold no coupling capacitance, so they are read with no option.

The `paths` bench times whole paths of all seven modules in OpenSTA and in ngspice, with every cell as its extracted netlist and the full ladder, and `reports/paths.md` gives every arrival. The specification holds each case to 10 % over whole paths. The table below gives what the bench measured inside `signoff run signoff/wireladder.toml` in `.ci/run` on a clean clone of commit 4947e58, as (OpenSTA - ngspice) / ngspice.

| case | files | worst error in the row | most optimistic error | pairings listed as misses |
|---|---|---|---|---|
| quiet | `line.spef` | +9.41 % (pair_xor2_1, falling endpoint) | none, OpenSTA is slower on every path | none |
| against | `line_against_*.spef` | -9.48 % (pair_xor2_1, rising endpoint) | -9.48 % (pair_xor2_1) | none |
| with | `line_with_*.spef` | +7.74 % (pair_buf_8, rising endpoint) | -5.98 % (pair_strong) | pair_xor2_1 at +16.66 %, pair_a21oi_1 at +11.22 %, pair_mux2_1 at +10.27 %, pair_inv_2 at +10.24 %, each of the max analysis |

For setup the against files hold every pairing within 10 %, beside weaker, equal and stronger neighbours. OpenSTA is up to 9.48 % faster than ngspice there, on the rising endpoint of pair_xor2_1, so a setup check within that share of its margin is not safe. For hold the with files hold three of the seven pairings. On pair_xor2_1, pair_a21oi_1, pair_mux2_1 and pair_inv_2 OpenSTA's max analysis is 10.24 to 16.66 % slower than ngspice on one endpoint edge. The bench reads the max analysis in every case (`tcl/paths.tcl`), while a hold check runs the min analysis, which the bench does not time. These errors are therefore no measure of a hold check's error, and a hold check on these four pairings is not shown to be safe. These pairings are kept out of the `paths_with` row and stand in `signoff/pending` with their errors, and the bench fails once one of them meets 10 % again. pair_mux2_1 and pair_inv_2 crossed 10 % when the library moved to edges started from DC (section 2).

### 4.1 Paths loaded by gates

`tests/cases/gate_paths.v` holds paths of library cells with no wire, each net loaded by gates. In `gate_a21oi_1`, `gate_xor2_1` and `gate_nand2_1` a launch sg13g2_inv_2 drives the path cell, with its side inputs tied, and seven more sg13g2_inv_2 inputs, and the path cell's output `out` drives seven sg13g2_inv_2 inputs whose outputs are open. `gate_chain` is a chain of sg13g2_inv_2, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_inv_2, and `gate_inv_chain` a chain of seven sg13g2_inv_2, each stage's output loaded by seven more sg13g2_inv_2 inputs. `gate_a21oi_1_chain` is a chain of seven sg13g2_a21oi_1 through B1 with A1 and A2 tied low and no other load, and `gate_xor2_1_chain_3` and `gate_xor2_1_chain_7` are chains of seven sg13g2_xor2_1 through A with B tied low, each stage's output loaded by three or seven more sg13g2_inv_2 inputs. `python3 -m wireladder.verify.gates` times each path from `in` to `out` in OpenSTA's max and min analyses, with a transition of 0.1 ns at `in`, and in ngspice from the DC state before each input edge, with every cell as its extracted netlist. The table below gives its run at commit f89638a, as (OpenSTA - ngspice) / ngspice.

| path | input edge | ngspice | OpenSTA max | error | OpenSTA min | error |
|---|---|---|---|---|---|---|
| gate_a21oi_1 | rise | 423.51 ps | 477.84 ps | +12.83 % | 477.84 ps | +12.83 % |
| gate_a21oi_1 | fall | 371.00 ps | 381.81 ps | +2.91 % | 381.81 ps | +2.91 % |
| gate_xor2_1 | rise | 432.87 ps | 466.77 ps | +7.83 % | 466.77 ps | +7.83 % |
| gate_xor2_1 | fall | 612.15 ps | 678.02 ps | +10.76 % | 678.02 ps | +10.76 % |
| gate_nand2_1 | rise | 350.47 ps | 382.10 ps | +9.03 % | 382.10 ps | +9.03 % |
| gate_nand2_1 | fall | 470.52 ps | 511.44 ps | +8.70 % | 511.44 ps | +8.70 % |
| gate_chain | rise | 1954.74 ps | 1942.67 ps | -0.62 % | 1864.99 ps | -4.59 % |
| gate_chain | fall | 2739.98 ps | 2629.92 ps | -4.02 % | 2585.59 ps | -5.63 % |
| gate_inv_chain | rise | 1224.16 ps | 1135.12 ps | -7.27 % | 1135.12 ps | -7.27 % |
| gate_inv_chain | fall | 1240.00 ps | 1149.48 ps | -7.30 % | 1149.48 ps | -7.30 % |
| gate_a21oi_1_chain | rise | 377.43 ps | 430.22 ps | +13.98 % | 388.91 ps | +3.04 % |
| gate_a21oi_1_chain | fall | 389.46 ps | 439.01 ps | +12.72 % | 395.47 ps | +1.54 % |
| gate_xor2_1_chain_3 | rise | 2863.71 ps | 2809.29 ps | -1.90 % | 2786.25 ps | -2.70 % |
| gate_xor2_1_chain_3 | fall | 1815.99 ps | 2015.82 ps | +11.00 % | 1815.55 ps | -0.02 % |
| gate_xor2_1_chain_7 | rise | 4925.22 ps | 4720.06 ps | -4.17 % | 4694.06 ps | -4.69 % |
| gate_xor2_1_chain_7 | fall | 2681.98 ps | 2947.89 ps | +9.91 % | 2627.60 ps | -2.03 % |

Two paths of one launch stage and one path cell lie beyond the 10 % bound in both analyses, gate_a21oi_1 with a rising input at +12.83 % and gate_xor2_1 with a falling input at +10.76 %. A stage driven by the primary input's ramp into gate inputs is slow in OpenSTA, because a receiving gate takes much of its written pin capacitance after its driver's 50 % crossing (section 2). A stage driven by a gate's edge is fast in OpenSTA, because that edge reaches its 50 % crossing early and then slows, while the tables hold straight ramps. A pin capacitance taken from a shorter window of input charge brings the first two paths within 10 % and takes the chains of sg13g2_inv_2 beyond it. Three libraries characterised with such windows, each recorded in the commit that gave `tests/test_gate_paths.py` its min analysis, put gate_inv_chain at -17.29 % and further out. Both misses stand in `signoff/pending` (plan:miss:gate_load).

In the max analysis OpenSTA takes, at each output, the largest slew of every timing group of the input, those whose `when` is false with the side inputs tied included, although `report_disabled_edges` lists them as disabled (design review T12). Each stage then drives the next with the slew of another side state, and along a chain of one cell with tied side inputs the error adds up. The max analysis, which a setup check runs, is 13.98 % slow on `gate_a21oi_1_chain` with a rising input, 12.72 % with a falling input and 11.00 % on `gate_xor2_1_chain_3` with a falling input, while the min analysis holds these chains within 3.04 %. A path through cells with tied side inputs therefore carries up to that error in a setup check. These misses stand in `signoff/pending` (plan:miss:tied_side_inputs).

`tests/test_gate_paths.py` holds every path to 10 % in both analyses and keeps the seven rows beyond it as listed misses. No signoff row judges these paths yet.

## 5. Commands

Two commands do all set-up and work. Both run from the repository's root.

| command | what it does |
|---|---|
| `make models` | Checks the tools, installs the pinned Python packages, extracts the driver cells' netlists with `signoff extract`, chooses the index grids anew, characterises every cell, writes `lib/slow_1p08V_125C/wireladder.lib`, then runs the three line stages of the default case into `build/paper_pair/`, and writes the path design's SPEF files and SDF into `build/paths/` |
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
| `make spread` | runs each arc of the six cells at three grid points from DC and 0.5 ns after the opposite output edge, into `build/spread.json` |
| `make line` | runs the three line stages of `CASE` |
| `make formats` | writes `line.spef`, its four decoupled files and the SDF of each module of `tests/cases/pair_paths.v` into `build/paths/MODULE/` |
| `make solve` | runs stage 1 of `CASE` alone |
| `make figures` | draws the interconnect paper's figures 2, 3, 6, 7 and 10 to 13 into `build/figures/` |
| `make solver-report` | rewrites `reports/solver.md` |
| `make fit-report` | rewrites `reports/fit.md` |
| `make cells-report` | rewrites `reports/cells.md` |
| `make paths-report` | rewrites `reports/paths.md` from the results of the last `paths` bench run in `build/benches/paths/` |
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
| `make models` (six cells, with refinement) | cc61a3b | `taskset -c 2,3,4` | 1962 s | 5762 s (96 CPU-minutes) | 607 MB |
| `make sample` (inv_2 and nand2_1) | c9fe6f9 | `taskset -c 2,3` | 84 s | 141 s | 229 MB |
| `signoff run signoff/wireladder.toml` | 41a156d | `taskset -c 0,1` | 7.5 s | 13 s | 132 MB |
| `make models` (inv_2 and buf_8, with refinement) | b265f1f | `taskset -c 0-3` | 93 s | | 232 MB |
| `make models CELLS=sg13g2_nand2_1` | 7fc1678 | `taskset -c 0-3` | 90 s | | 240 MB |
| `make test` (707 passed, 5 listed misses) | b2751bc | `taskset -c 0,1` | 201 s | 202 s | 1043 MB |

The `make test` row is the figure for that command, extraction of the six netlists included, measured while other jobs shared the machine (load average about 5). The test step of section 10 is part of the CI run named there. The six-cell run is the one that wrote the committed library and grids, held to three cores, with three ngspice workers, since the characteriser runs as many workers as the cores it may use. Its CPU time is user plus system time, and the plan's estimate of about 35 CPU-minutes for the six cells did not count refinement. Every edge now starts from DC and refinement probes the centre of every grid cell as well, and the run simulated the points per cell below, both input edges at each point. The run before these changes took 1398 s and 4126 s of CPU time on three cores at commit 3bed3c1.

| cell | refinement rounds | grid (slews x loads) | points simulated |
|---|---|---|---|
| sg13g2_inv_2 | 4 | 12 x 12 | 529 |
| sg13g2_buf_8 | 1 | 9 x 9 | 289 |
| sg13g2_nand2_1 | 4 | 12 x 12 | 1058 |
| sg13g2_a21oi_1 | 4 | 12 x 12 | 2645 |
| sg13g2_mux2_1 | 3 | 11 x 11 | 2646 |
| sg13g2_xor2_1 | 4 | 12 x 12 | 2116 |

Every cell's last round passed its probes within 0.8 of the bound, with worst ratios of 0.43 (buf_8) to 0.73 (xor2_1). The sample run characterises 144 points per arc on the new grids against 110 before, and took 84 s against 72 s at commit df71fca on `taskset -c 0,1`, 17 % longer on other cores of the same machine.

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

The table below gives the wall time of each step of one run. It is the run of `env -i ... CI=true HOME=<empty> taskset -c 4,5 bash .ci/run` on a clean clone of commit 519d597, placed beside a copy of the locked files so that signoff's lock check ran. The packages were already installed on that machine, so a new machine adds the time pip takes to fetch them.

| step | wall time |
|---|---|
| install | 1 s |
| tools | 0 s |
| test | 871 s |
| sample | 99 s |
| pending | 0 s |
| signoff | 1774 s |
| report | 6 s |
| total | 2751 s |

The test step ran 1233 tests, of which 17 are listed misses. Within the signoff step, `logic` took 98 s, `arcs` 565 s, `spec` 924 s, which runs every bench side by side, and `faults` 850 s. The sample step characterises sg13g2_inv_2 and sg13g2_nand2_1 afresh on the committed grids and carries the library's four other cells over unchanged, so `[[rebuilt]]` compares whole libraries and judges the two sample cells alone. signoff's `arcs` and `reference` checks judge all six cells of the committed library at every run. The run ended SIGNOFF OPEN, with lock 2 of 2, arcs 269 of 269, faults 6 of 6 and spec 50 of 54 items passed. The four open items are the Q peak rows of sg13g2_inductor2 and sg13g2_inductor3, whose field solution has no Q peak below the 50 GHz band end, and each stands in `signoff/pending`. This state is therefore not signed off.

The budget is 60 minutes on two cores with 10 minutes to spare (design review R4).

## 11. Reports

The reports below are each written by a generator that is committed with it, and each names its run.

| report | what it gives |
|---|---|
| `reports/solver.md` | the solver's values at 1, 10 and 50 GHz for each figure, the edge extensions and their residual, C and G against the finite-difference solver, R and L against the eddy-current solver, paper_coplanar against both finite-difference solvers, and the SG13G2 stack with its area and fringe capacitances and line cases |
| `reports/difference.md` | the finite-difference solver's figures for the section IV pair, with their extrapolated errors |
| `reports/fit.md` | the shunt elements, the fit errors at held-out frequencies, the shunt fit without Cf, and the comparison with scikit-rf |
| `reports/cells.md` | S error, step error and ladder size of `paper_pair` against the cell count from 2 to 40 |
| `reports/stages.md` | the `stage` bench's points with the ten-cell ladder against 40 cells, and the stage figures against the cell count |
| `reports/paths.md` | the coupling factors of every module, every path's OpenSTA and ngspice arrival in each neighbour case, the bench's figures and the formats read back |
| `reports/accuracy.md` | per figure kind of architecture section 7, the count of points, the median and worst error with the point that set it and a text histogram on bins fixed at shares of the limit, from one signoff run |
| `reports/characterisation.md` | the driver cells, as below |
| `reports/spiral.md` | each spiral case's DC inductance and resistance beside the kit pcell's estimates, its self-resonance, Q peak, capacitances and the cost of its field solution, and the fitted elements, feed-through capacitance and fit errors at training and held-out frequencies |

`reports/characterisation.md` gives, for each cell, the kit-median and arcs errors, the number of side states and table points, the points and time of the `make models` run, the pin capacitance, leakage per state and internal energy against their second simulations, each beside its limit, the session benchmark and the spread of each arc between a DC start and a start after the opposite edge, and names its run. `doc/design_review.rst` states the failing case of each finding of the design reviews and names the test or run that shows its fix, or the part of the plan that will build it.

## 12. Spiral inductors

The spiral half follows "A Simple Equivalent Circuit Model for CMOS Multi-Level Spiral Inductors", section II. Its reference is the project's own field solution of the drawn spiral, and a model of ideal R, L and K is fitted to it. Four stages write to `build/CASE/`, as the table below gives.

| stage | command | output |
|---|---|---|
| 1 segments | `python3 -m wireladder.spiral CASE --stage segments` | `segments.csv` |
| 2 field solution | `python3 -m wireladder.spiral CASE --stage solve` | `reference.csv`, `reference.s2p`, `summary.json` |
| 3 fit | `python3 -m wireladder.spiral CASE --stage fit` | `spiral.json` |
| 4 write | `python3 -m wireladder.spiral CASE --stage write` | `spiral.sp`, `model.s2p` |

`--stage field` runs stages 1 and 2. `make spiral SPIRAL=CASE` runs all four, and `make spiral-report` runs every case and writes `reports/spiral.md`. The cases sit in `spirals/`. `sg13g2_inductor2` and `sg13g2_inductor3` take their outlines from the centre lines of the polygons that the kit's pcells draw at their default parameters. `wireladder/spiral/pcell.py` draws them with the klayout module of `$PYTHON_EXE`, and `make spiral-fixtures` writes them to `tests/fixtures/`. The two outermost pins are the ports, and the centre tap of `inductor3` is left open. `sg13g2_stacked` is a three-turn square spiral on TopMetal2 and TopMetal1 in shunt with a Metal5 underpass. Metal thickness, sheet resistance and height come from the kit's ITF through `wireladder/solver/itf.py`, and the substrate is 50 ohm-cm after the process specification, section 2.13.

Each segment is divided into filaments graded towards its edges, with the counts in the case file. Parallel filaments couple by the Hoer and Love form for rectangular bars, filaments at 45 degrees by the closed form for inclined filaments, and perpendicular ones not at all. The lossy silicon adds a spread of images at complex depths b / sqrt(j w mu0 sigma) with weight 2 J2(b) / b, which is its exact quasi-static reflection. The single complex image at depth h + 2 / sqrt(j w mu0 sigma) is the spread's mean and misses the eddy loss wherever the skin depth exceeds the spiral. Via stacks join the levels through the ITF's resistance per cut, with the cut array that the kit's via width, space and enclosure rules fit into the overlap of the two traces. Nodal analysis of the whole network gives the two-port Y at the 41 training and 60 held-out frequencies, and L, R and Q follow the spiral paper's eqs 1 to 3.

Each segment's capacitance to the silicon and to its parallel neighbours comes from the layered shunt solver of architecture 3.5 on the ITF stack, half at each end. Segments that cross on different levels add their overlap as a plate pair with its fringe. One silicon branch Csi || Gsi joins the silicon under the spiral to a backside substrate contact 750 um down, the bulk of figure 1.1.2 of the process specification. Each thick metal is two sheets at its faces, and the edges that face a neighbour are widened so that a pair on that level couples as the finite-difference solver of architecture 3.4 finds. The reference ends below the self-resonance, found by bisection, and the Q peak is found by golden section. Two of the five checks of architecture 12.2 miss in part and are listed in `signoff/pending`, the modified Wheeler formula and the one-dimensional skin form, each with its cause. `make spiral-grid` solves `sg13g2_inductor3` and `sg13g2_stacked` whole on grids twice as fine and writes `reports/spiral_grid.md`.

Each level of the model is L0 in series with R0, and one to three RL branches stand in parallel with R0. The levels stand in shunt between the ports, and K couples the L0 of each pair of levels. Stage 3 fits the elements to -1 / Y21 at the 41 training frequencies by least squares on their logarithms, with K a logistic function, so every element is positive and every K lies in (0, 1) by construction. The branch count is the least that meets 2 % on L and 5 % on R at the training frequencies. -1 / Y21 does not decide how two levels in shunt share the current, so stage 2 also solves each level fed alone at DC, and stage 3 pulls the levels' DC resistance and inductance softly towards that split. A case that no count fits writes no model and stage 3 exits 1 with its error.

`spiral.sp` holds one subcircuit with the ports `port1`, `port2` and `substrate`, and `model.s2p` is the model's two-port at the reference's frequencies, Touchstone version 1 at 50 ohm. The shunt part of architecture 12.3 (Cox, Rsub and Csub, the feed-through capacitance) is fitted with the series part to Y11 + Y21, Y22 + Y21 and -1 / Y21. Each case's `spiral` bench holds L and R at the held-out frequencies up to 0.8 of the self-resonance to 2 % and 5 %, the Q peak's value and frequency to 5 % each where the field solution's Q has a peak below 50 GHz, and the S of `spiral.sp` in ngspice to the model's own two-port within 0.01. `make spiral-figures`, also run by `make figures`, draws the spiral paper's figures 5 to 8 for `sg13g2_stacked` into `build/figures/`. `doc/spiral.rst` gives the model, its files, rows and results.
