# CI stage times

Each row is a stage of .ci/run as it printed its own time, on a clean clone of main (commit "Characterise the six central cells at typ_1p20V_25C and slow_1p08V_125C, with Verilog from the Liberty and the kit comparison") with an empty HOME. The run was pinned with `taskset -c 0,1` on this 8-core machine, so nproc and make -j saw 2 cores. The install stage found klayout, pytest and liberty-parser already installed, and on a new machine pip also downloads them.

| stage | budget on 2 cores (min) | 2 cores (s) |
|---|---|---|
| install | 3, with the unit tests | 2 |
| layout, extraction, LEF (six cells) | 3 | 7 |
| characterisation at two corners, Verilog, kit comparison (six cells) | 10 | 568 |
| unit tests (294, of which the flipped-abutment case runs the kit's DRC on every cell flipped beside every arh cell) | 3, with install | 121 |
| `signoff run` (DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs, rebuilt, the hardening bench at both corners and three planted faults, for six cells) | 10 | 65 |
| whole run | 60 | 763 |

The characteriser printed 267 s for typ_1p20V_25C and 297 s for slow_1p08V_125C, each with 227 ngspice decks on 2 jobs: 6 leakage decks, 6 input-capacitance decks, 47 screen decks and 168 sweep decks (24 side states swept in full for 20 arcs). A sweep deck holds 14 copies of the cell. The Verilog and the kit comparison take a few seconds.

The first working version ran one deck per table row with both edges and a fixed margin past the ramp, screened every arc at all three points in one deck, and swept every state that won a point by delay or slew. It used 1105 s of processor time for the typical corner on this machine (8 jobs). Three changes brought that to 569 s: the copies of a sweep are sorted by the time their output needs, which the screen predicts, and cut into decks of 14, so that small loads no longer wait for the largest; an arc with one side state runs only the two corner points of the screen, and each screened point is its own deck; and a state within 0.5 % of one already picked adds no sweep.

The stage is at 95 % of its budget with six of the twelve cells. The other six add 19 arcs to the 20 of today (arh_aoi221_1 alone has nine side states on C1), so the stage must get cheaper again before they are drawn. Running both corners in one make run, so that neither waits at the step from screen to sweep, is the next step, and the tail margin is the one after.

The unit tests grew by the characteriser's tests, of which one sweeps the side state of the B1 arc of arh_aoi22_1 that the screen left out (about 15 s on 2 cores). Sign-off grew from 62 s by the logic, Liberty and arcs checks, which simulate the six cells again at both corners (38 s and 47 s of check time, run in parallel with the others).

The routed blocks and the single-event study are not built yet, so their stages do not run.
