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
| Lm | inductor2, one turn, w 18 um, s 2.1 um, d 72 um, nr_r 1 | About 150 pH. The octagon is 108 um across on TopMetal2, and the inductor model gives 148 pH for the ring without its leads. A first spiral 6 um wide and 75 um across gave 152 pH, but its TopMetal2 alone would reach a Q of only 9.7 at 20 GHz, which the model refuses. At 18 um the metal Q is 21.8 (see the inductor model notes). |
| R1 | rppd, w 1 um, l 3.6 um, no bends | 1.0 kohm from the kit's expression (260 ohm per square and 70 ohm um at the ends). |
| C1 | cap_cmim, 30 um by 30 um | 1.37 pF (1.5 fF per um2 and 0.19 fF per um of edge), the largest single MIM that the generator draws. With R1 the time constant is 1.4 ns, under the 1.5 ns that each cell's cascode gate may take at wake. |

Note that d is the inner width of the ring, because that is what the kit's LVS deck measures on the drawn spiral (its outer width less two trace widths). The schematic carries the values that the deck reads, and a test draws the spiral, runs the deck on it and compares the two.

## Spiral

The spiral is drawn by magic/inductor2.py with KLayout's Python module and read into Magic as a read-only cell, so that its layers pass through unchanged. Beside the GDS it writes a record of the drawn spiral (build/gds/gain_cell_lm.tcl) with the lead positions and the centre line from LA to LB, which the layout script and the mutual-inductance computation read. Every vertex lies on the 5 nm grid and every edge is at 0, 45 or 90 degrees. The corners are cut as for a regular octagon, and the inner cut is rounded so that the diagonal arms are never narrower than w. The leads leave the ring at the bottom, 2.1 um apart and as wide as the trace, and end on the edge of the IND marker, which lies 10 um outside the ring. The marker also carries the PWell block and the fill blocks of every metal, and the device text 'inductor2' lies inside it.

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

The cell measures 128 um by 164.5 um (21056 um2), of which the spiral's IND marker takes 128 um by 128 um. The kit's KLayout DRC deck finds no violation, and the kit's LVS deck matches the 5 devices and 4 ports of the schematic with their sizes. These figures come from `signoff run signoff/dist_amp.toml` on commit 04e234c.

## Extraction

`make pex` extracts the cell with magic/extract_gain_cell.tcl into build/pex/gain_cell.spice, which signoff simulates as the cell's `extracted` netlist. Magic reads the spiral as a TopMetal2 wire that shorts LA to LB, so the script cuts the ring out of its own copy of the spiral, extracts the rest with wiring and coupling capacitance, and puts the spiral back as one inductor2 with the sizes from the spiral's record. The ring's own capacitance then comes from the inductor model.

Magic writes one transistor for each finger. The kit's model gives such a netlist about 30% more gate capacitance than the same fingers as one device with ng (182 fF against 140 fF for M1 alone in a probe at 0.64 V), so the script merges the fingers of each transistor into one device with ng, as the schematic and the kit's LVS deck have them. Magic's diffusion areas are left out, because it puts a node's whole area on a single finger, and the model works them out from ng as it does for the schematic.

The extraction holds 80 fF of wiring capacitance, and signoff's pex check passes on it (`signoff run signoff/dist_amp.toml` on commit 04e234c).

## Y-parameters

`make bench` runs benches/gain_cell_y.tcl, which biases the cell at tt and 27 C (G at 0.64 V, D at 1.9 V, VCAS at 1.3 V) and prints the drain current, Y21 at 100 MHz, the input capacitance Im(Y11)/omega at 1 GHz and the forward transadmittance Y21 at 10 GHz, with D held at AC ground. VCAS at 1.3 V puts the midpoint at 0.63 V, so M2 sees 1.27 V from drain to source, under the 1.32 V rating. Each view runs in its own folder under build/bench/gain_cell_y.

| Netlist | Drain current | abs(Y21) at 100 MHz | Im(Y11)/omega at 1 GHz | abs(Y21) at 10 GHz | Phase of Y21 at 10 GHz |
|---|---|---|---|---|---|
| schematic | 4.20 mA | 33.64 mS | 183.4 fF | 33.70 mS | -26.0 degrees |
| extraction | 4.20 mA | 33.64 mS | 193.1 fF | 33.22 mS | -29.3 degrees |

The figures come from `make bench` on commit ea20d51, with the spiral model that takes the metal's DC resistance. A test steps G by 10 mV on the schematic and compares the gate charge and the settled drain current step with the bench's input capacitance and its Y21 at 100 MHz. They agree within 5% (183.3 fF and 34.4 mS by the step).

The extraction adds about 10 fF at the input and 3.3 degrees of phase at 10 GHz. Its largest wiring capacitances are 26 fF from M1's drain to ground (lead LB and its via stack), 20 fF from M2's drain to its source and 7 fF on the gate. A gate section of a 30 GHz line can hold at most 212 fF, of which about 180 fF was left for the cell. The schematic already takes 183 fF and the extraction 193 fF, which leaves 19 fF for the gate spiral's own capacitance and the line wiring. A 0.53 nH line spiral of two 10 um turns alone brings about 19 fF by the inductor model, so the sizing tool must narrow M1 or accept a lower line cutoff. Only tt at 27 C was run.
