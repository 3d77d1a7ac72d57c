# CI stage times

Each row is a stage of .ci/run as it printed its own time, on a clean clone of main (commit "Screen side states at the table's corners and middle and sweep each output edge on its own, after the review of the characterisation change") with an empty HOME. The run was pinned with `taskset -c 0,1` on this 8-core machine, so nproc and make -j saw 2 cores. The install stage found klayout, pytest and liberty-parser already installed, and on a new machine pip also downloads them.

| stage | budget on 2 cores (min) | 2 cores (s) |
|---|---|---|
| install | 3, with the unit tests | 1 |
| layout, extraction, LEF (six cells) | 3 | 6 |
| characterisation at two corners, Verilog, kit comparison (six cells) | 10 | 506 |
| unit tests (303, of which the flipped-abutment case runs the kit's DRC on every cell flipped beside every arh cell, and three cases of the screen test run ngspice) | 3, with install | 172 |
| `signoff run` (DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs, rebuilt, the hardening bench at both corners and three planted faults, for six cells) | 10 | 68 |
| whole run | 60 | 753 |

The characteriser printed 238 s for typ_1p20V_25C with 231 ngspice decks and 263 s for slow_1p08V_125C with 227, on 2 jobs. A corner has 6 leakage decks, 6 input-capacitance decks, 61 screen decks (five points for each of the seven arcs with more than one side state, two for the other thirteen) and the sweep decks of about 14 copies each. The Verilog and the kit comparison take a few seconds.

The first working version ran one deck per table row with both edges and a fixed margin past the ramp, screened every arc at all three points in one deck, and swept every state that won a point by delay or slew. It used 1105 s of processor time for the typical corner on this machine (8 jobs). Three changes brought that to 569 s, and 568 s in CI for both corners: the copies of a sweep are sorted by the time their output needs, which the screen predicts, and cut into decks of 14, so that small loads no longer wait for the largest; an arc with one side state runs only the two corner points of the screen, and each screened point is its own deck; and a state within 0.5 % of one already picked adds no sweep.

After the design review of the change, the screen runs five points and each output edge is swept only for the states that win it, which cut the swept copies and brought the stage to 506 s. That is 84 % of its budget with six of the twelve cells. The other six add 19 arcs to the 20 of today (arh_aoi221_1 alone has nine side states on C1) and larger cells, so the stage needs a cheaper plan before they are drawn. It stands on signoff/pending as open:ci:characterisation_budget.

The unit tests grew by the characteriser's tests, of which three cases sweep the side states that the screen left out on the A1 arc of arh_aoi22_1 at both corners and the B1 arc of arh_aoi21_1 at the typical corner (about 50 s on 2 cores). Install and unit tests together take 173 s of their 180 s. Sign-off grew from 62 s by the logic, Liberty and arcs checks, which simulate the six cells again at both corners (40 s and 49 s of check time, run in parallel with the others).

The routed blocks and the single-event study are not built yet, so their stages do not run.
