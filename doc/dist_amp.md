# Distributed amplifier

The amplifier is four cascode gain cells between a gate line and a drain line, each line built of inductor2 spirals with the cells' capacitance at the taps. The schematic step writes it from the sizes, so the schematic, the netlist, the coupling cards and the testbenches always follow the sizing:

    tclsh bin/friar-ladder schematic -cell dist_amp -sizes build/size/dist_amp.tcl

This writes xschem/dist_amp.sch and its symbol, the testbenches xschem/tb_NAME.sch and the coupling cards models/dist_amp_k.spice. `make netlist` netlists the schematic with xschem into netlist/dist_amp.spice and each testbench into the signoff deck benches/NAME.sp. CI rebuilds every one of these files and holds it to the committed one.

The schematic places every device on a grid and joins each pin to its net by a label. The gain cell and the bias cell appear as symbols, and their own schematics are written by the same step (`-cell gain_cell`, `-cell bias`).

## Ports

| Port | Function |
|---|---|
| IN | RF input, AC-coupled on chip |
| OUT | RF output, AC-coupled on chip |
| EN | enable, in the VDD domain, through the enable driver |
| VDD | 1.2 V supply of the bias cell's VGB follower |
| VDDL | drain-line supply, 2.0 V nominal |
| VSS | ground |

## Design

**Lines.** The gate line runs from gin through a half section (a spiral of 14 um, two turns), three full sections (10 um, three turns) and a second half section to gout, where RG (rppd, 10 um by 1.65 um, 50 ohm) ends it on VGB. The drain line is built the same way from din to dout. Each drain tap carries a cap_cmim pad of 8.68 um that brings the tap up to the gate tap's capacitance, as the sizing asks.

**Reverse end and feed.** RD (the same rppd as RG) beside the 16.1 nH choke (an inductor2 of 4 um, seven turns, 160 um inner width) ends the drain line on the switched supply VDL, as the feed bench chose. The choke's metal has 12.8 ohm at DC (the sizing report) against RD's 50 ohm, and the two share the cells' current in about that ratio. The choke carries about 80 % of it and RD the rest:

| Corner | RD | Choke | Choke's share | Four cells |
|---|---|---|---|---|
| tt | 3.62 mA | 14.12 mA | 79.6 % | 17.69 mA |
| slow_hot | 3.59 mA | 15.24 mA | 80.9 % | 18.79 mA |
| fast_cold | 3.37 mA | 12.00 mA | 78.1 % | 15.31 mA |

These currents were read at .op from a copy of the power bench's runs that `signoff sim signoff/dist_amp.toml power --schematic` leaves in build/signoff/dist_amp.sim.power/spec/power/CORNER/ (commit 14d073b). In the copy's cells.spice a zero-volt source was placed in series with XRD, with XLCH and with each cell's drain inside the dist_amp subcircuit, and the deck was run in ngspice beside the kit's .spiceinit, where it gave the bench's own power_mw. The bias cell's VLINE input takes the remaining 38 uA to 62 uA of the feed's current.

**Enable driver.** The enable driver (the enable driver notes) joins VDDL to VDL through its header while EN is high, releases the bias cell through HOLD, and in sleep holds VGB and VCAS near their working levels with its keepers.

**Bias.** The bias cell takes VDD, the switched VDL, HOLD and the drain line's level at din, and drives VGB and VCAS. VGB reaches the gate line through RG. VCAS goes to the four cells, each of which has its own gate resistor and bypass.

**Coupling capacitors and bypasses.** CIN, COUT and the VGB bypass CGB are each 31.8 pF (cap_cmim of 145.62 um), a reactance of 5 ohm at 1 GHz. VDL has six 70 um cap_cmim (44 pF) and VDD one. VDDL has no bypass on the chip, so the supply must carry the header's step of current at wake. The VGB bypass was first 10 pF, as the plan had it, but the gate line's far end then resonated with it near 0.7 GHz and S11 rose to -9 dB at 1 GHz at fast_cold. These runs were made with ngspice outside signoff on the first written netlist, before commit 83e52d3, with the gain cell of commit 4fb9969 (110 um) and the capacitors changed by hand:

| CIN and COUT | CGB | Greatest S11, tt / slow_hot / fast_cold | Group-delay ripple at tt |
|---|---|---|---|
| 16 pF | 10 pF | -10.0 / -11.1 / -8.9 dB | 22.8 ps |
| 32 pF | 10 pF | -11.3 / -12.5 / -10.2 dB | 15.4 ps |
| 16 pF | 39 pF | -16.1 / -16.3 / -15.8 dB | 46.9 ps |
| 32 pF | 32 pF | -16.0 / -16.5 / -16.3 dB | 32.2 ps |

The last row was taken, because S11 is a binding row and the group-delay ripple a stretch row. The sizes were later rounded with the kit's edge capacitance of 40 aF per um, which moved the capacitors to 145.62 um. Note that the larger capacitors triple the charge that the bias cell must move at wake, which the wake bench has yet to show.

**Coupling cards.** The three full-section pairs couple with the sizing's k of -0.032 (facing spirals unmirrored at 2.1 um). Every other pair of spirals on the planned floorplan whose computed k exceeds 0.005 in size gets a card too: the half-section pairs (-0.025) and each Lm with the line spirals beside it (-0.012 to -0.017), 21 cards in all. A card couples the series inductor inside each inductor2, which is smaller than the spiral's inductance, so its k is raised to keep the computed mutual inductance. The cards name the spirals inside the bench's instance xdut (for example l.xdut.xcell3.xlm.l1), so each amplifier bench includes models/dist_amp_k.spice itself rather than through signoff's [spice] list. ngspice stops on a card whose inductor is missing, which would void every bench of the other cells.

Without the cards, the least K at tt rises from 1.51 to 3.03 and S21 moves by up to 0.30 dB from 1 GHz to 20 GHz (tests/amp.test, the bench at tt with an empty card file).

## Testbenches

| Bench | Analysis | Figures |
|---|---|---|
| sparam | .sp from 10 MHz to 1 GHz at 20 points a decade, then 250 MHz steps to 60 GHz | s21_mid_db, bw_3db_ghz, s11_max_db, s22_max_db, k_min, gd_ripple_ps, s11_1ghz_db |
| power | .op enabled, then with EN low | power_mw (V times I of VDD, VDDL and EN), vdd_mw, vddl_mw, vddl_ma, vdd_ma, pd_current_ua |
| noise | .noise from 1 GHz to 20 GHz, 50 ohm source and noiseless 50 ohm load | nf_max_db, referred to a source at 290 K |
| linearity | .tran with two tones of -25 dBm at 9.9 GHz and 10.1 GHz, a 0.5 ps step, 10 ns to settle and a 10 ns window | iip3_dbm, from the worse of the two third-order products |
| wake | .sp at 5 GHz, then .tran from a settled sleep with EN rising at 2 ns and after sleeps of 5 ns, 50 ns and 1 us, with a -30 dBm 5 GHz tone | wake_ns, the greatest over the four edges, from lib/ladder/wake.tcl (the enable driver notes) |

The figures of the sparam, noise and linearity benches come from the curves they write, through the post scripts `tclsh lib/ladder/sparam.tcl`, `lib/ladder/noise.tcl` and `lib/ladder/twotone.tcl`, each of which fails on a missing or garbled file. The two source and load resistors of the noise and linearity benches are netlist lines in the testbench's code block, because the schematic writer has no resistor symbol. The linearity bench takes about 40 s a corner. Each bench is declared in signoff/dist_amp.toml and runs at the three corners, with the mismatch samples that the specification asks for.

## Results on the schematic

The figures below come from `signoff run signoff/dist_amp.toml` on commit ebcfced, with M1 chosen from the prediction, TopMetal2's temperature coefficient in the spiral model and the enable driver, except where a row names another run. `signoff sim signoff/dist_amp.toml BENCH --schematic` prints the figures of each corner on a line of its own, and `--corner C` runs one corner alone. Note that `signoff run signoff/dist_amp.toml --only spec` prints only the worst value and the range of each row. The spec/values.csv that either command leaves holds each corner's value of the rows without mismatch samples, but mid-band S21 and power only at the samples at tt and S11 at 1 GHz not at all. The layout is not drawn, so signoff holds the schematic to each row.

Commits cf1b7aa and 8072483 then narrowed the bias cell's start-up device N5 from 20 um to 6 um, because the wider start-up left the first wake at fast_cold at the whole window of 60 ns, and widened N4 to 8 um (the bias cell notes, Start-up). Both act only while the core starts, so the rows measured at the operating point are taken from commit ebcfced, and the wake row comes from the wake bench on the netlist of commit 8072483 (ngspice outside signoff, with the bench's post script). The linearity bench at slow_hot did not finish in the run of commit ebcfced, and the IIP3 at slow_hot is not given here.

| Figure | Limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| Mid-band S21 | at least 8 dB | 9.78 dB | 9.07 dB | 9.00 dB |
| 3-dB bandwidth | at least 20 GHz | 28.3 GHz | 27.8 GHz | 29.2 GHz |
| Greatest S11, 1 GHz to 20 GHz | at most -10 dB | -20.23 dB | -19.49 dB | -19.70 dB |
| S11 at 1 GHz | | -20.67 dB | -19.49 dB | -19.70 dB |
| Greatest S22, 1 GHz to 20 GHz | at most -10 dB | -17.11 dB | -15.11 dB | -16.67 dB |
| Least Rollett K, 10 MHz to 60 GHz | at least 1 | 1.733 | 1.962 | 1.729 |
| Group-delay ripple (stretch) | at most 20 ps | 31.4 ps | 35.6 ps | 27.9 ps |
| Power, with the enable driver | at most 40 mW | 34.34 mW | 33.02 mW | 32.66 mW |
| Wake (commit 8072483) | at most 20 ns | 2.6 ns | 9.4 ns | 1.6 ns |
| Power-down current (stretch) | at most 10 uA | 25.4 uA | 25.1 uA | 25.3 uA |
| Greatest noise figure, 1 GHz to 20 GHz (stretch) | at most 6 dB | 4.34 dB | 4.69 dB | 3.90 dB |
| IIP3 (stretch) | at least 0 dBm | 8.57 dBm | not run | 5.71 dBm |

`friar-ladder predict` models the same netlist (the prediction notes), and its S21 lies within 0.19, 0.20 and 0.21 dB of the bench's from 1 GHz to 20 GHz at tt, slow_hot and fast_cold (`make predict`, commit 14d073b). `make predict` plots the two S21 curves and K together in build/predict/CORNER_s21.svg.

Over ten mismatch samples at tt the least mid-band S21 is 9.41 dB and the greatest 10.16 dB, and the power lies from 32.5 mW to 36.5 mW (commit ebcfced). Both spreads come from the bias cell (the bias cell notes, Mismatch). The law that the bias cell builds is 3.965 mA at 27 C.

## Faults

The faults below are planted in a copy of the project by signoff's faults check (`signoff run signoff/dist_amp.toml` in a clean clone):

| Fault | What it does | Row that catches it |
|---|---|---|
| half_cs_width | halves M1's width in the sizing output, so the gain cell, the bias cell's replica and the amplifier follow | s21_mid, 7.9, 7.4 and 7.5 dB at tt, slow_hot and fast_cold |
| k_past_bound | couples the three pairs at twice the sizing's bound on k (-0.131) | k_min, 0.91 to 0.98 with the pairs at -0.128 |
| small_header | leaves the header at one finger a row, past the sizing's own check of its drop | wake, 60 ns (the whole window) at tt and slow_hot, with S21 at 5 GHz down to 3.6 dB and -0.4 dB |

The figures in the right-hand column come from ngspice runs outside signoff: for the first two in a copy of the tree just before commit 83e52d3, the first with the half_cs_width patch applied, the second with the pairs set by hand to four times the computed k (-0.128), close to the patch's -0.131, and for small_header with its patch applied to a copy of commit c9ef9c0 (`signoff sim ... wake --schematic` there). signoff ran the patches themselves in CI.

## Not done

- The layout of the amplifier, so no row is held on an extraction yet. With the drawn cells' extractions in the amplifier's schematic, the crossings slow_cold, slow_cold_high and ff_wcs fail the mid-band S21 row (7.76, 7.95 and 7.87 dB), and the wake fails at slow_hot after the 50 ns sleep (28.0 ns) and under mismatch at every corner (the study of the amplifier on its cells' extractions, commit b79279a).
- The power-down current within its stretch row (25 uA against 10 uA), and M2 within its rating over the rising edge at slow_cold_high and slow_hot_high (the enable driver notes).
- The noise and linearity benches run again with the driver.
- The group-delay ripple (a stretch row) is 24 ps to 37 ps against 20 ps. In the capacitor runs above it moved from 15 ps to 47 ps with the VGB bypass alone, so the bypass's resonance with the gate line's end sets much of it; where in the band the ripple peaks was not looked at.
- The choke's stray coupling to the line spirals, which is not in the floorplan.
- A lower cell current. The sizing's budget gives mid-band S21 of 9.12, 8.54 and 9.22 dB at tt, slow_hot and fast_cold (the sizing report), 0.4 dB (fast_cold) to 1.3 dB (tt) under the schematic's figures above, so the law's current could come down and take the power's mismatch spread under the row. The sizing has not been recalibrated against the bench. With the extracted gain cell the cold crossings already miss the S21 row, so the current cannot come down until that is mended.
