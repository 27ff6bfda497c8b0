# Enable driver

The enable driver switches the amplifier on and off from a 1.2 V logic input. When EN rises, an sg13_hv_pmos header joins the drain-line supply VDDL to the switched node VDL and HOLD falls, which releases the bias cell. When EN falls, the header opens and HOLD rises, and two keepers hold the gate-line bias VGB and the cascode bias VCAS near their working levels, so that the gate line, CIN and every cascode gate stay charged through the sleep. On the schematic and without mismatch the amplifier then wakes in a few ns, with no bias node to recharge from ground. With the drawn cells' extractions at slow_hot, and under mismatch, it does not (Wake on the extractions and under mismatch, below).

`friar-ladder size` sizes the driver from the wake budget and the current at slow_hot, and prints each size with its reason. `friar-ladder schematic -cell enable_driver` writes xschem/enable_driver.sch and its symbol, `make netlist` netlists them into netlist/enable_driver.spice, and `make layout` draws the cell with magic/enable_driver.tcl.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| EN | input | VDD | enable, active high |
| VDD | supply | 1.2 V | logic supply of the input inverter |
| VDDL | supply | 2.0 V | drain-line supply, unswitched |
| VDL | output | VDDL | switched drain-line supply, bypassed outside the cell by at least 40 pF |
| HOLD | output | VDDL | high while the bias cell is held off |
| VGB | inout | | gate-line bias, held by the VGB keeper in sleep |
| VCAS | inout | | cascode bias, held by the VCAS keeper in sleep |
| VSS | ground | | |

## Design

**Input and level shifter.** A 1.2 V inverter on VDD gives enb. Two hv NMOS (ML1 on EN, ML2 on enb) pull the nodes xa and xb of a cross-coupled hv PMOS pair (ML3, ML4) on VDDL. With EN low, enb holds xb low and xa high, so the shifter comes up in its off state when VDDL rises after VDD. The NMOS are sized to outdrive the PMOS at slow_cold_high, where VDD is 1.08 V and VDDL 2.2 V at ss and -40 C.

**Header and buffer.** The header is 11 equal sg13_hv_pmos instances at 0.45 um, each a row of fingers of 10 um. Its width holds the drop across it at slow_hot, where the gate drive is least, to the 50 mV that the sizing gives the drain line's headroom. Four hv inverters drive its gate from xa, which falls first at a rising EN, and the last inverter pulls the gate through VDDL in under 5% of the wake budget at slow_hot. The sizing refuses a header or a buffer that misses either figure.

**HOLD.** Two inverters from xa give HOLD. HOLD falls at once at a rising EN, but it rises through a weak PMOS at a falling EN, about 10 ns after the header opens. The bias cell therefore keeps running while VDL and the drain line fall, and its VCAS follows the line down, so no cascode sees the line's full voltage across it with its gate still high. A third inverter gives holdd for the VCAS keeper.

**VGB keeper.** A PTAT core of one npn13G2 against eight across RK (about 1 uA) runs from VDDL at all times, with its own start-up. Twelve copies of its current feed a diode-connected sg13_lv_nmos of the gain cell's length and 0.5 um width, whose VGS follows the cells' VGB over process and temperature because the law of the bias cell is the same PTAT law across rppd. An hv NMOS on HOLD joins the diode to VGB in sleep. The diode runs at 0.59 of the cells' current density, because the narrow device needs less density for the same VGS.

**VCAS keeper.** A divider of VDDL (RKA, RKB) taps 0.546 of VDDL, lifted by the diode current through it, which puts the keeper at 1.25 V at fast_cold (VDDL 2.2 V, -40 C) and at 1.28 V at VDDL 2.2 V and 85 C, under the 1.32 V rating that each M2 faces in sleep with its drain at ground. The tap feeds a matched diode and follower of sg13_lv_nmos (MK12, MK13), which copy it onto VCAS while an hv PMOS on holdd supplies the follower from VDDL, and a long PMOS holds the follower's drain at VDDL while that switch is open. The follower only sources, so a small core copy sinks from VCAS in sleep, and VCAS settles to the keeper's level from either side. The keeper follows VDDL rather than VDD, because VDD may sit at 1.08 V while VDDL is at 2.2 V, and a cascode at wake must then meet the line's step with VCAS as high as the rating allows.

## Changes to the bias cell

The bias cell's hold logic no longer fights the keepers. HOLD now comes from the VDDL domain and is high while VDL is down. N9, P9 and the hold divider are gone, so no path runs from VGB or VCAS to ground or into the dead VDL. P5 feeds VCAS through P13, whose well is VCAS, and P11 sinks through N13, which holdb turns off in sleep. N16 pulls the sinks' gate down at once when HOLD rises. The replica loop's node vgi reaches VGB through RI (2 kohm), so the start of the reference cannot drag VGB, and with VGB's 31.8 pF it puts a zero in the loop.

## Layout

magic/enable_driver.tcl reads the devices of netlist/enable_driver.spice and draws every MOS, rppd and cap_cmim with the kit's Magic generators and every npn13G2 with the kit's KLayout PCell, as the bias cell does. The MOS rows are listed by device name in the script, which stops if a device of the netlist has no place in the layout, so a new device must be added to a row list by hand.

On the left the devices stand in rows, from the bottom. The first row holds RK, RKA and RKB, the npn13G2 array of 3 by 3 units with QK1 at its centre, and CK1. Above it stand every NMOS together with MI1 in a well of its own on VDD, then the VDDL PMOS of the level shifter, the buffer, the HOLD inverters and MK14, and at the top the keeper PMOS. A routing channel lies above each row, with a Metal3 track for each net and Metal2 stubs to the devices, and Metal4 trunks at the left edge join the channels. The header (MP1 to MP11) is placed on the right in two columns of mirrored rows, inside an n-tap ring on VDDL and a p+ guard ring on VSS, with an n-tap strip between the columns. Nine straps of each supply on Metal3 and Metal4 cross the header and join its Metal2 buses. A VDDL bar runs along the cell's bottom edge and a VDL bar along its top, and you connect the two supplies to these bars, which carry their port labels. The other ports are labelled on their trunks. A 1 um p+ ring on Metal1 round the cell is VSS.

RK is drawn as ten segments in series, and RKA and RKB as eight and ten segments of about 26.7 um, so that the segment heads add the same share to both arms of the divider. magic/finish_gds.py adds EXTBlock over the 28 rppd bodies. The cell is 245.89 um by 114.88 um (28268 um2 by signoff's measure of the GDS). Signoff's own extraction serves as the cell's pex netlist. That extraction writes the MOS with pre_layout=0, with which the kit's model leaves out gate overlap and fringe that Magic does not add back, so on one header device at tt the gate read 0.59 pF against 0.86 pF on the schematic (ngspice outside signoff). A simulation of the extracted block will see less header gate than the schematic has.

## Wake bench

benches/wake.sp is written by the tool as the testbench xschem/tb_wake.sch and runs the whole amplifier with its driver. It first takes the enabled S21 at 5 GHz from an `sp` run. The transient then starts from the disabled operating point, which is a settled sleep with VDL, the drain line and COUT at ground, and EN rises at 2 ns. EN then falls and rises again after sleeps of 5 ns, 50 ns and 1 us, and each rise opens a window of 60 ns. A 5 GHz tone of -30 dBm drives the input, switched off through the long sleep so that the solver may take its largest step there.

lib/ladder/wake.tcl fits the output and the tone with a sine and a quadratic trend over each 200 ps cycle, because the charge through COUT puts a pulse of up to about 1 V on the load. The wake time of an edge is the end of the last cycle whose gain lies more than 1 dB from the enabled S21, and the bench's figure wake_ns is the greatest over the four edges. An edge whose last 10 cycles are not all in the band counts as the whole window.

| Corner | wake_ns | Settled sleep | After 5 ns | After 50 ns | After 1 us | S21 at 5 GHz |
|---|---|---|---|---|---|---|
| tt | 2.6 | 1.8 | 0 | 2.6 | 1.8 | 9.89 dB |
| slow_hot | 9.4 | 3.4 | 0 | 9.4 | 5.8 | 9.52 dB |
| fast_cold | 1.6 | 1.4 | 1.2 | 1.6 | 1.4 | 9.59 dB |

These figures come from the wake bench with its post script on the netlist of commit 8072483 (ngspice through the sizing's bench runner, outside signoff). After a sleep of 5 ns the header has hardly opened at tt and slow_hot, so the output never leaves the band. At slow_hot the 50 ns sleep is the slowest case, because VCAS followed the falling line down and the keeper's follower, which runs at 1 uA, brings it back only slowly. The bias cell's start-up sets the first wake at the cold corners, and a start-up device N5 of 8 um or more made it 34 ns to 60 ns at fast_cold (the bias cell notes, Start-up).

The figure was read a second way at tt, as a check of the post script. study/wake/hand_reading.tcl takes the output's extrema, each against the mean of its two neighbours so that the wake pulse's drift cancels, and finds the last extremum outside 1 dB 2.45 ns, 1.96 ns, 2.66 ns and 2.45 ns after the four edges (`tclsh study/wake/hand_reading.tcl` on the tt run of commit 22ef8aa), against 1.8 ns, 1.4 ns, 3.0 ns and 1.8 ns from the post script, whose figure ends at a whole cycle of 200 ps. A reading of the extrema without that correction puts the last swing out of band at 6.9 ns, because the pulse's slope adds to the first swings.

## Wake on the extractions and under mismatch

The study of the amplifier on its cells' extractions (`tclsh study/extracted/run.tcl` on commit b79279a, the netlists of commit bb15ad9) runs the same wake bench with the gain cell and bias cell of `make pex` and the enable driver of signoff's pex check in the amplifier's schematic. It wakes in 6.0, 28.0 and 1.8 ns at tt, slow_hot and fast_cold, so slow_hot fails the 20 ns row after the 50 ns sleep. On the extractions HOLD rises through half of VDDL about twice as late after EN falls as on the schematic (76.1 ns against 37.3 ns at slow_hot). Through the 50 ns sleep the VCAS keeper, which HOLD switches on through holdd, therefore stays off, VCAS follows the falling drain line down to 0.744 V (0.864 V on the schematic), and the output stays more than 1 dB low for 28 ns after EN rises. HOLD rises through a weak PMOS, and the extractions put 30.8 fF of wiring on HOLD in the bias cell and 39.1 fF in the driver. A HOLD that rises within the sleep at slow_hot on the drawn cells, or a wake that does not need it, is not yet designed.

The same study runs one wake from a settled sleep under the kit's mismatch sections, ten samples with seeds 1 to 10 as signoff draws them. The keeper's diode MK9 is a single sg13_lv_nmos of 0.5 um by 0.13 um, and the VGB that the keeper holds in sleep lies from the sample's running VGB by -37.5 mV to +27.8 mV at tt, -40.1 mV to +24.1 mV at slow_hot and -35.6 mV to +30.4 mV at fast_cold with the extractions, and -32.0 mV to +18.3 mV at tt on the schematic, a sigma of 15 mV to 19 mV. How much of that is MK9's own spread and how much the running VGB's (the bias cell's replica and the cells' M1) was not separated. After the wake VGB comes back to its running level slowly (1/e of the step after 107 ns in the sample of -37.5 mV at tt), so the samples furthest from it wake late: 36.6 ns at tt on the schematic, and 81.2 ns, 139.4 ns and 102.0 ns at tt, slow_hot and fast_cold with the extractions, all over the 20 ns row. A sample above its running VGB wakes late as well, because the gain then starts high: in the sample of +30.4 mV at fast_cold the output lies 1.4 dB to 1.8 dB over the enabled S21 in the first 15 ns. The same seed gives the schematic and the extraction different draws, since the two netlists name and order their devices differently.

## Power and power-down current

The power bench measures the supply current again with EN low. On the schematic (`signoff sim signoff/dist_amp.toml power --schematic`, commit 22ef8aa), the amplifier with its driver draws 34.34 mW, 33.04 mW and 32.63 mW at tt, slow_hot and fast_cold and at most 36.44 mW over ten mismatch samples at tt, and 25.4 uA, 25.1 uA and 25.3 uA with EN low, nearly all from VDDL. The power-down current misses its stretch limit of 10 uA. The VGB keeper's diode takes 12 uA, the VCAS keeper's divider about 8 uA and the PTAT core with its copies about 4 uA, and a smaller diode would move the VGB keeper further from the cells' VGB.

## Voltages over both edges

`make check` runs the wake bench at fast_cold through benches/wake_records.tcl and holds the greatest Vgs, Vgd and Vds of cell 1's M1 and M2 and of the VCAS keeper's follower over every edge to the voltage invariant. At fast_cold M2 reaches 1.3195 V of Vds, half a mV under the rating, with the spirals' temperature coefficient and the start-up of commit 8072483 (ngspice on the wake bench through the sizing's bench runner). At slow_cold_high M2 reaches 1.428 V of Vds for a few ns after EN rises, over the 1.32 V rating, while the wake there is 2.2 ns (the same run on the netlist of commit 8072483), because the drain line reaches about 2 V within 2 ns while the bias cell's VCAS source only starts 3 ns to 4 ns later. That case is a listed miss of tests/driver.test. Coupling VDL onto VCAS through 1 pF brought M2 to 1.25 V there, but it put 1.35 V to 1.40 V across the replica's M2 in the bias cell, whose drain has no supply until the reference runs, so it was not kept.

The bias cell's release bench now runs through the driver as well. Its stand-in for the drain line has no line sections, pads or COUT, so the line steps faster than in the amplifier, and it puts 1.356 V across M2 at fast_cold. The voltage check therefore reads the wake bench, which runs the amplifier as it is built.

## Tests

tests/driver.test holds the sizes to hand calculations (the header's width and drop, one row of fingers short refused, the gate capacitance, the last inverter's time and a buffer just slower refused, the level shifter's ratio, RK, the keeper's density and divider), refuses sizes without their budgets, holds the committed netlist to the tool's devices and the amplifier's wiring of the driver, and runs ngspice for the kit figures that the sizing takes (the header's on-resistance and the buffer's current at slow_hot within 3%, the gate capacitance at tt within 10%), the keepers against the running bias at the three corners (VGB within 20 mV), the power-up with EN low at tt and slow_cold_high (the header off, HOLD high, VDL under 0.1 V and no junction current from VDD into VDDL), the wake and power decks' form, and the voltage check at slow_cold_high.

## Not done

- M2 within its rating at slow_cold_high (1.428 V on the netlist of commit 8072483), and more than half a mV of margin at fast_cold.
- The power-down current within 10 uA (25 uA).
- The wake on the extraction of the whole amplifier, which is not drawn. With the cells' extractions in the schematic the wake fails at slow_hot after the 50 ns sleep (28.0 ns).
- The wake under mismatch: a VGB keeper that holds each sample's VGB within a few mV, or a wake that does not depend on it.
