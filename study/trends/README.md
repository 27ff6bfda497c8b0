# Trend study

The study shows whether the amplifier as sized follows the trends of "CMOS Distributed Amplifiers Using Gate–Drain Transformer Feedback Technique" (Hsiao, Su and Hsu), Section II, Fig. 6: adding Lm widens the bandwidth, a moderate coupling k widens it further, and an excessive k drives the Rollett factor K below 1. `make trends` runs it:

    tclsh study/trends/run.tcl -sizes build/size/dist_amp.tcl -tables tables -out build/trends/results.md

For each case the script writes an ideal-line netlist (ideal L, C, R and K elements with the sized values, real sg13_lv_nmos cells, ideal bias sources and 1 uF port coupling) and runs ngspice's `sp` analysis on the bench's grid, 20 points a decade from 10 MHz to 1 GHz and 250 MHz steps to 60 GHz. It runs the prediction on the same grid, and both curves go through the same post-processing. results.md holds the table, and signoff's rebuilt check holds it to the one that `make` builds. Beside results.md, build/trends/CASE.svg plots S21 in dB over K for each case, with ngspice's curves solid and the prediction's dashed.

## Cases

The prediction first finds the stability bound on k with Lm, the least k at which K falls below 1 anywhere on the grid. The moderate case takes half the bound and the excessive case twice the bound.

| Case | Lm | k | Bandwidth, ngspice | Bandwidth, prediction | Least K, ngspice | Least K, prediction |
|---|---|---|---|---|---|---|
| no_lm | shorted | 0 | 27.59 GHz | 29.72 GHz | 13.239 | 13.429 |
| lm | kept | 0 | 31.32 GHz | 31.72 GHz | 4.055 | 3.161 |
| lm_k | kept | 0.0064 | 31.46 GHz | 31.78 GHz | 4.469 | 2.622 |
| lm_k_past | kept | 0.0257 | 31.44 GHz | 31.65 GHz | 0.027 | -0.279 |

The figures come from `make trends` on commit 2e0ae10 at tt, where the bound on k is 0.0128. The predicted S21 lies within 0.16 dB of ngspice's from 1 GHz to 20 GHz in every case.

## Trends

| Trend | ngspice | Prediction | Holds |
|---|---|---|---|
| Lm widens the bandwidth | 27.59 GHz to 31.32 GHz | 29.72 GHz to 31.72 GHz | yes |
| A moderate k widens it further | 31.32 GHz to 31.46 GHz | 31.72 GHz to 31.78 GHz | yes, by 0.14 GHz and 0.06 GHz only |
| A k past the bound drives K below 1 | least K 0.027 | least K -0.279 | yes |

The second trend holds, but only just. The bandwidth of this design is set by the line cutoff near 32 GHz, where S21 falls off steeply, and the coupling's gain near the band edge moves that edge very little. The same resonance of the lines near their cutoff is where K falls, so the bound on k is small, about 0.013 at tt and 0.010 at fast_cold. The paper's k of 0.2 and even the 0.045 that side-by-side spirals give would make this amplifier unstable (design review S2). Only tt was run.
