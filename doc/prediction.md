# Prediction

The tool predicts S21, S11, S22 and the Rollett factor K of the amplifier from the sizes and the characterisation tables, with the transmission-matrix analysis of "CMOS Distributed Amplifiers Using Gate–Drain Transformer Feedback Technique" (Hsiao, Su and Hsu), Section III. `make predict` runs it at each corner:

    bin/friar-ladder predict -sizes build/size/dist_amp.tcl -tables tables -corner tt -out build/predict

It writes build/predict/CORNER_s21.csv (S21, S11, S22 in dB and K against frequency) and a plot of the same curves, build/predict/CORNER_s21.svg, which a browser opens. The plot draws the S-parameters in dB above and K on an axis of its own below, with a line at K = 1. It prints the figures of the specification's S-parameter rows and the bounds on k in both senses, the k of least size at which K falls below 1 and below 1.2 anywhere from 10 MHz to 60 GHz, each with the frequency where K is least. The coupling of the pairs and of the facing half sections is the sizes' own (see Coupled pairs in the sizing notes), and `-k` replaces that of the pairs, from -1 to 1 exclusive, with positive k in the paper's sense. The grid is that of the benches, 20 points a decade from 10 MHz to 1 GHz and 250 MHz steps from 1 GHz to 60 GHz.

| Corner | Mid-band S21 | Bandwidth | Least K | Bounds on k for K 1 | Bounds on k for K 1.2 |
|---|---|---|---|---|---|
| tt | 9.67 dB | 28.53 GHz | 1.517 | +0.0155 and -0.1118 | +0.0147 and -0.0628 |
| slow_hot | 9.10 dB | 28.89 GHz | 1.675 | +0.0171 and -0.1336 | +0.0163 and -0.0758 |
| fast_cold | 9.65 dB | 28.27 GHz | 1.536 | +0.0154 and -0.1152 | +0.0147 and -0.0644 |

These come from `make predict` with the sizes' k of -0.032 and half-section k of -0.025 and the cells at the bias law's currents (4.35, 4.60 and 3.90 mA), on commit 5a92735. Under the constant-gm currents of commit fbf0131 fast_cold had the least K, 1.255, at 4.69 mA. The prediction sees the lines and cells only, without the coupling capacitors, the bias network, the enable driver or the stray coupling of each Lm to the lines.

## The cell

Each gain cell is a nodal model of the cascode. M1 sits between the gate tap and its drain, and M2 between its source and the drain tap with its gate at AC ground. Lm with its model resistance joins the two inner nodes, which also carry M1's drain wiring (26 fF) and half of Lm's own capacitance each. The transistors take gm, gds, Cgg, Cgd and Cdd from the tables at the corner's current density, M1 at VDS 0.6 V and M2 at 1.2 V, and M2's source capacitance is taken as Cgg - Cgd. M1's forward term is gm - jw Cdg with the table's Cdg, which the PSP model makes about 1.5 times Cgd (61 fF against 42 fF at 99 um). With Cgd in its place, as in the first version, the cell's input conductance at 30 GHz read half of ngspice's and the bounds on k read 28% (positive) and 36% (negative) under ngspice's at tt. With Cdg they read 18% and 12% under, and a test holds each sense to 20%. The rest comes from M2, whose bulk sits at ground while the tables hold source and bulk together, so the cell's reverse transfer Y12 reads about 18% low and 12 degrees early at 30 GHz. The inner nodes are folded into a two-port Y matrix between the gate tap and the drain tap.

The tool uses the usual two-port sign, currents into the ports, so an ideal transconductor has Y21 = +gm. The paper writes the cell's equivalent transconductance of equation (11) as Gm = -gm1 (...), the same quantity with the opposite sign. A test holds the cell's Y21 to equation (11) at 1 GHz. At tt the two read 33.4 mS and 35.2 mS, which differ by M1's gds that equation (11) leaves out.

## The chain

The state at any cut through the two lines is {VD, ID, VG, IG}, the two line voltages and the two series currents flowing towards the output end. Each element maps the state on its right to the state on its left.

| Element | Matrix, as the tool reads it |
|---|---|
| Gain cell, equation (6) | ID grows by Y22 VD + Y21 VG and IG by Y12 VD + Y11 VG, the voltages pass. This is equation (6) as printed. |
| Coupled full section, equation (7) | VD grows by Zd ID + jwM IG and VG by jwM ID + Zg IG, the currents pass, with Zd = R + jwLd, Zg = R + jwLg and M = k sqrt(Lg Ld). The text copy of equation (7) puts jwLg in the third row's second column and jwM in its fourth, which would couple the gate voltage to the drain current through Lg, so the tool uses the reading derived from the two coupled inductors. |
| Half section | as a full section with L/2, the half spiral's R and the facing half sections' own k |

The tap capacitance beside each cell (the spiral's own capacitance, 10 fF of wiring and, on the drain line, the pad) is added to Y11 and Y22. The whole amplifier is H A B A ... B A H, where each full section between neighbouring cells is coupled by the pairs' k and the half sections by theirs. The tool does not multiply out equation (8), but forms each product from the element matrices, and a test holds the fast product to full 4x4 products.

Equations (9), (10) and (12) close the chain with the terminations. The tool imposes the same conditions directly: RD ends the drain line on the left, RG the gate line on the right, the 50-ohm source drives the gate line's left end and the 50-ohm load takes the drain line's right end. Two unknowns remain, the right-end currents, and a 2x2 solve gives them for a drive at the input and for one at the output. S21 and S11 follow from the first, S12 and S22 from the second. A test holds this reduced solve to a full 4x4 solve, and a test of ideal cells on lossless lines gives S21 = n gm Z0 / 2 at low frequency.

## Agreement with ngspice

The trend study (study/trends) runs the same circuit through ngspice's `sp` analysis as an ideal-line netlist with real sg13_lv_nmos cells. Over the product-sized cases at tt the predicted S21 lies within 0.09 dB of ngspice's from 1 GHz to 20 GHz, and within 0.06 dB for the case with Lm and no coupling. A test holds that case to the required 1.5 dB, and a second test holds it to 0.3 dB, so that this figure and the tests cannot drift apart. On the study's paper-like sizing the two lie within 0.26 dB up to a k of -0.33 and 0.77 dB at -0.69. Near the line cutoff the two part. The prediction puts the product's peak under the cutoff higher at small positive k (3.78 dB against 2.52 dB at k 0.0075) and lower far past the bound, and it reads the paper-like band with Lm 4.0 GHz wider than ngspice, with a positive bound at 64 percent of ngspice's. These figures come from `make trends` on commit 5a92735 (study/trends/results.md).

## Run time

The prediction is not faster than ngspice's `sp` analysis today. A curve of 250 points from 1 GHz to 60 GHz takes 1.11 to 1.12 times as long as the `sp` analysis of the same ideal-line netlist with 250 points, both counted with their start-up (medians of two farm-bench runs of five pairs each on commit a14c686, about 0.32 s against 0.29 s). Earlier runs of the same command gave medians from 0.8 to 1.05. The figures come from this command, after `tclsh study/trends/run.tcl -curve_deck 250` had written the deck:

    farm-bench -n 5 --timeout 300 --vs "sh -c 'cd build/trends/curve && PDK=ihp-sg13g2 exec ngspice -b deck.sp > run.log 2>&1'" -- tclsh study/trends/run.tcl -curve 250

## Post-processing

ngspice 45 crashes on `meas sp ... when`, so the benches write their curves with wrdata and lib/ladder/sparam.tcl finds the figures. It reads files written after `set wr_singlescale` and `set wr_vecnames`, and refuses any other layout.

| Figure | Rule |
|---|---|
| s21_mid_db | least S21 from 1 GHz to 10 GHz |
| bw_3db_ghz | first frequency above 1 GHz where S21 falls 3 dB below s21_mid_db, interpolated in dB. When S21 never falls that far, the last frequency of the sweep with bw_beyond set, never zero. |
| s11_max_db, s22_max_db | greatest value from 1 GHz to 20 GHz |
| k_min | least Rollett K from 10 MHz to 60 GHz |
| gd_ripple_ps | peak-to-peak group delay from 1 GHz to 20 GHz |
