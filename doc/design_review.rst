Design review
=============

Each row is a fault found in the plan of the amplifier, with its fix and the test or run that must show the fix works. The result column says what that test has shown so far. Where the part is not built yet, the test has not been run, and the row stays open in signoff/pending under the part's own name.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - With spirals of Q = 10 at 20 GHz, each signal crosses four lossy sections of each line and loses about 2.3 dB at 10 GHz, which puts mid-band S21 at slow_hot under 8 dB at the first planned cell current.
     - high
     - The inductor model states Q = 20 at 20 GHz and refuses a spiral whose metal alone falls short. The gain budget counts line loss and the reference resistor's spread, and the cell current (about 4 mA) is set from the mid-band row at slow_hot.
     - Inductor model test of R and Q against a hand calculation, the sizing step's gain check at slow_hot, the S-parameter bench at slow_hot.
     - The model's R and metal Q match the hand calculation, a spiral at a metal Q of 19.97 is refused and one at 20.01 accepted, in the Tcl model and in ngspice (`make test`, commit 04e234c). The first Lm was refused and was widened to 18 um. The sizing step sizes gm for the mid-band row at slow_hot after the line loss at Q = 20 and the reference resistor's 11.0% spread, and its tests hold the gain and power at tt to a hand calculation from the same table values and the slow_hot gain to 8.5 dB (8 dB and the 0.5 dB margin). On the amplifier's schematic, with the spirals by the inductor2 model, the S-parameter bench gives 9.65 dB at slow_hot and 9.47 dB at least over ten mismatch samples at tt (`signoff run signoff/dist_amp.toml --only spec`, commit c619267). The extracted amplifier is not built.
   * - R2
     - With DC-coupled ports, the external DC blocks discharge in sleep and take 0.3 to 1.4 us to recharge at wake, and an ideal block never settles.
     - high
     - The ports are AC-coupled on chip with about 10 pF each. The return-loss rows start at 1 GHz, stability is still judged from 10 MHz, and the wake bench starts from settled sleep with its final value from the enabled S21.
     - Wake bench from EN low at every corner, and a bench test that a starved amplifier fails the wake row.
     - The ports are AC-coupled on chip by CIN and COUT of 31.8 pF each (cap_cmim of 145.62 um, 5 ohm at 1 GHz), three times the planned 10 pF, because with the smaller capacitors S11 at 1 GHz reached -10 dB at tt and -8.9 dB at fast_cold (the amplifier notes). The S-parameter bench judges stability from 10 MHz. The wake bench starts from the disabled operating point, with VDL, the drain line and COUT at ground, and takes its final value from the enabled S21 of the same run. It wakes in 2.6 ns, 9.4 ns and 1.6 ns at tt, slow_hot and fast_cold on the schematic, the greatest over a settled sleep and sleeps of 5 ns, 50 ns and 1 us (the wake bench through the sizing's bench runner, the netlist of commit 8072483). A header left at one finger a row by the small_header fault starves the amplifier, and the bench then gives 60 ns, the whole window, at tt and slow_hot (the fault's run outside signoff, commit c9ef9c0 with its patch).
   * - R3
     - S11 under -10 dB down to 10 MHz would need the gate-bias source under about 96 ohm, which breaks the power or the wake budget.
     - high
     - Resolved with R2, because the return-loss band starts at 1 GHz, where a 10 pF bypass of VGB is under 20 ohm. The VGB drive is sized for the input coupling capacitor's charge at wake.
     - S11 at 1 GHz at slow_hot, the wake bench.
     - S11 at 1 GHz at slow_hot is -19.61 dB on the schematic, which is also the greatest S11 there, and the s11_max row holds it (`signoff sim signoff/dist_amp.toml sparam --schematic`, commit 22ef8aa). A 10 pF bypass of VGB did not serve: with RG it resonated near 0.7 GHz and S11 reached -9 dB at 1 GHz at fast_cold, so VGB is bypassed with 31.8 pF like the coupling capacitors. The gate line is not recharged at wake at all, because the enable driver's keeper holds VGB near its level in sleep (B3), and the wake bench shows the amplifier within 1 dB in 1.4 ns to 3.2 ns from a settled sleep.
   * - R4
     - A cascode gate fed through 10 kohm into 1.5 pF settles in 14 to 18 ns, far beyond its share of the wake budget.
     - high
     - Each cell's gate resistor and bypass are held under 1.5 ns on their own, and the VCAS source is sized for their sum.
     - Wake bench at slow_hot, a sizing test of the time constant of each cell.
     - Drawn in gain_cell as 1 kohm (rppd, w 1 um, l 3.6 um) and 1.37 pF (cap_cmim, 30 um by 30 um), 1.4 ns by hand. The sizing step sets 1032 ohm and 1.35 pF (1.40 ns, with the kit's 40 aF per um of edge) and a test holds it under 1.5 ns. In sleep the enable driver's keeper holds VCAS, so the cascode gates need no charge from ground at wake, and the wake bench at slow_hot gives 3.4 ns from a settled sleep and 9.4 ns at most, after a sleep of 50 ns, when VCAS has followed the falling line down and is not yet back at the keeper's level.
   * - R5
     - Kit spirals side by side reach a coupling of only about 0.06, and a floorplan with the lines on opposite edges reaches nothing, so a coupling fault planted in the sizes is either refused or clamped to a stable value.
     - high
     - The spirals form two facing rows, the design works with k near 0.05, the fault is planted in the mutual-inductance computation, and K cards are written for every spiral pair above 0.005.
     - The k fault against the stability row, a mutual-inductance test against Grover's expression, the trend study on drawn geometry.
     - The mutual-inductance tests pass (`make test`, commit 04e234c): two parallel filaments match Grover's closed form, an offset pair matches Neumann's integral, a 45 degree pair matches a sum of short parallel pieces, M changes sign when one spiral is mirrored, and two spirals give the same M in either order. Two Lm spirals 3 um apart, one mirrored, reach k of 0.045. The trend study on the sized design puts the bound on k at 0.013 at tt and 0.010 at fast_cold, far under k of 0.045 (design review S2). The k fault is not run yet.
   * - R6
     - A voltage check that held every terminal pair to 1.32 V failed M2's drain-to-substrate junction in the nominal design.
     - high
     - Vgs, Vgd and Vds are held to the oxide rating, and drain and source junctions to the junction breakdown.
     - Check-step tests with Vds of 1.31 V and 1.33 V on an lv device and a 1.7 V drain junction.
     - The check step's tests pass: Vds of 1.31 V passes and 1.33 V fails on an lv device, a 1.7 V drain junction passes and 12.1 V fails against the 12 V junction breakdown. `make check` reads the gain cell's operating point at tt (worst M2 Vds 1.273 V). No amplifier operating point exists yet.
   * - R7
     - RD alone carries about 16 mA, so at slow_hot it drops 0.9 V, leaves under 0.9 V for the cascode and runs near the current-density limit of rppd.
     - high
     - A PMOS current source (PFEED) carries most of the drain current beside RD, RD is at least 10 um wide, and the drain-line supply is 2.0 V.
     - Headroom check at slow_hot, the power bench, S22 and gain ripple with PFEED's capacitance.
     - PFEED was dropped after case C1. On the feed bench RD alone leaves 0.74 V on the drain line at slow_hot and a 90 mV VCAS window, and loses 0.95 dB of mid-band S21; RD beside a 16.1 nH choke keeps 1.56 V and loses 0.16 dB, so the sizing takes the choke, with RD 10 um wide for at most 4.92 mA (`make size`, commit 5a92735, and `make feed`, commit 48e7ed8). Holds on the ideal-line bench, and on the amplifier's schematic S22 is at most -16.30, -14.55 and -16.31 dB at tt, slow_hot and fast_cold (`signoff run signoff/dist_amp.toml --only spec`, commit c619267), still with a choke model that has no turn-to-turn capacitance.
   * - R8
     - At fast_cold the drain line reaches 2.2 V while M1 is off and the cascode gates are still low, so M2 sees about 2.2 V across drain and source on both enable edges.
     - medium
     - VCAS stays at or below 1.32 V while M1 is off, and the voltage check also reads the greatest values that the wake bench records over both edges.
     - Wake bench at fast_cold with recorded maxima, a voltage-check test on a transient record.
     - The wake bench records the greatest Vgs, Vgd and Vds of cell 1's M1 and M2 over every enable edge, and `make check` holds them at fast_cold to the ratings: M2 reaches 1.319 V of Vds and 1.266 V of Vgs, with the spirals' temperature coefficient and the start-up of commit 8072483. At a falling EN the enable driver keeps the bias running until the line has fallen, so VCAS follows the line down, and in sleep the keeper holds VCAS at 0.546 of VDDL plus a small PTAT lift, 1.25 V at fast_cold. At the crossing slow_cold_high, with VDD 1.08 V, VDDL 2.2 V and -40 C, M2 still sees 1.428 V of Vds for a few ns after EN rises, because the line steps to about 2 V before the bias cell's VCAS source starts (a listed miss of tests/driver.test, and the crossings study). The bias cell's release bench, whose stand-in line has no sections, pads or COUT, puts 1.356 V across M2 at fast_cold, so the check reads the wake bench.
   * - R9
     - signoff compares the project's own extraction with the schematic before it simulates it, so a cut drain line may leave the S21 row in error rather than failing.
     - medium
     - The fault is entered against lvs and the mid-band row. If the S21 part ends in an error, it stays open as a 'tool:' row and the project's post-layout S21 run on the cut netlist stands in.
     - The open-drain-line fault entries.
     - not run yet

Cases of the second review
--------------------------

These cases came from a second reading of the plan, without simulation. None of the parts they concern is built yet. Only C1 has been probed, with one device at one corner. Each is kept on signoff/pending until the part exists and the case has been run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
     - Result
   * - C1
     - PFEED must carry about 12 mA with only 0.25 V across it. Saturated at that voltage, an hv PMOS needs several mm of width, whose drain capacitance (about 2 pF) shorts the reverse termination of the drain line and ruins S22. A narrower device runs in triode and shunts RD with about 20 ohm.
     - high
     - The drain feed must show S22 under -10 dB and the cascode headroom at slow_hot on a bench of the feed and the drain line before the amplifier schematic is drawn. A spiral feed choke from VDL with RD returned through a bypass capacitor is the first alternative to try.
     - A bench of the drain feed with the drain line's reverse termination at slow_hot, then the S22 row.
     - Holds at tt by the PFEED probe: 4.8 uA per um at 1.0 V of source-gate voltage and 0.6 fF per um of drain, so about 1.5 pF at 12 mA. The feed bench (benches/feed.tcl, study/feed/README.md) then ran RD alone and RD beside chokes of 16.1 nH and 25.9 nH on the ideal-line amplifier with the line spirals' model loss, a real RD, bypass and choke, and the cells at the bias law's currents, at tt, slow_hot and fast_cold. The 16.1 nH choke is chosen: greatest S22 from 1 GHz to 20 GHz -14.53 dB at slow_hot (2 dB in hand wanted, 4.53 dB found), drain line 1.56 V, VCAS window 1.035 V to 1.965 V and 9.68 dB of mid-band S21 there (`make feed`, commit 48e7ed8). The choke's model has no turn-to-turn capacitance, and mismatch and the crossings were not run; the S22 row stays open until the amplifier is.
   * - C2
     - Every corner moves VDD and VDDL together. With VDD at 1.08 V and VDDL at 2.2 V, the level shifter's hv NMOS has little overdrive against an hv PMOS with 2.2 V of gate drive, so a shifter sized at slow_hot may not flip.
     - high
     - The enable driver's bench runs VDD at 1.08 V with VDDL at 2.2 V and the reverse, at ss and ff, at -40 C and 85 C, and the shifter is sized at the worst of them.
     - The enable driver's bench at the split supplies.
     - The enable driver's level shifter is sized so that its NMOS on VDD outdrive its PMOS on VDDL 5.1 times at slow_cold_high (ss, -40 C, VDD 1.08 V against VDDL 2.2 V). Its bench (benches/level_shifter.sp) ramps VDDL with EN low and then toggles EN, and at the three corners, at both ways of split_supplies and at slow_cold_high and slow_hot_high the shifter comes up with the header off and HOLD high (both at VDDL within 0.1%), VDL stays under 6 mV, VDD feeds no current into VDDL's wells, and the header closes within 0.9 ns to 2.0 ns of EN's rise (the crossings study, on the netlist of commit 22ef8aa).
   * - C3
     - The wake bench starts only from settled sleep, where the drain line rises from ground and kicks the reference into life unaided. After a short sleep the drain line is still high, and only the start-up circuit can restart the reference.
     - high
     - The wake bench is repeated after EN-low times of 5 ns, 50 ns and 1 us, each held to 20 ns, and the start-up circuit must not depend on the drain line rising.
     - The wake bench after each of the three sleep times.
     - The wake bench runs after a settled sleep and after EN-low times of 5 ns, 50 ns and 1 us at every corner, and each is held to 20 ns through the greatest of them, wake_ns: 2.6 ns, 9.4 ns and 1.6 ns at tt, slow_hot and fast_cold (the wake bench through the sizing's bench runner, the netlist of commit 8072483). The start-up restarts the reference after each sleep, since it acts on every fall of HOLD. After a sleep of 5 ns the header at slow_hot has hardly opened and the output never leaves the band, and the sleep of 50 ns is the slowest, because VCAS has followed the falling line down and the keeper has not quite restored it.

Findings of the sizing step
---------------------------

These come from the sizing step's budgets, which are worked out from the characterisation tables and are no simulation of the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
     - Result
   * - S1
     - A constant-gm bias set by rppd holds the gain at slow_hot, but rppd is 10.6% low at bcs and -40 C, so gm rises 12% there. With four stages held to fc of 30 GHz, the cells then take 4.68 mA each at fast_cold, and 2.2 V times 20.0 mA is 44.1 mW against the 40 mW row. Six stages would bring it to 38.3 mW.
     - high
     - The bias must not raise the cell current at fast_cold beyond what the power row allows, for example by a bias that follows the resistor less closely at the cold corner, or the stage count and gain margin must change.
     - The sizing report's power at fast_cold, then the power row.
     - Holds in the sizing budgets (`make size`, commit ec99c18). The sizing step now fits a blend of PTAT and flat current across rppd and takes the budgets at its currents: after the feed's 0.17 dB entered the gain window, 89% PTAT and 11% flat with 4.354 mA at 27 C, which holds tt, slow_hot and fast_cold (37.4, 35.4 and 37.2 mW, 8.54 dB at slow_hot) and 39 of the 81 pairings of temperature, resistor corner, process and supply (`make size`, commit 5a92735). The feed bench runs the cells at these currents. With the bias cell setting the cells, the amplifier's schematic draws 38.5, 36.4 and 37.3 mW at tt, slow_hot and fast_cold without the enable driver, but 32.4 mW to 42.8 mW over ten mismatch samples at tt, three of them over 40 mW, because the bias cell's current follows its npn13G2 pair's mismatch (`signoff run signoff/dist_amp.toml --only spec`, commit c619267).
   * - S2
     - The lines of the sized design resonate near their cutoff of about 32 GHz, and there the positive feedback of the coupled pairs drives K below 1 already at k of 0.013 at tt and 0.010 at fast_cold. Side-by-side spirals reach about 0.045 (two Lm spirals 3 um apart), so coupled pairs drawn as the plan intends would make the amplifier unstable.
     - high
     - The coupled pairs must be spaced or shielded for k under the bound at every corner, or the lines changed so that K has margin near the cutoff (for example a lower cutoff's resonance damped by the terminations or by loss), before the amplifier is drawn. The sizing step takes the bound from the prediction.
     - The prediction's bound at each corner, the trend study, then the stability row on the extracted amplifier.
     - Holds in the prediction and in ngspice on the ideal-line netlist (`make trends`, commit 2e0ae10, least K 0.027 at k 0.0257). The positive bound at tt is +0.0178 in ngspice. The prediction read +0.0129 until its cell took M1's forward capacitance Cdg in place of Cgd, and now reads +0.0146, with -0.1048 against ngspice's -0.1191 in the negative sense (`tclsh tests/couple.test`, commit 0420e6e). In the negative sense there is no resonance, and the sizing step now takes k of -0.032 (facing spirals unmirrored at 2.1 um by the mutual-inductance model) with least K 1.255 at fast_cold by the prediction, under the fast_cold bound of -0.037 for K 1.2 (`make size` and `make predict`, commit fbf0131). With the cells at the bias law's currents the least K is 1.517 at tt, and the tightest bound for K 1.2 is -0.0628 at tt (`make predict`, commit 5a92735). On the amplifier's schematic, with every coupling card of the planned floorplan (the three pairs, the half-section pairs and each Lm to the line spirals beside it), the least K is 1.51, 1.68 and 1.58 at tt, slow_hot and fast_cold (`signoff run signoff/dist_amp.toml --only spec`, commit c619267), and 1.47, 1.66 and 1.54 by the prediction, which now holds every card (`make predict`, commit c619267). The sizing's choice of k still judges the pairs on the ideal-line chain without the Lm strays (a listed test miss). The extracted amplifier is not built.

Findings of the review of the changed feed, bias and coupling
-------------------------------------------------------------

The first reviews and the sizing step led to a new drain feed, bias law and coupling sense. A further reading of that change, with hand cases and short ngspice checks, found the four cases below. None of the parts they concern is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
     - Result
   * - A1
     - A reference that is purely PTAT across rppd rises about 1.5 times from -40 C to 85 C, where holding gm needs about 1.27 times. Hot corners then run over the power row, and the cold corner with the high resistor falls under the gain row.
     - high
     - The reference blends a PTAT share with a flat share. The sizing step finds the window of cell current for every pairing of temperature, resistor corner, process and supply, picks the blend that fits most of them, and lists every pairing that cannot hold both rows with its figures.
     - The sizing step's window report with a test just past each edge, then the corner crossings.
     - The window report exists, with tests just past the power and gain margins and of the law against a hand calculation (`tclsh tests/bias.test`, commit ce8faa9). With the feed's loss counted the law fits the three specification corners and 39 of 81 pairings (`make size`, commit 5a92735): 33 are over the power row and the 9 with wcs rppd at -40 C under the gain margin. Every pairing at 85 C and 2.2 V misses at any blend, because its window is empty. The corner crossings are not run yet.
   * - A2
     - Fed through RD alone, the drain line puts about 18 mA through RD at slow_hot and more at the hot crossing with the low resistor. A 10 um rppd allows 12 mA, and its ends need far more contacts than one row holds. DRC and the voltage check do not look at current.
     - high
     - RD is sized for its greatest current at any pairing, with enough width or legs and contact rows, and the check step holds every rppd and its contacts to their current-density limits at every operating point.
     - Check-step tests just inside and just past 1.2 mA per um and 0.3 mA per contact.
     - With the choke RD carries at most 4.92 mA at any pairing and is 10 um by 1.65 um with 29 contacts in one row at each end, sized by the sizing step with tests of the contact edge (8.7 mA) and of the greatest current by hand; RD alone would need 25.5 um for 18.4 mA. `make check` reads the feed bench's RD records at the three corners, worst 3.557 mA against 8.700 mA (commit 5a92735). The kit's rppd cell draws a contact bar rather than square contacts, so the count is the square contacts one row would hold; the layout is not drawn yet.
   * - A3
     - With RD alone the drain line's DC level moves from under half of VDL at slow_hot to about 0.7 of it at fast_cold, so a VCAS set as a fixed share of VDL either leaves no saturation margin at slow_hot or goes over 1.32 V at fast_cold while M1 is off.
     - high
     - VCAS follows the drain line's DC level and is held at or under 1.32 V until VGB has settled.
     - The feed bench's VCAS window at every corner, and the voltage check on the wake bench's transient maxima.
     - On the feed bench with the 16.1 nH choke the window (both devices 0.1 V into saturation, every voltage within 1.32 V) is 1.135 V to 2.150 V at tt, 1.035 V to 1.965 V at slow_hot and 1.335 V to 2.085 V at fast_cold, so one VCAS from 1.335 V to 1.965 V serves all three, and at fast_cold the lower edge comes from M2's Vds of 1.32 V (`make feed`, commit 5a92735). The bias cell's VCAS source follows VLINE as 0.87 of it less about 0.13 V, which put VCAS at 1.48 V, 1.44 V and 1.57 V at tt, slow_hot and fast_cold, inside those windows, and holds VCAS at 0.595 of VDL, at most 1.31 V, while HOLD is high (`signoff sim` of bias_dc, commit 4981808, and `signoff run`, commit d41a1f3). The wake bench is not built yet.
   * - A4
     - A diode-connected replica sits well above the VDS that M1 sees at slow_hot, so a cell mirrored from it draws about 0.5 mA less than the reference and loses about 0.5 dB against a budget that assumed an exact current.
     - high
     - The mirror uses a whole cascode replica with its drain held at the drain line's DC level, and the gain benches run from the real mirror.
     - The bias cell's DC bench against the sized cell current at every corner, then S21 at slow_hot.
     - The bias cell mirrors through a replica of two of the cell's fingers of M1 and M2 whose M2 takes the cells' VCAS, and its DC bench puts one cell of four on the drain line within +1.19%, +0.48% and -0.79% of the law at tt, slow_hot and fast_cold (`signoff sim` of bias_dc, commit 4981808). The replica's drain sits near 1.2 V to 1.35 V rather than at the drain line's level, and ten mismatch samples at tt spread the cell current from -3.5% to +14.3% (commit 1ec365e), mostly from the npn13G2 pair. In the amplifier the bias cell sets every cell, and S21 on the schematic is 10.41, 9.65 and 9.71 dB at tt, slow_hot and fast_cold, from 9.47 dB to 10.95 dB over ten mismatch samples at tt (`signoff run signoff/dist_amp.toml --only spec`, commit c619267).

Findings of the review of the bias and power budgets
----------------------------------------------------

A review of the bias reference and of the sizing's power window against the schematic found the cases below, and a probe of the keepers added B7. Each concerns a part that is built, so each row gives what its test has shown.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - B1
     - The locked corners set no HBT corner, so every run took the typical npn13G2 while the bias reference is built on it. Following the MOS corner moves the bias cell's current by +0.8% at slow_hot and -1.5% at fast_cold.
     - medium
     - The locked corners set hbt wcs at slow_hot and bcs at fast_cold, and every bench that the sizing reads (the feed bench and the bias DC bench) and every crossing takes the HBT corner with the passives.
     - Every signoff run, the bias rows at the three corners, and the bias DC records at every case.
     - The sizing's bench runner writes the HBT section of each case, and tests/biascell.test holds it to the locked corners. The bias rows hold at the three corners with their HBT corners: the cell current within +0.16% to +2.04% of the law, at most 1.219 mA from VDL (slow_hot) and VCAS in hold at most 1.310 V (fast_cold) (`signoff run signoff/dist_amp.toml`, commit e62d8c8).
   * - B2
     - A settled sleep left VDL, its bypass and COUT at ground, the hold divider having drained them, so VCAS started from 0 V, and a wake probe with an ideal 3 ohm header gave 35.5 ns, 20.3 ns and 43.9 ns at tt, slow_hot and fast_cold.
     - high
     - In sleep a keeper of a few uA from an unswitched supply holds VCAS at or under 1.32 V, and the wake budget starts VCAS from there.
     - The wake bench from a settled sleep at every corner, and after sleeps of 5 ns, 50 ns and 1 us.
     - The enable driver's VCAS keeper copies a divider of VDDL (0.546 of it plus a PTAT lift of about 62 mV at 27 C) onto VCAS through a follower while HOLD is high, 1.25 V at fast_cold and at most 1.28 V at VDDL 2.2 V and 85 C by the sizing. It follows VDDL rather than VDD, because VDD may be 1.08 V while VDDL is 2.2 V. The wake bench gives 1.8 ns, 3.4 ns and 1.4 ns from a settled sleep at tt, slow_hot and fast_cold, and at most 2.6 ns, 9.4 ns and 1.6 ns over the shorter sleeps (the wake bench through the sizing's bench runner, the netlist of commit 8072483). The keeper's divider and diodes take about 25 uA with EN low, over the 10 uA stretch row.
   * - B3
     - The gate line follows VGB only through CIN, RG and the source, a time constant of 3.2 ns, so after an ideal step of VGB S21 is within 1 dB only after 8.7 ns.
     - high
     - A keeper from an unswitched supply holds VGB near its level in sleep, so that the gate line stays charged.
     - The wake bench, and the power-down current with the keepers running.
     - The enable driver's VGB keeper is a PTAT core of one npn13G2 against eight (about 1 uA) from VDDL, whose twelve copies feed a narrow diode of the gain cell's length, joined to VGB while HOLD is high. It tracks the law that the bias cell builds, and it lies within 20 mV of the running VGB at tt, slow_hot and fast_cold (tests/driver.test). The bias cell's replica loop reaches VGB through 2 kohm, so the start of the reference does not drag the gate line. The wake bench shows the amplifier within 1 dB 1.4 ns to 3.2 ns after EN rises from a settled sleep (commit 22ef8aa). The power-down current is 25.1 uA to 25.4 uA at the three corners, over the 10 uA stretch row.
   * - B4
     - The power window counted four cells and 1.3 mA from VDL and nothing from VDD. The schematic read 38.50 mW at tt against the sizing's 37.43 mW, so the 2 mW in hand was about 0.9 mW at the window's top.
     - high
     - The window takes the bias cell's measured currents from both supplies and the cells' current against the reference at each case, from records that the bias DC bench writes, plus 0.1 mW for the enable driver and its keepers, and the least current comes from the amplifier's prediction. The mismatch sigma target is about 1.8%, so that three sigma fit inside the 2 mW.
     - The sizing test of the budget against the power bench at tt within 0.3 mW, the prediction against the S-parameter bench at slow_hot within 0.3 dB, and the power over ten samples.
     - The tt budget is 36.86 mW against 36.91 mW on the power bench, and the predicted S21 at slow_hot is 9.36 dB against 9.47 dB on the S-parameter bench (tests/size.test and tests/windows.test, commit e62d8c8). Over ten mismatch samples at tt the amplifier draws 31.0 mW to 41.1 mW, two samples over 40 mW, so the power row over the samples stays open until the bias reference is rebuilt for mismatch.
   * - B5
     - The 2 % mismatch budget does not close: with the npn13G2 pair, the replica and the PMOS mirrors free of mismatch the cell still spreads 1.4 %, and the pair alone leaves about 1.4 % for the rest.
     - high
     - The 1.4 % floor is traced with the switch-off runs, the pair is built of unit instances in a common-centroid array, the replica of one-finger devices and the mirror at 1 um, and where the spread still passes the budget the sizing's power window keeps three spreads in hand and lowers the nominal current.
     - The bias DC bench over 10 and 300 samples at tt with each group's share recorded, and the power and S-parameter rows over ten samples.
     - The floor is the M1 of the cell that the bench reads, the gain cell's own device, against the replica (1.43 % falls to 0.31 % with those four cascodes free of mismatch). With 12 npn13G2 units against 96, one-finger replica devices and a 1 um mirror the cell spreads 3.85 % over 300 samples, of which the replica takes 2.57 %, the cell's own M1 1.73 %, the pair 1.47 %, the mirror 0.82 % and R1 0.61 %, so 1.8 % is out of reach (the bias cell notes, Mismatch). The sizing keeps three spreads of the four cells' power (3.50 %) in hand, the built law falls from 4.133 mA to 4.037 mA, and over ten samples at tt the power is 33.9 mW to 37.5 mW and the mid-band S21 9.69 dB to 10.30 dB (`signoff run signoff/dist_amp.toml`, commit 6b6441c). The release got slower, 10.3 ns to 63.9 ns for VGB on the extraction.
   * - B6
     - No named crossing covered ss at VDD 1.08 V and VDDL 2.2 V, where the bias cell's benches held an M2 at 1.388 V and 1.322 V, and where the level shifter's NMOS has the least drive against its PMOS.
     - high
     - The crossings add slow_cold_high and slow_hot_high for the bias, wake and level-shifter benches, and the voltage check reads the wake bench's greatest voltages there.
     - The crossings study, and the voltage check on the wake bench's maxima.
     - The level shifter holds at both crossings (the crossings study). The wake bench meets the wake row there (2.2 ns and 2.8 ns at most), but at slow_cold_high M2 of cell 1 reaches 1.428 V of Vds for a few ns after EN rises, over the 1.32 V rating, because the drain line steps to about 2 V within 2 ns while the bias cell's VCAS source starts later. slow_hot_high gives 1.269 V (the crossings study, commit 8072483), and slow_cold_high is a listed miss of tests/driver.test. Coupling VDL onto VCAS through 1 pF brought M2 to 1.25 V, but put 1.35 V to 1.40 V across the replica's M2, whose drain has no supply until the reference runs, so it was not kept.
   * - B7
     - The wake is set by how close VGB is kept, and a VCAS keeper at its working level would put 1.46 V to 1.60 V across each M2 in sleep. The first hold logic fought any keeper: N9 pulled VGB down, P9 tied VCAS to the hold divider, and P5 drew 7.2 mA from a held VCAS into the dead VDL.
     - high
     - The VGB keeper tracks VGB within about 50 mV, the VCAS keeper stays at or under 1.32 V, and in sleep no path runs from VGB or VCAS to ground or into VDL.
     - The wake bench at every corner from a settled sleep, the power-down current, and the voltage check on sleep and on the wake maxima.
     - N9, P9 and the hold divider are gone from the bias cell, P5 feeds VCAS through P13 (its well on VCAS, its gate on HOLD), P11 sinks through N13, and HOLD comes from VDDL's domain, so it stays high while VDL is down. The VGB keeper lies within 20 mV of the running VGB and the VCAS keeper at 1.06 V to 1.25 V over the corners, and the sleep puts 1.266 V at most across M2 at fast_cold. The wake and power-down figures are under B2 and B3. Under mismatch the VGB keeper does not hold: over ten of the kit's samples its level in sleep lies up to 40 mV from each sample's running VGB, and the slowest sample wakes in 36.6 ns at tt on the schematic and in up to 139.4 ns with the cells' extractions (the study of the amplifier on its cells' extractions, commit b79279a). With the extractions HOLD also rises too late at slow_hot for the VCAS keeper to act within a 50 ns sleep, and that wake takes 28.0 ns (the enable driver notes, Wake on the extractions and under mismatch).
