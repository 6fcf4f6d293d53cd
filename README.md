# Amtis

Amtis characterises the low-power cells of sky130_fd_sc_hd (the lpflow isolation cells, the KAPWR clock buffer and inverter, the isolation latch and the level shifter) in ngspice and writes per-corner Liberty that OpenSTA and Yosys read. It is written in C++17 and drives ngspice 45 with the kit's own SPICE netlists and the combined sky130 device models. Every number in a written table comes from the project's own ngspice runs; only the header (units, thresholds, operating conditions) is read from the kit's Liberty.

The method and its stages are described in the reference manual under `doc/`: `characterisation.rst` (the engine, its measurements and checks, and the measured budget), `screening.rst` (the Plackett-Burman screening with fold-over, the strike pulses and the Qcrit search) and `design_review.rst` (the review findings and the tests that cover them). In this release the Liberty of the two kit-shipped typical corners, tt_025C_1v80 and tt_100C_1v80, is written from direct runs at the corner itself (`amtis liberty --direct CORNER`). The surrogate that predicts the other corners from a training grid comes later.

## Commands

Build the library at its default corners:

    make library

Run every test and the sample sign-off:

    make check

Both commands do their own set-up on a fresh machine: `scripts/setup` installs the Debian packages that Amtis builds with (g++, cmake, Eigen, GoogleTest, nlohmann-json, toml++, OpenSSL) and checks for the tools below. `make library` writes `build/lib/CORNER/amtis_lpflow__CORNER.lib` and runs one ngspice session per cell, cells in parallel (`make -j`), one ngspice thread each. `make check` builds Amtis, runs the unit and ngspice tests with ctest, checks the pending list, screens the CI sample (lpflow_clkbufkapwr_8 and lpflow_inputiso1p_1), characterises it into `build/sample/`, runs `signoff run signoff/sample.toml` and prints `signoff/pending`. `.ci/run` calls `make check`.

The stages can also be run alone:

| command | writes |
|---|---|
| `amtis characterise CELL` | `build/runs/CELL/HASH/` (generated deck, circuits, session script and log, `results.csv`) |
| `amtis rail CELL` | the DC rail check alone, in its own run folder |
| `amtis screen CELL` | `build/screening/CELL.csv` (effects, ranks, kept factors and one-at-a-time checks), `build/screening/CELL.runs.csv` (the 48 runs), `reports/screening/CELL.md`; fails when an effect disagrees with its one-at-a-time pair |
| `amtis liberty --direct CORNER [--out DIR] CELL...` | `DIR/CORNER/amtis_lpflow__CORNER.lib` (default DIR `build/lib`) |
| `amtis check-pending CONFIG` | nothing; fails when a locked corner has neither a lib nor a row `NAME:liberty:CORNER/present`, or when a row stands under an accuracy check of signoff (spec, reference, arcs) without a 'tool:' reason that names the own check standing in |

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 | every simulation, in pipe mode |
| sky130A under `$PDK_ROOT` | sky130_fd_sc_hd netlists, LEF and Liberty headers, the combined device models |
| `signoff` | the project's sign-off of the written Liberty |

`signoff run signoff/sample.toml` (CI) and `signoff run signoff/lpflow.toml` (full library) judge what Amtis writes. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the single list of the corners, cells, benches and faults not built yet. An accuracy figure never stands there: a cell or corner that misses is left out of the written library and listed by name with its measured error.

The locked limits in `signoff/lpflow.limits.toml` are copied from the shared lock and never edited.
