# ------------------------------------------------------------------------------
# Makefile             Irvane views, tests and sign-off
# ------------------------------------------------------------------------------

CELLS      := irv_inv_1 irv_tap irv_fill_1 irv_lsup_1 irv_ebufn_2 irv_inv_4 irv_buf_2 irv_mux2_1 irv_tiehi irv_tielo
CANDIDATES := irv_lsup_dcvs irv_lsup_ccdcvs irv_lsup_conv1 irv_lsup_conv2
BUILD      := build
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG     := signoff/irv.toml
JOBS       ?= $(shell nproc)

NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice) $(CANDIDATES:%=$(BUILD)/netlist/%.spice)
LAYOUTS    := $(CELLS:%=$(BUILD)/gds/%.gds) $(CANDIDATES:%=$(BUILD)/gds/%.gds)
SITE       := $(BUILD)/lef/irv_site.lef

.PHONY: all views lef char lib lib-rewrite signoff pin-access block block-run block-logic block-sweep block-above block-picture size study-contention study study-tables study-plots test unit decks pending clean
.DELETE_ON_ERROR:

# The rebuilt check compares lib/ and verilog/ with build/, so every run
# characterises again before the sign-off.
all: views
	$(MAKE) block
	$(MAKE) char
	$(MAKE) signoff

views: $(NETLISTS) $(LAYOUTS) $(SITE)

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.tcl
	tclsh xschem/netlist.tcl $* $(BUILD)/netlist

# ------------------------------------------------------------------------------
# Layouts and abstracts
# ------------------------------------------------------------------------------

# Each Magic run works in its own folder, so parallel runs share nothing.
$(BUILD)/gds/%.gds: layout/%.tcl layout/template.tcl layout/build.tcl
	mkdir -p $(BUILD)/work/$*
	cd $(BUILD)/work/$* && IRV_CELL=$* IRV_BUILD=$(CURDIR)/$(BUILD) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl \
	    </dev/null >magic.log 2>&1 || { tail -5 magic.log; exit 1; }

$(BUILD)/gds/irv_lsup_conv1.gds $(BUILD)/gds/irv_lsup_conv2.gds: layout/lsup_conv.tcl

$(SITE): layout/site.tcl layout/template.tcl
	tclsh layout/site.tcl $@

# Copies the built abstracts over the committed ones, after a layout change.
lef: views
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(CANDIDATES:%=$(BUILD)/lef/%.lef) $(SITE) lef/

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

TYPICAL_LIB := irv_typ_1p2V_3p3V_25C.lib

# Liberty for every set and corner, and the Verilog models, under build/.
# The characteriser reads the very netlists that signoff extract writes.
char: $(CELLS:%=$(BUILD)/netlist/%.spice) $(CELLS:%=$(BUILD)/gds/%.gds)
	signoff extract $(CONFIG) -D set=full $(CELLS)
	tclsh char/char.tcl -jobs $(JOBS) -out $(BUILD)/lib $(CELLS)
	tclsh char/verilog.tcl $(BUILD)/lib/$(TYPICAL_LIB) $(BUILD)/verilog

# Copies the built Liberty and Verilog over the committed ones.
lib: char
	cp $(BUILD)/lib/irv_*.lib lib/
	cp $(BUILD)/verilog/irv_*.v verilog/

# Writes the committed Liberty and Verilog again from the last run's figures,
# with no simulation. The fault patches of the writer build with it.
lib-rewrite:
	tclsh char/char.tcl -out lib -rewrite 1
	tclsh char/verilog.tcl lib/$(TYPICAL_LIB) verilog

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: views
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

OPENROAD     := openroad -exit -no_init -no_splash -threads 1
MAGIC        := magic -dnull -noconsole -rcfile $(MAGICRC)

# Highest utilisation of the central block that routes clean (doc/block.rst).
CENTRAL_UTIL := 70

# The central block at its stated utilisation and the odd-row case.
block: views
	$(MAKE) --no-print-directory block-run BLOCK=bus_port_central UTIL=$(CENTRAL_UTIL)
	$(MAKE) --no-print-directory block-run BLOCK=bus_port_central_odd FIXED=block/bus_port_central_odd.place

# One block through the flow and Magic into build/block/BLOCK, with UTIL or
# FIXED (a placement list). DESIGN names the netlist and SET the cell set.
DESIGN ?= bus_port_central
SET    ?= central
UTIL   ?=
FIXED  ?=
block-run:
	rm -rf $(BUILD)/block/$(BLOCK)
	mkdir -p $(BUILD)/block/$(BLOCK)
	IRV_DESIGN=$(DESIGN) IRV_NETLIST=block/$(DESIGN).v IRV_SET=$(SET) IRV_UTIL=$(UTIL) IRV_FIXED=$(FIXED) \
	    IRV_OUT=$(BUILD)/block/$(BLOCK) $(OPENROAD) block/flow.tcl >$(BUILD)/block/$(BLOCK)/flow.log 2>&1; \
	    status=$$?; grep '^flow:' $(BUILD)/block/$(BLOCK)/flow.log; exit $$status
	cd $(BUILD)/block/$(BLOCK) && IRV_DEF=final.def IRV_GDS=final.gds IRV_CELL_GDS=$(CURDIR)/$(BUILD)/gds \
	    $(MAGIC) $(CURDIR)/block/gds.tcl </dev/null >gds.log 2>&1 || { tail -3 gds.log; exit 1; }

# Utilisation sweep of the central block into block/sweep_central.csv. Not
# run in CI, since thirteen points keep every core busy for minutes.
SWEEP := tclsh block/sweep.tcl -design bus_port_central -set central -from 30 -to 90 -step 5
block-sweep: views
	$(SWEEP) -csv block/sweep_central.csv

# Fails when CENTRAL_UTIL is not the sweep's highest clean point, or when the
# step above it routes clean, because the stated figure would then be stale.
block-above: views
	test "$$(tclsh block/sweep.tcl -highest block/sweep_central.csv)" = "$(CENTRAL_UTIL)" || \
	    { echo "CENTRAL_UTIL $(CENTRAL_UTIL) is not the highest clean point of block/sweep_central.csv"; exit 1; }
	$(SWEEP) -above $(CENTRAL_UTIL)

# The picture of doc/block.rst, rendered by KLayout from the routed GDS
PYTHON_EXE ?= python3
block-picture:
	$(PYTHON_EXE) block/picture.py $(BUILD)/block/bus_port_central/final.gds doc/plots/bus_port_central.png

# Every value of a, driven and released, on the cells' Verilog models. Icarus
# ignores specify blocks without -gspecify, and then a slow cell would pass.
LOGIC := $(BUILD)/block/logic
block-logic:
	mkdir -p $(LOGIC)
	iverilog -gspecify -o $(LOGIC)/bus_port_central.vvp -s bus_port_central_tb \
	    block/bus_port_central_tb.v block/bus_port_central.v $(CELLS:%=verilog/%.v)
	vvp -n $(LOGIC)/bus_port_central.vvp

# ------------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------------

# Reads the kit's tech LEF under PDK_ROOT, lef/irv_site.lef and every other
# lef/irv_*.lef. IRV_LEF, a list of LEF files with the site first, replaces them.
pin-access:
	openroad -exit -no_init -no_splash block/pin_access.tcl

# ------------------------------------------------------------------------------
# Up-converter study
# ------------------------------------------------------------------------------

# Neither target runs in CI, since each takes minutes of every core.
size: $(CANDIDATES:%=$(BUILD)/netlist/%.spice)
	tclsh study/size.tcl search -jobs $(JOBS) $(CANDIDATES)

study-contention: $(CANDIDATES:%=$(BUILD)/netlist/%.spice) $(CANDIDATES:%=$(BUILD)/gds/%.gds)
	signoff extract $(CONFIG) -D set=study $(CANDIDATES)
	tclsh study/size.tcl evaluate -jobs $(JOBS) $(CANDIDATES)

# Writes the study's figures to study/*.csv. Not run in CI either.
study: $(CANDIDATES:%=$(BUILD)/netlist/%.spice) $(CANDIDATES:%=$(BUILD)/gds/%.gds)
	signoff extract $(CONFIG) -D set=study $(CANDIDATES)
	tclsh study/sweep.tcl -jobs $(JOBS) $(CANDIDATES) sg13g2_LevelUp

# Writes doc/lsup_sizing.rst from study/sizes.csv, study/contention.csv and lef/,
# and doc/lsup_sweep.rst from the CSVs of make study as well.
study-tables:
	tclsh study/tables.tcl
	tclsh study/report.tcl

# Writes doc/plots/*.svg from study/sweep.csv and study/transfer_curves.csv.
# Not run in CI, which installs no gnuplot.
study-plots:
	tclsh study/plots.tcl

# ------------------------------------------------------------------------------
# Tests and the CI order
# ------------------------------------------------------------------------------

STUDY_CHECKS := drc,abutment,lvs,pex,lef,original

# Each stage runs only if the ones before it passed, and the pending list is printed whatever happened.
test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl views $(MAKE) -j$(JOBS) views || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl pin_access $(MAKE) --no-print-directory pin-access || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl block_logic $(MAKE) --no-print-directory block-logic || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl block $(MAKE) --no-print-directory block block-above || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl char $(MAKE) --no-print-directory char || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl central signoff run $(CONFIG) -D set=central --only drawn,models || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl odd_rows signoff run $(CONFIG) -D set=central -D block=bus_port_central_odd -D point=-odd --only routed || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl study signoff run $(CONFIG) -D set=study --only $(STUDY_CHECKS) || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl decks $(MAKE) --no-print-directory decks || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl whole signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	tclsh tests/stage.tcl unit tclsh tests/all.tcl

# The study's figures against the hand-written decks of study/check, and the
# Liberty's tri-state and energy figures against those of char/check, on the
# netlists that signoff extract writes.
decks: $(CANDIDATES:%=$(BUILD)/netlist/%.spice) $(CANDIDATES:%=$(BUILD)/gds/%.gds) \
       $(CELLS:%=$(BUILD)/netlist/%.spice) $(CELLS:%=$(BUILD)/gds/%.gds)
	signoff extract $(CONFIG) -D set=study $(CANDIDATES)
	signoff extract $(CONFIG) -D set=full $(CELLS)
	tclsh tests/all.tcl tests/decks

pending:
	@echo "------------------------------------------------------------------------------"
	@echo "signoff/pending"
	@echo "------------------------------------------------------------------------------"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
