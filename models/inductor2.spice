* inductor2 model

* Give the sizes that the kit's LVS deck measures on the drawn spiral, in m.
* Note that d is the inner width of the innermost turn across its flats.
* L follows the current-sheet expression for octagons of Mohan, Hershenson,
* Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances"
* (1999). A K card addresses the inductor as l.<instance path>.l1.

* Take TopMetal2's 3800 ppm/K about 27 C (SG13G2 Process Specification, section 2.13)
* The cards set tnom as the kit's models do, so that a deck's .options tnom
* cannot move it, and stand outside the subcircuit because ngspice does not
* find an inductor's model inside one.
.model inductor2_metal r tnom=27 tc1=3.8e-3
* Scale r2 and l2 as sqrt(rho), a surface impedance, as 20 GHz skin depth (0.65 um) is under the 3 um metal
.model inductor2_skin r tnom=27 tc1=1.9e-3 tc2=-1.805e-6
.model inductor2_skin_l l tnom=27 tc1=1.9e-3 tc2=-1.805e-6

.subckt inductor2 la lb sub w=0 s=0 d=0 nr_r=0

* Keep the sizes finite for the checks below
.param wu = {max(w, 1e-9) * 1e6}
.param su = {max(s, 1e-9) * 1e6}
.param du = {max(d, 1e-9) * 1e6}
.param turns = {max(int(nr_r + 0.5), 1)}

* Geometry in um
.param dout = {du + 2 * turns * wu + 2 * (turns - 1) * su}
.param davg = {(dout + du) / 2}
.param fill = {(dout - du) / (dout + du)}
.param length = {8 * 0.41421356237 * turns * (dout - wu - (turns - 1) * (wu + su))}

* Inductance, with c1 1.07, c2 2.29, c3 0 and c4 0.19 for an octagon
.param lcalc = {4e-7 * 3.14159265359 * turns * turns * davg * 1e-6 * 1.07 / 2
+ * (ln(2.29 / fill) + 0.19 * fill * fill)}

* TopMetal2 alone at 20 GHz, 11 mohm per square and 3 um thick at typical
.param delta = {sqrt(0.011 * 3e-6 / (3.14159265359 * 20e9 * 4e-7 * 3.14159265359))}
.param tmetal = {delta * (1 - exp(-3e-6 / delta))}
.param rmetal = {0.011 * 3e-6 / tmetal * length / wu}
.param qmetal = {2 * 3.14159265359 * 20e9 * lcalc / rmetal}

* Series resistance of the metal at DC, rising to Q = 20 at 20 GHz
* Rp in parallel with Lp adds the rest of the resistance, with its corner at
* 20 GHz, and l1 gives back the reactance that the pair adds there. Below
* 20 GHz the inductance rises by up to rextra / (2 pi 20 GHz) towards DC.
.param lval = {lcalc}
.param rval = {2 * 3.14159265359 * 20e9 * lval / 20}
.param rdc = {0.011 * length / wu}
.param rextra = {max(rval - rdc, 1e-6)}
.param rpar = {2 * rextra}
.param lpar = {rpar / (2 * 3.14159265359 * 20e9)}
.param lseries = {lval - rextra / (2 * 3.14159265359 * 20e9)}

* Shunt capacitance at 3.26 aF/um2, the TopMetal2-to-substrate stack in series
.param cval = {length * wu * 3.2612e-18}

* Refuse a spiral by a value that ngspice cannot take
* Each check resistor hangs from a node of its own and carries no current.
* Its value is 1 ohm, or NaN when the spiral is refused, so that ngspice
* stops and names the resistor, and with it the reason.
r_refused_size_missing_or_not_positive check_size sub {1 + 0 * sqrt(min(min(w, s), min(d, nr_r)) - 1e-12)}
r_refused_nr_r_not_whole check_turns sub {1 + 0 * sqrt(1e-6 - abs(nr_r - int(nr_r + 0.5)))}
r_refused_topmetal2_q_under_20_at_20ghz check_q sub {1 + 0 * sqrt(qmetal - 20)}

l1 la mid {lseries}
r1 mid ac inductor2_metal r={rdc}
r2 ac lb inductor2_skin r={rpar}
l2 ac lb inductor2_skin_l {lpar}
c1 la sub {cval / 2}
c2 lb sub {cval / 2}
.ends inductor2
