# friar-ladder

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON_EXE ?= python3
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
export PDK := ihp-sg13g2

# Spiral of the gain cell's peaking inductor Lm, read from XLm of the netlist
# The netlist gives the ring's inner width d and the generator takes the
# outer width, so dout is d plus two trace widths. LM_ARGS is expanded when
# the spiral is drawn, after the netlist has been written.
LM_ARGS = --name gain_cell_lm $(shell awk '$$1 == "XLm" { for (i = 2; i <= NF; i++) if (split($$i, pair, "=") == 2) size[pair[1]] = pair[2] * 1e6; \
    printf "--w %g --s %g --dout %g", size["w"], size["s"], size["d"] + 2 * size["w"] }' netlist/gain_cell.spice)

.PHONY: all tables size feed check schematic predict trends netlist layout pex bench test signoff clean

all: tables size feed check predict trends netlist layout pex

comma := ,
empty :=
space := $(empty) $(empty)

# Characterise sg13_lv_nmos at every corner, JOBS runs at a time
JOBS ?= 2
tables: build/tables/.done

build/tables/.done: bin/friar-ladder lib/ladder/characterise.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh bin/friar-ladder characterise -out build/tables -work build/characterise -jobs $(JOBS)
	touch $@

# Size the amplifier from the specification and the committed tables
size: build/size/dist_amp.tcl
	@cat build/size/dist_amp.report

build/size/dist_amp.tcl: spec/dist_amp.spec tables/*.csv bin/friar-ladder lib/ladder/*.tcl
	tclsh bin/friar-ladder size -spec spec/dist_amp.spec -tables tables -out $@

# Run the feed bench, which also holds the sizing's feed and loss to its own
feed: build/feed/results.md

build/feed/results.md: build/size/dist_amp.tcl benches/feed.tcl lib/ladder/*.tcl models/inductor2.spice
	PDK_ROOT=$(PDK_ROOT) tclsh benches/feed.tcl -sizes build/size/dist_amp.tcl -tables tables -work build/feed -out $@

# Hold the sizes, the gain cell's operating point and the greatest voltages
# of the bias cell's release bench to the invariants, then
# run the feed bench and hold the chosen feed's operating points to them
# The sizes are judged first, because the feed bench cannot choose a feed
# on sizes that break the line invariants.
FEED_OPS := $(foreach corner,tt slow_hot fast_cold,build/feed/chosen_$(corner).op)
check: build/size/dist_amp.tcl build/op/gain_cell_tt.txt build/op/bias_release_fast_cold.txt
	tclsh bin/friar-ladder check -sizes build/size/dist_amp.tcl -op build/op/gain_cell_tt.txt,build/op/bias_release_fast_cold.txt
	$(MAKE) --no-print-directory build/feed/results.md
	tclsh bin/friar-ladder check -sizes build/size/dist_amp.tcl -op $(subst $(space),$(comma),$(FEED_OPS))

# Greatest voltages of a cascode through the bias cell's holds and releases
# at fast_cold, where VDL and VDD are highest
build/op/bias_release_fast_cold.txt: benches/bias_release.sp benches/bias_release_records.tcl lib/ladder/bench.tcl netlist/bias.spice models/inductor2.spice
	mkdir -p build/op
	PDK_ROOT=$(PDK_ROOT) tclsh benches/bias_release_records.tcl fast_cold $@

build/op/gain_cell_tt.txt: benches/gain_cell_op.sp netlist/gain_cell.spice models/inductor2.spice
	rm -rf build/op/gain_cell_tt
	mkdir -p build/op/gain_cell_tt
	cp benches/gain_cell_op.sp models/inductor2.spice $(KIT)/libs.tech/ngspice/.spiceinit build/op/gain_cell_tt/
	cp netlist/gain_cell.spice build/op/gain_cell_tt/cell.spice
	cd build/op/gain_cell_tt && PDK=ihp-sg13g2 ngspice -b gain_cell_op.sp > run.log 2>&1
	grep '^mos ' build/op/gain_cell_tt/run.log > $@

# Predict S21, S11, S22 and K at each corner, and plot S21 and K beside
# those of the S-parameter bench, which runs on the committed netlists
CORNERS := tt slow_hot fast_cold
predict: $(foreach corner,$(CORNERS),build/predict/$(corner)_s21.csv)

build/predict/%_s21.csv: build/size/dist_amp.tcl lib/ladder/*.tcl benches/sparam.sp models/inductor2.spice models/dist_amp_k.spice \
        netlist/dist_amp.spice netlist/gain_cell.spice netlist/bias.spice
	PDK_ROOT=$(PDK_ROOT) tclsh bin/friar-ladder predict -sizes build/size/dist_amp.tcl -tables tables -corner $* \
	    -out build/predict -bench build/predict/ngspice_$*

# Run the trend study on the ideal-line netlist
trends: build/trends/results.md

build/trends/results.md: build/size/dist_amp.tcl study/trends/run.tcl lib/ladder/*.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh study/trends/run.tcl -sizes build/size/dist_amp.tcl -tables tables -out $@

BENCHES := sparam power noise linearity
netlist: netlist/gain_cell.spice netlist/bias.spice netlist/dist_amp.spice $(foreach bench,$(BENCHES),benches/$(bench).sp)

# Write each cell's schematic and symbol from the sizes
SCHEMATIC_TOOL := bin/friar-ladder lib/ladder/schematic.tcl lib/ladder/xschem.tcl
xschem/bias.sch: build/size/dist_amp.tcl lib/ladder/biascell.tcl $(SCHEMATIC_TOOL)
	tclsh bin/friar-ladder schematic -cell bias -sizes build/size/dist_amp.tcl -out $@

# The amplifier's step also writes its testbenches and coupling cards
xschem/dist_amp.sch: build/size/dist_amp.tcl lib/ladder/amp.tcl lib/ladder/testbench.tcl lib/ladder/couple.tcl $(SCHEMATIC_TOOL)
	tclsh bin/friar-ladder schematic -cell dist_amp -sizes build/size/dist_amp.tcl -out $@

xschem/dist_amp.sym models/dist_amp_k.spice $(foreach bench,$(BENCHES),xschem/tb_$(bench).sch): xschem/dist_amp.sch
xschem/bias.sym: xschem/bias.sch
xschem/gain_cell.sym: xschem/gain_cell.sch

# Write the gain cell's schematic from the sizes
xschem/gain_cell.sch: build/size/dist_amp.tcl lib/ladder/gaincell.tcl $(SCHEMATIC_TOOL)
	tclsh bin/friar-ladder schematic -cell gain_cell -sizes build/size/dist_amp.tcl -out $@

layout: build/gds/gain_cell.gds build/gds/bias.gds

# Netlist with xschem in batch
# xschem wants a .xschem folder in HOME and writes the schematic's absolute
# path on its first line, which is replaced by a plain title.
netlist/%.spice: xschem/%.sch xschem/*.sym
	mkdir -p build/xschem/home/.xschem build/xschem/out
	cd xschem && HOME=$(CURDIR)/build/xschem/home xschem --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x \
	    -o $(CURDIR)/build/xschem/out -N $*.spice $*.sch
	{ echo "* $*, netlisted by xschem from xschem/$*.sch (make netlist)"; \
	  sed 1d build/xschem/out/$*.spice; } > $@

# Netlist each testbench with xschem in batch into a signoff deck
benches/%.sp: xschem/tb_%.sch xschem/*.sym
	mkdir -p build/xschem/home/.xschem build/xschem/out
	cd xschem && HOME=$(CURDIR)/build/xschem/home xschem --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -n -s -q -x \
	    -o $(CURDIR)/build/xschem/out -N tb_$*.spice tb_$*.sch
	{ echo "dist_amp $* bench, netlisted by xschem from xschem/tb_$*.sch (make netlist)"; \
	  sed 1d build/xschem/out/tb_$*.spice; } > $@

build/gds/gain_cell_lm.gds: magic/inductor2.py netlist/gain_cell.spice Makefile
	mkdir -p build/gds
	$(PYTHON_EXE) magic/inductor2.py $(LM_ARGS) --gds $@ --record build/gds/gain_cell_lm.tcl

build/gds/gain_cell_magic.gds: magic/gain_cell.tcl magic/common.tcl netlist/gain_cell.spice build/gds/gain_cell_lm.gds
	mkdir -p build/mag
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../magic/gain_cell.tcl > gain_cell.log 2>&1 \
	    || { tail -20 gain_cell.log; exit 1; }
	test -s $@

build/gds/gain_cell.gds: build/gds/gain_cell_magic.gds magic/finish_gds.py
	$(PYTHON_EXE) magic/finish_gds.py build/gds/gain_cell_magic.gds $@

pex: build/pex/gain_cell.spice build/pex/bias.spice

# Extract a copy of the layout views, with the spiral put back as a device
build/pex/gain_cell.spice: magic/extract_gain_cell.tcl magic/common.tcl build/gds/gain_cell_magic.gds
	rm -rf build/pex
	mkdir -p build/pex
	cp build/mag/*.mag build/pex/
	cd build/pex && magic -dnull -noconsole -rcfile $(MAGICRC) ../../magic/extract_gain_cell.tcl > extract.log 2>&1 \
	    || { tail -20 extract.log; exit 1; }
	test -s $@

# Draw the bias cell in its own folder, since each cell's script removes
# the generated views it finds
build/gds/bias_magic.gds: magic/bias.tcl magic/common.tcl netlist/bias.spice
	mkdir -p build/mag/bias build/gds
	cd build/mag/bias && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) ../../../magic/bias.tcl > bias.log 2>&1 \
	    || { tail -20 bias.log; exit 1; }
	test -s $@

# The bias cell holds R1, RA, the eight segments of RB, the four of RH1 and
# the six of RH2
build/gds/bias.gds: build/gds/bias_magic.gds magic/finish_gds.py
	$(PYTHON_EXE) magic/finish_gds.py build/gds/bias_magic.gds $@ --rppd 20

# Extract a copy of the bias cell's views
# The gain cell's extraction empties build/pex first, so it runs before.
build/pex/bias.spice: magic/extract_bias.tcl magic/common.tcl build/gds/bias_magic.gds netlist/bias.spice | build/pex/gain_cell.spice
	rm -rf build/pex/bias
	mkdir -p build/pex/bias
	cp build/mag/bias/*.mag build/pex/bias/
	cd build/pex/bias && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../magic/extract_bias.tcl > extract.log 2>&1 \
	    || { tail -20 extract.log; exit 1; }
	test -s $@

# Print the gain cell's Y-parameters on the schematic and the extraction
bench: netlist pex
	tclsh benches/gain_cell_y.tcl

test: all
	bash tests/run

signoff: all
	signoff run signoff/dist_amp.toml

clean:
	rm -rf build
