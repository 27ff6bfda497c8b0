# The amplifier on its cells' extractions

The whole block is not drawn, so signoff holds the amplifier's rows to its schematic, and the benches of signoff/dist_amp.toml run the schematics of the gain cell, the bias cell and the enable driver inside it. Each of those three cells is drawn and extracted. This study runs the same decks with the extractions in place of the cells' schematics, to learn what the drawn cells do to the rows before the block is drawn. It runs outside CI.

| Variant | Gain cell | Bias cell | Enable driver |
|---|---|---|---|
| schematic | netlist/gain_cell.spice | netlist/bias.spice | netlist/enable_driver.spice |
| extracted | build/pex/gain_cell.spice (`make pex`) | build/pex/bias.spice (`make pex`) | signoff's extraction from its pex check |
| gain_schematic | netlist/gain_cell.spice | build/pex/bias.spice | signoff's extraction |

The amplifier's own netlist (netlist/dist_amp.spice, with its lines, spirals, capacitors and coupling cards) is the schematic's in every variant. The project has no extraction script of its own for the enable driver, so the study runs `signoff run signoff/dist_amp.toml --only pex` into its output folder and takes the netlist that signoff extracted there. That extraction writes pre_layout=0 on each MOS, with the drawn areas and perimeters.

## Running the study

From the project's root, after `make`, with PDK_ROOT set:

    tclsh study/extracted/run.tcl [OUT] [-jobs N] [-only CASE,...]

OUT is build/extracted unless given, and four cases run at a time unless -jobs says otherwise, each ngspice on one thread. Each case runs through the sizing's bench runner (lib/ladder/bench.tcl) on a views folder of its own under OUT/views, which holds the variant's netlists, the coupling cards and the decks, and leaves its deck, log, curves and figures in OUT/runs/VARIANT/BENCH/CASE. The script prints a line as each case starts and ends, and at the end one line of figures a case, which it also writes to OUT/results.txt. A case that fails is named there and makes the script exit non-zero.

The cases:

- sparam: the S-parameter bench, with lib/ladder/sparam.tcl's figures and the frequency of the least S21 from 1 GHz to 10 GHz, at tt, slow_hot and fast_cold and at the crossings slow_cold, slow_cold_high and ff_wcs, on the extracted and gain_schematic variants.
- wake: the wake bench (from a settled sleep, then after sleeps of 5 ns, 50 ns and 1 us) with lib/ladder/wake.tcl's figures, at the three corners on the extracted and schematic variants. The study adds how long HOLD takes to rise through half of VDDL after EN falls into the 1 us sleep, whether it does so within the 50 ns sleep, and the least VCAS in that sleep. The bench's probes of cell 1's M1 and M2 and of the VCAS keeper's follower are left out, because the extractions name those inner nets otherwise.
- single: one wake from a settled sleep, EN rising at 2 ns and the tone on for 400 ns, under the kit's mismatch sections with seeds 1 to 10 (as signoff draws its ten samples), with VGB in the sleep just before EN rises and at the end of the run. On the extracted variant at the three corners, and on the schematic variant at tt.

Every deck of the study carries `.option rshunt=1e15`, as the bias cell's release bench does. Magic gives the body of each rppd (in the bias cell and in the gain cell's gate resistor, for example xcell3.r1/a_n100_n370#) a node of its own that reaches the rest only through capacitors, so ngspice's operating point meets a singular matrix and falls back to a transient from the sources' values at time zero. In the wake bench those values are the sleeping amplifier (EN low), and without the shunt the extracted variant's enabled S21 at 5 GHz read -24 dB and no edge settled against it. tests/extracted.test holds the study's readings (the HOLD crossing, the least VCAS, the VGB levels, the least S21's frequency and the decks) to hand-made curves.

## Results

The figures below come from `tclsh study/extracted/run.tcl /work/ext -jobs 7` on commit b79279a, whose netlists, benches and coupling cards are those of commit bb15ad9, after `make` on that commit. The script's line of figures for every case is kept in study/extracted/results.txt. The 58 cases took 87 min on seven cores.

### S-parameters

| Case | Variant | S21 (dB) | Least S21 at (GHz) | Bandwidth (GHz) | S11 (dB) | S22 (dB) | K |
|---|---|---|---|---|---|---|---|
| tt | extracted | 9.51 | 8.75 | 27.11 | -19.00 | -15.50 | 1.550 |
| tt | gain_schematic | 9.78 | 1.00 | 28.34 | -20.22 | -16.84 | 1.734 |
| slow_hot | extracted | 8.77 | 8.50 | 26.57 | -19.14 | -13.68 | 1.761 |
| slow_hot | gain_schematic | 9.05 | 8.50 | 27.82 | -19.49 | -14.95 | 1.965 |
| fast_cold | extracted | 8.99 | 1.00 | 27.87 | -18.92 | -16.93 | 1.480 |
| fast_cold | gain_schematic | 9.00 | 1.00 | 29.23 | -19.69 | -16.72 | 1.730 |
| slow_cold | extracted | **7.76** | 8.75 | 27.15 | -19.34 | -13.32 | 1.867 |
| slow_cold | gain_schematic | 8.09 | 8.50 | 28.42 | -19.73 | -14.84 | 2.250 |
| slow_cold_high | extracted | **7.95** | 9.00 | 27.33 | -19.48 | -13.38 | 1.818 |
| slow_cold_high | gain_schematic | 8.29 | 8.75 | 28.63 | -19.88 | -14.93 | 2.211 |
| ff_wcs | extracted | **7.87** | 8.75 | 27.19 | -19.10 | -13.45 | 1.816 |
| ff_wcs | gain_schematic | 8.21 | 8.50 | 28.41 | -19.58 | -14.96 | 2.187 |

With the extracted gain cell the least mid-band S21 lies 0.27 dB to 0.34 dB lower at every case whose least lies near 8.5 GHz to 9 GHz, and the crossings slow_cold, slow_cold_high and ff_wcs fail the 8 dB row. At fast_cold the least lies at 1 GHz in both variants and moves by 0.01 dB. The gain_schematic figures agree with the crossings study's schematic figures (8.11 dB at slow_cold, 8.22 dB at ff_wcs, 8.31 dB at slow_cold_high on commit ebcfced) within 0.02 dB, so the bias cell's and the driver's extractions move S21 little and the gain cell's sets the difference. The other rows hold in every case, with S22 1.2 dB to 1.5 dB higher with the extracted gain cell.

`make bench` (benches/gain_cell_y.tcl) on the same views gives the extracted gain cell 174.0 fF of input capacitance at 1 GHz against the schematic's 165.2 fF, and Y21 at 10 GHz of 29.74 mS at -29.5 degrees against 30.24 mS at -26.0 degrees. Where the extra capacitance and phase put the dip near 8.8 GHz has not been traced further.

### Wake bench

| Corner | Variant | wake_ns | Settled sleep | After 5 ns | After 50 ns | After 1 us | HOLD at half VDDL | HOLD up within the 50 ns sleep | Least VCAS in it |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 2.6 | 1.8 | 0 | 2.6 | 1.8 | 23.7 ns | yes | 0.973 V |
| tt | extracted | 6.0 | 2.2 | 0 | 6.0 | 2.2 | 47.4 ns | yes | 0.831 V |
| slow_hot | schematic | 9.4 | 3.4 | 0 | 9.4 | 5.8 | 37.3 ns | yes | 0.864 V |
| slow_hot | extracted | **28.0** | 3.8 | 0 | **28.0** | 8.2 | 76.1 ns | no | 0.744 V |
| fast_cold | schematic | 1.6 | 1.4 | 1.2 | 1.6 | 1.4 | 15.1 ns | yes | 0.884 V |
| fast_cold | extracted | 1.8 | 1.6 | 0 | 1.8 | 1.6 | 29.0 ns | yes | 0.891 V |

The schematic's figures are those of the enable driver notes (commit 8072483) to the digit. With the extractions HOLD rises through half of VDDL about twice as late after EN falls at every corner. At slow_hot it has not risen by the end of the 50 ns sleep, so the VCAS keeper, which HOLD switches on through holdd, is still off, and VCAS follows the falling drain line down to 0.744 V (0.864 V on the schematic). The wake then starts from that VCAS, and the output stays more than 1 dB low for 28 ns, over the 20 ns row. The weak PMOS that raises HOLD charges the HOLD net, to which the extractions add 30.8 fF of wiring in the bias cell and 39.1 fF in the enable driver (the sums of the capacitors on HOLD in the two netlists). That these capacitors alone set the delay has not been checked by a run without them.

### Single wakes under mismatch

One wake from a settled sleep for each of ten mismatch samples. VGB offset is the keeper's VGB just before EN rises less the VGB at the end of the 400 ns run (the sample's running level, nearly settled), and the wake is read against the sample's own enabled S21 at 5 GHz.

| Sample | tt, schematic: offset (mV) / wake (ns) | tt, extracted | slow_hot, extracted | fast_cold, extracted |
|---|---|---|---|---|
| 1 | +13.6 / 2.0 | +21.9 / 2.2 | +17.4 / 3.2 | +25.1 / **84.2** |
| 2 | -7.8 / 3.8 | -37.5 / **81.2** | -40.1 / **139.4** | -35.6 / **40.2** |
| 3 | +3.2 / 1.8 | -17.3 / 7.4 | -20.3 / **35.8** | -14.8 / 3.6 |
| 4 | -5.2 / 2.4 | +4.1 / 2.2 | +1.4 / 3.6 | +6.0 / 1.6 |
| 5 | -15.1 / 5.6 | -8.6 / 2.6 | -12.5 / 12.8 | -5.6 / 1.6 |
| 6 | +9.2 / 2.0 | +27.8 / **42.2** | +24.1 / 3.2 | +30.4 / **102.0** |
| 7 | +7.7 / 1.8 | +4.5 / 2.2 | +0.7 / 3.6 | +7.5 / 1.6 |
| 8 | +18.3 / 2.0 | +5.3 / 2.2 | +1.1 / 3.6 | +8.8 / 1.6 |
| 9 | +8.8 / 2.0 | +0.6 / 2.4 | -4.1 / 7.0 | +4.6 / 1.6 |
| 10 | -32.0 / **36.6** | -12.4 / 5.6 | -15.2 / 17.8 | -10.6 / 2.8 |
| sigma of the offset | 15.2 mV | 19.0 mV | 18.5 mV | 19.3 mV |

The wake fails the 20 ns row under mismatch at every corner with the extractions and at tt on the schematic. The keeper's diode MK9 is a single sg13_lv_nmos of 0.5 um by 0.13 um, and its VGS sets the VGB that the keeper holds in sleep, while the running VGB spreads with the bias cell; the two shares were not separated. After the wake VGB moves to the sample's running level slowly: in sample 2 at tt with the extractions 1/e of the step is left after 107 ns. A low VGB starts the gain low and a high one starts it high; in sample 6 at fast_cold the output lies 1.4 dB to 1.8 dB over the enabled S21 for the first 15 ns. The same seed gives the schematic and the extraction different draws, since the two netlists name and order their devices differently, so the columns are not the same samples. Sample 6 at tt with the extractions took 80 min of the run's time in ngspice, against about 18 min for the others.

## Not done

- The gain cell's dip near 8.8 GHz is not traced to a part of its layout.
- The rppd bodies are not tied in the extraction scripts; the study stands on the shunt.
- Mismatch on the S-parameter bench with the extractions, and the wake under mismatch at the crossings.
