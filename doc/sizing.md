# Sizing

The sizing tool turns spec/dist_amp.spec and the characterisation tables into every device, section and coupling of the amplifier. `make size` runs

    bin/friar-ladder size -spec spec/dist_amp.spec -tables tables -out build/size/dist_amp.tcl

and writes the sizing report beside the sizes (build/size/dist_amp.report). The step itself prints a short summary: the bias law, each corner's current and power, the coupled pairs' k, any corner that a row does not allow, and where the report was written. `make size` prints the whole report every time, also when nothing had to be sized again, and `make check` holds the result to the five invariants.

## Specification file

The file holds one key and one value to a line, with comments after `#`. It is read as data and never evaluated. Every value must be a plain decimal number such as `4`, `0.13` or `-1.5`, so forms that Tcl would also read (`010` as octal 8, `0x4`, `NaN`, `Inf`, `1e3`) are refused. An unknown key, a key given twice, a value that is not a plain decimal and a value out of its range each stop the tool with the file, the line and the reason. A missing key is reported against the file alone.

| Key | Committed value | Range | Meaning |
|---|---|---|---|
| stages | 4 | 2 to 8, whole | number of gain cells |
| bandwidth_ghz | 20 | 1 to 60 | target 3-dB bandwidth |
| s21_mid_db | 8 | 0 to 30 | least mid-band S21 at every corner |
| z0_ohm | 50 | 25 to 100 | line impedance |
| vdrain_v | 2.0 | 1.5 to 3.3 | drain-line supply, nominal |
| vdd_v | 1.2 | 1.0 to 1.5 | logic supply, nominal |
| power_mw | 40 | 1 to 500 | power over every supply |
| wake_ns | 20 | 1 to 1000 | wake time |

## How the amplifier is sized

The gate section may hold at most Cg = 1/(pi Z0 fc) with fc at 1.5 times the target bandwidth, and the tool aims at 97% of that. Cg is M1's input capacitance W (Cgg + Cgd), the spiral's own capacitance and 10 fF of tap wiring. The gm that the cells need comes from the mid-band row at slow_hot, S21 = n gm Z0 / 2, with 0.5 dB of margin, the line loss of n R / (2 Z0) nepers at the inductor model's R (Q = 20 at 20 GHz) and the 0.17 dB that the chosen drain feed loses at slow_hot on the feed bench. M1 is chosen for a constant-gm bias set by rppd, which holds gm to the resistor; rppd reads 11.0% high at wcs and 85 C and 10.6% low at bcs and -40 C (an ngspice operating point of a 2 um by 20 um rppd), so gm at tt is 11.0% above the slow_hot need. The step then fits the bias law (below) and works out the budgets of the three corners at the law's currents.

For each length of the tables, the tool takes the widest M1, in fingers of 5.5 um, whose gate section still fits, because for the same gm a wider device runs at a lower current density and takes less current. It then keeps the length of least current. Each candidate is settled with its own spiral, because the spiral's capacitance and loss follow Lg. Where the least outer width swaps back and forth between two strip widths, each moving Cg to where the other one wins, the wider strip is held and the section settles on it.

Every specification inside the ranges either sizes or stops with the limit that it runs into:

| Stop | Limit | Example |
|---|---|---|
| gate section | no M1 of any length holds the gate section under the cutoff's capacitance and still gives the gm of the mid-band row after line loss | two stages at 20 GHz, which need 74.0 mS a cell |
| Lm | no spiral has the metal Q that Lm needs at the line cutoff | six stages at 40 GHz, or any design at 1 GHz |
| gm at a pairing | M1 cannot give the mid-band row's gm at one of the bias law's pairings | three stages at 25 GHz, 39.0 mS at ss and 85 C |
| bias window | no blend of PTAT and flat current keeps tt, slow_hot and fast_cold inside their windows of cell current | three stages at 20 GHz |
| coupling | no coupling holds K of 1.2 and the bandwidth at every corner | two stages at 10 GHz, where S11 rises above 0 dB near 14 GHz with the pairs placed apart, and eight stages at 25 GHz, short of the bandwidth |

At the committed targets four to eight stages size, and two and three stages stop. The table below gives the outcome of copies of the committed specification with only the stage count and the bandwidth changed, each sized with `tclsh bin/friar-ladder size -spec COPY -out OUT` on commit 14d073b. Seven stages were sized at 20 GHz alone.

| Stages | 10 GHz | 15 GHz | 20 GHz | 25 GHz | 30 GHz |
|---|---|---|---|---|---|
| 2 | coupling | bias window | gate section | gate section | gate section |
| 3 | sized | coupling | bias window | gm at a pairing | gate section |
| 4 | sized | sized | sized | bias window | bias window |
| 5 | sized | sized | sized | sized | bias window |
| 6 | sized | sized | sized | sized | bias window |
| 7 | | | sized | | |
| 8 | sized | sized | sized | coupling | coupling |

tests/sweep.test sizes every stage count at 20 GHz and holds each to its outcome in the table. It also sizes two and eight stages at 10 GHz, which once stopped on faults of the tool. Eight stages size there, and two stages are a listed miss, because the suite expects them to size and they stop on K. tests/size.test sizes a sweep of the lines and cells alone and holds each outcome to sized or one of the first two stops.

| Part | Rule |
|---|---|
| Lg and Ld | Z0^2 Cg, with Cd equal to Cg |
| Drain pad | Cg less M2's Cdd, the spiral and the tap wiring, as a square cap_cmim |
| Spirals | the least outer width of up to three turns (one for Lm) of w from 4 um to 30 um at 2.1 um spacing whose metal Q is at least 21, 5% over the model's refusal |
| Lm | resonance with the midpoint at fc, the midpoint being M1's Cdd, M2's Cgg less Cgd, 26 fF of lead and via stack and Lm's own capacitance |
| Drain feed | the feed that the feed bench chose, RD of 50 ohm beside a 16.1 nH choke; RD at least 10 um wide and sized for its greatest current at any pairing within 1.2 mA per um and 0.3 mA per contact |
| Cascode gate | a 30 um cap_cmim and the rppd of 1 um width that keeps RC under 95% of 1.5 ns |

## Sizing report

The committed specification gives this report (`make size` on commit 14d073b):

| Part | Size |
|---|---|
| M1 and M2 | 99 um (18 fingers) at L 0.13 um, sized at 46.5 uA/um, VGS 0.666 V and 4.60 mA at tt under a constant-gm bias that meets the gain row at slow_hot |
| Gate section | Cg 197.9 fF against a limit of 212.2 fF, Lg 494.9 pH, fc 32.2 GHz |
| Drain pad | 114.3 fF on each drain tap |
| Line spiral | w 10 um, s 2.1 um, d 23.48 um, three turns, 92 um across, metal Q 21.0, 18.7 fF |
| Half-section spiral | w 14 um, s 2.1 um, d 29.11 um, two turns, 89 um across, metal Q 21.5 |
| Lm | 149.8 pH against 170.2 fF, w 18 um, d 72.81 um, one turn, metal Q 21.9 |
| Drain feed | RD 50 ohm beside a 16.1 nH choke (w 4 um, d 160 um, seven turns, 241 um across, 12.80 ohm at DC); RD 10 um by 1.65 um with 29 contacts at each end, for at most 4.91 mA |
| Cascode gate | 1032 ohm and 1.35 pF, 1.40 ns |

| Corner | gm | Cell current | Cin | S21 | Power | Headroom |
|---|---|---|---|---|---|---|
| tt | 32.95 mS | 4.35 mA | 168.7 fF | 9.11 dB | 37.8 mW | 1.77 V |
| slow_hot | 30.82 mS | 4.59 mA | 163.1 fF | 8.53 dB | 35.9 mW | 1.56 V |
| fast_cold | 33.33 mS | 3.90 mA | 176.8 fF | 9.21 dB | 37.2 mW | 1.99 V |

The budgets are at the bias law's currents, worked out from the tables, and are no simulation of the amplifier. The S21 takes the line loss and the feed's loss. The headroom is what the drain-line supply leaves after the header's 50 mV and the drop across RD beside the choke's metal. The report marks every corner that a row does not allow, and none is marked. Under constant gm (the budgets that `::ladder::size::size` gives before the law is fitted) the fast_cold budget would be 4.84 mA and 45.5 mW, over the power row (design review S1). The gain cell's schematic and layout are written from these sizes (99 um of M1 and M2, Lm of 72.81 um inner width), so every view of the cell follows the sizing.

The power counts every supply: the four cells and the bias cell from the drain-line supply, and the bias cell's VGB follower from VDD. At each corner VDD takes the same share of its nominal value as the drain-line supply. Because the bias cell's reference is PTAT, each of its two draws is taken as its figure at 27 C and typical rppd times T / 300.15 K over the rppd ratio of the corner. The figures are 1.192 mA from the drain-line supply and 0.510 mA from VDD, the DC bench's `idl_ma` and `idd_ma` at tt (`::ladder::bench::run` with benches/bias_dc.sp on the committed netlists), and tests/biascell.test holds both within 2% of the bench. The same formula serves the corner budgets, the pairings' power and the greatest current of each window. At slow_hot and fast_cold the DC bench gives 1.235 mA and 1.077 mA from the drain-line supply and 0.520 mA and 0.453 mA from VDD, so the model is 0.11 mW high at slow_hot and 0.10 mW low at fast_cold. Note that the signoff row on the bias cell's drain-line draw (bias_vdl_current, under 1.3 mA) bounds the cell, while the budget takes the model.

The power bench at tt gives 38.50 mW (`::ladder::bench::run` with benches/power.sp on commit 14d073b), 0.74 mW over the tt budget of 37.76 mW. With sense sources added in a copy of the deck, the bias cell drew 1.198 mA from the drain-line supply and 0.512 mA from VDD, 3.011 mW against the model's 2.996 mW, so the rest is the cells, which draw 4.436 mA each on the schematic, 2.1% over the law's 4.345 mA. A budget at the law's current cannot hold that, so tests/size.test, which holds the two within 0.3 mW, lists the case as a miss.

## Drain feed

The feed bench (benches/feed.tcl; its report is the study's Feed bench) runs the ideal-line amplifier with the line spirals' model loss and a real reverse end at tt, slow_hot and fast_cold, with the cells at the bias law's currents. It tried RD alone and RD beside chokes of 16.1 nH and 25.9 nH. All three keep S22 under -12 dB in the band; RD alone leaves the drain line at 0.74 V at slow_hot and loses 0.95 dB of mid-band S21 against a current-source feed, and the 16.1 nH choke keeps it at 1.56 V and loses 0.16 dB, so the sizing takes the 16.1 nH choke and a loss of 0.17 dB, measured before the VDL bypass was raised to the plan's 40 pF (`make feed`, commits 5a92735 and 48e7ed8). The sizing's feed and loss live in lib/ladder/size.tcl, and the bench stops `make` when it would choose another feed or measures a loss more than 0.05 dB away. The bench also writes the chosen feed's operating points, which `make check` reads.

## Coupled pairs

The lines of this design cut off near 32 GHz and already reach about 31 GHz without coupling, so the coupled pairs cannot widen the band. In the paper's sense (positive k) they raise a peak just under the cutoff and K falls under 1 at a small k. In the opposite sense they narrow the band and add mid-band gain, which is what the gain row at slow_hot can use.

After the lines are sized, `make size` picks the sense and size of k for the coupled pairs as follows:

1. For each sense, the prediction finds the least |k| at which K falls under 1.2 anywhere from 10 MHz to 60 GHz, at every corner, and takes 90% of the smallest.
2. The mutual-inductance model of the planned spirals gives the k that facing spirals reach at TopMetal2's least spacing of 2.1 um, unmirrored for the negative sense and mirrored for the positive one. Where this falls short of the wanted k, the reachable k is taken.
3. The gap is found by halving until the model's k equals the wanted one, and a wanted k that no gap reaches within 10% stops the step with the k that the least gap gives.
4. The prediction checks K at every corner with the model's k of the pairs and of the facing half sections. A candidate with K under 1.2 at any corner is refused.
5. Of the candidates that hold K and the bandwidth row at every corner, the greatest mid-band S21 at slow_hot wins, and of equal gains the smaller |k|.

The planned floorplan has the gate spirals in a lower row and the drain spirals in an upper row, turned by 180 degrees, with a column pitch of the widest spiral plus 128 um for a gain cell, and each cell's Lm midway between the rows. The centre line of every planned spiral is a chain of closed octagons joined by short radial steps, with an underpass and two leads of 20 um. The step computes the mutual inductance of every pair of spirals in this floorplan and reports each |k| above 0.005. The facing half sections are in the prediction. The couplings between each Lm and the line spirals are reported but are not in the prediction, because its chain has no place for a coupling into a cell (a listed miss of the tests).

The committed specification gives this choice (`make size` on commit 5a92735, at the bias law's currents):

| Figure | Value |
|---|---|
| k of the coupled pairs | -0.0320 by the model, negative sense, facing spirals unmirrored at a gap of 2.1 um |
| Bound for K 1.2 over the corners | -0.0657 (with the half sections uncoupled) |
| k of the facing half sections | -0.0252 |
| Strays of each Lm to the line spirals | -0.0117 to -0.0164, not in the prediction |

| Corner | Least K | At | Mid-band S21 | Bandwidth |
|---|---|---|---|---|
| tt | 1.517 | 26.25 GHz | 9.67 dB | 28.53 GHz |
| slow_hot | 1.675 | 26.50 GHz | 9.10 dB | 28.89 GHz |
| fast_cold | 1.536 | 26.00 GHz | 9.65 dB | 28.27 GHz |

Under the constant-gm currents of commit fbf0131 the bound was -0.0397, set by fast_cold, whose least K was 1.255; the bias law's lower current at fast_cold moved it. The positive sense would allow only +0.0106 (mirrored spirals 29.75 um apart), which gave 8.56 dB at slow_hot against 8.86 dB in the negative sense (`::ladder::couple::choose` with the positive sense alone, on the constant-gm sizes of commit ff73452; not run again at the law's currents). Note that the multi-turn line spirals are not drawn yet, so the floorplan and its paths are the plan that the layout must follow.

## Bias law

A constant-gm bias holds the gain at slow_hot but puts the power at fast_cold over its row (design review S1). The reference therefore blends a share that rises with absolute temperature with a flat share, both across rppd, so the cell current is I = I0 (a T / 300.15 K + 1 - a) / (R / R0), where R / R0 is rppd against its typical value at 27 C. An ngspice operating point of a 2 um by 20 um rppd at each section of the kit's cornerRES.lib gave R / R0 from 0.894 (bcs, -40 C) to 1.110 (wcs, 85 C), and a test repeats it at wcs and 85 C.

For each of the 81 pairings of temperature (-40, 27 and 85 C), resistor corner (bcs, typical, wcs), process (ss, tt, ff) and drain-line supply (1.8, 2.0 and 2.2 V), `make size` finds the window of cell current. The least current meets the mid-band row with 0.5 dB in hand after the line's loss and the feed's 0.17 dB, with gm from that pairing's table. The greatest meets the power row with 2 mW in hand, with four cells and the bias cell on both supplies as in the budgets above. The step then tries shares a from 0 to 1 in steps of 0.01, keeps I0 inside the windows of tt, slow_hot and fast_cold, and takes the a and I0 that fit the most pairings. The report lists every pairing with its window and current in mA, its S21 and its power over every supply, and marks a pairing UNDER or OVER where a margin is not met.

The committed specification gives 89% PTAT and 11% flat with I0 = 4.345 mA, which fits 39 of the 81 pairings (`make size` on commit 14d073b):

| Corner | Window | Current | S21 | Power |
|---|---|---|---|---|
| tt (tt, typical, 27 C, 2.0 V) | 3.878 to 4.375 mA | 4.345 mA | 9.11 dB | 37.76 mW |
| slow_hot (ss, wcs, 85 C, 1.8 V) | 4.561 to 4.875 mA | 4.587 mA | 8.53 dB | 35.93 mW |
| fast_cold (ff, bcs, -40 C, 2.2 V) | 3.429 to 3.993 mA | 3.896 mA | 9.21 dB | 37.15 mW |

With 1.3 mA from the drain-line supply in place of the bias cell on both supplies, the same command on commit fac2c39 gave the same share and count with I0 = 4.354 mA and the tt window reaching 4.425 mA. The 42 pairings that miss are 33 marked OVER, the hot or high-supply ones at every process (bcs rppd at 27 C from 2.0 V and at 85 C, typical rppd at 27 C and 2.2 V and at 85 C, wcs rppd at 85 C from 2.0 V; up to 53.5 mW at ss, bcs, 85 C and 2.2 V), and the 9 with wcs rppd at -40 C, marked UNDER (8.02 dB at its lowest, against 8.5 dB with the margin). No blend holds both rows there, because at 85 C and 2.2 V the least current for the gain is above the greatest that the power allows at every process. The law's current at the three corners is the current that the budgets above, the prediction and the feed bench take. doc/bias.md gives how close the bias cell comes to it.

## Invariant check

`friar-ladder check -sizes FILE -op RECORDS` reads only the sizes and operating-point records and judges five invariants, those named by `-invariants` (every one by default). Each prints PASS or FAIL once, with its numbers and its worst section or device, and any FAIL makes the step exit non-zero.

| Invariant | Limit |
|---|---|
| z0 | sqrt(Lg/Cg) and sqrt(Ld/Cd) of every section within 10% of Z0 |
| phase | gate and drain phase per section, sqrt(LC), within 5% of each other |
| fc | 1/(pi sqrt(Lg Cg)) of every section at least 1.5 times the target bandwidth |
| voltages | Vgs, Vgd and Vds of every MOS device within its oxide rating (1.32 V for sg13_lv, 3.63 V for sg13_hv), drain and source junctions within 12 V |
| currents | the current of every rppd within 1.2 mA per um of width and 0.3 mA per contact of one end (SG13G2 Process Specification, sections 2.8 and 2.15) |

The 12 V is the junction breakdown that the SG13G2 Process Specification gives for the NMOS, PMOS, HV-NMOS and HV-PMOS source and drain junctions (sections 2.1, 2.2, 2.4 and 2.5), as a typical value. A record is a line `mos NAME MODEL vgs=V vgd=V vds=V vdb=V vsb=V`, and a check of the voltages without any record fails rather than passing. A resistor record is a line `res NAME rppd w=UM i=A contacts=N`, with the contacts of one end, and without any resistor record the current invariant prints N/A and judges nothing.

`make check` runs the step twice. It first judges z0, phase and fc on the sizes alone, because the feed bench cannot choose a feed on sizes that break them. It then runs the feed bench and judges the voltages and currents over 28 devices and 3 resistors: the gain cell's operating point at tt (benches/gain_cell_op.sp, M1 and M2), the greatest voltages of cell 1's M1 and M2 in the bias cell's release bench at fast_cold (benches/bias_release_records.tcl, taken over the whole run), and the chosen feed's records at tt, slow_hot and fast_cold (every cell's two devices and RD).

On commit 14d073b (`make check`) every invariant holds: the sections are 0.0% off 50 ohm with phases 0.0% apart, fc is 1.608 times 20 GHz, and the worst rppd current is RD's 3.550 mA against the 8.700 mA that its 29 contacts allow (the feed bench at tt). The worst voltage is the Vds of cell 1's M2 in the release bench, 1.306 V, only 14 mV under the 1.32 V rating. It is reached at fast_cold, where VDL is 2.2 V, so a change to the bias cell's hold or release is the most likely to break this invariant. In the same bench M1 reaches 1.304 V of Vds, the gain cell's operating point gives M2 1.273 V, and the chosen feed's 24 devices stay at or under 1.009 V.

## Planted fault

tests/faults/cd_for_cg.patch sets Ld from the cell's own drain capacitance in place of Cg. signoff's faults check applies it to a copy of the project and runs `make check`, which must fail on phase. With the patch the drain line comes out at 26.4 ohm and the phases 89.7% apart.
