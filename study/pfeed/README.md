# PFEED probe

The plan's drain feed puts an sg13_hv_pmos current source (PFEED) beside RD with about 0.25 V across it. This probe measures what such a device gives per um of width at that voltage, at tt and 27 C, to judge case C1 of the design review.

Run it from this folder with the kit's .spiceinit beside the deck:

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b pfeed.sp

| Source-gate voltage | Drain current at 0.25 V |
|---|---|
| 0.8 V | 1.4 uA per um |
| 0.9 V | 2.9 uA per um |
| 1.0 V | 4.8 uA per um |
| 2.0 V (triode) | 26.9 uA per um |

The drain capacitance is 0.60 fF per um at 1 GHz with 1.0 V of source-gate voltage. A current source needs the device near saturation, which at 0.25 V leaves at most about 1.0 V of source-gate voltage, so 12 mA takes 2.5 mm or more and puts about 1.5 pF or more on the drain line's reverse end (about 10 ohm at 10 GHz, across the 50 ohm termination). Fully on, the device is small but behaves as a resistor of about 20 ohm in parallel with RD. Either way the reverse termination is spoiled, so the case holds at tt and the drain feed must change before the amplifier is drawn. Only the tt corner was run.
