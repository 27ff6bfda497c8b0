# friar-ladder

friar-ladder is a sizing tool for distributed amplifiers on IHP SG13G2, together with the amplifier that it sizes. The amplifier is a four-stage cascode distributed amplifier with a peaking inductor in each gain cell, gate–drain transformer coupling on the first three stages, and an enable driver that switches the drain-line supply for duty-cycled operation. The tool is written in Tcl and drives ngspice, xschem, Magic, KLayout and OpenVAF to write every view of the block.

The project is young. Today it holds the tool's characterisation, sizing (with the choice of the coupled pairs, the bias law and the drain feed), invariant check and S21 prediction with the trend study, the drain-feed bench, the inductor model with its mutual-inductance computation, the gain cell, the bias cell and the enable driver with its keepers (schematics written by the tool from the sizes, layouts, extractions, and their benches), and the whole amplifier at schematic level (schematic, coupling cards and testbenches written by the tool, with S-parameter, power and wake benches in sign-off). The layout of the whole amplifier and the other views are still to come. The list of what is not built or not met yet is signoff/pending.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` (the Makefile takes /opt/pdk unless you set PDK_ROOT), ngspice, xschem, Magic, KLayout with its Python module (in `$PYTHON_EXE`, python3 by default), Tcl 8.6 with tcllib, and the sign-off command `signoff`. Two commands do the rest:

    make        # the main job: every view of spec/dist_amp.spec, from the tables to the extractions
    make test   # the tests, ending in a line 'N passed, N failed, N listed misses'

Neither needs PDK_ROOT or PDK in your environment, because the Makefile passes PDK_ROOT and PDK=ihp-sg13g2 to every tool it runs. `make` ends with a line that counts the outputs it made and those that were up to date. A tool that fails prints the lines of its log that say why, and the target of a failed rule is removed, so the next `make` runs it again. `make help` lists every target and variable, and `tclsh bin/friar-ladder -help` lists the steps of the tool (each step takes -help too). A step takes every path that it is not given from the project, whatever folder you run it from.

## Targets

| Target | What it does | Where it writes |
|---|---|---|
| `make tables` | characterises sg13_lv_nmos at every corner in ngspice | build/tables/ |
| `make size` | sizes the amplifier from the specification and the committed tables, picks the coupled pairs and the bias law, sizes the enable driver from the wake budget, and prints the sizing report | build/size/dist_amp.tcl and dist_amp.report |
| `make feed` | runs the drain-feed bench of study/feed/ at tt, slow_hot and fast_cold, and stops when the sizing took another feed than the bench chooses | build/feed/ |
| `make bias-records` | runs the bias DC bench at every pairing and crossing, and stops when the records no longer match those that the sizing read (the committed ones in tables/bias/ for the committed specification) | build/bias_dc/ |
| `make check` | holds the sizes to the line invariants, then the operating points of the gain cell and of the chosen feed and the greatest voltages over the wake bench's enable edges at fast_cold to the voltage and current invariants | build/op/ |
| `make predict` | predicts the S-parameters and K of each corner and plots S21 and K beside the S-parameter bench's | build/predict/ (CSV and SVG) |
| `make trends` | runs the trend study of study/trends/ | build/trends/results.md |
| `make netlist` | writes every schematic, testbench and coupling card from the sizes and netlists them with xschem | xschem/, netlist/, benches/*.sp, models/dist_amp_k.spice |
| `make layout`, `make pex` | draws the gain cell, the bias cell and the enable driver in Magic, and extracts the first two (signoff extracts the driver) | build/gds/, build/mag/, build/pex/ |
| `make bench` | prints the gain cell's Y-parameters on the schematic and on the extraction | build/bench/ |
| `make signoff` | runs `signoff run signoff/dist_amp.toml` on what `make` built | build/signoff/ |

`make size` takes a little over a minute (65 s to 95 s for `tclsh bin/friar-ladder size` pinned to one core with taskset on commit fa91863, against 92 s to 103 s on commit d3c7301), most of it in the windows of the bias law, the K bounds of the coupled pairs and the mutual inductances of the planned floorplan. `make` takes about eight minutes (480 s for all 22 outputs with `make` pinned to one core on commit fa91863), of which the wake bench's voltage records, the predictions' bounds on k, the sizing and the bias DC records take the most. With the committed specification, every target that needs a netlist (`make`, `make netlist`, `make check`, `make predict`, `make layout`, `make pex` and `make bench`) writes xschem/, netlist/, benches/*.sp and models/dist_amp_k.spice again from the sizes. These files are committed, so `git diff` shows whether a change to the tool moved them, and CI fails when they differ from the rebuilt ones.

The sizing reads the committed tables in tables/, while `make tables` characterises again into build/tables/, and signoff's rebuilt check holds the two equal. After a change to the characterisation, refresh the committed tables with `make tables && cp build/tables/*.csv tables/`, then run `make` so that everything is sized again from them.

To size and check another specification without touching the committed one, give the Makefile its file and a build folder of its own:

    make SPEC=my.spec BUILD=build/my check

The views of another specification are written under BUILD/views rather than into the project, and `make signoff` refuses such a build, because signoff/dist_amp.toml reads the project's own views.

Another specification is sized on bias DC records of its own (the bias cell's draws and the cells' current against the reference at each case), because the committed records hold only the committed design at the committed supplies. Before it sizes, make measures them on two passes, each sized, netlisted and run on the bias DC bench at every case in a folder of its own. The first pass (BUILD/first) is sized at the formula's bias law, which needs no records. The second (BUILD/second) is sized from the first pass's records, because the bias cell's mirror, and with it the draw from VDL, moves by several fingers between the formula's law and the built one. The sizing then reads the second pass's records, and `make bias-records` holds the rebuilt ones to them. For the 1.8 V case of tests/records.test the two passes took 435 s of the 520 s of `make size`, and `make check` took 489 s more (the suite on commit 2cf59e1, pinned to one core of an 8-core machine). To size from other records, give them as RECORDS, for example `RECORDS=tables/bias/bias_dc.csv` for a specification with the committed supplies. The size step refuses records that lack a case of the specification, and it names the design that they were measured on.

The sizing reads the bias cell's currents at every case from tables/bias/bias_dc.csv, which `make bias-records` writes again from the bias cell that the sizes give. When a change of the sizes moves them, make stops, names each case that moved and leaves the new records in build/bias_dc/records.rebuilt.csv. Copy them over tables/bias/bias_dc.csv and run `make` again, which sizes from them. The records settle in one or two such rounds, because they depend on the sizes only through the mirror's whole fingers and RD's drawn size, and signoff's rebuilt check holds the committed file equal to the rebuilt one.

## Benches

`signoff sim signoff/dist_amp.toml BENCH --schematic` runs one bench on the committed netlists and prints every figure of every run, then the verdict of each row that reads it. benches/README.md lists the benches and their figures. Today the examples give:

| Command | What it prints | Exit |
|---|---|---|
| `signoff sim signoff/dist_amp.toml bias_dc --schematic` | the cell current against the law and the bias from VDL, both rows met | 0 |
| `signoff sim signoff/dist_amp.toml bias_release --schematic` | VCAS while HOLD is high, met (about a minute) | 0 |
| `signoff sim signoff/dist_amp.toml sparam --schematic` | S21, bandwidth, S11, S22 and K met, and the group-delay ripple (a stretch row) missed | 0 |
| `signoff sim signoff/dist_amp.toml power --schematic` | power with the enable driver at the three corners and over ten mismatch samples at tt met, and the power-down current (a stretch row) missed | 0 |
| `signoff sim signoff/dist_amp.toml wake --schematic` | the wake time from a settled sleep and after sleeps of 5 ns, 50 ns and 1 us, met (about three minutes a corner) | 0 |

A missed binding row makes `signoff sim` exit 1. `--corner tt` runs a single corner, and `--samples 0` leaves out the mismatch samples.

## Sign-off and tests

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is not a sign-off.

A test case that fails today and is kept stands in tests/misses with its reason. The run counts it as a listed miss and prints the list, and a listed case that passes fails the run until its line is removed. tests/run prints every case as it ends and the time each suite took. `make test` runs two suites at a time, the longest first, and each line then begins with the name of its suite. Set TEST_JOBS=1 to run them one at a time.

Some runs are shared rather than repeated. `make size` and `make predict` keep what their steps print in build/size/dist_amp.log and build/predict/CORNER.log. The size suite reads the committed specification's sizing from build/size/ and the agreement suite the prediction at tt from build/predict/ while `make -q` finds them up to date, and otherwise each runs the step itself. A suite that sizes a specification of tests/cases/ keeps the run in build/tests/sizings/, in a folder named by a hash of the specification, the tables, the bias records and the tool, so the predict and sweep suites size eight stages at 10 GHz once and a changed input is sized again. .ci/run prints the time of each phase (make, the held diff of the views, make test and the sign-off) as it ends. On a clean clone pinned to two cores with an empty HOME, commit f43034b took 4124 s in all, of which make and make test took 1618 s on commit d3c7301, the sign-off's spec check 1809 s (a third of it the release bench on the extracted bias cell, held to a 20 ps step) and its faults 745 s. Commit 8072483 took 491 s for make and 743 s for make test there. Its sign-off was not timed on two cores.

## Where things are

| Folder | Contents |
|---|---|
| bin/ | the friar-ladder command |
| lib/ladder/ | the Tcl package of the tool |
| spec/ | the specification that the tool sizes from |
| tables/ | characterisation tables of sg13_lv_nmos, one per corner and temperature (generated, committed) |
| models/ | the ngspice model of the kit's inductor2 spiral and the amplifier's coupling cards (generated, committed) |
| xschem/ | schematics, symbols and testbenches, all but the inductor2 symbol written by the tool (generated, committed) |
| netlist/ | netlists that xschem writes from the schematics (generated, committed) |
| magic/ | the Magic layout and extraction scripts and the KLayout script that draws the inductor spirals |
| benches/ | bench decks (those of the amplifier netlisted from its testbenches) and the scripts that run them |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| study/ | studies run outside CI, each with a short report: the PFEED probe, the feed bench's report, the trends, the corners' crossings, a second reading of the wake, and the amplifier on its cells' extractions |
| tests/ | the tests, run by tests/run, with the project's own inputs in tests/cases/, files drawn by the kit in tests/fixtures/ and planted faults in tests/faults/ |
| doc/ | the design notes, the inductor model and the design review table |

Generated files (GDS, Magic views, logs) go to build/ and are never committed.

## Locked specification

The specification is locked. signoff/dist_amp.limits.toml is a copy of the locked file and is never edited here, and `signoff lock` compares the two. A row of signoff/pending is removed as soon as nothing fails under it.

## Licence

friar-ladder is licensed under the Apache License, Version 2.0, the licence of the IHP SG13G2 PDK itself. The text is in LICENSE.
