# friar-ladder

friar-ladder is a sizing tool for distributed amplifiers on IHP SG13G2, together with the amplifier that it sizes. The amplifier is a four-stage cascode distributed amplifier with a peaking inductor in each gain cell, gate–drain transformer coupling on the first three stages, and an enable driver that switches the drain-line supply for duty-cycled operation. The tool is written in Tcl and drives ngspice, xschem, Magic, KLayout and OpenVAF to write every view of the block.

The project is young. Today it holds the tool's characterisation, sizing (with the choice of the coupled pairs, the bias law and the drain feed), invariant check and S21 prediction with the trend study, the drain-feed bench, the inductor model with its mutual-inductance computation, the gain cell and the bias cell (schematics written by the tool from the sizes, layouts, extractions, and their benches), and the whole amplifier at schematic level (schematic, coupling cards and testbenches written by the tool, with S-parameter and power benches in sign-off). The layout of the whole amplifier, the enable driver and the other views are still to come. The list of what is not built or not met yet is signoff/pending.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, ngspice, xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`), Tcl 8.6 with tcllib, and the sign-off command `signoff`. Two commands do the rest:

    make        # the main job: tables, netlists, layouts and extractions from source
    make test   # the tests, ending in a line 'N passed, N failed, N listed misses'

`make size` sizes the amplifier from spec/dist_amp.spec and the tables, picks the coupled pairs and the bias law, and prints the sizing report, which is kept in build/size/dist_amp.report. It takes about a minute, most of it in the mutual inductances of the planned floorplan. `make feed` runs the drain-feed bench of study/feed/ at tt, slow_hot and fast_cold and stops when the sizing took another feed than the bench chooses. `make check` holds the sizes, the gain cell's operating point and the chosen feed's operating points to the invariants. `make predict` writes the predicted S-parameters and K of each corner to build/predict/ as CSV and SVG, and `make trends` runs the trend study of study/trends/. `tclsh bin/friar-ladder schematic -cell CELL` writes the schematic and symbol of the gain cell, the bias cell or the amplifier (dist_amp, which also writes its testbenches and coupling cards) from the sizes, and `make netlist` does it before netlisting every schematic and testbench. `signoff sim signoff/dist_amp.toml BENCH --schematic` runs one bench, for example bias_dc, bias_release, sparam or power. `make bench` prints the gain cell's Y-parameters on the schematic and on the extraction. `make signoff` runs `signoff run signoff/dist_amp.toml` on what `make` built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is not a sign-off.

A test case that fails today and is kept stands in tests/misses with its reason. The run counts it as a listed miss and prints the list, and a listed case that passes fails the run until its line is removed.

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
| study/ | the PFEED probe, the feed bench's report and the trend study, each with a short report |
| tests/ | the tests, run by tests/run, with the project's own inputs in tests/cases/, files drawn by the kit in tests/fixtures/ and planted faults in tests/faults/ |
| doc/ | the design notes, the inductor model and the design review table |

Generated files (GDS, Magic views, logs) go to build/ and are never committed.

## Sign-off

The specification is locked. signoff/dist_amp.limits.toml is a copy of the locked file and is never edited here, and `signoff lock` compares the two. A row of signoff/pending is removed as soon as nothing fails under it.
