# ------------------------------------------------------------------------------
# Makefile             Irvane views, tests and sign-off
# ------------------------------------------------------------------------------

CELLS      := irv_inv_1 irv_tap irv_fill_1 irv_lsup_1
CANDIDATES := irv_lsup_dcvs irv_lsup_ccdcvs irv_lsup_conv1 irv_lsup_conv2
BUILD      := build
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG     := signoff/irv.toml
JOBS       ?= $(shell nproc)

NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice) $(CANDIDATES:%=$(BUILD)/netlist/%.spice)
LAYOUTS    := $(CELLS:%=$(BUILD)/gds/%.gds) $(CANDIDATES:%=$(BUILD)/gds/%.gds)
SITE       := $(BUILD)/lef/irv_site.lef

.PHONY: all views lef signoff pin-access size study-contention study study-tables study-plots test unit decks pending clean
.DELETE_ON_ERROR:

all: views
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
# Sign-off
# ------------------------------------------------------------------------------

signoff: views
	signoff run $(CONFIG)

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
	[ $$status -ne 0 ] || tclsh tests/stage.tcl central signoff run $(CONFIG) -D set=central --only drawn,models || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl study signoff run $(CONFIG) -D set=study --only $(STUDY_CHECKS) || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl decks $(MAKE) --no-print-directory decks || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl whole signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	tclsh tests/stage.tcl unit tclsh tests/all.tcl

# The study's figures against the hand-written decks of study/check, on the
# candidates as signoff extracts them.
decks: $(CANDIDATES:%=$(BUILD)/netlist/%.spice) $(CANDIDATES:%=$(BUILD)/gds/%.gds)
	signoff extract $(CONFIG) -D set=study $(CANDIDATES)
	tclsh tests/all.tcl tests/decks

pending:
	@echo "------------------------------------------------------------------------------"
	@echo "signoff/pending"
	@echo "------------------------------------------------------------------------------"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
