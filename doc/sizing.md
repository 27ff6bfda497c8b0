# Sizing

The sizing tool turns spec/dist_amp.spec and the characterisation tables into every device, section and coupling of the amplifier. `make size` runs

    bin/friar-ladder size -spec spec/dist_amp.spec -tables tables -records tables/bias/bias_dc.csv -out build/size/dist_amp.tcl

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

The gate section may hold at most Cg = 1/(pi Z0 fc) with fc at 1.5 times the target bandwidth, and the tool aims at 97% of that. Cg is M1's input capacitance W (Cgg + Cgd), the spiral's own capacitance and 10 fF of tap wiring. The gm that the cells need comes from the mid-band row at slow_hot, S21 = n gm Z0 / 2, with 0.5 dB of margin, the line loss of n R / (2 Z0) nepers at the inductor model's R (Q = 20 at 20 GHz and 27 C, taken at 85 C with TopMetal2's temperature coefficient) and the 0.17 dB that the chosen drain feed loses at slow_hot on the feed bench. M1 is chosen for a constant-gm bias set by rppd, which holds gm to the resistor; rppd reads 11.0% high at wcs and 85 C and 10.6% low at bcs and -40 C (an ngspice operating point of a 2 um by 20 um rppd), so gm at tt is 11.0% above the slow_hot need. The step then fits the bias law (below) and works out the budgets of the three corners at the law's currents.

For each length of the tables, the tool takes the widest M1, in fingers of 5.5 um, whose gate section still fits, because for the same gm a wider device runs at a lower current density and takes less current. It then keeps the length of least current. Each candidate is settled with its own spiral, because the spiral's capacitance and loss follow Lg. Where the least outer width swaps back and forth between two strip widths, each moving Cg to where the other one wins, the wider strip is held and the section settles on it.

The formula's gm leaves out what the lines lose towards their band edge, so the step then chooses M1 once more from the prediction of the amplifier without coupling (the transmission-matrix prediction that the bias law below takes its windows from). It keeps the formula's length and prices every count of fingers up to the formula's widest by its current at tt for the gm at which the prediction gives slow_hot the gain row with 0.5 dB in hand. The current falls and then rises with the count, so a ternary search finds the least. The chosen M1's gm and its lines are then settled on each other at the gm that the worst of the three corners asks under the constant-gm bias, so that the lines, the pad and Lm are sized at the current density that the prediction asks for. The report's first line gives the formula's M1 beside the chosen one.

For the committed specification the prediction keeps the formula's 18 fingers and sizes them at 40.7 uA/um and 4.03 mA at tt, where the formula asked 46.5 uA/um and 4.60 mA. For eight stages at 10 GHz, whose least S21 from 1 GHz to 10 GHz lies at the band edge, it takes 16 fingers in place of the formula's 45, and their lines cut off near 37 GHz rather than 15 GHz. The least cell current that the prediction allows at tt then falls from 2.10 mA (commit e62d8c8) to 1.40 mA (commit 7c025d3).

Every specification inside the ranges either sizes or stops with the limit that it runs into:

| Stop | Limit | Example |
|---|---|---|
| gate section | no M1 of any length holds the gate section under the cutoff's capacitance and still gives the gm of the mid-band row after line loss | two stages at 20 GHz, which need 74.0 mS a cell |
| Lm | no spiral has the metal Q that Lm needs at the line cutoff | six stages at 40 GHz, or any design at 1 GHz |
| prediction's gm | no count of fingers up to the formula's widest gives the gm that the prediction asks at slow_hot, or holds its gate section once that gm has settled | none of the cases of tests/sweep.test |
| gm at a pairing | M1 cannot give the mid-band row's gm at one of the bias law's pairings | three stages at 25 GHz, 39.0 mS at ss and 85 C |
| bias window | no blend of PTAT and flat current keeps tt, slow_hot and fast_cold inside their windows of cell current, first by the formula and then by the prediction | three stages at 20 GHz |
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

With M1 chosen from the prediction, `bash tests/run tests/sweep.test` on commit 7c025d3 sized the 20 GHz column and two and eight stages at 10 GHz again, with the outcomes of the table. The other cases were not sized again. tests/sweep.test sizes every stage count at 20 GHz and holds each to its outcome in the table. It also sizes two and eight stages at 10 GHz, which once stopped on faults of the tool, and eight stages later stopped on the bias window while M1 was still chosen for the formula's gm. Eight stages size there, with windows of 1.40 mA to 2.10 mA at tt, 1.52 mA to 2.35 mA at slow_hot and 1.28 mA to 1.92 mA at fast_cold, which hold the law. Two stages are a listed miss, because the suite expects them to size and they stop on K. tests/size.test sizes a sweep of the lines and cells alone and holds each outcome to sized or one of the first two stops. It also holds the choice of eight stages at 10 GHz to a hand check, in which the prediction of the uncoupled amplifier at each corner's constant-gm current gives 9.71 dB at tt, 8.51 dB at slow_hot and 10.50 dB at fast_cold, so the worst corner meets 8.5 dB within 0.02 dB.

| Part | Rule |
|---|---|
| Lg and Ld | Z0^2 Cg, with Cd equal to Cg |
| Drain pad | Cg less M2's Cdd, the spiral and the tap wiring, as a square cap_cmim |
| Spirals | the least outer width of up to three turns (one for Lm) of w from 4 um to 30 um at 2.1 um spacing whose metal Q is at least 21, 5% over the model's refusal |
| Lm | resonance with the midpoint at fc, the midpoint being M1's Cdd, M2's Cgg less Cgd, 26 fF of lead and via stack and Lm's own capacitance |
| Drain feed | the feed that the feed bench chose, RD of 50 ohm beside a 16.1 nH choke; RD at least 10 um wide and sized for its greatest current at any case of the bias DC records within 1.2 mA per um and 0.3 mA per contact |
| Cascode gate | a 30 um cap_cmim and the rppd of 1 um width that keeps RC under 95% of 1.5 ns |

## Sizing report

The committed specification gives this report (`make size` on commit 7c025d3):

| Part | Size |
|---|---|
| M1 and M2 | 99 um (18 fingers) at L 0.13 um, sized at 40.7 uA/um, VGS 0.649 V and 4.03 mA at tt under a constant-gm bias that meets the gain row at slow_hot by the prediction (the formula's gm gave the same 18 fingers at 46.5 uA/um and 4.60 mA) |
| Gate section | Cg 199.3 fF against a limit of 212.2 fF, Lg 498.2 pH, fc 31.9 GHz |
| Drain pad | 113.3 fF on each drain tap |
| Line spiral | w 11 um, s 2.1 um, d 22.61 um, three turns, 97 um across, metal Q 22.5, 21.3 fF |
| Half-section spiral | w 14 um, s 2.1 um, d 29.36 um, two turns, 90 um across, metal Q 21.6 |
| Lm | 151.7 pH against 168.9 fF, w 17 um, d 73.15 um, one turn, metal Q 21.1 |
| Drain feed | RD 50 ohm beside a 16.1 nH choke (w 4 um, d 160 um, seven turns, 241 um across, 12.80 ohm at DC); RD 10 um by 1.65 um with 29 contacts at each end, for at most 4.64 mA |
| Cascode gate | 1032 ohm and 1.35 pF, 1.40 ns |

| Corner | gm | Cells' current | Cin | S21, formula | S21, prediction | Power | Headroom |
|---|---|---|---|---|---|---|---|
| tt | 31.04 mS | 3.94 mA | 167.8 fF | 8.58 dB | 9.72 dB | 34.39 mW | 1.79 V |
| slow_hot | 29.49 mS | 4.23 mA | 162.2 fF | 8.14 dB | 9.09 dB | 33.11 mW | 1.57 V |
| fast_cold | 30.56 mS | 3.40 mA | 175.7 fF | 8.44 dB | 8.66 dB | 32.66 mW | 2.01 V |

The budgets are at the cells' currents of the bias cell as built, from the bias law below and the bias DC records, and are no simulation of the amplifier apart from the prediction's S21. The formula's S21 takes the line loss at the corner's temperature and the feed's loss. The headroom is what the drain-line supply leaves after the header's 50 mV and the drop across RD beside the choke's metal. The report marks every corner that a row does not allow, and none is marked. Under constant gm the fast_cold budget would be 4.84 mA and 45.2 mW at the formula's gm, over the power row (design review S1), and 4.24 mA and 39.97 mW at the prediction's gm, under the row but without the 2 mW that the law keeps in hand (the budgets that `::ladder::size::size` and `::ladder::size::predicted` give before the law is fitted). The gain cell's schematic and layout are written from these sizes (99 um of M1 and M2, Lm of 73.15 um inner width), so every view of the cell follows the sizing. RD is sized for the greatest current that the bias DC records give at any case, 4.64 mA at ff, bcs, 85 C and 2.2 V, and `make check` holds RD's current at every case to the rppd limits.

The power counts every supply: the four cells at the drain-line supply, the bias cell's draws from the drain-line supply and from VDD, and 0.1 mW for the enable driver and its keepers. The bias cell's draws and the cells' current come from the bias DC bench at each case (make bias-records), which feeds four cascodes of the sizing's width on the chosen drain feed behind a 2.7 ohm header. At tt it gives 16.15 mA for the four cells, 1.12 mA from the drain-line supply and 0.49 mA from VDD. The power bench on the schematic at tt gives a figure within 0.3 mW of the budget, which tests/size.test holds.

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

The planned floorplan has the gate spirals in a lower row and the drain spirals in an upper row, turned by 180 degrees, with a column pitch of the widest spiral plus 128 um for a gain cell, and each cell's Lm midway between the rows. The centre line of every planned spiral is a chain of closed octagons joined by short radial steps, with an underpass and two leads of 20 um. The step computes the mutual inductance of every pair of spirals in this floorplan and reports each |k| above 0.005. The coupling is chosen twice, at the formula's currents for the windows of the bias law and again at the law's own currents, and the spirals' k depend on their shapes and places alone, so each is computed once and kept for the second choice, which runs only the K bounds and checks again. The facing half sections are in the prediction. The couplings between each Lm and the line spirals are reported but are not in the prediction, because its chain has no place for a coupling into a cell (a listed miss of the tests).

The committed specification gives this choice (`make size` on commit 7c025d3, at the bias law's currents):

| Figure | Value |
|---|---|
| k of the coupled pairs | -0.0316 by the model, negative sense, facing spirals unmirrored at a gap of 2.1 um |
| Bound for K 1.2 over the corners | -0.0814 (with the half sections uncoupled) |
| k of the facing half sections | -0.0200 |
| Strays of each Lm to the line spirals | -0.0104 to -0.0157, not in the prediction |

| Corner | Least K | At | Mid-band S21 | Bandwidth |
|---|---|---|---|---|
| tt | 1.701 | 26.25 GHz | 9.05 dB | 28.56 GHz |
| slow_hot | 1.827 | 26.50 GHz | 8.64 dB | 28.84 GHz |
| fast_cold | 1.802 | 26.25 GHz | 8.77 dB | 28.45 GHz |

Under the constant-gm currents of commit fbf0131 the bound was -0.0397, set by fast_cold, whose least K was 1.255; the bias law's lower current at fast_cold moved it. The positive sense would allow only +0.0106 (mirrored spirals 29.75 um apart), which gave 8.56 dB at slow_hot against 8.86 dB in the negative sense (`::ladder::couple::choose` with the positive sense alone, on the constant-gm sizes of commit ff73452; not run again at the law's currents). Note that the multi-turn line spirals are not drawn yet, so the floorplan and its paths are the plan that the layout must follow.

## Bias law

A constant-gm bias holds the gain at slow_hot but puts the power at fast_cold over its row (design review S1). The law of the cell current therefore blends a share that rises with absolute temperature with a flat share, both across rppd, so the current is I = I0 (a T / 300.15 K + 1 - a) / (R / R0), where R / R0 is rppd against its typical value at 27 C. An ngspice operating point of a 2 um by 20 um rppd at each section of the kit's cornerRES.lib gave R / R0 from 0.894 (bcs, -40 C) to 1.110 (wcs, 85 C), and a test repeats it at wcs and 85 C.

The law is fitted in two steps. The first takes each pairing's window from the gain formula and the power model of the budgets above, as the sizing always did, because the amplifier must be written once before it can be predicted. The second takes the windows from the amplifier itself:

- The least cell current is the one whose predicted mid-band S21 (the least S21 from 1 GHz to 10 GHz at 250 MHz steps, by the transmission-matrix prediction of the amplifier as the schematic step writes it, coupling cards included) holds 8 dB with 0.5 dB in hand. It depends on the process, the passives and the temperature, so the 27 such triples are searched once each.
- The greatest cell current is the one whose power holds 40 mW with 2 mW in hand, or with three spreads of the cells' power over mismatch in hand where that is more. The power counts the cells at the supply, the bias cell's draws from VDL and VDD as the bias DC bench records them at that case, and 0.1 mW kept for the enable driver and its keepers. The spread is that of the four cells' current together over 300 mismatch samples at tt, 3.50% (the bias cell notes, Mismatch), so three spreads pass 2 mW wherever the cells draw more than 19 mW, which is every corner and crossing.
- The records give each case's cells' current against the PTAT reference that the bias cell aims for, so the rise of the cell current with VDDL, the replica's and mirror's errors and the HBT corner are all in the figure. They are read from tables/bias/bias_dc.csv, one line for each of the 81 pairings and for slow_cold_high and slow_hot_high, whose supplies split. The HBT corner is taken with the passives.

The step reads the records before it sizes and names the design that they were measured on (their second comment line). Records that lack a case of the specification's supplies are refused there, with the count of cases missing and the first of them, and a garbled or missing file stops the step with its line and field. Once sized, the step notes when its own stages, M1, mirror or RD differ from the design that the records name. With `-first` the step reads no records and writes the first pass alone, at the formula's law, with the enable driver sized from it. make measures another specification's own records on such a pass and on a second one sized from them, as the README's Targets section describes.

For each share a from 0 to 1 in steps of 0.01 the step keeps I0 inside the windows of tt, slow_hot and fast_cold and, where it can, inside those of the required crossings slow_cold, fast_hot_low, ss_bcs and ff_wcs. A share that holds every required crossing is taken first, and of those PTAT alone, then the share and I0 that fit the most pairings. This is the law that the windows want. The bias cell is built PTAT alone, so the step then fits I0 once more with the share held at the built one, and the bias cell's schematic and benches are written from that.

The report prints, for every corner and crossing and then for every other pairing, the window, the law's current and the cells' current at it, S21 by the formula and by the prediction, the power by the formula and counted over every supply, and the same current, S21 and power for the bias cell as built. A case is marked UNDER or OVER where a margin is not met. The committed specification gives (`make size` on commit 7c025d3):

| Case | Window | Law, cells | Predicted S21 | Counted power | As built, cells | S21 | Power |
|---|---|---|---|---|---|---|---|
| tt | 3.210 to 4.205 mA | 3.849 mA | 9.59 dB | 33.63 mW | 3.945 mA | 9.72 dB | 34.39 mW |
| slow_hot | 3.794 to 4.696 mA | 3.802 mA | 8.51 dB | 30.02 mW | 4.232 mA | 9.09 dB | 33.11 mW |
| fast_cold | 3.308 to 3.832 mA | 3.785 mA | 9.26 dB | 36.05 mW | 3.400 mA | 8.66 dB | 32.66 mW |
| slow_cold | 2.939 to 4.797 mA | 3.057 mA | 8.72 dB | 23.84 mW | 2.746 mA | 8.11 dB (UNDER) | 21.61 mW |
| fast_hot_low | 4.066 to 4.625 mA | 4.661 mA | 9.22 dB | 36.76 mW (OVER) | 5.188 mA | 9.77 dB | 40.56 mW (OVER) |
| ss_bcs | 4.226 to 4.643 mA | 4.567 mA | 8.87 dB | 35.94 mW | 5.084 mA | 9.37 dB | 39.67 mW (OVER) |
| ff_wcs | 3.004 to 3.876 mA | 3.154 mA | 8.79 dB | 30.06 mW | 2.833 mA | 8.14 dB (UNDER) | 27.24 mW |

The law that the windows want is 51% PTAT and 49% flat with I0 = 3.850 mA, which holds the three corners and fits 56 of the 81 pairings. With three spreads of the cells' power in hand no blend holds every required crossing, so the step holds the corners alone, and the law leaves fast_hot_low 0.8% over its window's top. Before that margin was kept (commit e62d8c8), 57% PTAT and 43% flat held all four required crossings. PTAT alone cannot hold them, because its current at ss, bcs and 85 C is about 1.84 times that at ss, wcs and -40 C, while the windows allow about 4.643 / 2.939 = 1.58. The bias cell as built is PTAT alone at I0 = 3.982 mA, which holds the three corners and fits 40 of the 81 pairings, but leaves slow_cold and ff_wcs short of the gain margin (8.11 dB and 8.14 dB predicted, still over the 8 dB row), fast_hot_low over the power row and ss_bcs short of its power margin. The flat share of the law is what the bias reference must add to hold the crossings.

The formula lies 0.2 dB to 1.1 dB under the prediction at these cases, so windows taken from it ask for more current than the gain row needs. The prediction agrees with the S-parameter bench within 0.3 dB at slow_hot (tests/windows.test), and the counted power with the power bench within 0.3 mW at tt (tests/size.test).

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

`make check` runs the step twice. It first judges z0, phase and fc on the sizes alone, because the feed bench cannot choose a feed on sizes that break them. It then runs the feed bench and judges the voltages and currents: the gain cell's operating point at tt (benches/gain_cell_op.sp, M1 and M2), the greatest voltages of cell 1's M1 and M2 and of the VCAS keeper's follower over every enable edge of the wake bench at fast_cold (benches/wake_records.tcl, taken over the whole run), the chosen feed's records at tt, slow_hot and fast_cold (every cell's two devices and RD), and the bias DC records. The wake bench runs the whole amplifier with its enable driver, so it replaced the bias cell's release bench there, whose stand-in drain line steps faster than the amplifier's (the enable driver notes).

On commit 22ef8aa every invariant holds at fast_cold (`make check`), and the worst voltage is the Vds of cell 1's M2 over the wake bench's edges, 1.301 V, 19 mV under the 1.32 V rating. At the crossing slow_cold_high the same bench puts 1.394 V across it, which a listed miss of tests/driver.test holds.

## Planted fault

tests/faults/cd_for_cg.patch sets Ld from the cell's own drain capacitance in place of Cg. signoff's faults check applies it to a copy of the project and runs `make check`, which must fail on phase. With the patch the drain line comes out at 26.4 ohm and the phases 89.7% apart.
