# Bias cell

The bias cell feeds the four gain cells: it sets VGB, the gate line's bias through RG, so that each cell draws the bias law's current, and VCAS, the cascode bias, from the drain line's DC level. It is drawn from kit devices only (npn13G2, sg13_hv_pmos, sg13_hv_nmos, sg13_lv_nmos and rppd). `friar-ladder schematic -cell bias` writes it from the sizes as xschem/bias.sch, and `make netlist` netlists that with xschem into netlist/bias.spice:

    tclsh bin/friar-ladder schematic -cell bias -sizes build/size/dist_amp.tcl

The schematic places every device on a grid and joins each pin to its net by a label, so it reads as a netlist rather than as a drawing. CI rebuilds both files and holds them to the committed ones. `make layout` draws the cell with magic/bias.tcl and `make pex` extracts it with magic/extract_bias.tcl.

## Ports

| Port | Function |
|---|---|
| VDD | 1.2 V supply of the VGB follower |
| VDL | switched drain-line supply; it feeds the reference, the mirrors and the VCAS source |
| HOLD | high while the enable driver holds the bias off, in the VDDL domain, so it stays high while VDL is down |
| VGB | gate-line bias through RG, bypassed outside the cell with 31.8 pF and held by the enable driver's keeper in sleep |
| VCAS | cascode bias of every cell |
| VLINE | the drain line's DC level, read by the VCAS source |
| VSS | ground |

## Design

**Reference.** A PMOS mirror (P1, P2, each 10 fingers of 10 um by 1 um) forces equal currents into Q1 (12 npn13G2 units in parallel, diode-connected) and Q2 (96 npn13G2 units in parallel, with R1 in their common emitter). R1 then carries the difference of the two base-emitter voltages, VT ln 8, so the core current is VT ln 8 / R1, proportional to absolute temperature and inverse to rppd. The step sizes R1 for 100 uA at 27 C (537.8 ohm, rppd 2 um by 3.87 um). In this arrangement Q1, the side without emitter resistance, is diode-connected, so the loop gain at the operating point is under one and the point is stable; with the pair the other way round the first draft settled either with no current or with Q1 saturated.

The pair is built of unit instances (each Nx = 1) because the kit's npn13G2 model draws an independent 10% emitter-area spread for each instance whatever its Nx, so only the count of instances lowers the spread of ΔVBE (see Mismatch below). At 8.3 uA a unit on Q1's side, ΔVBE is 55.3 mV at tt, nearer VT ln 8 = 53.8 mV than the 58.2 mV of the single Q1 at 100 uA that the cell had before.

**Start-up.** A weak PMOS (P6) lifts node s while the core is off, and N5 (6 um by 0.45 um) then draws current from P1's gate, which turns the mirror on. Once the core runs, N4 (8 um by 1 um), a copy of the core current, pulls s low. P14, a 10 um by 2 um PMOS with its gate on s and the rest on VDL, couples s up as VDL rises at a wake, so the core starts sooner than by P6 alone and VCAS lifts the cascodes' gates while the drain line rises. It draws no current once VDL has settled. The start-up acts on every fall of HOLD and does not depend on VDL rising. An earlier draft that sensed the base node held a second stable point with the start-up half on at ss and 85 C, and sensing the core current does not.

N5's width is a narrow choice. Once the spirals took TopMetal2's temperature coefficient, the drain line at fast_cold rings higher at a wake, and the wake bench at fast_cold gives these figures for M2 of cell 1 and for the wake (ngspice on the wake bench outside signoff, on the netlist of commit ebcfced with N5 and P14 changed):

| N5 | P14 | M2's greatest VDS | Wake |
|---|---|---|---|
| 4 um | none | 1.361 V | 1.6 ns |
| 4 um | 10 um by 2 um | 1.348 V | 1.6 ns |
| 5 um | 10 um by 2 um | 1.329 V | 1.6 ns |
| 6 um | 10 um by 2 um | 1.314 V | 1.6 ns |
| 8 um in two fingers | 10 um by 2 um | 1.284 V | 34.4 ns |
| 20 um in two fingers | 10 um by 2 um | 1.285 V | 60 ns, the whole window |
| 20 um in two fingers | none | 1.329 V | 46.2 ns |

From 8 um on, the start-up overshoots the core after a settled sleep and VGB takes tens of ns to come back, so the output stays more than 1 dB from its gain. The cell is built with 6 um. With N4 at 4 um, P14's coupling left s loosely held while the core ran, the linearity bench at slow_hot ran about nine times slower than without P14 (1.1 ns of its 20 ns a minute against 10 ns, ngspice on signoff's deck outside signoff), and at the crossing slow_cold_high (ss, -40 C, VDD 1.08 V, VDDL 2.2 V) the first wake took 24.4 ns. N4 of 8 um holds s firmly: the linearity bench runs at its old pace, and the wake bench gives M2 1.3195 V and a wake of 1.6 ns at fast_cold, 2.6 ns at tt, 9.4 ns at slow_hot and 2.2 ns at slow_cold_high, where M2 sees 1.428 V (ngspice on the wake bench, the netlist of commit 8072483). The margin at fast_cold is half a mV, and slow_cold_high stays listed with its figure.

**Replica mirror.** P3 (42 fingers) copies the core current into a replica of the gain cell's cascode, M1 and M2 with two of the cell's eighteen 5.5 um fingers each and Lm left out, whose M2 takes VCAS. Each replica finger is a device of its own (MR1_1, MR1_2, MR2_1, MR2_2), because the kit draws the length spread once for each instance, so two one-finger devices spread less in sum than one of two fingers. The replica's drain drives the follower N11 (sg13_lv_nmos, 40 um, from VDD), which sets VGB, so the loop holds the replica at the reference current with M1 at the same VDS as in the cells. N2 sinks five times the core current from VGB. Two diode-connected devices from the replica drain to VGB hold N11's gate within its 1.32 V rating while the replica is still off after a release. The replica's drain sits at VGB plus N11's VGS (about 1.2 V to 1.35 V at the three corners), not at VLINE as the plan asks; the DC bench shows the cell current within 1.4% of the law at the three corners regardless. The drain difference alone made a cell on the line draw 0.87%, 0.38% and 1.26% more at tt, slow_hot and fast_cold than the same cell with its drain at the replica's level (a fifth cascode added to the DC bench for the purpose, ngspice outside signoff on the netlist of commit d41a1f3, before the reference was rebuilt).

The ratio of P3 to P1 carries a trim of 0.958 on the hand calculation's ratio. With the unit pair the core runs about 3% over VT ln 8 / R1, and with the trim P3 has 42 fingers and the three corners lie within 1.4% of the law.

**VCAS source.** A divider of rppd (28.0 um and 189.1 um at 1 um width) takes 0.87 of VLINE; a diode-connected sg13_hv_pmos (P10) lowers it by one VSG, and the follower P11 lifts it back, so VCAS is about 0.87 VLINE less 0.13 V. P5 sources three times the core current into VCAS. Each PMOS of this path sits in its own well, tied to its source. This puts VCAS at 1.48 V, 1.44 V and 1.57 V at tt, slow_hot and fast_cold, inside the feed bench's windows (1.135 V to 2.150 V, 1.035 V to 1.965 V and 1.335 V to 2.085 V).

**Release node.** The follower N11, the sink N2, the replica's gates and the clamp diodes meet at vgi, and vgi reaches VGB through RI (2 kohm of rppd). In sleep the enable driver's keeper holds VGB, and vgi sits at the same level because nothing draws current through RI. At a release the reference starts and the loop settles vgi, while VGB, with its 31.8 pF behind RI, moves only slowly, so the start of the reference does not drag the gate line. RI and VGB's bypass also put a zero in the loop.

**HOLD.** HOLD comes from the enable driver on VDDL's level, so it is high through a sleep while VDL is at ground. An inverter on VDL gives holdb, which is high only while VDL is up. While HOLD is high, N7 and N8 pull the start-up node and the base node down and N16 pulls the sinks' gate ns down at once, and P6 is off. P8 ties P1's gate and P12 ties P11's gate to VDL, so whenever VDL is up under a high HOLD the mirror and the VCAS follower are off. No path runs from VGB or VCAS to ground or into the dead VDL: the hold divider and N9 are gone, P5 feeds VCAS through P13, whose well is VCAS and whose gate is HOLD, and P11 sinks through N13, whose gate is holdb. With P5's drain joined to VCAS as before, a held VCAS would forward-bias P5's drain into its well on VDL.

**The law.** The reference is PTAT alone, and the sizing writes the cell from a law of PTAT alone fitted to the windows of the amplifier's prediction (the sizing notes, Bias law), so the DC bench holds the cell to a PTAT law. The law that those windows want is 53% PTAT and 47% flat, because PTAT alone cannot hold the cold crossings' gain and the hot crossings' power together. The flat share is not built. With the earlier law of 89% PTAT the DC bench put the PTAT cell 3.5% under the law at -40 C and 4.6% over it at 85 C at tt and typical rppd (ngspice on the bench with `.temp` changed, commit 4981808). Three attempts at the flat share were run and not kept, the first two before the reference was rebuilt:

1. An R2 from the base node to ground steepened the slope instead (the core's output rose 1.232 times from 27 C to 85 C with R2 of 100 um by 0.5 um, against 1.200 times with 4000 um by 0.5 um, an R2 that takes almost nothing; op runs of the core alone at tt and typical rppd).
2. A branch that holds a third npn13G2's VBE across an R2 of 1 um by 30 um with a follower and adds that current beside the PTAT copy brought tt and typical rppd within 1.2% from -40 C to 85 C after a trim, but spread the specification corners to -6.1% at slow_hot and +8.2% at fast_cold, because VBE / R2 falls by about 2 mV/K where the law's share is flat.

Why the PTAT cell lands near the law at the specification corners became clearer from the mirror itself: with sense sources added in a copy of the netlist (ngspice on the DC bench outside signoff, netlist of commit d41a1f3), P3 carries 4.465, 4.342 and 4.534 times P1's current at tt, slow_hot and fast_cold against the 4.5 of their widths, because P3's VSD (0.70 V, 0.41 V and 0.99 V) differs from P1's (0.86 V, 0.90 V and 0.82 V). That drain-voltage error of the mirror runs the other way from the law's flat share at slow_hot and fast_cold, which is why attempt 2, once it corrected the temperature slope, spread those corners. A share flat in temperature needs a sum of a PTAT and a CTAT current whose slopes cancel in the flat part. A third attempt, run on the schematic and not built into the tool, does that beside the rebuilt reference:

3. An amplifier of two sg13_lv_nmos (10 um by 1 um, on a 20 uA tail copied from the core) holds node x at Q1's base voltage, and the sg13_hv_pmos P20 (10 fingers of 10 um by 1 um) that drives x feeds an rppd of 1 um by 71.8 um from x to ground, so it carries VBE / R, about 40 uA at 27 C. P21, on P20's gate, adds 37 fingers of that current into the replica's drain beside P3, which is cut to 27 fingers, and a PMOS on holdb pulls the common gate to VDL while HOLD is high. With the DC bench's law set to the wanted 53% PTAT and I0 = 3.856 mA, the cell lay within -0.19%, -0.56% and -0.22% of the law at tt, slow_hot and fast_cold, within -0.68% and +0.46% at tt at -40 C and 85 C, and within -1.99% to +1.04% at slow_cold, fast_hot_low, ss_bcs, ff_wcs, slow_cold_high and slow_hot_high (`signoff sim` of bias_dc at the corners and with `--at temp`, and the sizing's bench runner at the crossings, on the netlist of commit 47def8c with the branch added). The bias from VDL rose to 1.44 mA at fast_hot_low and 1.41 mA at ss_bcs, and 300 mismatch samples at tt spread the cell 3.65%. The release bench settled VGB in 36.9 ns to 57.3 ns at tt and 35.5 ns to 44.6 ns at fast_cold, and at slow_hot ngspice had not finished the release run after more than ten minutes and was stopped, so the branch needs a compensated amplifier before it can replace the PTAT cell. The step's fingers were found by hand from two sweeps of P3 and P21, and neither the tool, the layout nor the sizing's built law carries it yet.

## Layout

magic/bias.tcl reads the device sizes from netlist/bias.spice and draws every MOS and rppd with the kit's Magic generators and every npn13G2 with the kit's KLayout PCell (through `klayout -b` on a script it writes in its build folder), because the kit's DRC deck refuses what Magic's npn13G2 generator writes. On the left the devices stand in rows, from the bottom: the rppd resistors, the thin-oxide NMOS (with the four replica devices side by side, each its own gate), the thick-oxide NMOS and the small PMOS (P10, P11 and P13 each in a well of their own). The npn13G2 array stands right of these rows, and the mirror PMOS run along the top above both. A routing channel lies above each row and above the array, with a Metal3 track for each net and Metal2 stubs to the devices, and Metal4 trunks at the left edge join the channels and carry the seven port labels. RB is drawn as eight segments in series, and R1, RA and RI as one each. A 1 um p+ ring on Metal1 round the cell is VSS. The cell is 186.61 um by 133.22 um (24879 um2 by signoff's measure of the GDS), and the mirror row, the widest, sets its width.

The array is 12 rows by 9 columns, the shape nearest to a square. Every row and every column holds one Q1 unit, the Q1 units stand in pairs mirrored through the array's centre, and the script stops unless the Q1 and Q2 centroids both lie at that centre. The build log prints the pattern, top row first:

    2 2 2 2 2 2 2 1 2
    2 2 2 1 2 2 2 2 2
    2 2 2 2 2 2 2 2 1
    2 2 2 2 1 2 2 2 2
    2 1 2 2 2 2 2 2 2
    2 2 2 2 2 2 1 2 2
    2 2 1 2 2 2 2 2 2
    2 2 2 2 2 2 2 1 2
    2 2 2 2 1 2 2 2 2
    1 2 2 2 2 2 2 2 2
    2 2 2 2 2 1 2 2 2
    2 1 2 2 2 2 2 2 2

Each column's collector, base and emitter lines run on Metal2 in the 4.9 um gap beside it. No dummy npn13G2 is drawn, because the kit's DRC deck has no dummy rule for it. The script stops if the unit counts are not in the ratio 1 to 8 or a unit is not an Nx = 1 npn13G2 on VSS.

magic/extract_bias.tcl extracts a copy of the views, merges the MOS fingers of each device into one device with ng and keeps parallel devices such as MR1_1 and MR1_2 apart by reading each finger's use from a second, hierarchical netlist of the same views, and writes each npn13G2 back with its emitter net, which Magic's extraction leaves unconnected. P13, whose well is on its drain (VCAS), is written with drain and source exchanged, which LVS accepts because the device is symmetric. Only the npn array is common-centroid. The PMOS mirrors stand side by side, and the npn13G2 devices' own p+ rings carry no contacts and reach VSS through the substrate, which DRC and LVS accept.

## Bench results

The benches are in signoff's deck form and are declared in signoff/dist_amp.toml. In `signoff run signoff/dist_amp.toml` on commit 6b6441c, DRC passes, LVS matches 141 devices and the 7 ports in their order, and pex finds 1149 fF and no resistors of wiring. On that extraction the three rows of the cell are met: the cell current within 3% of the law (+0.32%, -0.53% and -1.07% at tt, slow_hot and fast_cold), the bias from VDL under 1.3 mA (1.147, 1.206 and 1.025 mA) and VCAS under 1.32 V while HOLD is high (1.191, 1.072 and 1.310 V). On the extraction the release times are 10.3 ns to 63.9 ns for VGB and 8.1 ns to 42.6 ns for VCAS over the three corners and holds, against 7.4 ns to 26.8 ns and 8.0 ns to 26.8 ns for the single pair and the shorter mirror of commit d41a1f3: the 108 npn13G2 units load the base and collector nodes and the 1 um mirror loads c1, so the start-up takes longer. Two start-ups of 8 um and 16 um in place of N5's 4 um made it no faster at every corner (ngspice on the release bench outside signoff, commit 6b6441c with N5 changed). signoff notes that on the extraction both benches reach their operating point only through ngspice's transient fallback, which Operating points below explains. The release times and the mismatch spread are not met and have no rows; their figures stand in the bias cell's row of signoff/pending.

benches/bias_dc.sp feeds four cascodes of the sizing's 99 um on a drain line with RD beside the 16.1 nH choke, and works out the law's current at the corner from the temperature and a probe rppd. It prints cell 1's error against the law (cell_err_pct) and that of the four cells together (cells_err_pct). On the schematic (`signoff sim signoff/dist_amp.toml bias_dc --corner CORNER --schematic` on commit 6b6441c):

| Corner | Cell current | Law | Error | Four cells | VGB | VCAS | VLINE | ΔVBE | Bias from VDL | Bias from VDD |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.025 mA | 4.037 mA | -0.29% | +0.01% | 0.640 V | 1.487 V | 1.789 V | 55.3 mV | 1.122 mA | 0.488 mA |
| slow_hot | 4.322 mA | 4.339 mA | -0.39% | -0.18% | 0.686 V | 1.442 V | 1.571 V | 66.5 mV | 1.187 mA | 0.516 mA |
| fast_cold | 3.465 mA | 3.509 mA | -1.26% | -0.83% | 0.594 V | 1.588 V | 2.021 V | 42.6 mV | 0.998 mA | 0.423 mA |

The headroom of the replica and the cell at slow_hot: P3 0.42 V, replica M1 0.69 V and M2 0.64 V, cell M1 0.70 V and M2 0.87 V of VDS. At fast_cold the replica's M2 has 0.27 V.

benches/bias_release.sp holds HOLD high for 1 us, 50 ns and 5 ns with VDL up throughout, and times VGB (with its 10 pF cap_cmim) and VCAS from each fall of HOLD into 1% of their final values. Up to commit 5e37140 the bench held VLINE at a fixed level and loaded VCAS with the four cascode gates alone (each 1032 ohm and a 30 um cap_cmim); these are its figures:

| Corner | VGB settles | VCAS settles | VCAS while HOLD is high |
|---|---|---|---|
| tt | 6.9 ns to 8.5 ns | 4.6 ns to 15.4 ns | 1.20 V |
| slow_hot | 5.5 ns to 9.8 ns | 11.1 ns to 18.6 ns | 1.08 V |
| fast_cold | 7.4 ns to 7.9 ns | 3.7 ns to 8.8 ns | 1.32 V |

Each row misses the wake budget's 6 ns somewhere. Three sizings were run:

1. N5 of 1 um by 2 um and PMOS fingers of 10 um: the start-up took about 15 ns to pull the mirror's gate, whose PMOS gates come to several pF, and VGB and VCAS settled in 14 ns to 57 ns (commit 70ce2e1).
2. N5 of 4 um by 0.45 um and fingers of 5 um, the table above.
3. As 2 with N5 of 8 um and a VGB sink of eight core currents in place of five: 5.5 ns to 19.5 ns, no better, because the stronger start-up overshoots (ngspice on the bench outside signoff, commit 4981808 with those two devices changed).

On the extraction the release took longer: VGB 7.3 ns to 13.4 ns and VCAS 10.6 ns to 27.0 ns (`signoff run`, commit 43e9783, with the first bench). Since commit d29f35a the bench stands four cascodes of 99 um on the drain line with RD and the choke, and VLINE reads that line, which rises towards VDL while the cells are held off and falls as they wake. With that bench and the hold level of 0.595 VDL, on the schematic (ngspice on the bench outside signoff, on the netlist of commit d41a1f3), VGB settles in 7.0 ns to 9.0 ns, 5.6 ns to 10.2 ns and 7.8 ns to 8.4 ns at tt, slow_hot and fast_cold, and VCAS in 9.3 ns to 15.9 ns, 15.3 ns to 19.6 ns and 4.1 ns to 11.4 ns. The bench also prints the greatest voltages of cell 1's devices over the holds and releases, and `make check` runs it at fast_cold with benches/bias_release_records.tcl and holds them to the voltage check: M1's VDS reaches 1.304 V while the cell is held off (its drain is M2's source, about VCAS less a threshold) and M2's VDS 1.306 V as the line rings to 2.27 V at a release, both under the 1.32 V rating by 14 mV or more.

With the rebuilt reference (`signoff sim signoff/dist_amp.toml bias_release --corner CORNER --schematic` on commit 6b6441c) VGB settles in 23.4 ns to 36.8 ns, 35.6 ns to 47.4 ns and 11.5 ns to 20.7 ns at tt, slow_hot and fast_cold, and VCAS in 13.6 ns to 34.5 ns, 20.9 ns to 41.6 ns and 7.5 ns to 22.4 ns, and `make check` reads M2's VDS at 1.305 V at fast_cold.

Since the enable driver was built, the release bench runs through it: EN drives the driver, whose header switches VDL and whose HOLD releases the cell, and its keepers hold VGB and VCAS while HOLD is high. VGB carries the amplifier's 31.8 pF and VDL its six 70 um cap_cmim. The settling times now run from each rise of EN, and a time of 0 means that the node never left 1% of its final value, because the keeper held it there. On the schematic (`signoff sim signoff/dist_amp.toml bias_release --schematic`, commit 8072483) VGB settles in 0 ns to 35.5 ns, 0 ns and 0 ns to 60.7 ns at tt, slow_hot and fast_cold, the slow cases being a slow drift from the keeper's level to the loop's through RI and the bypass, and VCAS in 11.1 ns to 15.6 ns, 12.7 ns to 26.7 ns and 14.3 ns to 35.1 ns from the keeper's level up to its working level. VCAS while HOLD is high is the keeper's, 1.174 V, 1.078 V and 1.266 V. The bench's stand-in line puts 1.306 V, 1.283 V and 1.370 V across M2, which the voltage check does not read (the enable driver notes). The amplifier's wake does not wait for these settlings, because the keepers hold both biases close enough for the output to lie within 1 dB (the enable driver notes).

The release bench limits ngspice's transient step to 200 ps. Without a limit of its own, ngspice holds the step to the 20 ps print step through the whole microsecond of sleep, and one corner on the extracted cells took 12 min on one core. On signoff's deck of the extraction at tt (commit f43034b, ngspice outside signoff) the limit of 200 ps cut the run to 1.5 min, moved M2's greatest VDS from 1.456 V to 1.460 V and the slowest settling time from 27.33 ns to 27.52 ns, and a limit of 100 ps gave 1.459 V and 27.51 ns in 2.8 min.

VCAS stays at or under 1.32 V while HOLD is high at every corner, and the start-up restarts the reference after each hold without VDL rising. VCAS rises from its hold level after each release, a step that is largest at slow_hot where VDL is 1.8 V, and P5's 0.3 mA is its only pull-up; this is read from the circuit, not isolated by a run.

## Operating points

Both decks carry a .nodeset, the starting guess of ngspice's operating point, which the tool works out from the sizes. The DC bench's guess is its settled state at tt. VDL and the drain line lie below the 2.0 V supply by the cells' current at the law's 27 C value through the header and the feed, VGB is M1's VGS at tt, and VCAS is the divider's tap less the level-shift current through the divider. The release bench's guess is the state with EN low that the release starts from. The driver's logic sits at its rails, HOLD at VDDL, VDL and the line at ground, VGB at M1's VGS and VCAS at the VCAS keeper's level, so the bench still starts from the off state and shows the start-up. Guesses for the reference's inner nodes as well sent more of the bias DC records' cases back to gmin stepping, so the guesses are kept to these few nodes.

On the schematic, ngspice now finds the operating point of both benches directly at tt and fast_cold, where it stepped gmin before. At slow_hot it still steps gmin, because at 85 C the kit's npn13G2 model returns NaN on its first iteration whatever the guess. A lone diode-connected npn13G2 at 8 uA does the same at 65 C and above, though not at 60 C (ngspice outside signoff). No run on the schematic fell back to a transient operating point, with or without the guess. Of the 83 cases of the bias DC records (`make`), 41 find their point directly against 10 before, and the other 42, among them all 28 at 85 C, step gmin.

The guess leaves the figures as they were. At all three corners (`signoff sim signoff/dist_amp.toml BENCH --schematic --corner CORNER`, commit d3c7301 before and bc64a95 after), the cell current, the law, the bias from VDL, VGB and VCAS of the DC bench and every settling time and hold level of the release bench are unchanged to signoff's printed digits. Only five inner voltages of the DC bench at tt (cells_err_pct, both VDS of the replica, cell 1's M1 VDS and M2 VGD) move by one in their fifth digit, and six VDL currents of the records by one in theirs, within ngspice's default tolerance. With `.option reltol=1e-5` added, the DC bench at tt still finds its point directly and gives the earlier figures to signoff's printed digits (ngspice outside signoff on signoff's deck of commit bc64a95).

On the extraction the transient fallback remains, and its cause lies in the extraction, not in the guess. Through it the DC bench's figures at the three corners and the release bench's at tt are the same as before the guess (`signoff sim` without `--schematic`, the same commits). Magic extracts the body of each rppd (R1, RA, RI and the eight segments of RB) as a net of its own, such as rb_3/a_n100_n2364#, that carries only wiring capacitance, so every DC method of ngspice meets a singular matrix there and only the transient method, in which the capacitors conduct, gets through. With `.option rshunt=1e15` added to copies of signoff's extracted DC decks (ngspice outside signoff, commit bc64a95), the point was found directly at tt and fast_cold and by gmin stepping at slow_hot, as on the schematic. The fallback does not settle the point fully. The shunted decks read the cell current at -1.272%, -1.374% and -2.223% of the law and the bias from VDL at 1.073, 1.103 and 0.944 mA at tt, slow_hot and fast_cold, against -1.317%, -1.384% and -2.255% and 1.096, 1.083 and 0.969 mA through the fallback.

## Mismatch

The spread of the cell current over the kit's mismatch samples sets how much power the amplifier must keep in hand, so the reference was rebuilt for it. Every figure here is the sigma of the DC bench's cell_err_pct at tt from `signoff sim signoff/dist_amp.toml bias_dc --corner tt --schematic --samples N`, and a group's share is found by switching the kit's mismatch off (its `mm_ok=0` instance parameter) on every other device of copies of netlist/bias.spice and benches/bias_dc.sp.

With the reference of commit 7745105 (one Q1 against eight Q2, P1 to P5 at 0.5 um, the replica as two devices of two fingers), ten samples gave these shares:

| Mismatch on only in | Sigma over ten samples |
|---|---|
| every device | 6.15% |
| the npn13G2 pair | 4.89% |
| the replica MR1 and MR2 | 3.83% |
| P1 and P2 | 1.48% |
| P3 | 0.71% |
| R1 | 0.33% |
| N11, and P4 with N1 and N2 | 0.02% or less |
| the VCAS source and P5 | under 0.01% |

Design review B5 left 1.4% unexplained with the pair, the replica and P1 to P5 free of mismatch. Switching the four cascodes of the bench off as well brought that 1.43% down to 0.31%, and R1 the rest of the way to 0.06%, so the floor is the M1 of the cell that the bench reads against the replica. That M1 is the gain cell's own device, one instance of 18 fingers, whose length spread the kit draws once.

The reference was then rebuilt in three steps on copies of that netlist, each judged by its group's share over 300 samples, because the whole cell's sigma over 300 samples moved by up to 0.4 points between netlists that differ only in their instance count (each draws a different stream):

| Step | Group | Share before | Share after |
|---|---|---|---|
| 1. the pair as 12 npn13G2 units against 96 | the npn13G2 pair | 5.1% by the model's law | 1.41% |
| 2. each replica finger a device of its own | the replica | 3.06% | 2.50% |
| 3. P1 to P5 at 1 um with 10 um fingers (four times the area) | P1 to P5 | 1.83% | 0.80% |

The pair's spread follows the model's law, 10% times the square root of 1/n1 + 1/n2 over ln 8, which is 5.1% for 1 against 8 and 1.47% for 12 against 96. Two further steps were run and not kept: 24 units against 192 gave 3.38% for the whole cell against 3.79% with 12 against 96, for twice the array's area, and a replica of three one-finger devices (a ratio of 6) gave 3.75% while drawing 1.36 mA from VDL at tt, over the 1.3 mA of the bias_vdl_current row.

On the netlist of commit 6b6441c the shares over 300 samples are:

| Mismatch on only in | Sigma over 300 samples |
|---|---|
| every device | 3.85% |
| the replica | 2.57% |
| the M1 of the cell read (the bench's own device) | 1.73% |
| the npn13G2 pair | 1.47% |
| P1 to P5 | 0.82% |
| R1 | 0.61% |
| every other device of the cell and the bench | 0.05% |

Ten samples put the cell from -5.70% to +2.01% of the law (sigma 2.55%), and the four cells together from -3.74% to +3.05% (cells_err_pct, sigma 2.36%); over 300 samples the four cells together spread 3.50%. The cell current is therefore not within 3% over ten samples, so signoff/dist_amp.toml has no mismatch row for it, and the figure stands in the bias cell's row of signoff/pending.

A sigma of 1.8% for the cell current is out of reach with this replica and this gain cell. The cell's own M1 (1.73%) and the replica (2.57%) give 3.1% together with a perfect reference. The replica's share is mostly its threshold spread, which falls only with its area, and at the cell's current density its area sets its current: a share near 0.6% would take about 17 times its area and so about 17 times its 0.45 mA from VDL. The spread that matters for power is that of the four cells together, because each cell's own M1 spreads on its own. The sizing therefore keeps three spreads of the four cells' power (3 times 3.50%) in hand under the power row wherever that is more than its 2 mW, which lowers the built law from 4.133 mA to 4.037 mA at 27 C (the sizing notes, Bias law). With that, ten samples at tt put the amplifier's power from 33.9 mW to 37.5 mW and its mid-band S21 from 9.69 dB to 10.30 dB (`signoff sim signoff/dist_amp.toml power --corner tt --schematic --samples 10` and the same with sparam, commit 6b6441c).

## Supply crossings

The two benches were run outside CI on the schematic at two supply crossings, VDD 1.08 V with VDL 2.2 V and VDD 1.32 V with VDL 1.8 V, at ss and ff and at -40 C and 85 C, with typical rppd and capacitors (ngspice on the decks of commit d29f35a and the netlist of commit d41a1f3, with the kit's sections and `.temp` set by a script; the DC bench's law takes typical rppd at the bench's temperature):

| Process, temperature | VDD, VDL | Cell against the law | Bias from VDL | VCAS | VCAS in hold | Greatest M2 VDS | VGB settles | VCAS settles |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 1.08 V, 2.2 V | -3.05% | 0.954 mA | 1.596 V | 1.309 V | 1.388 V | 7.3 ns to 8.9 ns | 6.5 ns to 13.4 ns |
| ss, -40 C | 1.32 V, 1.8 V | -7.00% | 0.904 mA | 1.368 V | 1.071 V | 1.219 V | 7.3 ns to 9.6 ns | 13.2 ns to 17.4 ns |
| ss, 85 C | 1.08 V, 2.2 V | +4.85% | 1.422 mA | 1.644 V | 1.309 V | 1.322 V | 6.9 ns to 9.0 ns | 10.9 ns to 16.8 ns |
| ss, 85 C | 1.32 V, 1.8 V | +0.05% | 1.345 mA | 1.453 V | 1.071 V | 1.156 V | 6.7 ns to 9.5 ns | 13.5 ns to 17.5 ns |
| ff, -40 C | 1.08 V, 2.2 V | -0.46% | 0.977 mA | 1.571 V | 1.309 V | 1.303 V | 7.6 ns to 8.8 ns | 4.3 ns to 13.9 ns |
| ff, -40 C | 1.32 V, 1.8 V | -3.96% | 0.928 mA | 1.302 V | 1.071 V | 1.130 V | 8.0 ns to 9.3 ns | 4.8 ns to 15.3 ns |
| ff, 85 C | 1.08 V, 2.2 V | +7.90% | 1.451 mA | 1.584 V | 1.309 V | 1.222 V | 7.5 ns to 8.7 ns | 7.5 ns to 14.1 ns |
| ff, 85 C | 1.32 V, 1.8 V | +4.22% | 1.392 mA | 1.368 V | 1.071 V | 1.049 V | 5.5 ns to 9.1 ns | 9.4 ns to 17.0 ns |

At the crossings the cell current strays up to 7.9% from the law, mostly because the PTAT reference does not carry the law's flat share (-3.5% and +4.6% at tt across temperature alone) and in part because the replica's drain does not follow VLINE (about 1% at the corners), and the bias from VDL passes the 1.3 mA of the budget at 85 C. VCAS stays under 1.32 V while HOLD is high at every crossing, but with VDL at 2.2 V and ss transistors M2 of a held cell still sees 1.388 V at -40 C and 1.322 V at 85 C across drain and source, over its 1.32 V rating (design review R8): a VCAS of 1.32 V or less cannot lift a cold ss M2's source far enough while the line is at VDL. With VCAS tied to VDD, as first drawn, the first of these was 1.60 V.

## Tests

tests/biascell.test holds the sizes to hand calculations (the 1/9 replica, R1 of 537.8 ohm, P3's trimmed fingers, the 12 and 96 npn13G2 units and the four one-finger replica devices, rppd length just at and under its least), refuses sizes without a law or with an odd finger count and an unknown cell, holds the committed netlist's devices, nets and sizes to the tool's own, and runs the DC bench at tt in ngspice: ΔVBE within 15% of VT ln 8, the cell within 3% of the law, the bias from VDL under 1.3 mA, and the draws from VDL and VDD within 2% of the figures that the sizing's power budget takes at 27 C. It also holds that a bench run outside signoff takes the MOS, resistor, capacitor and npn13G2 sections of the locked corners. The two decks' .nodeset cards are held to the sizes by hand and must name only nets of their deck, a garbled or missing card fails, and the DC bench at tt must find its operating point without stepping gmin. The records themselves are judged by `make check`, whose voltage invariant has its own tests.

## Not done

- Rows for the release times and for the cell current over mismatch samples, which are not met.
- The DC bench on the extraction runs in `signoff run` at the three corners only, without mismatch.
- The flat share of the law; the cell is PTAT alone, the windows still want 49% flat, and attempt 3 above holds it on the schematic but is not built.
- Release within 6 ns; the figures above miss it by up to ten times (63.9 ns on the extraction at slow_hot, 53.0 ns for VGB on the schematic at fast_cold with the keepers), although the keepers keep the wake within its row.
- The cell current within 3% over ten mismatch samples; the analysis under Mismatch shows 1.8% out of reach while the cell's own M1 and the replica spread as they do.
- M2 within its rating at ss with VDDL 2.2 V and VDD 1.08 V over the rising edge of EN (1.394 V at -40 C and 1.348 V at 85 C on the wake bench, the enable driver notes); with the keepers the cells conduct in sleep, so no held M2 sees VDL, but the line steps up before VCAS.
- The replica's drain is not held at VLINE.
- An operating point on the extraction without the transient fallback, which needs the extraction to put the rppd bodies' capacitance on nets with a DC path.
