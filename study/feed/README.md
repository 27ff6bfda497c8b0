# Feed bench

The plan fed the drain line through RD beside an hv PMOS current source, which case C1 of the design review showed to spoil S22 (study/pfeed). This bench tries the two feeds that replace it, RD alone and RD beside a spiral choke from the line's reverse end to VDL, and chooses one. `make feed` runs it:

    tclsh benches/feed.tcl -sizes build/size/dist_amp.tcl -tables tables -work build/feed -out build/feed/results.md

results.md beside this file is the table that the run writes, and signoff's rebuilt check holds it to the one that `make` builds. The bench also prints every figure as `name = number`, writes the operating point of each run as records for the check step (build/feed/FEED_CORNER.op), and copies the chosen feed's three to build/feed/chosen_CORNER.op, which `make check` reads.

## The bench

Each run is the ideal-line amplifier of the trend study (`::ladder::netlist::ideal`: ideal L, C and K with the sized values, real sg13_lv_nmos cells with Lm, 1 uF port coupling) with three changes.

- The line inductors take the loss of the inductor2 model: the TopMetal2's DC resistance in series with a resistor beside an inductor whose corner lies at 20 GHz, so the loss rises to Q = 20 at 20 GHz. The trend study and the prediction keep the resistance of Q = 20 at 20 GHz at every frequency, which adds about 12 ohm in series at 250 MHz and would flatter the S22 of a choke.
- The reverse end is real: the supply, a resistor that drops 0.05 V at tt's sizing current in place of the sg13_hv_pmos header (not drawn yet), the VDL node bypassed by six 70 um squares of cap_cmim (about 44 pF, the plan's 40 pF or more), RD as an rppd at the width that the feed needs, and for a choke feed an inductor2 instance from the reverse end to VDL. The corner's cornerRES and cornerCAP sections are loaded.
- The cells draw the bias law's current at the corner: the control script takes Newton steps on the gate bias with M1's gm until the mean current of the four cells meets it.

A first run holds that gate bias and sweeps VCAS from 0.8 V to 2.6 V in 5 mV steps. The VCAS window is the widest run of points where both devices of every cell are at least 0.1 V above PSP's saturation voltage (vdss) and every Vgs, Vgd and Vds is within the 1.32 V oxide rating. A second run sets VCAS at the window's middle (at the point of the best least margin where there is no window), sets the gate bias again, and reads the operating point and S parameters from 250 MHz to 20 GHz in 250 MHz steps. Mid-band S21 and the greatest S22 use the specification's bands (1 GHz to 10 GHz, and 1 GHz to 20 GHz).

RD is sized for its greatest DC current at any of the 81 pairings of the bias law (`::ladder::feed::rd_current`), at least 10 um wide, within 1.2 mA per um and 0.3 mA per contact of one row across each end. A feed called ideal, a current source that carries every cell's current beside an ideal 50 ohm, keeps the drain line at the supply and sets the reference for each feed's lost S21.

The feed kept is the one with the greatest mid-band S21 at slow_hot whose S22 stays at or under -12 dB (the s22_max row with 2 dB in hand) at all three corners. The bench stops with an error when the sizing step took another feed or a loss more than 0.05 dB away from the one measured, because the sizing's gain window counts that loss.

## Results

With the sizes of commit 5a92735 and the bench's bypass of six squares (`make feed`, commit 48e7ed8), at the bias law's currents of 4.35, 4.60 and 3.90 mA per cell at tt, slow_hot and fast_cold:

| Feed | Drain line at slow_hot | VCAS window at slow_hot | Mid-band S21 at slow_hot | Lost S21 at slow_hot | Greatest S22, worst corner |
|---|---|---|---|---|---|
| RD alone, 25.5 um by 4.63 um | 0.737 V | 1.080 V to 1.170 V | 8.90 dB | 0.95 dB | -14.31 dB (slow_hot) |
| RD beside a 16.1 nH choke | 1.560 V | 1.035 V to 1.965 V | 9.68 dB | 0.16 dB | -14.53 dB (slow_hot) |
| RD beside a 25.9 nH choke | 1.507 V | 1.040 V to 1.905 V | 9.61 dB | 0.24 dB | -14.13 dB (slow_hot) |

All three feeds meet S22 with 2 dB in hand. RD alone carries 18.4 mA at slow_hot and leaves the line at 0.74 V, so the VCAS window is 90 mV wide and the least margin at its middle is 0.097 V; it loses 0.95 dB of gain there. The 16.1 nH choke (w 4 um, d 160 um, 7 turns, 241 um across, 12.8 ohm at DC) carries about 80% of the current, keeps the line at 1.56 V and loses 0.16 dB, so it is chosen; the sizing takes 0.17 dB, measured before the bypass was raised to the plan's 40 pF, which the bench holds within 0.05 dB. The 25.9 nH choke gives no better S22 in the band and its 17.5 ohm of metal drops more, so it did not help. With the choke, RD carries at most 4.9 mA at any pairing and is 10 um by 1.65 um with 29 contacts at each end.

Below the band the choke lets the reverse termination fall: S22 at 250 MHz is -7.17 dB at tt (-28.33 dB with RD alone), and a test holds it within 1 dB of a hand calculation (-7.0 dB) of RD beside the choke's L and metal, the header and the line's metal, seen through the matched line.

## What was not run

- Only the three specification corners were run; no mismatch samples and no corner crossings.
- The inductor model has no turn-to-turn capacitance, so the choke's self-resonance by the model (about 7.2 GHz, against 30 fF to the substrate at each end) is higher than that of a drawn 7-turn spiral. Above its self-resonance the choke is a capacitance beside RD, and the drawn choke's S22 must be run again on its extraction.
- The header is a resistor, and the drain-line supply has no bond wire or package; the wake and the supply's impedance are not part of this bench.
- The VCAS sweep holds the gate bias that the servo found at 1.3 V, so the cell current moves a little along the sweep.
- The ideal-line cells and lines take the sized values, not a drawn layout; the choke's current density in TopMetal2 (14 mA in 4 um) was not checked against a rule.
