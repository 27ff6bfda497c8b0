# Trend study

The study shows whether the amplifier follows the trends of "CMOS Distributed Amplifiers Using Gate–Drain Transformer Feedback Technique" (Hsiao, Su and Hsu), Section III, Fig. 6: adding Lm widens the bandwidth, a moderate coupling k widens it further, and an excessive k drives the Rollett factor K below 1. `make trends` runs it:

    tclsh study/trends/run.tcl -sizes build/size/dist_amp.tcl -tables tables -out build/trends/results.md

For each case the script writes an ideal-line netlist (ideal L, C, R and K elements with the sized values, real sg13_lv_nmos cells, ideal bias sources and 1 uF port coupling) and runs ngspice's `sp` analysis on the bench grid, 20 points a decade from 10 MHz to 1 GHz and 250 MHz steps to 60 GHz. It runs the prediction on the same grid, and both curves go through the same post-processing. k couples each full gate section to the drain section of the same section, and the half sections at the ends are left uncoupled even where the sizes carry a layout's stray coupling for them, so k is the only coupling that the study sweeps. results.md holds the tables, and signoff's rebuilt check holds it to the one that `make` builds. Beside results.md, build/trends/CASE.svg plots S21 in dB over K for each case, with ngspice's curves solid and the prediction's dashed. The run takes from 35 s to 65 s on one core.

The study runs two sizings. The product sizing is build/size/dist_amp.tcl as it stands. The paper-like sizing is built from it inside run.tcl, and it is where the trends are judged.

## Bandwidth and flatness

The bandwidth is the bench's 3 dB bandwidth below the mid-band S21, which is the least S21 from 1 GHz to 10 GHz. A band counts as flat when S21 from 10 GHz up to the band edge stays within 1 dB of the mid-band S21 until it leaves that window for the last time on its way down to the edge. A bandwidth counts as wider than another only when its band is flat. The tables mark every band that is not flat and say whether a peak above the window or a dip below it failed the rule. The peak column gives the greatest S21 above 10 GHz less the mid-band S21, and that peak can lie past the edge. Before any case runs, run.tcl checks the rule on four made-up curves (flat, a 0.5 dB bump, a 1.5 dB bump and a 1.5 dB dip below the edge) and stops when it does not read the last two as not flat.

## Product sizing

The product's cases take the prediction's bound on k in the positive sense (0.0149 at tt). The moderate case takes half of it and the excessive case twice it.

| Case | k | Bandwidth, ngspice | Peak, ngspice | Least K, ngspice | Least K, prediction |
|---|---|---|---|---|---|
| no_lm | 0 | 27.40 GHz | +0.00 dB | 13.509 | 14.237 |
| lm | 0 | 31.30 GHz, not flat | +1.62 dB at 23.50 GHz | 4.193 | 3.967 |
| lm_k | 0.0075 | 31.46 GHz, not flat | +2.52 dB at 29.75 GHz | 4.328 | 3.084 |
| lm_k_past | 0.0298 | 31.39 GHz, not flat | +27.31 dB at 30.25 GHz | -0.241 | -0.430 |

The coupling cannot widen the product's band, because the line cutoff (32.2 GHz) lies just above the 31.3 GHz edge and sets it, so a positive k only raises a peak under the cutoff while the edge stays where it is. Note that the product's band is not flat even without coupling: S21 reads 10.27 dB at 1 GHz, falls to its mid-band value of 9.42 dB near 10 GHz and rises 1.62 dB above it at 23.5 GHz.

ngspice puts the bound on k at +0.0180 and -0.1238, and the prediction at +0.0149 and -0.1104.

## Paper-like sizing

Each cell has half the fingers (9 of 5.5 um), and the amplifier has six stages, because halving Cg raises the line cutoff from 32.2 GHz to 56.7 GHz while the bare cells stay near 27 GHz, and the six stages of the paper's Fig. 6 win back part of the gain that the narrower cells lose (6.66 dB mid-band with Lm, against 9.42 dB for the product). The current density, bias and tap wiring are the product's, and the rest follows the sizing's rules: Cg = W (Cgg + Cgd) + the spiral's capacitance + 10 fF of tap wiring settled with its spiral, Lg = Ld = Z0² Cg, a drain pad that makes Cd equal to Cg, and Lm resonating the new midpoint at fc_min (30 GHz). This gives Cg 112.2 fF, Lg 280.5 pH, a pad of 57.1 fF and Lm 238.9 pH.

The cases take fractions of ngspice's bounds on k, which are +0.0618 and -0.347 (the prediction's are +0.0393 and -0.3267): 10, 25, 50, 75, 95 and 200 percent in the positive sense and 50, 95 and 200 percent in the negative sense. results.md gives every case.

| Trend | ngspice | Holds, ngspice | Prediction | Holds, prediction |
|---|---|---|---|---|
| Lm widens the bandwidth | 26.67 GHz to 46.26 GHz | yes | 27.90 GHz to 50.28 GHz | yes |
| A moderate k widens it further | 46.26 GHz to 49.07 GHz at k 0.0309 | yes | 50.28 GHz to 50.35 GHz at k 0.0062 | only by 0.07 GHz |
| A k past the bound drives K below 1 | least K -2.799 at k 0.1236 | yes | least K -7.917 at k 0.1236 | yes |

A moderate k is one between 0 and the tool's own positive bound. In ngspice the band stays flat up to k 0.0309 (a peak of +0.63 dB at 39.75 GHz) and grows by 2.81 GHz, and at 75 percent of the bound the peak passes 1 dB. The prediction widens the band by 0.07 GHz at most, under a third of the 250 MHz grid step, and its band is not flat at k 0.0154 (a dip of 1.10 dB) and from k 0.0309 on (a peak), so the second trend holds in the prediction only nominally. The prediction reads the band with Lm 4.0 GHz wider than ngspice and puts the positive bound at 64 percent of ngspice's. A negative k narrows the band in both tools (to 22.16 GHz at k -0.3296 in ngspice) and raises the mid-band S21 by up to 1.2 dB. The paper's k of 0.2 lies past the positive bound in both sizings.

With Lm, the paper-like band reaches 82 percent of its line cutoff in ngspice, so the lines again stand close to the edge and the coupling's widening is small next to the paper's. The prediction's least K from 60.25 GHz to 120 GHz stays above its least K on the grid in every paper-like case, so the grid's top at 60 GHz hides no crossing of K = 1 in the prediction. ngspice was not run above 60 GHz.

These figures come from `make trends` at tt on commit 5a92735. Only tt was run.

## Step response near the bound

A transient of the product-sized ideal-line amplifier shows whether K under 1 comes with ringing that grows. Run it with:

    tclsh study/trends/transient.tcl

It first finds ngspice's bounds on k by the bisection that run.tcl uses, then runs k = 0, each bound and twice each bound. Each run replaces the sp ports of the ideal-line deck by a 50-ohm source resistor and a 50-ohm load, drives a 1 mV step with 10 ps rise at 0.1 ns and runs `.tran` with a fixed step of 1 ps to 10 ns. The ringing is the peak-to-peak output, less a straight line, in successive windows of 0.25 ns from 0.6 ns. The growth is a line fitted to the ringing in dB against time, over the windows between 0.3 uV (above the solver's noise) and 50 mV (where the cells begin to limit). Ringing under 0.3 uV in the table is the solver's noise. The run takes about 20 s and is not part of `make trends`. Its files go to build/trends/transient, and `-out FILE` also writes the table.

| Case | k | Least K from sp | Ringing, 0.6 to 0.85 ns | Ringing, 9.6 to 9.85 ns | Growth | Ringing frequency | Ringing |
|---|---|---|---|---|---|---|---|
| k0 | 0 | 4.055 at 29.00 GHz | 1.75 uV | 0.05 uV | under 0.3 uV by 0.98 ns | 30.89 GHz | decaying |
| positive_bound | +0.01773 | 0.999 at 30.50 GHz | 47.4 uV | 0.04 uV | -29.4 dB/ns | 30.13 GHz | decaying |
| positive_twice | +0.03547 | -0.540 at 31.25 GHz | 666 uV | 1.08 V | +17.0 dB/ns | 30.12 GHz | growing |
| negative_bound | -0.11906 | 1.000 at 19.25 GHz | 8.85 uV | 0.03 uV | -45.2 dB/ns | 24.65 GHz | decaying |
| negative_twice | -0.23812 | 0.085 at 23.00 GHz | 78.6 uV | 0.08 uV | -8.7 dB/ns | 22.55 GHz | decaying |

K under 1 comes with growing ringing only in the positive sense. At twice the positive bound the ringing grows by 17 dB/ns at 30.1 GHz, just under the line cutoff, until the cells limit it at about 1.1 V peak-to-peak, which is a sustained oscillation. At twice the negative bound K falls to 0.085, yet the ringing decays by 8.7 dB/ns at 22.6 GHz. K under 1 only says that some passive source or load can make the amplifier oscillate, and 50-ohm ports are not such a pair in the negative sense. At both bounds the ringing decays. These figures come from `tclsh study/trends/transient.tcl` at tt on commit ae670e7. Only tt was run.
