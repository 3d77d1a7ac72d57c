# arh library guide

arh is a library of radiation-hardened static CMOS cells for the IHP SG13G2 kit. Every cell is two kit rows tall and carries its own guard rings, and it sits in the same rows as sg13g2_stdcell, so a block can place arh cells beside the kit's tie and fill cells. This first stage holds the cell template and two cells.

## Double-height template

A cell spans two 3.78 um kit rows, 7.56 um in all, and is a whole number of 0.48 um sites (arh_dh) wide. VSS runs on both outer rails and VDD on the shared middle rail, so the lower half looks like an upright kit row and the upper half like a flipped one. A cell is drawn symmetric about the VDD rail wherever its wiring allows, and arh_nand4_1 is the one exception so far (see below).

| item | value |
|---|---|
| site | arh_dh, CLASS CORE, 0.48 by 7.56 um |
| VSS rails | Metal1, centred on y = 0 and y = 7.56 um, 0.44 um wide, full cell width |
| VDD rail | Metal1, centred on y = 3.78 um, 0.44 um wide, full cell width |
| pin bars | vertical Metal1, centred on a Metal2 track (x = 0.24 + 0.48 k um) |
| NMOS Activ | at least 0.50 um from the top and bottom cell edges |
| Activ at VDD-rail height | at least 0.21 um from the left and right cell edges |

Each half has an NMOS band next to its VSS rail, inside a closed ptap ring. The PMOS band straddles the VDD rail and is shared by both halves, inside one closed ntap ring. The NMOS network is therefore drawn twice, once in each band, and the PMOS network once. A finger gives 1.00 um of NMOS (two 0.50 um devices in parallel) and 1.64 um of PMOS.

Poly must not cross a ring, because poly over ring Activ forms a transistor. An input therefore climbs from the lower NMOS poly through a contact and a Metal1 jumper across the ring sides to the PMOS poly, which runs straight under the VDD rail, and then down a second jumper to the upper NMOS band. The output crosses the middle in the PMOS drain diffusion, which is contacted below and above the rail. An input pin is its pair of jumpers and the output pin its pair of drain straps.

Pins are vertical Metal1 bars, each centred on a Metal2 track, so a Via1 drops straight onto the pin. No cell uses Metal2, and every Metal2 track over a cell stays free for the router.

The NMOS Activ keeps 0.50 um from the outer edges to hold stacked cells, which share a VSS rail, to the 1.00 um drain spacing of HR.1. The rings keep off the left and right edges so that a cell abuts sg13g2_fill_1, sg13g2_fill_2, sg13g2_tiehi, sg13g2_tielo and sg13g2_inv_1 cleanly in the kit's DRC. Every band and edge coordinate is derived from the kit's rule values in arh/template.py, and a cell generator never types one.

## Cells

| cell | function | fingers | size (um) | near kit cell | kit size (um) | area ratio |
|---|---|---|---|---|---|---|
| arh_inv_2 | Y = !A | 3 | 3.84 by 7.56 | sg13g2_inv_2 | 1.92 by 3.78 | 4.00 |
| arh_nand4_1 | Y = !(A & B & C & D) | 2 per input | 6.24 by 7.56 | sg13g2_nand4_1 | 2.88 by 3.78 | 4.33 |

The sizes are those of the LEF abstracts in lef/ and of the kit's LEF. The finger counts are starting points. The single-event study on the extracted netlists will set the final counts, and a cell grows in width, not in height. Pin names follow the kit (A, B, C, D, Y, VDD, VSS). Each cell has a hand-written CDL netlist in cells/ and a layout generator in arh/cells/.

In arh_nand4_1 each NMOS band holds two series stacks that share the output drain (VSS D C B A Y A B C D VSS), and the PMOS band holds the eight PMOS (D C B A A B C D) with their sources contacted under the VDD rail, so that a Metal1 bus below the rail can join the drains. Every input has one gate in each stack, so its two stacks must be joined across the output strap. Within one half only three joins fit: a poly bar in the NMOS pad row (A), a Metal1 link under the NMOS Activ (B) and the poly island in the field gap between the rings (C). We therefore contact the island to the C jumpers in the lower half and to the D jumpers in the upper half. Each input still reaches all of its gates, because the PMOS gates are shared by both halves, but the cell differs from its mirror image in those four island contacts. The sign-off abutment check never flips a double-height cell about X, so tests/test_abutment_flipped.py runs the kit's DRC on every cell flipped about X beside every arh cell in every orientation, side by side and stacked. A test of the template allows a cell to differ from its mirror image only in contacts on field poly at least 1.0 um inside the outline, where no neighbour can see them.

## Hardening rules

The hardening rules are in rules/hardening.toml, and rules/hardening.py checks them with klayout.db. It is the `hardening` bench of signoff/arh.toml, and `python3 -m rules.hardening` runs it by hand on every drawn cell in build/gds.

| rule | requirement | limit |
|---|---|---|
| HR.1 | space between drains of different stage outputs, within a cell or across an abutment (Euclidean) | at least 1.00 um |
| HR.1e | space from a stage-output drain to each of the four prBoundary edges of its cell | at least 0.50 um |
| HR.2 | width of each ptap and ntap ring side, measured across the side, on the cell as drawn | at least 0.30 um |
| HR.3 | gap from the inner edge of a ring to the transistor Activ in its hole, in x and in y | at most 0.60 um |
| HR.4 | every NMOS in a hole of its cell's ptap ring, every PMOS in a hole of its ntap ring, each ring clipped to the cell's prBoundary | |
| HR.5 | every gate (GatPoly over Activ) is one rectangle that spans its Activ | |

A drain is a piece of device Activ between gates (Activ minus GatPoly, outside the taps), taken with the net that LayoutToNetlist connects it to through Cont and the metal stack. A stage output is a net that has both an NMOS and a PMOS drain inside one arh cell. Drains of kit cells in a block are not judged, because the only kit cells allowed there (tie, fill and antenna) have no stage output. For every library cell the check also reads the cell's extracted netlist (the bench's $SIGNOFF_NETLIST where it holds the cell, else build/extracted) and stops unless the stage outputs it found in the layout are exactly the nets that both an sg13_lv_nmos and an sg13_lv_pmos drain there.

The check runs every rule on each cell. It then lays every ordered pair of cells side by side and stacked on a shared VSS rail at the same x, each cell in R0, MX, MY and R180, and runs HR.1 and HR.4 on the pairs. HR.2, HR.3 and HR.5 judge the cell as drawn, which abutment does not change, and HR.1e is the same in every placement. A routed block (`--block`) gets HR.1 and HR.4 on every arh instance.

The check prints one line per violation with the rule, the placement, the nets and the distance, then a count per rule with the least distance found (the largest gap for HR.3), the list of rules that failed and the figure `violations`. It stops with an error and prints no count on a missing or unreadable layout, a cell with no prBoundary, a missing or garbled rule table, and a missing or unreadable netlist. With `--strict` it also exits with status 1 on any violation, which the planted faults use.

tests/cases/two_net.py draws the HR.1 test layout: two stage outputs whose drains are exactly 1.000 um apart in both bands, 0.70 um from the edges. tests/test_hardening.py puts each rule one 5 nm step past its limit from either side and holds it at the limit, and tests/faults holds three planted faults that signoff runs: drain B of the test layout moved 5 nm closer (HR.1 alone), and the ptap ring of arh_inv_2 cut on its inner upper side and on its vertical side next to the cell edge (HR.4 alone).

## Comparator flow

The demonstrator block, pecmp8, is an 8-bit comparator after Huang and Wang, "High-Performance and Power-Efficient CMOS Comparators" (IEEE JSSC, February 2003, Section IV). It is mapped once onto arh cells and once onto sg13g2_stdcell alone.

The arh map of the comparator must contain only arh cells and the kit's tie, fill and antenna cells. Kit logic cells have no guard rings and no critical-charge margin, and buffers added by the flow keep the function and route clean, so nothing else would show them. The flow for the arh map therefore sets DONT_BUFFER_PORTS = 1, lists every other kit cell in DONT_USE_CELLS and uses arh_buf_2 as its only buffer. OpenROAD needs one buffer, because repair_design stops without one. The pecmp8 bench counts every other routed instance in the figure pecmp8.foreign_cells, which must be 0.

This flow is not built yet, and the pecmp8 rows stand on the pending list of sign-off until it is.
