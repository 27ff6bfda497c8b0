# Bias cell

The bias cell feeds the four gain cells: it sets VGB, the gate line's bias through RG, so that each cell draws the bias law's current, and VCAS, the cascode bias, from the drain line's DC level. It is drawn from kit devices only (npn13G2, sg13_hv_pmos, sg13_hv_nmos, sg13_lv_nmos and rppd). `friar-ladder schematic -cell bias` writes it from the sizes as xschem/bias.sch, and `make netlist` netlists that with xschem into netlist/bias.spice:

    tclsh bin/friar-ladder schematic -cell bias -sizes build/size/dist_amp.tcl

The schematic places every device on a grid and joins each pin to its net by a label, so it reads as a netlist rather than as a drawing. CI rebuilds both files and holds them to the committed ones. `make layout` draws the cell with magic/bias.tcl and `make pex` extracts it with magic/extract_bias.tcl.

## Ports

| Port | Function |
|---|---|
| VDD | 1.2 V supply of the VGB follower |
| VDL | switched drain-line supply; it feeds the reference, the mirrors and the VCAS source |
| HOLD | high while the enable driver holds the bias off, in the VDL domain |
| VGB | gate-line bias through RG, bypassed outside the cell with about 10 pF |
| VCAS | cascode bias of every cell |
| VLINE | the drain line's DC level, read by the VCAS source |
| VSS | ground |

## Design

**Reference.** A PMOS mirror (P1, P2, each 10 fingers of 5 um by 0.5 um) forces equal currents into Q1 (one npn13G2, diode-connected) and Q2 (eight npn13G2 in parallel, with R1 in their emitters). R1 then carries the difference of the two base-emitter voltages, VT ln 8, so the core current is VT ln 8 / R1, proportional to absolute temperature and inverse to rppd. The step sizes R1 for 100 uA at 27 C (537.8 ohm, rppd 2 um by 3.87 um). In this arrangement Q1, the device without emitter resistance, is diode-connected, so the loop gain at the operating point is under one and the point is stable; with the pair the other way round the first draft settled either with no current or with Q1 saturated.

**Start-up.** A weak PMOS (P6) lifts node s while the core is off, and N5 (4 um by 0.45 um) then draws current from P1's gate, which turns the mirror on. Once the core runs, N4, a copy of the core current, pulls s low. An earlier draft that sensed the base node held a second stable point with the start-up half on at ss and 85 C; sensing the core current does not. The start-up acts on every fall of HOLD and does not depend on VDL rising.

**Replica mirror.** P3 (45 fingers) copies the core current into a replica of the gain cell's cascode, M1 and M2 with two of the cell's eighteen 5.5 um fingers each and Lm left out, whose M2 takes VCAS. The replica's drain drives the follower N11 (sg13_lv_nmos, 40 um, from VDD), which sets VGB, so the loop holds the replica at the reference current with M1 at the same VDS as in the cells. N2 sinks five times the core current from VGB. Two diode-connected devices from the replica drain to VGB hold N11's gate within its 1.32 V rating while the replica is still off after a release. The replica's drain sits at VGB plus N11's VGS (about 1.2 V to 1.35 V at the three corners in op runs of the cell before the trim below), not at VLINE as the plan asks; the DC bench shows the cell current within 1.2% of the law at the three corners regardless. The drain difference alone makes a cell on the line draw 0.87%, 0.38% and 1.26% more at tt, slow_hot and fast_cold than the same cell with its drain at the replica's level (a fifth cascode added to the DC bench for the purpose, ngspice outside signoff on the netlist of commit d41a1f3).

The ratio of P3 to P1 carries a trim of 0.93 on the hand calculation's ratio. With the hand ratio the DC bench put the cell 9.0% over the sizing's current at tt (a core current about 8% over VT ln 8 / R1, with ΔVBE 58.4 mV against 53.8 mV), and with the trim P3 has 45 fingers and the three corners lie within 1.2%.

**VCAS source.** A divider of rppd (28.0 um and 189.1 um at 1 um width) takes 0.87 of VLINE; a diode-connected sg13_hv_pmos (P10) lowers it by one VSG, and the follower P11 lifts it back, so VCAS is about 0.87 VLINE less 0.13 V. P5 sources three times the core current into VCAS. Each PMOS of this path sits in its own well, tied to its source. This puts VCAS at 1.48 V, 1.44 V and 1.57 V at tt, slow_hot and fast_cold, inside the feed bench's windows (1.135 V to 2.150 V, 1.035 V to 1.965 V and 1.335 V to 2.085 V).

**HOLD.** An inverter gives holdb. While HOLD is high, P8 lifts P1's gate to VDL (the mirror and every copy off), N7 and N8 pull the start-up node and the base node down, N9 pulls VGB to ground, P12 lifts P11's gate to VDL, and P9 ties VCAS to h, which a divider of rppd (RH1 85.4 um and RH2 125.6 um at 1 um width, 55 kohm) holds at 0.595 of VDL, so VCAS is at most 1.31 V while the bias is held. The hold level is a share of VDL rather than VDD because a held cell's M2 stands between the drain line, which rises to VDL, and its own source, which sits about a threshold under VCAS: tied to VDD, VCAS left 1.60 V across M2 at VDD 1.08 V with VDL 2.2 V and reached 1.320001 V at fast_cold, just over the row (commit 3363208); as 0.595 of VDL it is 1.309 V at 2.2 V and 1.071 V at 1.8 V.

**The law.** The reference is PTAT alone, and the sizing now writes the cell from a law of PTAT alone fitted to the windows of the amplifier's prediction (the sizing notes, Bias law), so the DC bench holds the cell to a PTAT law. The law that those windows want is 57% PTAT and 43% flat, because PTAT alone cannot hold slow_cold's gain and ss_bcs's and fast_hot_low's power together. With the earlier law of 89% PTAT the DC bench put the PTAT cell 3.5% under the law at -40 C and 4.6% over it at 85 C at tt and typical rppd (ngspice on the bench with `.temp` changed, commit 4981808). Two attempts at the flat share were run and not kept:

1. An R2 from the base node to ground steepened the slope instead (the core's output rose 1.232 times from 27 C to 85 C with R2 of 100 um by 0.5 um, against 1.200 times with 4000 um by 0.5 um, an R2 that takes almost nothing; op runs of the core alone at tt and typical rppd).
2. A branch that holds a third npn13G2's VBE across an R2 of 1 um by 30 um with a follower and adds that current beside the PTAT copy brought tt and typical rppd within 1.2% from -40 C to 85 C after a trim, but spread the specification corners to -6.1% at slow_hot and +8.2% at fast_cold, because VBE / R2 falls by about 2 mV/K where the law's share is flat.

Why the PTAT cell lands near the law at the specification corners became clearer from the mirror itself: with sense sources added in a copy of the netlist (ngspice on the DC bench outside signoff, netlist of commit d41a1f3), P3 carries 4.465, 4.342 and 4.534 times P1's current at tt, slow_hot and fast_cold against the 4.5 of their widths, because P3's VSD (0.70 V, 0.41 V and 0.99 V) differs from P1's (0.86 V, 0.90 V and 0.82 V). That drain-voltage error of the mirror runs the other way from the law's flat share at slow_hot and fast_cold, which is why attempt 2, once it corrected the temperature slope, spread those corners. A share flat in temperature needs a bandgap-like sum of the two currents before the mirror, and the mirror needs P3 at P1's VSD (or a longer channel); those are the next attempts.

## Layout

magic/bias.tcl reads the device sizes from netlist/bias.spice and draws every MOS and rppd with the kit's Magic generators and every npn13G2 with the kit's KLayout PCell (through `klayout -b` on a script it writes in its build folder), because the kit's DRC deck refuses what Magic's npn13G2 generator writes. The devices stand in rows, from the bottom: the npn13G2 array and the rppd resistors, the thin-oxide NMOS, the thick-oxide NMOS, the small PMOS (P10 and P11 each in a well of their own) and the mirror PMOS. A routing channel lies above each row, with a Metal3 track for each net and Metal2 stubs to the devices, and Metal4 trunks at the left edge join the channels and carry the seven port labels. Q1 sits in the centre of a 3 by 3 array with the eight Q2 around it, so the pair is common-centroid. RB, RH1 and RH2 are drawn as eight, four and six segments in series. A 1 um p+ ring on Metal1 round the cell is VSS. The cell is 135.25 um by 123.49 um (16718 um2).

magic/extract_bias.tcl extracts a copy of the views, merges the MOS fingers into one device with ng, and writes each npn13G2 back with its emitter net, which Magic's extraction leaves unconnected. In `signoff run` on commit d41a1f3, DRC passes, LVS matches 40 devices and the 7 ports in their order, and pex finds 538.4 fF and no resistors of wiring. Only the npn common-centroid is matched; the PMOS mirrors stand side by side, and the npn13G2 devices' own p+ rings carry no contacts and reach VSS through the substrate, which DRC and LVS accept.

## Bench results

The benches are in signoff's deck form and are declared in signoff/dist_amp.toml. The tables below come from `signoff sim signoff/dist_amp.toml BENCH --corner CORNER --schematic` on commit 4981808, on the schematic. On the extraction, `signoff run` on commit d41a1f3 holds three rows of the cell, all met: the cell current within 3% of the law (+0.81%, +0.71% and -0.54% at tt, slow_hot and fast_cold), the bias from VDL under 1.3 mA (1.185, 1.230 and 1.084 mA) and VCAS under 1.32 V while HOLD is high (1.191, 1.072 and 1.310 V). On the extraction the release times are 7.4 ns to 13.9 ns for VGB and 8.0 ns to 26.8 ns for VCAS over the three corners and holds. signoff notes that both benches reach their operating point only through ngspice's transient fallback. The release times and the mismatch spread are not met and have no rows; their figures stand in the bias cell's row of signoff/pending.

benches/bias_dc.sp feeds four cascodes of the sizing's 99 um on a drain line with RD beside the 16.1 nH choke, and works out the law's current at the corner from the temperature and a probe rppd:

| Corner | Cell current | Law | Error | VGB | VCAS | VLINE | ΔVBE | Bias from VDL | Bias from VDD |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.406 mA | 4.354 mA | +1.19% | 0.652 V | 1.478 V | 1.769 V | 58.2 mV | 1.156 mA | 0.510 mA |
| slow_hot | 4.619 mA | 4.597 mA | +0.48% | 0.696 V | 1.438 V | 1.555 V | 69.5 mV | 1.206 mA | 0.520 mA |
| fast_cold | 3.873 mA | 3.904 mA | -0.79% | 0.607 V | 1.566 V | 2.000 V | 45.3 mV | 1.032 mA | 0.453 mA |

The headroom of the replica and the cell at slow_hot: P3 0.41 V, replica M1 0.67 V and M2 0.67 V, cell M1 0.68 V and M2 0.87 V of VDS. At fast_cold the replica's M2 has 0.32 V.

Ten mismatch samples at tt (`signoff sim signoff/dist_amp.toml bias_dc --corner tt --schematic --samples 10` on commit 1ec365e) put the cell error from -3.5% to +14.3% (sigma 6.0%), with ΔVBE from 57.5 mV to 63.3 mV (sigma 1.94 mV); the same command on commit 4981808 gave -2.6% to +13.5% (sigma 5.2%). So with mismatch the cell current misses the 3% of issue 13 by far; holding every one of ten samples within 3% needs a sigma near 1.5%.

Where the spread comes from was found by switching the kit's mismatch off device by device (its `mm_ok=0` instance parameter) in a copy of the netlist of commit 1ec365e, with the same command and seeds:

| Mismatch left on | Cell error over ten samples | Sigma | ΔVBE sigma |
|---|---|---|---|
| every device | -3.5% to +14.3% | 6.0% | 1.94 mV |
| all but the npn13G2 | -1.9% to +8.9% | 2.8% | 0.38 mV |
| all but the npn13G2 and the replica | -1.0% to +8.3% | 2.9% | 0.38 mV |
| all but the npn13G2, the replica and P1 to P5 | -0.7% to +4.5% | 1.4% | 0.01 mV |
| all but the replica and P1 to P5 | -4.2% to +10.4% | 5.1% | 2.9 mV |

The npn13G2 pair is the most of it. The kit's model gives each npn13G2 instance an emitter area spread of 10% sigma whatever its emitter count, so a larger emitter does not help: with every npn13G2 at Nx of 2, 4 and 8 the ΔVBE sigma was 1.78, 1.71 and 1.68 mV and the cell's sigma 5.7%, 5.6% and 5.6% (attempt 1). By the model's law the core's spread is 10% times the square root of 1/n1 + 1/n2, over ln(n2/n1), for n1 and n2 instances: 5.1% for the pair of 1 and 8, and about 1% would take some 26 instances against 208. Longer mirror PMOS did not help either: P1 to P5 at 1 um and at 2 um, with their widths raised to keep each W/L (4 and 16 times the area), left the cell's sigma at 6.4% and 6.6%, and 2.3% and 2.2% with the npn13G2 mismatch off (attempts 2 and 3). The replica, which the earlier estimate put at about 2%, adds little in these runs. A reference whose pair mismatch falls with area (a pair of MOS in weak inversion, or a ΔVBE of several pairs in series) is the next attempt; it changes how the reference tracks process and temperature, so it is a new design of the core, not a resize.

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

VCAS stays at or under 1.32 V while HOLD is high at every corner, and the start-up restarts the reference after each hold without VDL rising. VCAS rises from its hold level after each release, a step that is largest at slow_hot where VDL is 1.8 V, and P5's 0.3 mA is its only pull-up; this is read from the circuit, not isolated by a run.

## Supply crossings

The two benches were run outside CI on the schematic at the crossings of issue 13, VDD 1.08 V with VDL 2.2 V and VDD 1.32 V with VDL 1.8 V, at ss and ff and at -40 C and 85 C, with typical rppd and capacitors (ngspice on the decks of commit d29f35a and the netlist of commit d41a1f3, with the kit's sections and `.temp` set by a script; the DC bench's law takes typical rppd at the bench's temperature):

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

tests/biascell.test holds the sizes to hand calculations (the 1/9 replica, R1 of 537.8 ohm, P3's 45 fingers, rppd length just at and under its least), refuses sizes without a law or with an odd finger count and an unknown cell, holds the committed netlist's devices, nets and sizes to the tool's own, and runs the DC bench at tt in ngspice: ΔVBE within 15% of VT ln 8, the cell within 3% of the law, the bias from VDL under 1.3 mA, and the draws from VDL and VDD within 2% of the figures that the sizing's power budget takes at 27 C. It also holds that the release bench's record writer refuses an unknown corner, and that a bench run outside signoff takes the MOS, resistor, capacitor and npn13G2 sections of the locked corners. The records themselves are judged by `make check`, whose voltage invariant has its own tests.

## Not done

- Rows for the release times and for the cell current over mismatch samples, which are not met.
- The DC bench on the extraction runs in `signoff run` at the three corners only, without mismatch.
- The flat share of the law; the cell is PTAT alone.
- Release within 6 ns; the figures above miss it by up to four and a half times (26.8 ns on the extraction).
- The mismatch spread within 3%; three attempts recorded above, and a core whose pair mismatch falls with area is the next.
- M2 of a held cell within its rating at ss with VDL 2.2 V (1.388 V at -40 C and 1.322 V at 85 C above); the enable driver's sequencing must keep the line from VDL while the cells are off.
- The replica's drain is not held at VLINE.
