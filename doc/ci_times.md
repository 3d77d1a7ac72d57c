# CI stage times

Each row is a stage of .ci/run as it printed its own time, on a clean clone of main (commit "Run the ngspice tests of the screen apart from the unit tests and count them with characterisation; size the runs by the cores this process may use") with an empty HOME. The run was pinned with `taskset -c 0,1` on this 8-core machine, so nproc and make -j saw 2 cores. The install stage found klayout, pytest and liberty-parser already installed, and on a new machine pip also downloads them.

| stage | budget on 2 cores (min) | 2 cores (s) |
|---|---|---|
| install | 3, with the unit tests | 1 |
| layout, extraction, LEF (six cells) | 3 | 9 |
| characterisation at two corners, Verilog, kit comparison (six cells) | 10, with its tests | 523 |
| unit tests (300, of which the flipped-abutment case runs the kit's DRC on every cell flipped beside every arh cell) | 3, with install | 112 |
| characterisation tests (the two `ngspice` cases of the screen test) | 10, with characterisation | 48 |
| `signoff run` (DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs, rebuilt, the hardening bench at both corners and three planted faults, for six cells) | 10 | 72 |
| whole run | 60 | 765 |

The characteriser printed 256 s for typ_1p20V_25C with 231 ngspice decks and 263 s for slow_1p08V_125C with 227, on 2 jobs. A corner has 6 leakage decks, 6 input-capacitance decks, 61 screen decks (five points for each of the seven arcs with more than one side state, two for the other thirteen) and the sweep decks of about 14 copies each. The Verilog and the kit comparison take a few seconds. Two earlier runs of the same characterisation took 506 s and 524 s, so the stage varies by a few percent between runs.

The first working version ran one deck per table row with both edges and a fixed margin past the ramp, screened every arc at all three points in one deck, and swept every state that won a point by delay or slew. It used 1105 s of processor time for the typical corner on this machine (8 jobs). Three changes brought that to 569 s, and 568 s in CI for both corners: the copies of a sweep are sorted by the time their output needs, which the screen predicts, and cut into decks of 14, so that small loads no longer wait for the largest; an arc with one side state runs only the two corner points of the screen, and each screened point is its own deck; and a state within 0.5 % of one already picked adds no sweep.

After the design review of the change, the screen runs five points and each output edge is swept only for the states that win it, which cut the swept copies and brought the stage to 506 to 524 s. With its tests that is 571 s, 95 % of its budget, with six of the twelve cells. The other six add 19 arcs to the 20 of today (arh_aoi221_1 alone has nine side states on C1) and larger cells, so the stage needs a cheaper plan before they are drawn. It stands on signoff/pending as open:ci:characterisation_budget.

The screen test sweeps the side states that the screen left out on the A1 arc of arh_aoi22_1 at both corners and the B1 arc of arh_aoi21_1 at the typical corner. With it among the unit tests, install and unit tests took 173 s and 181 s of their 180 s in two runs, so `make check` now runs the tests marked `ngspice` on their own and they count with characterisation. Sign-off grew from 62 s by the logic, Liberty and arcs checks, which simulate the six cells again at both corners (about 40 s and 50 s of check time, run in parallel with the others).

The routed blocks and the single-event study are not built yet, so their stages do not run.
