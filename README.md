# Amtis

Amtis characterises the low-power cells of sky130_fd_sc_hd (the lpflow isolation cells, the KAPWR clock buffer and inverter, the isolation latch and the level shifter) in ngspice and writes per-corner Liberty that OpenSTA and Yosys read. It is written in C++17 and drives ngspice 45 with the kit's own SPICE netlists and the combined sky130 device models. These netlists, and the level shifter's netlist converted from the kit's CDL, carry no layout parasitics: no wiring capacitance and no diffusion areas or perimeters, which the device models then take as zero. The tables therefore describe the cells without layout parasitics and are optimistic for the laid-out cells. Every number in a written table comes from the project's own ngspice runs; only the header (units, thresholds, operating conditions) is read from the kit's Liberty.

The method and its stages are described in the reference manual under `doc/`: `characterisation.rst` (the engine, its measurements and checks), `screening.rst` (the Plackett-Burman screening with fold-over, the strike pulses and the Qcrit search), `surrogate.rst` (training, the fitted surfaces, validation and the Liberty written from them), `qcrit.rst` (Qcrit surfaces, the Qcrit table beside each Liberty and the qcrit bench that plays it back), `inversion.rst` (the crossover of the delays at 125 C and -40 C of every arc, from the surfaces and from direct runs, and the inversion bench), `paths.rst` (the paths bench: chains of the library's cells with SPEF wires, OpenSTA against ngspice), `budget.rst` (measured times) and `design_review.rst` (the review findings and the tests that cover them). In this release the eleven corners of the locked limits (six tt, three ss, two ff) are predicted from surfaces fitted to a 7 by 5 training grid of VDD and temperature for each process, with the entries that no surface meets simulated at the corner itself. The surfaces are checked at validation points drawn by a fixed rule and at a regression point where an earlier grid missed. A cell whose surfaces miss at a validation point is left out, and a corner left without an inverter and a two-input cell is not written. Both cells of the CI sample pass at every process, so CI writes all eleven corners from the surfaces and `signoff/sample.toml` judges them, the 150 C corners marked extrapolated; `reports/library.md` gives the errors by class of arc and process, and the margin of each kit-shipped corner to the bound of signoff's reference check. `make report-library` builds the full library (`make library`, every described cell that is built), runs `signoff run signoff/lpflow.toml` and writes `reports/lpflow/library.md`. Direct runs at the kit-shipped tt corners remain as the reference mode (`make reference`), outside CI.

## Commands

Build the library at its default corners:

    make library

Run every test and the sample sign-off:

    make check

Both commands do their own set-up on a fresh machine: `scripts/setup` installs the Debian packages that Amtis builds with (g++, cmake, Eigen, GoogleTest, nlohmann-json, toml++, OpenSSL, and jemalloc, which every ngspice session preloads) and checks for the tools below. `make library` writes `build/lib/CORNER/amtis_lpflow__CORNER.lib` from the surfaces where the rules allow. It runs one ngspice session per cell and stage, cells side by side, one ngspice thread each; without `-j` on the command line make runs `JOBS` stages at once (default `nproc`). `make check` builds Amtis, runs the unit and ngspice tests with ctest, checks the pending list, screens, trains, fits and validates the CI sample (lpflow_clkinvkapwr_2 and lpflow_inputiso1p_1), finds the inversion crossovers of both cells (`make inversion`), writes its eleven libraries from the surfaces into `build/sample/`, maps `tests/cases/iso_domain.v` with every library written (`make check-mapping`), runs `signoff run signoff/sample.toml`, writes `reports/library.md` (`make report`) and prints `signoff/pending`. `make reference` builds the direct libraries of the kit-shipped corners into `build/direct/` and `build/lib-direct/`. `.ci/run` calls `make check` and ends with `make stage-times`, so every CI run prints the wall time of each stage.

The stages can also be run alone:

| command | writes |
|---|---|
| `amtis characterise CELL` | the training grids of every process in the cell's one training session, each refined from the index that the description names for the cell and process (`[cell.grid.PROCESS]`), `build/runs/CELL/HASH/` (generated deck, circuits, session script and log, `results.csv`); its summary prints each process's index, searches, refinement and split rows |
| `amtis characterise CELL --corners A,B` | direct runs at the corners in one session, the reference mode, at any corner that `amtis liberty` takes; any other is refused with the error of `amtis liberty` before a session starts |
| `amtis rail CELL` | the DC rail check alone, in its own run folder |
| `amtis screen CELL` | `build/screening/CELL.csv` (effects, ranks, kept factors and one-at-a-time checks), `build/screening/CELL.runs.csv` (the 48 runs), `reports/screening/CELL.md`; fails when an effect disagrees with its one-at-a-time pair |
| `amtis fit CELL` | `build/models/CELL.json`, the surface of every entry with its form, score and direct mark, and the digests of the training run and the description it was fitted to; refuses to run without the screening verdict, and a fit that fails leaves no model |
| `amtis validate CELL` | `build/validation/CELL.csv`, every entry at the validation and regression points against the model, and `reports/validation/CELL.PROCESS.md`; refuses a model made for another description or training run |
| `amtis liberty CORNER [--out DIR] [--name CONFIG] CELL...` | `DIR/CORNER/amtis_lpflow__CORNER.lib` from the models (default DIR `build/lib`) and beside it the Qcrit table `amtis_lpflow__CORNER.qcrit.csv`, also where the Liberty is left out, at a locked corner or any corner named like one inside its process's domain (`amtis liberty tt_085C_1v65 --out build/requested sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputiso1p_1`); refuses a stale model or validation file, and at a locked corner fails when a row of `signoff/pending` that leaves a cell or corner out does not name every cell that misses there |
| `amtis liberty --direct CORNER [--corners A,B] [--out DIR] CELL...` | the same Liberty from the direct runs of the session at A,B, with no Qcrit table, at any corner that `amtis liberty` takes; without `--corners` the session is the description's `direct_corners` where CORNER is one of them and CORNER alone otherwise (`amtis characterise CELL --corners tt_085C_1v65`, then `amtis liberty --direct tt_085C_1v65 --out build/requested-direct CELL`) |
| `amtis compare-direct CORNER [--corners A,B] CELL...` | nothing; builds the tables of the cells at CORNER from the models as `amtis liberty CORNER` does (reusing or running its corner session for entries marked direct) and from the direct session as `amtis liberty --direct CORNER --corners A,B` does, reads the surface table bilinearly at every entry of the direct tables and prints a Markdown table of each cell's worst error as a fraction of 5% or 2 ps, its entry and both values, and the entries compared, with those outside the surface index counted apart; fails with the errors of either command when a side is missing, and with Compare when the cells, arcs or tables differ, a value is not finite, or the corner is not written or leaves a cell out |
| `amtis inversion CELL` | `build/inversion/CELL.csv`, for every delay table of every arc and process the crossover of the delays at 125 C and -40 C at the cell's inversion entry from its best surface and by bisection on direct runs to 5 mV, the window 2e/s and the verdict; the direct runs go to a run folder of their own (`build/runs/CELL/HASH/`) and are read again when it holds them; refuses a cell with no inversion entry, no validation file or a stale model |
| `amtis inversion-bench [--name CONFIG] [--pending FILE] CELL...` | nothing; signoff's inversion bench, which judges the cells as `amtis inversion` does from their direct runs, writes nothing, fails where the runs are missing, and prints every row, then `misses`, `arcs`, `tables` and `crossovers`; the rows of a process whose every corner leaves the cell out (a row `CONFIG:liberty:CELL/CORNER/present` or `*:liberty:...` in FILE, default `signoff/pending`) are printed as not counted |
| `amtis qcrit-bench DIR [--name CONFIG] CELL...` | nothing; signoff's qcrit bench at its corner, which searches every row of the corner's Qcrit table under DIR on signoff's models and netlists and prints `worst_fc` and `rows` |
| `amtis paths-bench DESCRIPTION --lib DIR --out OUT [--name CONFIG] [--pending FILE]` | `OUT/CORNER.csv`; signoff's paths bench at its corner: for each chain of the description (`benches/paths/sample.toml`, `benches/paths/lpflow.toml`) a Verilog netlist, a SPEF file of its wires, an OpenSTA run on `DIR/CORNER/amtis_lpflow__CORNER.lib` and an ngspice run of the same chain on signoff's models with every R and C of the SPEF file, all in `$SIGNOFF_DIR`; prints `worst_pct` (the worst arrival error over every chain and edge), `worst_slew_pct` and `paths`; fails on any OpenSTA warning or error, a driver without parasitics other than the input, a garbled SPEF line, a failed ngspice run, or a cell missing from the library without its pending row |
| `amtis report [--signoff JSON] [--out MD] CELL...` | `reports/library.md` and its SVG histograms under `reports/figures/`, from the validation files and the arcs items of signoff's `report.json` (default `build/signoff/sample/report.json`) |
| `scripts/session_times [--point NAME] LOG` | nothing; prints the time of every row and capacitance transient of a session from its `session.log`, the Qcrit time of each point as a kind of its own (its search's transients and their time), and the totals by kind |
| `scripts/stage KIND SUBJECT COMMAND...` | `build/stages/KIND.SUBJECT`, the start, end and exit status of the command; every stage of the Makefile runs under it |
| `make stage-times` | nothing; prints one line a stage of the last build with its wall time, in the order the stages started, then the time of each check of the sample's signoff run (`scripts/stage_times`) |
| `make inversion` | the inversion stage of each sample cell after its validation (`amtis inversion`), which the inversion bench of `signoff/sample.toml` reads |
| `make refit [REFIT='CELL...']` | nothing new; in a copy of the project, as signoff's fault copies make it, points the build folder at the copy, compiles what changed, and fits and validates the cells again (the sample by default) from the runs already made |
| `make test-case CASE=TEST` | nothing; runs one GoogleTest case, as signoff's fault copies do, compiling only what changed since the build |
| `scripts/cdl_to_spice CDL CELL OUT` | OUT, the cell's subcircuit converted from the kit's CDL for the benches (every m=N device written out as N instances, w and l in microns); `cells/netlists/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.spice` was made by `scripts/cdl_to_spice $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 cells/netlists/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.spice`, because the kit's SPICE netlist of the cell never pulls X to VGND |
| `scripts/relocate_build BUILD` | points a CMake build folder copied together with its checkout at the copy, keeping the time stamps of its own files |
| `scripts/check_mapping LIB...` | nothing; fails when Yosys cannot map `tests/cases/iso_domain.v` with the library's own cells |
| `amtis check-pending CONFIG` | nothing; fails when a locked corner has neither a lib nor a row `NAME:liberty:CORNER/present`, when a key names an unknown configuration or check, when a row stands under an accuracy check of signoff (spec, reference, arcs) without a 'tool:' reason, when a 'tool:' reason names neither a test that ctest lists nor a `make check...` target, or when an expected failure of ctest has no row `amtis:miss:TEST` |

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 | every simulation, in pipe mode |
| OpenSTA (`sta`) | the paths bench's static timing of each chain with its SPEF wires |
| sky130A under `$PDK_ROOT` | sky130_fd_sc_hd netlists, LEF and Liberty headers, the combined device models |
| `signoff` | the project's sign-off of the written Liberty |

`signoff run signoff/sample.toml` (CI) and `signoff run signoff/lpflow.toml` (full library) judge what Amtis writes. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the single list of the corners, cells, benches and faults not built yet. An accuracy figure never stands there: a cell or corner that misses is left out of the written library and listed by name with its measured error.

The locked limits in `signoff/lpflow.limits.toml` are copied from the shared lock and never edited.
