# Inductor model

The kit's inductor2 spiral has no ngspice model, so the project supplies one in models/inductor2.spice. Every inductive figure of the amplifier comes from it. No field solver is used, so each quantity follows a stated lumped expression, and the sizing tool computes the same values in Tcl (lib/ladder/inductor.tcl).

The model takes the sizes that the kit's LVS deck measures on the drawn spiral, in metres, as the schematic and the extraction carry them:

| Parameter | Meaning |
|---|---|
| w | trace width |
| s | spacing between turns |
| d | inner width of the innermost turn, across its flats |
| nr_r | number of turns |

Note that the deck's d is not the PCell's d. The outer width across the flats is d + 2 nr_r w + 2 (nr_r - 1) s.

## Elements

| Element | Value | Source |
|---|---|---|
| l1, LA to an inner node | L - Rx / (2 pi 20 GHz) | L from the current-sheet expression for octagons (Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances", 1999) with c1 1.07, c2 2.29, c3 0 and c4 0.19 |
| r1, in series | Rdc, the trace length times 11 mohm per square over w at 27 C | TopMetal2 at DC |
| r2 in parallel with l2, in series | 2 Rx and 2 Rx / (2 pi 20 GHz) at 27 C | Rx = 2 pi 20 GHz L / 20 - Rdc, the rest of the stated Q of 20 at 20 GHz |
| c1 and c2, each end to SUB | C / 2 each | drawn TopMetal2 area times 3.26 aF/um2 |

The drawn area is the centre-line length of the turns, each a regular octagon, times w. The leads are not counted.

At 27 C a DC run through a spiral drops what its metal drops, 0.63 ohm for the three-turn line spiral, and at 20 GHz the series impedance is exactly R + j 2 pi f L with Q = 20. The corner of r2 and l2 lies at 20 GHz, so the resistance rises steadily between, and the inductance rises below 20 GHz by up to Rx / (2 pi 20 GHz), about 4% for the line spiral at DC. A K card couples the l1 of two spirals, so the k that it carries is M over the square root of the two l1 values. `::ladder::inductor::series_impedance` gives the same series impedance in Tcl, and the tests hold the two together at 1 GHz and 20 GHz and the DC drop to a hand calculation.

The TopMetal2-to-substrate capacitance is not listed directly in the SG13G2 Process Specification. Section 2.17 gives the plate capacitance between neighbouring layers (Metal1 to substrate 37 aF/um2, between metals 68 aF/um2, TopMetal1 to Metal5 42.5 aF/um2, TopMetal2 to TopMetal1 13 aF/um2). The spiral's fill block leaves every metal out under the spiral, so these are taken in series, and the metal thicknesses of section 2.16 are added as dielectric with the permittivity of the TopMetal2-to-TopMetal1 entry. The result is 3.26 aF/um2. Magic's extraction rules for the kit use 3.233 aF/um2 for the same pair, which a test compares.

## Temperature

TopMetal2's sheet resistance rises by 3800 ppm/K (SG13G2 Process Specification, section 2.13), and the model takes this about 27 C:

| Element | Factor at T against 27 C | At -40 C | At 85 C |
|---|---|---|---|
| r1 | 1 + 3.8e-3 (T - 27) | 0.7454 | 1.2204 |
| r2 and l2 | 1 + 1.9e-3 (T - 27) - 1.805e-6 (T - 27)^2 | 0.8646 | 1.1041 |
| l1, c1, c2 | none | 1 | 1 |

The skin depth at 20 GHz is well under the metal's thickness, so the added resistance follows the square root of the resistivity, as a surface impedance does, and r2 and l2 take the second-order expansion of that root. Note that scaling r2 alone would move the pair's corner and leave its resistance at 20 GHz nearly where it was. The three model cards give tnom=27 as the kit's own models do, so a deck's `.options tnom` does not move the reference. They stand in front of the subcircuit, because ngspice does not find an inductor's model card inside one.

The Tcl procedures that give a resistance or an impedance (`resistance`, `dc_resistance`, `added_resistance`, `series_impedance` and `model`) take the temperature in C as a last argument, 27 C unless given. The sizing, the prediction, the coupling choice, the drain feed and the ideal-line netlist pass the temperature of each corner or pairing. The metal Q check and the refusals stay at 27 C. For the line spiral (w 10 um, d 23.53 um, three turns) `::ladder::inductor::resistance` gives 3.114 ohm at 20 GHz and 27 C, 12.8% more at 85 C and 16.0% less at -40 C.

## Refusals

The model stops ngspice, by giving a check resistor a value of NaN, for any of these:

| Check resistor | Refused spiral |
|---|---|
| r_refused_size_missing_or_not_positive | w, s, d or nr_r missing, zero or negative |
| r_refused_nr_r_not_whole | nr_r not a whole number |
| r_refused_topmetal2_q_under_20_at_20ghz | TopMetal2 alone gives a Q under 20 at 20 GHz |

ngspice then prints the resistor's name with the NaN, for example `r.x1.r_refused_topmetal2_q_under_20_at_20ghz x1.check_q 0 -nan`. A size that is not a number fails as an undefined parameter. The check resistors hang from nodes of their own and carry no current.

The metal Q uses the typical TopMetal2 sheet resistance (11 mohm per square, section 2.13) and thickness (3 um, section 2.16). With skin effect at 20 GHz the current is taken in an effective thickness delta (1 - exp(-t / delta)) (Yue and Wong, "Physical Modeling of Spiral Inductors on Silicon", 2000), where the skin depth delta is 0.646 um. That makes the sheet resistance 0.0515 ohm per square, 4.7 times its DC value. Note that this takes the current on one face of the trace, which is the cautious reading.

The first Lm (w 6 um, 75 um across) gave a metal Q of 9.7 and is refused. Lm is now 18 um wide and 108 um across, with L of 148 pH and a metal Q of 21.8. A line spiral of 0.53 nH passes with two turns of 10 um at 2.1 um spacing and a d of 66 um (metal Q 22.0).

## Coupling

Coupling is a K card between the l1 elements of two inductor2 instances. ngspice names the element by its instance path, for example `l.xdut.xl1.l1` for an instance xl1 inside xdut, so a file of K cards that signoff's [spice] include reads can reach any spiral of the amplifier.

The mutual inductance of two drawn spirals is the sum over every pair of straight segments of their centre lines, signed by the current direction from LA to LB. Parallel pairs use Grover's closed form for parallel filaments (and its limit for collinear ones), perpendicular pairs give nothing, and pairs at 45 degrees use Neumann's integral, closed along one filament and summed by Gauss-Legendre along the other. The centre lines come from the record that magic/inductor2.py writes beside each spiral's GDS, so the computation uses the drawn geometry.

| Pair | M | k |
|---|---|---|
| two Lm spirals side by side, one mirrored, 3 um apart | 6.7 pH | 0.045 |
| the same, 10 um apart | 5.1 pH | 0.035 |
| the same, 30 um apart | 2.8 pH | 0.019 |

These figures come from `ladder::inductor::mutual` on the records that `make` wrote at commit 04e234c. The mirrored spiral gives positive M, so the drain spiral of each coupled pair is drawn mirrored.

## Tests

tests/inductor.test holds the Tcl model to hand calculations (the resistance also at -40 C and 85 C), to the kit PCell's drawn vertices and its own lEstim, and the mutual inductance to Grover's closed forms. tests/model.test runs the ngspice model against the Tcl values, holds its DC resistance at -40 C and 85 C to the hand calculation and its series impedance there to the Tcl model, runs each refusal and shows that one K card changes the coupled voltage. The kit's lEstim (33.3 pH) is a fixed value of the PCell that does not follow its sizes, so it is compared only for the PCell's default spiral.
