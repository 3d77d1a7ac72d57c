# CI stage times

Each row is a stage of .ci/run as it printed its own time, on a clean clone of main (commit "Hardening rule table and its KLayout check on cells, abutted pairs and blocks, with three planted faults") with an empty HOME. The run was pinned with `taskset -c 0,1` on this 8-core machine, so nproc and make -j saw 2 cores. The install stage found klayout and pytest already installed, and on a new machine pip also downloads them.

| stage | budget on 2 cores (min) | 2 cores (s) |
|---|---|---|
| install | 3, with the unit tests | 3 |
| layout, extraction, LEF (two cells) | 3 | 7 |
| unit tests (113, of which the flipped-abutment case runs the kit's DRC twice, 30 to 43 s a run) | 3, with install | 72 |
| `signoff run` (DRC, abutment, LVS, extraction, LEF, rebuilt, the hardening bench at both corners and three planted faults, for two cells) | 10 | 49 |
| whole run | 60 | 131 |

The hardening check itself took 3.7 and 3.3 s in the two bench runs of that sign-off (2 cells, 64 pairs side by side and 64 stacked). signoff runs it once per corner although no corner changes a layout. It grows with the square of the cell count, so with twelve cells we expect about 36 times the pair work.

Characterisation, the routed blocks and the single-event study are not built yet, so their stages do not run.
