# CI stage times

Each row is a stage of .ci/run as it printed its own time, on a clean clone of main (commit "Draw arh_aoi22_1 with four two-high PMOS stacks, completing the six central cells") with an empty HOME. The run was pinned with `taskset -c 0,1` on this 8-core machine, so nproc and make -j saw 2 cores. The install stage found klayout and pytest already installed, and on a new machine pip also downloads them.

| stage | budget on 2 cores (min) | 2 cores (s) |
|---|---|---|
| install | 3, with the unit tests | 1 |
| layout, extraction, LEF (six cells) | 3 | 7 |
| unit tests (234, of which the flipped-abutment case runs the kit's DRC on every cell flipped beside every arh cell) | 3, with install | 129 |
| `signoff run` (DRC, abutment, LVS, extraction, LEF, rebuilt, the hardening bench at both corners and three planted faults, for six cells) | 10 | 62 |
| whole run | 60 | 199 |

The unit tests and sign-off grew from 72 s and 49 s with two cells. Most of the growth is in the flipped-abutment test and in the hardening check, which lays every ordered pair of cells (1152 placements for six cells). Run by hand on one core while this CI run used two others, `python3 -m rules.hardening` took 11.0 s on the six cells. signoff runs it once per corner although no corner changes a layout. It grows with the square of the cell count, so with twelve cells we expect about four times the pair work of six.

Characterisation, the routed blocks and the single-event study are not built yet, so their stages do not run.
