# Characterisation

The sizing tool sizes the gain cells from tables of sg13_lv_nmos that it writes itself from ngspice. `make tables` runs the step:

    bin/friar-ladder characterise -out build/tables -work build/characterise -jobs 2

Each corner section of the kit's cornerMOSlv (mos_tt, mos_ss, mos_ff, mos_sf and mos_fs) is run at -40 C, 27 C and 85 C, the temperatures of the specification's corners and crossings, which gives 15 tables. Each run gets a folder of its own under build/characterise with the deck, a copy of the kit's .spiceinit and the log. ngspice runs in batch with one thread and PDK set to ihp-sg13g2, and `-jobs` sets how many runs go at once. The step prints a line as each run starts and ends. `-corners mos_tt:27,mos_ss:85` runs only the corners named, and a corner named twice (also as 27 and 27.0) is refused before any run starts.

The tables are written to a staging folder and moved out only when every run has passed, so a failed run leaves no table behind. A run fails when ngspice exits with an error, when its log lacks a line that the deck should have printed, or when a value is not a number. A corner that the kit's cornerMOSlv does not hold and a missing kit file stop the step before anything runs.

## Tables

The committed tables are in tables/, one file per corner and temperature (for example tables/mos_ss_85C.csv). signoff's rebuilt check holds them to the ones that `make` builds, so after a change to the step you copy build/tables/*.csv to tables/ and commit them.

The device is drawn with fingers of 5.5 um as in the gain cell (20 of them in the characterisation deck, where the gain cell now has 18). Each table holds the lengths 0.13, 0.2 and 0.3 um and VDS of 0.3, 0.6, 0.9 and 1.2 V, with VGS swept from 0.2 V to 1.2 V in 25 mV steps. Every figure is per um of width.

| Column | Figure |
|---|---|
| l_um, vds_v, vgs_v | length and bias |
| id_ua_per_um | current density |
| gm_id_per_v | gm/ID |
| gm_us_per_um, gds_us_per_um | gm and gds from the operating point |
| cgg_ff_per_um | Im(Y11)/omega |
| cdd_ff_per_um | Im(Y22)/omega |
| cgd_ff_per_um | -Im(Y12)/omega |
| cdg_ff_per_um | -Im(Y21)/omega |

The capacitances come from an AC run at 100 MHz, and never from the operating point, whose cgg reads about four times low for this model. Note that fT falls to about 20 MHz at VGS 0.2 V. The kit's model is quasi-static there, and a probe at VGS 0.2 V gave the same Cgg, Cdd and Cgd at 1 MHz as at 100 MHz. Each bias has two copies of the device, one with AC on the gate and one with AC on the drain, so one AC run gives all four Y parameters. Note that Cdg is not Cgd in this model. At the gain cell's bias Cdg reads about 1.5 times Cgd, and the prediction needs it for the forward transfer of M1.

## Lookup

`::ladder::tables::lookup TABLE L VDS DENSITY` returns VGS, gm/ID, gm, gds, Cgg, Cdd, Cgd and Cdg at a current density in uA/um. Between the tabulated lengths and VDS values it interpolates linearly, and along each curve it interpolates linearly in the logarithm of the current density. A point outside the table in any of the three is refused with the range it missed.

## Checks

A test runs a second simulation at one point of every table (L 0.13 um, VDS 0.6 V, VGS 0.6 V). It compares gm with a finite difference of ID over 10 mV, and Cgg with the charge that a 10 mV gate step takes in a transient. It also drives the gate of a second copy with 1 mV at 10 GHz in a transient and takes Cdg from the drain current in quadrature with the drive over five periods. The test holds gm to 2%, Cgg to 5% and Cdg to 5%, and passes on every table of commit 0420e6e. The same deck run over every table of commit 0e79596 gave gm within 0.02% and Cgg within 0.5%, with the tables reading Cgg 0.3% to 0.5% low.

## Run time

| Run | Median wall time | Ratio |
|---|---|---|
| one ngspice run of a single corner | 1.08 s to 1.21 s | 1 |
| every corner, 2 workers | 8.06 s to 9.18 s | 6.9 to 8.1 |

The characterisation of every corner takes 6.9 to 8.1 times one ngspice run of a single corner in wall time with two workers, and 13.3 to 15.6 times in processor time. Each range spans the medians of two farm-bench runs of five pairs each, on an 8-core host that was not pinned, on commit a14c686 after `make tables`. The ratio moves with the load of the host, so quote it as a range. The command was:

    farm-bench -n 5 --timeout 300 --vs "sh -c 'cd build/characterise/mos_tt_27C && PDK=ihp-sg13g2 ngspice -b deck.sp > run_bench.log 2>&1'" -- tclsh bin/friar-ladder characterise -out build/bench_tables -work build/bench_characterise -jobs 2
