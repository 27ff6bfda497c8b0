# friar-ladder

# Kit and tools, passed to every rule that runs one
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON_EXE ?= python3
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

# Specification, committed tables and build folder
# Another specification is sized with its views under BUILD/views, so that
# only the committed specification writes the committed schematics,
# netlists, testbenches and coupling cards.
SPEC ?= spec/dist_amp.spec
TABLES ?= tables
BUILD ?= build
# The committed specification is sized from the committed bias DC records.
# Another one is sized from records of its own, because the committed ones
# hold only the committed supplies and design. Two passes under BUILD/first
# and BUILD/second measure them: the first is sized at the formula's law
# with no records, and the second from the first's records. A build's
# rebuilt records are held to those that its sizing read (AGAINST), except
# on the passes.
# The bias cell's draw from VDL follows its mirror, which moves by several
# fingers between the formula's law and the built one, so the first pass's
# records do not yet hold against the design's own.
ifeq ($(SPEC),spec/dist_amp.spec)
VIEWS ?= .
RECORDS ?= $(TABLES)/bias/bias_dc.csv
else
VIEWS ?= $(BUILD)/views
RECORDS ?= $(BUILD)/second/bias_dc/records.csv
endif
AGAINST ?= $(RECORDS)
SIZES := $(BUILD)/size/dist_amp.tcl
VIEWS_ROOT := $(abspath $(VIEWS))

# Remove the target of a rule that fails, so that the next run makes it again
.DELETE_ON_ERROR:

# Print the lines of a failed tool's log that say why
# $(1) names the tool and $(2) its log.
define failed
{ echo "$(1) failed, from $(2):"; \
  grep -i -m 12 -E "error|fatal|cannot|can't|no such|not found|abort|failed" $(2) || tail -n 20 $(2); exit 1; }
endef

# Spiral of the gain cell's peaking inductor Lm, read from XLm of the netlist
# The netlist gives the ring's inner width d and the generator takes the
# outer width, so dout is d plus two trace widths. LM_ARGS is expanded when
# the spiral is drawn, after the netlist has been written.
LM_ARGS = --name gain_cell_lm $(shell awk '$$1 == "XLm" { for (i = 2; i <= NF; i++) if (split($$i, pair, "=") == 2) size[pair[1]] = pair[2] * 1e6; \
    printf "--w %g --s %g --dout %g", size["w"], size["s"], size["d"] + 2 * size["w"] }' $(VIEWS)/netlist/gain_cell.spice)

.PHONY: all tables size feed bias-records check schematic predict trends netlist layout pex bench test signoff clean help

# Mark the start of the top-level run, for the summary of what it built
STARTED := $(BUILD)/.started
ifeq ($(MAKELEVEL),0)
$(shell mkdir -p $(BUILD) && touch $(STARTED))
endif

CORNERS := tt slow_hot fast_cold
BENCHES := sparam power noise linearity wake
CELLS := gain_cell bias enable_driver dist_amp
OUTPUTS := $(BUILD)/tables/.done $(SIZES) $(BUILD)/feed/results.md $(BUILD)/bias_dc/records.csv \
    $(foreach corner,$(CORNERS),$(BUILD)/predict/$(corner)_s21.csv) $(BUILD)/trends/results.md \
    $(foreach cell,$(CELLS),$(VIEWS)/netlist/$(cell).spice) $(foreach bench,$(BENCHES),$(VIEWS)/benches/$(bench).sp) \
    $(BUILD)/gds/gain_cell.gds $(BUILD)/gds/bias.gds $(BUILD)/gds/enable_driver.gds \
    $(BUILD)/pex/gain_cell.spice $(BUILD)/pex/bias.spice

all: tables $(SIZES) feed bias-records check predict trends netlist layout pex
	@built=""; kept=""; \
	for output in $(OUTPUTS); do \
	    if [ $$output -nt $(STARTED) ]; then built="$$built $${output#./}"; else kept="$$kept $$output"; fi; \
	done; \
	echo "make: every view of $(SPEC) is built, with the invariants held;" \
	    "$$(echo $$built | wc -w) outputs made in this run, $$(echo $$kept | wc -w) up to date"; \
	[ -z "$$built" ] || echo "make: made$$built"

help:
	@echo "make            every view from $(SPEC): tables, sizes, feed bench, invariants, prediction,"
	@echo "                trend study, schematics and netlists, layouts and extractions"
	@echo "make tables     characterise sg13_lv_nmos at every corner into $(BUILD)/tables (JOBS runs at a time)"
	@echo "make size       size the amplifier from $(SPEC) and $(TABLES)/, and print the sizing report"
	@echo "make feed       run the drain-feed bench and hold the sizing's feed to it"
	@echo "make bias-records  run the bias DC bench at every pairing and crossing and hold it to $(RECORDS)"
	@echo "make check      hold the sizes, the operating points and the wake bench's greatest voltages to the invariants"
	@echo "make predict    predicted S-parameters and K of each corner, beside the S-parameter bench"
	@echo "make trends     trend study on the ideal-line netlist"
	@echo "make netlist    write the schematics, testbenches and coupling cards and netlist them with xschem"
	@echo "make layout     draw the gain cell, the bias cell and the enable driver in Magic"
	@echo "make pex        extract both layouts"
	@echo "make bench      the gain cell's Y-parameters on the schematic and the extraction"
	@echo "make test       every test, after make"
	@echo "make signoff    signoff run signoff/dist_amp.toml on what make built"
	@echo "make clean      remove $(BUILD)"
	@echo "Variables: SPEC (spec/dist_amp.spec), BUILD (build), TABLES (tables), VIEWS (the project for the"
	@echo "committed specification, BUILD/views for another), RECORDS (the bias DC records that the sizing"
	@echo "reads, tables/bias/bias_dc.csv for the committed specification and two passes' own under BUILD for"
	@echo "another), PDK_ROOT (/opt/pdk), PYTHON_EXE, JOBS (2)."
	@echo "With the committed specification, make, make netlist, make check, make predict and make layout"
	@echo "rewrite xschem/, netlist/, benches/*.sp and models/dist_amp_k.spice from the sizes."

# Characterise sg13_lv_nmos at every corner, JOBS runs at a time
JOBS ?= 2
tables: $(BUILD)/tables/.done

$(BUILD)/tables/.done: bin/friar-ladder lib/ladder/characterise.tcl
	tclsh bin/friar-ladder characterise -out $(BUILD)/tables -work $(BUILD)/characterise -jobs $(JOBS)
	touch $@

# Keep what the size and predict steps print in a log beside their outputs,
# which the tests read in place of running the same step again
$(SIZES) $(BUILD)/predict/%_s21.csv: SHELL := /bin/bash
$(SIZES) $(BUILD)/predict/%_s21.csv: .SHELLFLAGS := -o pipefail -c

# Size the amplifier from the specification and the committed tables
size: $(SIZES)
	@cat $(BUILD)/size/dist_amp.report

$(SIZES): $(SPEC) $(TABLES)/*.csv $(RECORDS) bin/friar-ladder lib/ladder/*.tcl
	mkdir -p $(dir $@)
	tclsh bin/friar-ladder size -spec $(SPEC) -tables $(TABLES) $(if $(RECORDS),-records $(RECORDS),-first) -out $@ 2>&1 \
	    | tee $(BUILD)/size/dist_amp.log

# Measure another specification's own records on two passes, each sized,
# netlisted and run in a build folder of its own
ifneq ($(SPEC),spec/dist_amp.spec)
PASS_SOURCES := $(SPEC) $(TABLES)/*.csv bin/friar-ladder lib/ladder/*.tcl benches/bias_dc_records.tcl \
    models/inductor2.spice xschem/inductor2.sym
$(BUILD)/first/bias_dc/records.csv: $(PASS_SOURCES)
	@echo "make: first pass of $(SPEC) in $(BUILD)/first, at the formula's law"
	$(MAKE) --no-print-directory SPEC=$(SPEC) BUILD=$(BUILD)/first VIEWS=$(BUILD)/first/views RECORDS= AGAINST= $@

$(BUILD)/second/bias_dc/records.csv: $(BUILD)/first/bias_dc/records.csv $(PASS_SOURCES)
	@echo "make: second pass of $(SPEC) in $(BUILD)/second, from the first pass's records"
	$(MAKE) --no-print-directory SPEC=$(SPEC) BUILD=$(BUILD)/second VIEWS=$(BUILD)/second/views \
	    RECORDS=$(BUILD)/first/bias_dc/records.csv AGAINST= $@
endif

# Run the bias DC bench at every pairing and crossing, and hold its records
# to those that the sizing read
# A disagreement stops make and leaves the rebuilt records beside, to be
# copied over the ones that the sizing read before sizing again.
bias-records: $(BUILD)/bias_dc/records.csv

$(BUILD)/bias_dc/records.csv: $(SIZES) $(RECORDS) $(foreach cell,$(CELLS),$(VIEWS)/netlist/$(cell).spice) \
        $(VIEWS)/benches/bias_dc.sp benches/bias_dc_records.tcl lib/ladder/*.tcl models/inductor2.spice
	tclsh benches/bias_dc_records.tcl -sizes $(SIZES) -views $(VIEWS) -spec $(SPEC) -work $(BUILD)/bias_dc \
	    -out $@ $(if $(AGAINST),-against $(AGAINST))

# Run the feed bench, which also holds the sizing's feed and loss to its own
feed: $(BUILD)/feed/results.md

$(BUILD)/feed/results.md: $(SIZES) benches/feed.tcl lib/ladder/*.tcl models/inductor2.spice
	tclsh benches/feed.tcl -sizes $(SIZES) -tables $(TABLES) -work $(BUILD)/feed -out $@

# Hold the sizes to the line invariants, then run the feed bench and hold
# the operating points of the gain cell, the greatest voltages over the
# wake bench's enable edges and the chosen feed to the voltage and current
# invariants
# The sizes are judged first, because the feed bench cannot choose a feed
# on sizes that break the line invariants.
OP_RECORDS := $(BUILD)/op/gain_cell_tt.txt $(BUILD)/op/wake_fast_cold.txt \
    $(foreach corner,$(CORNERS),$(BUILD)/feed/chosen_$(corner).op) $(BUILD)/bias_dc/records.op
comma := ,
empty :=
space := $(empty) $(empty)
check: $(SIZES) $(BUILD)/op/gain_cell_tt.txt $(BUILD)/op/wake_fast_cold.txt $(BUILD)/bias_dc/records.csv
	tclsh bin/friar-ladder check -sizes $(SIZES) -invariants z0,phase,fc
	$(MAKE) --no-print-directory $(BUILD)/feed/results.md
	tclsh bin/friar-ladder check -sizes $(SIZES) -invariants voltages,currents -op $(subst $(space),$(comma),$(OP_RECORDS))

# Greatest voltages of a cell and of the VCAS keeper's follower over the
# wake bench's enable edges at fast_cold, where VDD and VDDL are highest
$(BUILD)/op/wake_%.txt: $(VIEWS)/benches/wake.sp benches/wake_records.tcl lib/ladder/bench.tcl \
        $(foreach cell,$(CELLS),$(VIEWS)/netlist/$(cell).spice) models/inductor2.spice $(VIEWS)/models/dist_amp_k.spice
	tclsh benches/wake_records.tcl $* $@ -views $(VIEWS) -spec $(SPEC)

$(BUILD)/op/gain_cell_tt.txt: benches/gain_cell_op.sp $(VIEWS)/netlist/gain_cell.spice models/inductor2.spice
	rm -rf $(BUILD)/op/gain_cell_tt
	mkdir -p $(BUILD)/op/gain_cell_tt
	cp benches/gain_cell_op.sp models/inductor2.spice $(KIT)/libs.tech/ngspice/.spiceinit $(BUILD)/op/gain_cell_tt/
	cp $(VIEWS)/netlist/gain_cell.spice $(BUILD)/op/gain_cell_tt/cell.spice
	@echo "ngspice: gain cell operating point at tt in $(BUILD)/op/gain_cell_tt"
	@cd $(BUILD)/op/gain_cell_tt && ngspice -b gain_cell_op.sp > run.log 2>&1 \
	    || $(call failed,ngspice,$(BUILD)/op/gain_cell_tt/run.log)
	grep '^mos ' $(BUILD)/op/gain_cell_tt/run.log > $@

# Predict S21, S11, S22 and K at each corner, and plot S21 and K beside
# those of the S-parameter bench, which runs on the netlists of the views
predict: $(foreach corner,$(CORNERS),$(BUILD)/predict/$(corner)_s21.csv)

$(BUILD)/predict/%_s21.csv: $(SIZES) lib/ladder/*.tcl $(VIEWS)/benches/sparam.sp models/inductor2.spice \
        $(VIEWS)/models/dist_amp_k.spice $(foreach cell,$(CELLS),$(VIEWS)/netlist/$(cell).spice)
	mkdir -p $(BUILD)/predict
	tclsh bin/friar-ladder predict -sizes $(SIZES) -tables $(TABLES) -corner $* \
	    -out $(BUILD)/predict -bench $(BUILD)/predict/ngspice_$* -views $(VIEWS) -spec $(SPEC) 2>&1 \
	    | tee $(BUILD)/predict/$*.log

# Run the trend study on the ideal-line netlist
trends: $(BUILD)/trends/results.md

$(BUILD)/trends/results.md: $(SIZES) study/trends/run.tcl lib/ladder/*.tcl
	tclsh study/trends/run.tcl -sizes $(SIZES) -tables $(TABLES) -out $@

netlist: $(foreach cell,$(CELLS),$(VIEWS)/netlist/$(cell).spice) $(foreach bench,$(BENCHES),$(VIEWS)/benches/$(bench).sp)

# Write each cell's schematic and symbol from the sizes
SCHEMATIC_TOOL := bin/friar-ladder lib/ladder/schematic.tcl lib/ladder/xschem.tcl lib/ladder/files.tcl
$(VIEWS)/xschem/bias.sch: $(SIZES) lib/ladder/biascell.tcl lib/ladder/biasbench.tcl lib/ladder/driver.tcl $(SCHEMATIC_TOOL)
	tclsh bin/friar-ladder schematic -cell bias -sizes $(SIZES) -out $(VIEWS)

# The amplifier's step also writes its testbenches and coupling cards
$(VIEWS)/xschem/dist_amp.sch: $(SIZES) lib/ladder/amp.tcl lib/ladder/testbench.tcl lib/ladder/couple.tcl lib/ladder/driver.tcl $(SCHEMATIC_TOOL)
	tclsh bin/friar-ladder schematic -cell dist_amp -sizes $(SIZES) -out $(VIEWS)

# Write the enable driver's schematic from the sizes
$(VIEWS)/xschem/enable_driver.sch: $(SIZES) lib/ladder/driver.tcl $(SCHEMATIC_TOOL)
	tclsh bin/friar-ladder schematic -cell enable_driver -sizes $(SIZES) -out $(VIEWS)

# Write the gain cell's schematic from the sizes
$(VIEWS)/xschem/gain_cell.sch: $(SIZES) lib/ladder/gaincell.tcl $(SCHEMATIC_TOOL)
	tclsh bin/friar-ladder schematic -cell gain_cell -sizes $(SIZES) -out $(VIEWS)

$(VIEWS)/xschem/dist_amp.sym $(VIEWS)/models/dist_amp_k.spice $(foreach bench,$(BENCHES),$(VIEWS)/xschem/tb_$(bench).sch): \
    $(VIEWS)/xschem/dist_amp.sch
$(VIEWS)/xschem/bias.sym $(VIEWS)/benches/bias_dc.sp $(VIEWS)/benches/bias_release.sp: $(VIEWS)/xschem/bias.sch
$(VIEWS)/xschem/gain_cell.sym: $(VIEWS)/xschem/gain_cell.sch
$(VIEWS)/xschem/enable_driver.sym: $(VIEWS)/xschem/enable_driver.sch

# The kit's inductor2 symbol is committed, so another folder of views takes a copy
ifneq ($(VIEWS_ROOT),$(CURDIR))
$(VIEWS)/xschem/inductor2.sym: xschem/inductor2.sym
	mkdir -p $(dir $@)
	cp $< $@
endif
SYMBOLS := $(foreach cell,$(CELLS) inductor2,$(VIEWS)/xschem/$(cell).sym)

# Netlist with xschem in batch
# xschem wants a .xschem folder in HOME and writes the schematic's absolute
# path on its first line, which is replaced by a plain title.
XSCHEM_OUT := $(abspath $(BUILD))/xschem/out
$(VIEWS)/netlist/%.spice: $(VIEWS)/xschem/%.sch $(SYMBOLS)
	mkdir -p $(BUILD)/xschem/home/.xschem $(XSCHEM_OUT) $(dir $@)
	@echo "xschem: netlisting $(VIEWS)/xschem/$*.sch"
	@cd $(VIEWS)/xschem && HOME=$(abspath $(BUILD))/xschem/home xschem --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x \
	    -o $(XSCHEM_OUT) -N $*.spice $*.sch > $(XSCHEM_OUT)/$*.log 2>&1 \
	    || $(call failed,xschem,$(XSCHEM_OUT)/$*.log)
	{ echo "* $*, netlisted by xschem from xschem/$*.sch (make netlist)"; \
	  sed 1d $(XSCHEM_OUT)/$*.spice; } > $@

# Netlist each testbench with xschem in batch into a signoff deck
$(VIEWS)/benches/%.sp: $(VIEWS)/xschem/tb_%.sch $(SYMBOLS)
	mkdir -p $(BUILD)/xschem/home/.xschem $(XSCHEM_OUT) $(dir $@)
	@echo "xschem: netlisting $(VIEWS)/xschem/tb_$*.sch"
	@cd $(VIEWS)/xschem && HOME=$(abspath $(BUILD))/xschem/home xschem --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -n -s -q -x \
	    -o $(XSCHEM_OUT) -N tb_$*.spice tb_$*.sch > $(XSCHEM_OUT)/tb_$*.log 2>&1 \
	    || $(call failed,xschem,$(XSCHEM_OUT)/tb_$*.log)
	{ echo "dist_amp $* bench, netlisted by xschem from xschem/tb_$*.sch (make netlist)"; \
	  sed 1d $(XSCHEM_OUT)/tb_$*.spice; } > $@

layout: $(BUILD)/gds/gain_cell.gds $(BUILD)/gds/bias.gds $(BUILD)/gds/enable_driver.gds

$(BUILD)/gds/gain_cell_lm.gds: magic/inductor2.py $(VIEWS)/netlist/gain_cell.spice Makefile
	mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) magic/inductor2.py $(LM_ARGS) --gds $@ --record $(BUILD)/gds/gain_cell_lm.tcl

# Draw and extract each cell in its own folder, since each cell's script
# removes the generated views it finds
# The scripts read the cell's netlist from NETLIST and write beside their
# folder, in BUILD/gds and BUILD/pex. Magic exits 0 after a Tcl error in a
# script, so each rule removes the old GDS first and then asks for a new one.
$(BUILD)/gds/gain_cell_magic.gds: magic/gain_cell.tcl magic/common.tcl $(VIEWS)/netlist/gain_cell.spice $(BUILD)/gds/gain_cell_lm.gds
	mkdir -p $(BUILD)/mag
	rm -f $@
	@echo "magic: drawing the gain cell in $(BUILD)/mag"
	@cd $(BUILD)/mag && NETLIST=$(VIEWS_ROOT)/netlist/gain_cell.spice \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/magic/gain_cell.tcl > gain_cell.log 2>&1 \
	    || $(call failed,magic,$(BUILD)/mag/gain_cell.log)
	test -s $@

$(BUILD)/gds/gain_cell.gds: $(BUILD)/gds/gain_cell_magic.gds magic/finish_gds.py
	$(PYTHON_EXE) magic/finish_gds.py $(BUILD)/gds/gain_cell_magic.gds $@

$(BUILD)/gds/bias_magic.gds: magic/bias.tcl magic/common.tcl $(VIEWS)/netlist/bias.spice
	mkdir -p $(BUILD)/mag/bias $(BUILD)/gds
	rm -f $@
	@echo "magic: drawing the bias cell in $(BUILD)/mag/bias"
	@cd $(BUILD)/mag/bias && NETLIST=$(VIEWS_ROOT)/netlist/bias.spice \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/magic/bias.tcl > bias.log 2>&1 \
	    || $(call failed,magic,$(BUILD)/mag/bias/bias.log)
	test -s $@

# The bias cell holds R1, RA, the eight segments of RB and RI
$(BUILD)/gds/bias.gds: $(BUILD)/gds/bias_magic.gds magic/finish_gds.py
	$(PYTHON_EXE) magic/finish_gds.py $(BUILD)/gds/bias_magic.gds $@ --rppd 11

$(BUILD)/gds/enable_driver_magic.gds: magic/enable_driver.tcl magic/common.tcl $(VIEWS)/netlist/enable_driver.spice
	mkdir -p $(BUILD)/mag/enable_driver $(BUILD)/gds
	rm -f $@
	@echo "magic: drawing the enable driver in $(BUILD)/mag/enable_driver"
	@cd $(BUILD)/mag/enable_driver && NETLIST=$(VIEWS_ROOT)/netlist/enable_driver.spice \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/magic/enable_driver.tcl > enable_driver.log 2>&1 \
	    || $(call failed,magic,$(BUILD)/mag/enable_driver/enable_driver.log)
	test -s $@

# The enable driver holds the ten segments of RK, the eight of RKA and the
# ten of RKB
$(BUILD)/gds/enable_driver.gds: $(BUILD)/gds/enable_driver_magic.gds magic/finish_gds.py
	$(PYTHON_EXE) magic/finish_gds.py $(BUILD)/gds/enable_driver_magic.gds $@ --rppd 28

pex: $(BUILD)/pex/gain_cell.spice $(BUILD)/pex/bias.spice

# Extract a copy of the layout views, with the spiral put back as a device
$(BUILD)/pex/gain_cell.spice: magic/extract_gain_cell.tcl magic/common.tcl $(BUILD)/gds/gain_cell_magic.gds
	rm -rf $(BUILD)/pex
	mkdir -p $(BUILD)/pex
	cp $(BUILD)/mag/*.mag $(BUILD)/pex/
	@echo "magic: extracting the gain cell in $(BUILD)/pex"
	@cd $(BUILD)/pex && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/magic/extract_gain_cell.tcl > extract.log 2>&1 \
	    || $(call failed,magic,$(BUILD)/pex/extract.log)
	test -s $@

# Extract a copy of the bias cell's views
# The gain cell's extraction empties BUILD/pex first, so it runs before.
$(BUILD)/pex/bias.spice: magic/extract_bias.tcl magic/common.tcl $(BUILD)/gds/bias_magic.gds $(VIEWS)/netlist/bias.spice \
        | $(BUILD)/pex/gain_cell.spice
	rm -rf $(BUILD)/pex/bias
	mkdir -p $(BUILD)/pex/bias
	cp $(BUILD)/mag/bias/*.mag $(BUILD)/pex/bias/
	@echo "magic: extracting the bias cell in $(BUILD)/pex/bias"
	@cd $(BUILD)/pex/bias && NETLIST=$(VIEWS_ROOT)/netlist/bias.spice \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/magic/extract_bias.tcl > extract.log 2>&1 \
	    || $(call failed,magic,$(BUILD)/pex/bias/extract.log)
	test -s $@

# Print the gain cell's Y-parameters on the schematic and the extraction
bench: netlist pex
	tclsh benches/gain_cell_y.tcl schematic=$(VIEWS)/netlist/gain_cell.spice extracted=$(BUILD)/pex/gain_cell.spice

# Run two suites at a time, the longest first
TEST_JOBS ?= 2
test: all
	TEST_JOBS=$(TEST_JOBS) bash tests/run

# Sign off what make built from the committed specification
ifeq ($(SPEC) $(BUILD) $(VIEWS_ROOT),spec/dist_amp.spec build $(CURDIR))
signoff: all
	signoff run signoff/dist_amp.toml
else
signoff:
	@echo "signoff: signoff/dist_amp.toml reads the project's views and build/, not those of $(SPEC) in $(BUILD)"; exit 2
endif

clean:
	rm -rf $(BUILD)
