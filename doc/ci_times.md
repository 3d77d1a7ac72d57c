# CI stage times

Each row is a stage of .ci/run as it printed its own time, on a clean clone of main with an empty HOME. The 2-core run was pinned with `taskset -c 0,1` on this 8-core machine, so nproc and make -j saw 2 cores. The install stage found klayout and pytest already installed, and on a new machine pip also downloads them.

| stage | budget on 2 cores (min) | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| install | 3, with the unit tests | 1 | 2 |
| layout, extraction, LEF (two cells) | 3 | 3 | 4 |
| unit tests (59, of which the flipped-abutment case runs the kit's DRC twice, about 15 s a run) | 3, with install | 35 | 37 |
| `signoff run` (DRC, abutment, LVS, extraction, LEF and rebuilt for two cells) | 10 | 9 | 16 |
| whole run | 60 | 48 | 59 |

Characterisation, the routed blocks and the single-event study are not built yet, so their stages do not run.
