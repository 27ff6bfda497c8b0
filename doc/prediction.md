# Prediction

The tool predicts S21, S11, S22 and the Rollett factor K of the amplifier from the sizes and the characterisation tables, with the transmission-matrix analysis of "CMOS Distributed Amplifiers Using Gate–Drain Transformer Feedback Technique" (Hsiao, Su and Hsu), Section III. The predict step models the amplifier as the schematic step writes it: the same spirals, coupling capacitors, feed, bypass and coupling cards that the netlist holds, with the gain cells at the bias law's current of each corner. The sizing step keeps an older chain of ideal lines to choose the coupling, and the trend study uses it too (see The ideal-line chain below).

## Running the prediction

`make predict` runs the step at each corner, together with the S-parameter bench:

    PDK_ROOT=/opt/pdk tclsh bin/friar-ladder predict -sizes build/size/dist_amp.tcl -tables tables \
        -corner tt -out build/predict -bench build/predict/ngspice_tt

It writes these files into build/predict:

| File | Contents |
|---|---|
| CORNER_s21.csv | predicted S21, S11, S22 in dB and K against frequency |
| CORNER_s21.svg | plot of predicted S21 and K, solid, over those of ngspice, dashed |
| CORNER_ngspice.csv | the bench's curves in the same columns |
| ngspice_CORNER/ | the bench's deck, log and wrdata files |

Without `-bench` no bench is run, and the plot shows the predicted S21, S11 and S22 over K. Every plot draws K on an axis of its own below the S-parameters, with a line at K = 1, and any web browser shows it. The grid is that of the benches, 20 points a decade from 10 MHz to 1 GHz and 250 MHz steps from 1 GHz to 60 GHz.

The step prints the figures of the specification's S-parameter rows, the worst difference of the predicted S21 from ngspice's between 1 GHz and 20 GHz (with `-bench`), and the bounds on k in both senses. A bound is the k of least size at which K falls below 1, or below 1.2, anywhere from 10 MHz to 60 GHz, and each is printed with the frequency where K is least. The coupling of the pairs is the sizes' own (see Coupled pairs in the sizing notes), and `-k` replaces it, from -1 to 1 exclusive, with positive k in the paper's sense. The facing half sections and the strays keep the sizes' coupling.

Note that the bench reads the committed netlists, so they must be written from the same sizes (`make netlist`). Note also that the rule depends on lib/ladder/*.tcl through the sizes, so `make predict` after an edit of the tool first sizes the amplifier and writes the schematics and netlists again.

| Corner | Mid-band S21 | Bandwidth | Least K | Bounds on k for K 1 | Bounds on k for K 1.2 |
|---|---|---|---|---|---|
| tt | 10.24 dB | 28.58 GHz | 1.470 | +0.0248 and -0.0958 | +0.0236 and -0.0575 |
| slow_hot | 9.50 dB | 28.51 GHz | 1.663 | +0.0262 and -0.1115 | +0.0250 and -0.0674 |
| fast_cold | 9.42 dB | 28.79 GHz | 1.540 | +0.0293 and -0.1061 | +0.0281 and -0.0613 |

These come from the command above at each corner, with the sizes' k of -0.032 and the cells at the bias law's currents (4.35, 4.60 and 3.90 mA), on commit c619267. The sizing step found its bound for K 1.2 (-0.0657) with the ideal-line chain, and the sizes' k still lies inside the amplifier's bounds at every corner.

## What the prediction holds

Every value is read from the devices that the schematic step writes (`::ladder::amp::devices` and `::ladder::gaincell::devices`) and from the coupling cards of `::ladder::amp::couplings`, so the prediction and the netlist cannot part.

| Part | How the prediction takes it |
|---|---|
| Line spirals LGH1 to LDH2 | inductor2's series impedance at each frequency (`::ladder::inductor::series_impedance`), and half of its capacitance at each end |
| Choke LCH | the same, from the reverse end din to VDDL, which the bench holds at AC ground |
| RD and RG | rppd of 260 ohm per square and 70 ohm um at the ends, times the sizing's spread of the corner |
| CIN, COUT, CGB, CP1 to CP4, C1 | cap_cmim as the kit models it, 1.5 fF/um2 (0.9 and 1.1 times that at bcs and wcs), 40 aF per um of edge, its temperature coefficients and 55 mohm in series |
| Reverse end | RD beside the choke to AC ground |
| Gate line's end | RG in series with CGB |
| Ports | 50 ohm behind CIN and COUT |
| Coupling cards | every card of models/dist_amp_k.spice, taken back to the mutual inductance of the two models' series inductors |
| Gain cells | M1, Lm with its own current, M2 and the cascode gate's R1 and C1 |

## The cell

Each gain cell is a nodal model of the cascode between the gate tap G and the drain tap D. M1 sits between G and its drain x, and M2 between its source y and D, with its gate z on C1 to ground and on R1 to the cascode bias. The transistors take gm, gds, Cgg, Cgd, Cdd and Cdg from the tables at the corner's current density, M1 at VDS 0.6 V and M2 at 1.2 V. M1's forward term is gm - jw Cdg, because the PSP model makes Cdg about 1.5 times Cgd. M2's source capacitance Cgg - Cgd runs from y to z and its Cgd from D to z. Half of Lm's own capacitance sits at x and half at y. The netlist carries no wiring capacitance, so neither does the prediction.

Lm is taken out of the cell, and its current Im is an unknown of the chain. The three inner nodes are solved for each of VG, VD and Im, which gives a matrix H with {IG, ID, U} = H {VG, VD, Im}, where U is the voltage across Lm. A test holds H, with z grounded and Lm put back, to the two-port Y matrix of the ideal-line cell. The cascode gate is worth 0.38 dB to 0.56 dB of S21 at 20 GHz, because C1 (about 1.35 pF) leaves z well off ground.

The tool uses the usual two-port sign, currents into the ports, so an ideal transconductor has Y21 = +gm. The paper writes the cell's equivalent transconductance of equation (11) as Gm = -gm1 (...), the same quantity with the opposite sign. A test holds the cell's Y21 to equation (11) at 1 GHz.

## The chain

The state at any cut through the two lines is {VD, ID, VG, IG}, the two line voltages and the two series currents flowing towards the output end. The chain runs from the output end to the input end, and each element adds to the state as follows.

| Element | Effect on the state |
|---|---|
| Node | ID grows by the drain shunt times VD and IG by the gate shunt times VG. The shunts hold the spirals' own capacitance and the pad, and at the ends the reverse end and the gate line's end. |
| Gain cell | IG and ID grow by the first two rows of H applied to {VG, VD, Im}, and U is kept for the cell's Lm. |
| Section | VG grows by the gate spiral's impedance times IG and VD by the drain spiral's times ID, and each grows by jwM times the current of every spiral that the spiral is coupled to. This is equation (7) read from the two coupled inductors. |

The chain's unknowns are the state at the output end, the current of each Lm, and the current of any line spiral that a spiral to its right is coupled to, because the chain meets that current only later. The amplifier's cards couple each Lm to the gate and drain spirals on both sides of its cell, so the floorplan of today needs only the Lm currents. Each Lm gives a condition, that U equals Lm's own drop and the voltages that its couplings induce. Each extra spiral current gives the condition that it equals the current the chain found. The ends give four more: no current leaves the gate line's end past its shunt, nor the reverse end, and each port lies behind its coupling capacitor with 1 V behind 50 ohm at the port driven. One elimination gives the unknowns for a drive at the input and for one at the output, and S11, S21 and S22 follow. S12 comes from a second walk along the chain from the input end, with the input's gate current among its unknowns, so that the small reverse wave is solved for directly. Taken from the first walk it would be the difference of large numbers far above the line cutoff, where an eight-stage chain at 10 GHz gave rounding noise of 2e-5 at 60 GHz against a true 1.7e-13.

Tests hold the chain to a full nodal solve of the same values, with every card of the amplifier and with planted couplings across sections and between two Lm, and the spiral model to inductor2 run alone in ngspice.

## Left out

The prediction leaves out these parts of the netlist. Every coupling card is held, so no coupling is left out.

| Part | Reason |
|---|---|
| Bias cell at VGB, VCAS and din | CGB (about 32 pF) holds VGB, and C1 holds each cascode gate, above 1 GHz. The cascode bias is taken as AC ground behind each R1, so the cells are not coupled through VCAS. The bias cell's sense path RA and RB loads din with about 56 kohm beside RD's 50 ohm. |
| M2's bulk | The tables hold source and bulk together, so M2's body effect and source junction are missing, as in the ideal-line chain. |
| Cell currents | The cells take the current that the bias DC records give for the bias cell as built at each corner, so the cells' rise with VDDL and the mirror's error are in it. Before the records, the cells took the law's current, and at tt the schematic's cells drew 2.1% more than that (commit 14d073b). |
| rppd's own capacitance and field effect | about 1 fF at each end of RD and RG. The sizing's sheet, ends and spread put RD and RG within 2.3% of ngspice's at bcs and wcs. |

## Agreement with ngspice

Predicted S21 must lie within 1.5 dB of ngspice's on the netlist from 1 GHz to 20 GHz at every corner. The table gives the predicted S21 less ngspice's where its size is greatest, for the amplifier chain and, for comparison, for the ideal-line chain of the sizing step on the same bench.

| Corner | Amplifier chain | Ideal-line chain |
|---|---|---|
| tt | -0.19 dB at 9.50 GHz | -0.92 dB at 9.75 GHz |
| slow_hot | -0.20 dB at 9.00 GHz | -0.98 dB at 2.00 GHz |
| fast_cold | -0.21 dB at 1.00 GHz | -1.10 dB at 9.25 GHz |

The amplifier chain's figures are the worst differences that the predict command above printed at each corner, on commit 14d073b, where the bench runs each corner with its npn13G2 corner (wcs at slow_hot, bcs at fast_cold) and the law counts every supply. On commit c619267, with hbt_typ at every corner and the law of 4.354 mA, they were -0.17, -0.15 and -0.29 dB. The ideal-line figures come from `::ladder::predict::sweep` on the bench curves of the runs of commit 98c54a5 and were not run again. The agreement suite runs the bench at tt through `::ladder::bench::run`, holds the difference to 1.5 dB, and checks that ngspice's curve shifted by 2 dB either way fails:

    bash tests/run tests/agreement.test

Most of the ideal-line chain's 1 dB comes from its constant spiral resistance (Q 20 at 20 GHz at every frequency), because the model's resistance falls to the metal's towards DC. At tt the amplifier chain with that resistance in place of the model's reads 0.83 dB lower at 1 GHz. The Lm couplings move the predicted S21 by up to 0.19 dB (at 20 GHz) and least K by about 0.01.

## The ideal-line chain

The sizing step chooses the coupled pairs with a simpler chain, and the trend study (study/trends) compares it with an ideal-line netlist. Its lines have a constant resistance of Q 20 at 20 GHz, the half sections take half the full section's inductance, and each tap carries the spiral's capacitance, 10 fF of wiring and, on the drain line, the pad. Its cell adds M1's drain wiring (26 fF) and grounds the cascode gate, and Lm with its model resistance is folded into a two-port Y matrix. RD and RG are 50 ohm, and the ports have no coupling capacitors.

Over the product-sized cases at tt the trend study puts the ideal-line chain within 0.09 dB of its ideal-line netlist from 1 GHz to 20 GHz, and within 0.06 dB for the case with Lm and no coupling (study/trends/results.md, from `make trends` on commit 5a92735). The prediction suite runs that case on its own grid and holds it to 0.3 dB, and today it reads 0.22 dB. On the study's paper-like sizing the two lie within 0.26 dB up to a k of -0.33 and 0.77 dB at -0.69, and they part near the line cutoff.

## Run time

A sweep of the amplifier chain over the 277 points of the grid takes about 0.5 s, and the predict step takes about 37 s at each corner, most of it in the four searches for the bounds on k. The ideal-line chain takes about 0.15 s a sweep. A curve of 250 points of the ideal-line chain took 1.11 to 1.12 times as long as ngspice's `sp` analysis of the same ideal-line netlist, both counted with their start-up (medians on commit a14c686).

## Post-processing

ngspice 45 crashes on `meas sp ... when`, so the benches write their curves with wrdata and lib/ladder/sparam.tcl finds the figures. It reads files written after `set wr_singlescale` and `set wr_vecnames`, and refuses any other layout.

| Figure | Rule |
|---|---|
| s21_mid_db | least S21 from 1 GHz to 10 GHz |
| bw_3db_ghz | first frequency above 1 GHz where S21 falls 3 dB below s21_mid_db, interpolated in dB. When S21 never falls that far, the last frequency of the sweep with bw_beyond set, never zero. |
| s11_max_db, s22_max_db | greatest value from 1 GHz to 20 GHz |
| k_min | least Rollett K from 10 MHz to 60 GHz |
| gd_ripple_ps | peak-to-peak group delay from 1 GHz to 20 GHz |
