# Gain cell

The gain cell is a cascode of two sg13_lv_nmos devices with a peaking inductor Lm between them. The common-source device M1 takes the gate-line tap on G, and the common-gate device M2 drives the drain-line tap on D. Lm connects M1's drain to M2's source and resonates with the capacitance of that midpoint near the band edge. M2's gate is fed from VCAS through R1 and held at AC ground by its own bypass C1.

| Port | Function |
|---|---|
| G | gate-line tap, M1's gate |
| D | drain-line tap, M2's drain |
| VCAS | cascode bias |
| VSS | ground, sources, bodies, guard ring and substrate |

## Sizes

The cell is sized by hand from the estimates of the plan. The sizing tool will resize it later, so these values are a starting point, not a result.

| Device | Size | Reason |
|---|---|---|
| M1 | sg13_lv_nmos, W 110 um (20 fingers of 5.5 um), L 0.13 um | A gate section may hold at most 212 fF for a line cutoff of 30 GHz on 50 ohm, of which about 180 fF is left for the cell. At 1.6 fF per um of width (input capacitance measured as Im(Y11)/omega in a probe of the cascode) that allows about 110 um. About 4 mA then gives about 34 mS. |
| M2 | sg13_lv_nmos, W 110 um (20 fingers of 5.5 um), L 0.13 um | Same width and current density as M1, so that M2's source presents about 1/gm to Lm and its drain capacitance stays near M1's. |
| Lm | inductor2, one turn, w 6 um, s 2.1 um, d 63 um, nr_r 1 | About 150 pH. The octagon is 75 um across on TopMetal2. The current-sheet expression for octagonal spirals (Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances", 1999) gives 152 pH for the ring without its leads. |
| R1 | rppd, w 1 um, l 3.6 um, no bends | 1.0 kohm from the kit's expression (260 ohm per square and 70 ohm um at the ends). |
| C1 | cap_cmim, 30 um by 30 um | 1.37 pF (1.5 fF per um2 and 0.19 fF per um of edge), the largest single MIM that the generator draws. With R1 the time constant is 1.4 ns, under the 1.5 ns that each cell's cascode gate may take at wake. |

Note that d is the inner width of the ring, because that is what the kit's LVS deck measures on the drawn spiral (its outer width less two trace widths). The schematic carries the values that the deck reads, and a test draws the spiral, runs the deck on it and compares the two.

## Spiral

The spiral is drawn by magic/inductor2.py with KLayout's Python module and read into Magic as a read-only cell, so that its layers pass through unchanged. Every vertex lies on the 5 nm grid and every edge is at 0, 45 or 90 degrees. The corners are cut as for a regular octagon, and the inner cut is rounded so that the diagonal arms are never narrower than w. The leads leave the ring at the bottom, 2.1 um apart, and end on the edge of the IND marker, which lies 10 um outside the ring. The marker also carries the PWell block and the fill blocks of every metal, and the device text 'inductor2' lies inside it.

Only one turn is drawn today. A spiral of more turns needs a TopMetal1 underpass, and the generator refuses it.

## Layout

The layout is drawn by magic/gain_cell.tcl, which Magic runs in batch (`make layout`). The transistors, R1 and C1 come from the kit's Magic generators, and the spiral is read in as a read-only cell. A last step (magic/finish_gds.py) adds the EXTBlock layer over the resistor body, because Magic's rppd leaves it out and the kit's DRC deck asks for it.

The spiral sits at the top with its leads pointing down. M2 is placed under lead LA and M1 under lead LB, so each lead drops straight onto a via stack from TopMetal2 to the device's metal2 drain or source bus. R1 sits beside M2, and a ptap ring on metal1 encloses M1, M2 and R1 and carries VSS. C1 lies to the left of the ring, with its top plate strapped on TopMetal1 to the cascode gate stack and its bottom plate tied to the ring.

| Port | Layer | Place |
|---|---|---|
| G | metal2 | right of the guard ring, level with M1's gate bar |
| D | metal2 | below the guard ring, under M2 |
| VCAS | metal2 | below the guard ring, under R1 |
| VSS | metal1 | guard ring, below M1 |

The cell measures 105.5 um by 131.5 um (13873 um2), of which the spiral's IND marker takes 95 um by 95 um. The kit's KLayout DRC deck finds no violation, and the kit's LVS deck matches the 5 devices and 4 ports of the schematic with their sizes. These figures come from `signoff run signoff/dist_amp.toml` on commit 291cac1.

The extraction of the cell is not written yet, because Magic's extraction drops the inductor2. Until it is, the cell has no figure after extraction.
