# Named starting grids of the sample cells

The `[cell.grid.PROCESS]` blocks of `cells/lpflow.toml` for lpflow_clkinvkapwr_2 and lpflow_inputiso1p_1 were made on 2026-12-24 by a scratch program linked against `libamtis_core.a` built from this release's sources before commit 6f25cc6; the program is not part of the repository. For each cell and process it opened one session on the process circuit with sixteen row instances, ranked the lowest and highest training VDD of every temperature by one row at 1.5 ns on 100 fF, searched max_capacitance at the fastest point (and at any point of the highest VDD still short of 1.5 ns at the top found: clkinvkapwr_2 took two searches at tt and ss and three at ff, because its drive at 2.00 V is greatest near 0 C on large loads while -45 C ranks first on 100 fF), and refined from `start_axis` around the inversion entry at the slowest and the fastest point. The refined grids were written into the description as they came out.

| cell | process | rounds | grid | slowest, fastest (ranked on 100 fF) |
|---|---|---|---|---|
| clkinvkapwr_2 | tt | 3 | 16 x 18 | tt_n45C_1v35, tt_000C_2v00 |
| clkinvkapwr_2 | ss | 2 | 13 x 15 | ss_n45C_1v30, ss_000C_1v85 |
| clkinvkapwr_2 | ff | 3 | 16 x 16 | ff_150C_1v50, ff_045C_2v05 |
| inputiso1p_1 | tt | 3 | 12 x 14 | tt_n45C_1v35, tt_150C_2v00 |
| inputiso1p_1 | ss | 2 | 11 x 12 | ss_n45C_1v30, ss_150C_1v85 |
| inputiso1p_1 | ff | 3 | 12 x 14 | ff_n45C_1v50, ff_045C_2v05 |

A second run of the same program with the grids named and the product's defaults (each process circuit with the instances of its named load axis, ranking on the named grid's last load) confirmed every grid in one refinement round with no midpoint miss, with one max_capacitance search a process and the same index top. It ranked ff_n45C_1v50 slowest for clkinvkapwr_2 at ff, where the ranking on 100 fF had given ff_150C_1v50.

Without the named grid, `amtis characterise CELL` takes the same path from the eight-point start on a bench of eight row instances, and its summary prints the index of every process, so a grid for a new cell or kit is read from there. The bench size moves the simulated values by a few hundredths of a percent, so a grid made that way can differ in a point from one made on sixteen instances.
