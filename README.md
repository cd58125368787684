# wireladder

## 1. Purpose

wireladder turns long on-chip wires over lossy silicon into SPICE ladders of ideal R, L, C and G elements and controlled sources, and writes the Liberty of the cells that drive them. It serves a low-voltage sensor-chip team on IHP SG13G2. The method is that of "CAD-Oriented Equivalent-Circuit Modeling of On-Chip Interconnects on Lossy Silicon Substrate", sections II and III.

This release holds the driver half. It characterises sg13g2_inv_2 and sg13g2_buf_8 at slow_1p08V_125C in ngspice and writes `lib/slow_1p08V_125C/wireladder.lib`. The line solver, synthesis, cascade and their writers are not built yet. `signoff/pending` lists every part of the plan that is still open.

## 2. Method

The characteriser simulates the netlists that `signoff extract` writes from the kit's layouts, with the kit's device models at the corner. One ngspice session covers every slew and load of one arc and side state, with `alterparam` and `reset` between points. The input is a straight ramp whose slew between the kit header's thresholds, with its derate, equals the index value. Delay, slew, internal energy, input charge and leakage are measured from each point's waveform in Python at the header's thresholds. A point that fails to measure or to settle stops the cell, and the error names the arc, the point and the log.

Each cell's grid starts from the index of the kit header's delay template, extended to 8 ns and 0.8 pF (design review R3). `make models` then probes the midpoint of every interval and adds the midpoint of the worst slew and the worst load interval while bilinear interpolation there errs by more than 5 % or 2 ps, for at most four rounds. The chosen grids are committed in `lib/grids/`.

## 3. Commands

Two commands do all set-up and work. Both run from the repository's root.

| command | what it does |
|---|---|
| `make models` | Extracts the driver cells' netlists with `signoff extract`, chooses the index grids anew into `lib/grids/`, characterises every cell and writes `lib/slow_1p08V_125C/wireladder.lib` |
| `make test` | Extracts the netlists and runs the pytest tests |

Other targets serve CI and study. `make sample` characterises the CI sample on the committed grids into `build/lib/`, and `make bench-char` compares one ngspice session per arc with one ngspice process per point.

## 4. Tools

The tools below must be on PATH. `.ci/run` checks each one and fails naming any that is missing.

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's models and its `.spiceinit` |
| OpenSTA (`sta`) | reading the written Liberty, through signoff |
| Yosys | reading the written Liberty, through signoff |
| `signoff` | the project's sign-off, with `signoff run signoff/wireladder.toml` |
| GNU make | the two commands |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`, and is not a sign-off.

## 5. Python packages

The packages are pinned in `requirements.txt` and `pyproject.toml`. The plan names `liberty-parser`, which is served and used as planned.

| package | version | use |
|---|---|---|
| liberty-parser | 0.0.29 | reading the kit Liberty header and the written library |
| numpy | 2.4.6 | waveforms, integrals and tables |
| tqdm | 4.70.1 | progress of sessions on a terminal |
| pytest | 9.2.0 | the tests |

## 6. Continuous integration

`.ci/run` installs what it uses, checks the tools, runs `make test` and `make sample`, prints `signoff/pending`, runs `signoff run signoff/wireladder.toml` whole and prints the wall time of each step. It fails when any step fails.

The table below gives the wall time of each step of one run. It is the run of `.ci/run` on a clean clone of commit 7a7f13e on 2026-12-22, held to two cores with `taskset -c 0,1` and with an empty HOME. The packages were already installed on that machine, so a new machine adds the time pip takes to fetch them.

| step | wall time |
|---|---|
| install | 1 s |
| tools | 0 s |
| test | 4 s |
| sample | 66 s |
| signoff | 3 s |
| total | 74 s |

The budget is 60 minutes on two cores with 10 minutes to spare (design review R4).

## 7. Reports

`reports/characterisation.md` gives the kit-median and arcs errors of each cell and the session benchmark, and names its run. `doc/design_review.rst` names the test or run behind each finding of the design review.
