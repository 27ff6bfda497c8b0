# Crossings study

The amplifier is signed off at three corners: tt, slow_hot (ss, VDD 1.08 V, VDDL 1.8 V, 85 C, wcs passives and HBT) and fast_cold (ff, VDD 1.32 V, VDDL 2.2 V, -40 C, bcs passives and HBT). This study runs the S-parameter and power benches on the schematic at the crossings of the corners table that those three corners do not cover, and at three further cases that an audit ran. It is run once, outside CI. In every case the HBT corner (npn13G2, used by the bias cell) is taken with the passives, which means the res and cap sections.

| Case | Set | Process | VDD | VDDL | Temperature | Passives and HBT | Runner |
|---|---|---|---|---|---|---|---|
| slow_cold | required | ss | 1.08 V | 1.8 V | -40 C | wcs | signoff sim at slow_hot |
| fast_hot_low | required | ff | 1.08 V | 1.8 V | 85 C | bcs | signoff sim at fast_cold |
| ss_bcs | required | ss | 1.08 V | 1.8 V | 85 C | bcs | the sizing's bench runner |
| ff_wcs | required | ff | 1.32 V | 2.2 V | -40 C | wcs | the sizing's bench runner |
| slow_cold_high | reported | ss | 1.08 V | 2.2 V | -40 C | wcs | signoff sim at slow_hot |
| slow_hot_high | reported | ss | 1.08 V | 2.2 V | 85 C | wcs | signoff sim at slow_hot |
| slow_hot_vdd_high | audit | ss | 1.32 V | 2.2 V | 85 C | wcs | signoff sim at slow_hot |
| ss_bcs_high | audit | ss | 1.32 V | 2.2 V | 85 C | bcs | the sizing's bench runner |
| fast_hot_high | audit | ff | 1.32 V | 2.2 V | 85 C | bcs | signoff sim at fast_cold |

## Running the study

Run it from the project's root with PDK_ROOT set:

    bash study/crossings/run.sh [OUT]

The runs land in build/crossings unless you give OUT. Two cases run at a time, each on one core, and the script prints a line as each bench starts and ends. Each bench of a case has a folder OUT/CASE/BENCH that holds the exact command (command), everything it printed (output), its wall time in seconds (seconds) and the figures it printed (figures). At the end the script prints one line for each case with S21, bandwidth, S11, S22, K and the power from all supplies and from VDD and VDDL alone, and it writes the same lines to OUT/results.txt.

The script exits non-zero with a message when a bench fails or when any of these figures is missing or is not a number (s21_mid_db, bw_3db_ghz, s11_max_db, s22_max_db, k_min, power_mw, vdd_mw and vddl_mw). It skips no case. The misses column names the specification's binding rows (s21_mid, bw_3db, s11_max, s22_max, k_min and power) that a case does not meet, with the limits read from signoff/dist_amp.limits.toml.

## The two runners

A case that shares its process and its passives with slow_hot or fast_cold runs through `signoff sim` at that corner, with the supplies and the temperature set by `--at`, for example:

    signoff sim signoff/dist_amp.toml sparam --schematic --corner slow_hot --samples 0 -j 1 --out OUT/slow_cold/sparam/signoff --at temp=-40

signoff writes its deck and log to OUT/CASE/BENCH/signoff/spec/BENCH/CORNER_SETTINGS (run.sp and run.log, and post.log for the S-parameter figures). `--samples 0` leaves out the mismatch samples of the s21_mid and power rows, so the figures are those of the nominal run.

`--at` sets vdd, temp and the deck's own parameters such as vdrain, but never the .lib sections, which come only from a corner of the limits file. signoff refuses `--at process=ff` and `--at res=bcs` (and cap, hbt) because the deck never uses them, and a deck that did use {res} would only get a `.param res=bcs` while the res_wcs section stayed. ss with bcs passives and ff with wcs passives therefore run through the sizing's own bench runner (`::ladder::bench::run` of lib/ladder/bench.tcl), which writes the kit's sections, the temperature and both supplies in front of the same bench decks, and lib/ladder/sparam.tcl turns that run's low.txt and high.txt into the S-parameter figures. ss_bcs and ff_wcs are the sizing's own crossings of those names, and ss_bcs_high gives its setting to the runner's -setting option. The runner's deck and log are OUT/CASE/BENCH/ladder/deck.sp and run.log.

## Results

| Case | S21 (dB) | Bandwidth (GHz) | S11 (dB) | S22 (dB) | K | Power (mW) | Misses |
|---|---|---|---|---|---|---|---|
| slow_cold | 8.11 | 28.42 | -19.73 | -15.02 | 2.246 | 21.55 | none |
| fast_hot_low | 9.86 | 28.15 | -19.79 | -18.23 | 1.480 | 40.50 | power |
| ss_bcs | 9.39 | 28.75 | -20.49 | -18.48 | 1.634 | 39.57 | none |
| ff_wcs | 8.22 | 28.40 | -19.58 | -15.16 | 2.183 | 27.23 | none |
| slow_cold_high | 8.31 | 28.63 | -19.88 | -15.12 | 2.206 | 26.73 | none |
| slow_hot_high | 9.30 | 28.03 | -19.60 | -15.23 | 1.924 | 41.15 | power |
| slow_hot_vdd_high | 9.31 | 28.03 | -19.60 | -15.23 | 1.923 | 41.30 | power |
| ss_bcs_high | 9.65 | 29.01 | -20.64 | -18.09 | 1.560 | 49.80 | power |
| fast_hot_high | 10.07 | 28.48 | -20.27 | -17.82 | 1.426 | 50.60 | power |

These figures come from `bash study/crossings/run.sh` on commit ebcfced, with the schematic's netlists of that commit, after M1 was chosen from the prediction and TopMetal2's temperature coefficient was taken into the spiral model.

One required crossing misses the power row, fast_hot_low at 40.50 mW, and every case at 85 C and 2.2 V misses it by more. The bias cell is PTAT alone, so its current at 85 C with bcs passives is about 1.3 times that at 27 C, while the gain at slow_cold and ff_wcs stops a lower scale. The sizing's windows from the prediction want a law of 57% PTAT and 43% flat (the sizing notes, Bias law), so the bias reference must add the flat share to mend it, and until then fast_hot_low is listed under unbuilt:study:crossings with its figure. ss_bcs now draws 39.57 mW, under the row, since the lines are sized at a lower current density and the built law is 3.965 mA at 27 C. The sizing's own figures agree with the study where they overlap: it predicts 8.14 dB at slow_cold and counts 40.54 mW at fast_hot_low and 39.65 mW at ss_bcs, where the power bench has no 2.7 ohm header and so draws a little more.

The three audit cases (ss or ff at 85 C and 2.2 V) are reported pairings outside the required set. An audit of the netlist of an earlier law gave 46.3, 56.1 and 57.9 mW at them, and this design draws 41.30, 49.80 and 50.60 mW.

## Enable driver

The enable driver's crossings run through `tclsh study/crossings/driver.tcl [OUT]`, with PDK_ROOT set, two cases at a time on the sizing's bench runner. Each case runs the level-shifter bench (benches/level_shifter.sp, the driver alone with VDDL ramped while EN is low, then EN toggled) and the wake bench of the whole amplifier, and the script writes one line a case to OUT/results.txt (build/crossings_driver by default). split_supplies runs both ways at tt and 27 C, as split_vdd_high (VDD 1.32 V, VDDL 1.8 V) and split_vdd_low (VDD 1.08 V, VDDL 2.2 V). The corners run with them for comparison.

| Case | Gate and HOLD at power-up | VDL at power-up | Enable to HOLD | Enable to header | Enable to VDL at 90% | Wake | After a settled sleep | After 50 ns | M2 Vds | M2 Vgs |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | VDDL | 5.0 mV | 0.29 ns | 1.30 ns | 1.97 ns | 2.6 ns | 1.8 ns | 2.6 ns | 1.209 V | 1.175 V |
| slow_hot | VDDL | 4.6 mV | 0.48 ns | 1.96 ns | 2.97 ns | 9.4 ns | 3.4 ns | 9.4 ns | 1.188 V | 1.078 V |
| fast_cold | VDDL | 5.4 mV | 0.19 ns | 0.89 ns | 1.34 ns | 1.6 ns | 1.4 ns | 1.6 ns | 1.319 V | 1.266 V |
| split_vdd_high | VDDL | 4.7 mV | 0.28 ns | 1.47 ns | 2.26 ns | 4.4 ns | 2.4 ns | 4.4 ns | 1.150 V | 1.063 V |
| split_vdd_low | VDDL | 5.3 mV | 0.33 ns | 1.24 ns | 1.81 ns | 2.0 ns | 1.8 ns | 2.0 ns | 1.274 V | 1.286 V |
| slow_cold_high | VDDL | 5.4 mV | 0.38 ns | 1.28 ns | 1.86 ns | 2.2 ns | 1.8 ns | 2.2 ns | 1.428 V | 1.264 V |
| slow_hot_high | VDDL | 5.3 mV | 0.46 ns | 1.59 ns | 2.32 ns | 2.8 ns | 2.2 ns | 2.8 ns | 1.269 V | 1.302 V |

These figures come from `tclsh study/crossings/driver.tcl build/crossings_driver_final` on commit 8072483. In every case the level shifter comes up off as VDDL rises with EN low, with the header's gate and HOLD at VDDL within 0.1%, VDL under 6 mV and no current from VDD into VDDL's wells, and the header closes within 2 ns of EN's rise. The wake row holds at every case. M2's Vds and Vgs are the greatest of cell 1 over every edge of the wake bench. At slow_cold_high, with VDD at 1.08 V, VDDL at 2.2 V and -40 C, M2 sees 1.428 V of Vds for a few ns after EN rises, over the 1.32 V rating, because the drain line reaches about 2 V within 2 ns while the bias cell's VCAS source starts later. That case is listed under unbuilt:study:crossings and is a listed miss of tests/driver.test. At fast_cold M2 sees 1.3195 V, half a mV under the rating.

