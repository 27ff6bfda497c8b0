# Benches

benches/ holds the decks that measure the gain cell, the bias cell and the amplifier, and the Tcl scripts that run some of them outside signoff. The five decks of the amplifier (sparam.sp, power.sp, noise.sp, linearity.sp and wake.sp) are netlisted by xschem from the testbenches xschem/tb_NAME.sch, which `tclsh bin/friar-ladder schematic -cell dist_amp` writes from the sizes. The two decks of the bias cell (bias_dc.sp and bias_release.sp) are written as text by `tclsh bin/friar-ladder schematic -cell bias`, also from the sizes, which give them the cascodes' sizes and count, RD, the choke, the cascode gates' resistors and bypasses, and the bias law. Each also carries a .nodeset, the starting guess of ngspice's operating point, which the tool works out from the sizes: the DC bench's settled state at tt, and for the release bench the state with EN low that the release starts from. The sizes hold no header and no bypass for VGB, so the tool keeps the 2.7 ohm header and the 80 um cap_cmim on VGB that the decks were written with. The first line of each of these six decks says how it was written. `make netlist` rewrites them and CI holds them to the committed ones, so you change them in lib/ladder/testbench.tcl and lib/ladder/biasbench.tcl and never by hand. Every other file here is written by hand.

## Running a bench

The decks that signoff/dist_amp.toml declares (bias_dc, bias_release, sparam, power, noise, linearity and wake) are run with

    signoff sim signoff/dist_amp.toml BENCH --schematic --corner tt

which prints the figures of each run on one line (for example `power tt: power_mw=38.498, ...`) and then the verdict of every row that reads the bench. Without `--corner` the bench runs at the corners of its rows and over the mismatch samples that they ask for. signoff puts the models, the temperature, the supplies {vdd} and {vdrain} and the committed netlists in front of the deck, and leaves the deck, the cells and the log of each run (run.sp, cells.spice and run.log) in build/signoff/dist_amp.sim.BENCH/spec/BENCH/CORNER/. The sparam, noise and linearity decks write curves (low.txt and high.txt, noise.txt, tones.txt), and their post scripts lib/ladder/sparam.tcl, lib/ladder/noise.tcl and lib/ladder/twotone.tcl turn them into figures.

Outside signoff, lib/ladder/bench.tcl runs the same decks at one of the sizing's corners with the kit's .spiceinit, which is how the tests, `make predict` and wake_records.tcl run them. gain_cell_op.sp and gain_cell_y.sp name their own sections at tt and 27 C. They run in plain ngspice in a folder that holds the deck, the kit's .spiceinit, models/inductor2.spice and the gain cell's netlist as cell.spice, with PDK=ihp-sg13g2 set.

## Files

Each figure is printed as `name = number` unless the table says otherwise.

| File | Written | Measures | Figures | Read by |
|---|---|---|---|---|
| bias_dc.sp | by the tool, from the sizes | the bias cell at .op, feeding one cascode a stage (four of 99 um) on a drain line with RD beside the 16.1 nH choke, cell 1's current against the bias law's current at the corner, and the currents of RD and the choke from VDL into the line | icell_ma, law_ma, idl_ma, idd_ma, ird_ma and ichoke_ma (mA), cell_err_pct (%), dvbe_mv (mV), vgb_v, vcas_v, vline_v, p3_vsd_v, replica_m1_vds_v, replica_m2_vds_v, cell_m1_vds_v, cell_m2_vds_v and cell_m2_vgd_v (V) | rows bias_cell_current (cell_err_pct) and bias_vdl_current (idl_ma), tests/biascell.test |
| bias_release.sp | by the tool, from the sizes | the bias cell, the enable driver with its header and keepers, and the same cascodes, each with its gate bypass, in .tran from a settled sleep with EN low for 1 us, then high, low for 50 ns and low for 5 ns, with the greatest VCAS and VGB while HOLD is high, their settling into 1 % after each rise of EN (0 where they never leave it), and the greatest voltages of cell 1's devices from 900 ns on | vcas_hold_max_v, vgb_hold_max_v, m1_vgs_max_v, m1_vds_max_v, m1_vdg_max_v, m2_vgs_max_v, m2_vds_max_v, m2_vdg_max_v and m2_vdb_max_v (V), vgb_settle_ns and vcas_settle_ns once for each release (ns), and the measures that the settling is worked out from, vgb_end and vcas_end (V) | row bias_vcas_hold (vcas_hold_max_v) |
| feed.tcl | by hand | the ideal-line amplifier with each feed of the sizing (RD alone or RD beside a choke) and with a current-source feed (ideal) at tt, slow_hot and fast_cold, and the feed with the greatest mid-band S21 at slow_hot whose S22 keeps its margin under the row | feed_FEED_CORNER_KEY for the keys vcas, vcas_low, vcas_high, line_v and least_v (V), rd_ma (mA), rd_ohm (ohm), s21_mid_db, s22_max_db and s22_250mhz_db (dB), then feed_chosen (a feed's name) and feed_lost_slow_hot_db (dB), and it writes build/feed/results.md and the operating-point records build/feed/FEED_CORNER.op and chosen_CORNER.op | `make feed`, `make check`, and signoff's rebuilt check, which holds study/feed/results.md to build/feed/results.md |
| gain_cell_op.sp | by hand | the gain cell at .op at tt and 27 C, with G at 0.64 V, D at 1.9 V and VCAS at 1.3 V | no figures, but one line `mos NAME sg13_lv_nmos vgs=V vgd=V vds=V vdb=V vsb=V` for each of x1.xm1 and x1.xm2 | `make check`, which keeps those lines as build/op/gain_cell_tt.txt |
| gain_cell_y.sp | by hand | the gain cell's Y-parameters at the bias of gain_cell_op.sp, with G driven and D held at AC ground | lines `figure NAME number`: id_ma (mA, at .op), y21_low_ms (mS, Y21 at 100 MHz), cin_ff (fF, Im(Y11)/omega at 1 GHz), y21_ms (mS, Y21 at 10 GHz) and y21_deg (degrees, Y21 at 10 GHz) | gain_cell_y.tcl |
| gain_cell_y.tcl | by hand | runs gain_cell_y.sp on the schematic (netlist/gain_cell.spice) and the extraction (build/pex/gain_cell.spice), or on the views named as arguments (`schematic`, `extracted` or NAME=NETLIST), each in build/bench/gain_cell_y/VIEW | a table of one line a view, with the five figures of gain_cell_y.sp under headers such as `Y21 10G mS` that are read from the deck's analyses | `make bench`, tests/gain_cell.test |
| linearity.sp | xschem, from tb_linearity.sch | two tones of -25 dBm at 9.9 GHz and 10.1 GHz from a 50 ohm source into a 50 ohm load, .tran for 20 ns at 0.5 ps, written to tones.txt | iip3_dbm (dBm), from lib/ladder/twotone.tcl | row iip3 (stretch) |
| noise.sp | xschem, from tb_noise.sch | .noise at the output from 1 GHz to 20 GHz in 77 points, with a 50 ohm source and a noiseless 50 ohm load, written to noise.txt | nf_max_db (dB), referred to a source at 290 K, from lib/ladder/noise.tcl | row nf_max (stretch), tests/testbench.test |
| power.sp | xschem, from tb_power.sch | .op with the amplifier enabled and IN and OUT held at 0 V, then .op again with EN low | power_mw (the sum over VDD, VDDL and EN), vdd_mw and vddl_mw (mW), vddl_ma and vdd_ma (mA), pd_current_ua (the sum of every supply's current with EN low), pd_vddl_ua and pd_vdd_ua (uA) | rows power (power_mw, over ten mismatch samples at tt) and pd_current (stretch) |
| sparam.sp | xschem, from tb_sparam.sch | .sp between 50 ohm ports from 10 MHz to 1 GHz at 20 points a decade and from 1 GHz to 60 GHz in 250 MHz steps, written to low.txt and high.txt | s21_mid_db, s11_max_db, s22_max_db and s11_1ghz_db (dB), bw_3db_ghz (GHz), k_min (no unit) and gd_ripple_ps (ps), from lib/ladder/sparam.tcl | rows s21_mid (over ten mismatch samples at tt), bw_3db, s11_max, s22_max, k_min and gd_ripple (stretch), `make predict`, tests/amp.test and tests/agreement.test |
| level_shifter.sp | by hand | the enable driver alone, with VDDL ramped over 100 ns while EN is low and VDD up, then EN high at 300 ns and low at 400 ns, VDL loaded with 44 pF and 110 ohm | power_up_gate_share and power_up_hold_share (the header's gate and HOLD against VDDL before EN rises), power_up_vdl_mv (mV), power_up_vdd_feed_ua (uA, the greatest current from VDD), enable_hold_ns, enable_gate_ns, enable_vdl_ns, disable_gate_ns and disable_hold_ns (ns) | study/crossings/driver.tcl |
| wake.sp | xschem, from tb_wake.sch | the enabled S21 at 5 GHz by .sp, written to s21.txt, then .tran from the disabled operating point with EN rising at 2 ns and again after sleeps of 5 ns, 50 ns and 1 us, a window of 60 ns each, with a -30 dBm 5 GHz tone at the input, written to wake.txt, and the greatest voltages of cell 1's M1 and M2 and the VCAS keeper's follower over the run | wake_ns (the greatest), wake_settled_ns, wake_sleep5_ns, wake_sleep50_ns and wake_sleep1000_ns (ns), s21_5ghz_db (dB) and unsettled_edges from lib/ladder/wake.tcl, and the m1_, m2_ and follower_ maxima (V) | row wake, benches/wake_records.tcl, study/crossings/driver.tcl |
| wake_records.tcl | by hand | runs wake.sp at one corner or crossing outside signoff (`tclsh benches/wake_records.tcl fast_cold OUT`) and writes the greatest voltages of cell 1's M1 and M2 and of the keeper's follower to OUT as `mos` records for the voltage check | the records, and `wake: wrote OUT` | `make check`, at fast_cold, and tests/driver.test at slow_cold_high |

s11_1ghz_db has no row and is printed for the design notes.
