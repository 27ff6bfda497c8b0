# Gain cell

The gain cell is a cascode of two sg13_lv_nmos devices with a peaking inductor Lm between them. The common-source device M1 takes the gate-line tap on G, and the common-gate device M2 drives the drain-line tap on D. Lm connects M1's drain to M2's source and resonates with the capacitance of that midpoint near the band edge. M2's gate is fed from VCAS through R1 and held at AC ground by its own bypass C1.

| Port | Function |
|---|---|
| G | gate-line tap, M1's gate |
| D | drain-line tap, M2's drain |
| VCAS | cascode bias |
| VSS | ground, sources, bodies, guard ring and substrate |

## Sizes

Every view of the cell is written from the sizing (build/size/dist_amp.tcl, written by `make size`). `make xschem/gain_cell.sch` runs `tclsh bin/friar-ladder schematic -cell gain_cell`, which draws the schematic through lib/ladder/gaincell.tcl, and `make netlist` netlists it with xschem into netlist/gain_cell.spice. The layout takes its sizes from that netlist. Note that the schematic is overwritten on every run, so a size must be changed in the sizing and never by hand.

| Device | Size | Sizing |
|---|---|---|
| M1 | sg13_lv_nmos, W 99 um (18 fingers of 5.5 um), L 0.13 um | The widest M1 in fingers of 5.5 um whose gate section stays under the cutoff's capacitance, which is also the count of least current by the prediction (Cg 199.3 fF against 212.2 fF). It is sized for 4.03 mA at tt at a VGS of 0.649 V, the current of a constant-gm bias that meets the gain row at slow_hot by the prediction, and the bias law then sets the current of each corner (the sizing report). |
| M2 | sg13_lv_nmos, W 99 um (18 fingers of 5.5 um), L 0.13 um | As wide as M1, so that M2's source presents about 1/gm to Lm and its drain capacitance stays near M1's. |
| Lm | inductor2, one turn, w 17 um, s 2.1 um, d 73.15 um, nr_r 1 | 151.7 pH against 168.9 fF at the midpoint, which resonate at 30 GHz. The octagon is 107.15 um across on TopMetal2 and reaches a metal Q of 21.1. |
| R1 | rppd, w 1 um, l 3.7 um, no bends | 1032 ohm from the kit's expression (260 ohm per square and 70 ohm um at the ends). |
| C1 | cap_cmim, 30 um by 30 um | 1.35 pF (1.5 fF per um2 and 40 aF per um of edge, as the kit's model has them), the largest single MIM that the generator draws. With R1 the time constant is 1.40 ns, under the 1.5 ns that each cell's cascode gate may take at wake. |

Note that d is the inner width of the ring, because that is what the kit's LVS deck measures on the drawn spiral (its outer width less two trace widths). The schematic carries the values that the deck reads, and a test draws the spiral, runs the deck on it and compares the two.

## Spiral

The spiral is drawn by magic/inductor2.py with KLayout's Python module from the arguments in LM_ARGS of the Makefile. These are read from XLm of netlist/gain_cell.spice when the spiral is drawn, with the outer width taken as d plus two trace widths. The spiral is read into Magic as a read-only cell, so that its layers pass through unchanged. Beside the GDS it writes a record of the drawn spiral (build/gds/gain_cell_lm.tcl) with the lead positions and the centre line from LA to LB, which the layout script and the mutual-inductance computation read. Every vertex lies on the 5 nm grid and every edge is at 0, 45 or 90 degrees. The corners are cut as for a regular octagon, and the inner cut is rounded so that the diagonal arms are never narrower than w. The leads leave the ring at the bottom, 2.1 um apart and as wide as the trace, and end on the edge of the IND marker, which lies 10 um outside the ring. The marker also carries the PWell block and the fill blocks of every metal, and the device text 'inductor2' lies inside it.

Only one turn is drawn today. A spiral of more turns needs a TopMetal1 underpass, and the generator refuses it.

## Layout

The layout is drawn by magic/gain_cell.tcl, which Magic runs in batch (`make layout`). The script reads the sizes of M1, M2, R1 and C1 from netlist/gain_cell.spice and stops if a device, model or net differs from the wiring that it draws, or if the spiral's record does not match the netlist's Lm. The transistors, R1 and C1 come from the kit's Magic generators, and the spiral is read in as a read-only cell. A last step (magic/finish_gds.py) adds the EXTBlock layer over the resistor body, because Magic's rppd leaves it out and the kit's DRC deck asks for it.

The spiral sits at the top with its leads pointing down. M2 is placed under lead LA and M1 under lead LB, so each lead drops straight onto a via stack from TopMetal2 to the device's metal2 drain or source bus. R1 sits beside M2, and a ptap ring on metal1 encloses M1, M2 and R1 and carries VSS. C1 lies to the left of the ring, with its top plate strapped on TopMetal1 to the cascode gate stack and its bottom plate tied to the ring. The ring, R1 and C1 keep their distances to the edges of the transistors, so the floor plan follows the finger count.

| Port | Layer | Place |
|---|---|---|
| G | metal2 | right of the guard ring, level with M1's gate bar |
| D | metal2 | below the guard ring, under M2 |
| VCAS | metal2 | below the guard ring, under R1 |
| VSS | metal1 | guard ring, below M1 |

The cell measures 128.81 um by 165.31 um (21294 um2), of which the spiral's IND marker takes 128.81 um by 128.81 um. The kit's KLayout DRC deck finds no violation, and the kit's LVS deck matches the 5 devices and 4 ports of the schematic with their sizes. These figures come from `signoff run signoff/dist_amp.toml --only drc,lvs,pex` on the working tree on top of commit 4fb9969.

## Extraction

`make pex` extracts the cell with magic/extract_gain_cell.tcl into build/pex/gain_cell.spice, which signoff simulates as the cell's `extracted` netlist. Magic reads the spiral as a TopMetal2 wire that shorts LA to LB, so the script cuts the ring out of its own copy of the spiral, extracts the rest with wiring and coupling capacitance, and puts the spiral back as one inductor2 with the sizes from the spiral's record. The ring's own capacitance then comes from the inductor model.

Magic writes one transistor for each finger. The kit's model gives such a netlist about 30% more gate capacitance than the same fingers as one device with ng (163 fF against 125 fF for M1 alone in a probe at 0.64 V on the gate and 0.63 V on the drain), so the script merges the fingers of each transistor into one device with ng, as the schematic and the kit's LVS deck have them. Magic's diffusion areas are left out, because it puts a node's whole area on a single finger, and the model works them out from ng as it does for the schematic.

The extraction holds 74 fF of wiring capacitance, and signoff's pex check passes on it (the same run as above).

## Y-parameters

`make bench` runs benches/gain_cell_y.tcl, which biases the cell at tt and 27 C (G at 0.64 V, D at 1.9 V, VCAS at 1.3 V) and prints the drain current, Y21 at 100 MHz, the input capacitance Im(Y11)/omega at 1 GHz and the forward transadmittance Y21 at 10 GHz, with D held at AC ground. VCAS at 1.3 V puts the midpoint at 0.63 V, so M2 sees 1.27 V from drain to source, under the 1.32 V rating. Each view runs in its own folder under build/bench/gain_cell_y.

| Netlist | Drain current | abs(Y21) at 100 MHz | Im(Y11)/omega at 1 GHz | abs(Y21) at 10 GHz | Phase of Y21 at 10 GHz |
|---|---|---|---|---|---|
| schematic | 3.78 mA | 30.28 mS | 165.2 fF | 30.22 mS | -26.1 degrees |
| extraction | 3.78 mA | 30.28 mS | 173.9 fF | 29.71 mS | -29.6 degrees |

The figures come from `make bench` on the working tree on top of commit 4fb9969. The bench holds G at 0.64 V, under the sizing's VGS of 0.666 V, so the cell draws 3.78 mA rather than the sizing's 4.60 mA. A test steps G by 10 mV on the schematic and compares the gate charge and the settled drain current step with the bench's input capacitance and its Y21 at 100 MHz. They agree within 5% (164.2 fF and 31.1 mS by the step).

The extraction adds about 9 fF at the input and 3.5 degrees of phase at 10 GHz. Its largest wiring capacitances are 24 fF from M1's drain to ground (lead LB and its via stack), 18 fF from M2's drain to its source and 7 fF on the gate. The sizing counts 169.2 fF for M1 in a gate section of 197.9 fF, beside the line spiral's 18.7 fF and 10 fF of tap wiring. With the extraction's 173.9 fF in place of M1's share, the section comes to 202.6 fF, which is still under the limit of 212.2 fF. Only tt at 27 C was run. The bench was not run again on the sizes of commit 7c025d3, which size M1 at 4.03 mA with a 17 um Lm and count 168.0 fF for M1 beside a line spiral of 21.3 fF. The same 8.7 fF of extraction would bring that section to 208.0 fF, still under the limit.
