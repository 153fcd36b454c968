# ------------------------------------------------------------------------------
# Makefile             Irvane views, tests and sign-off
# ------------------------------------------------------------------------------

CELLS      := irv_inv_1 irv_tap irv_fill_1
BUILD      := build
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG     := signoff/irv.toml
JOBS       ?= $(shell nproc)

NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS    := $(CELLS:%=$(BUILD)/gds/%.gds)
SITE       := $(BUILD)/lef/irv_site.lef

.PHONY: all views lef signoff test unit pending clean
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

$(SITE): layout/site.tcl layout/template.tcl
	tclsh layout/site.tcl $@

# Copies the built abstracts over the committed ones, after a layout change.
lef: views
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(SITE) lef/

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: views
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Tests and the CI order
# ------------------------------------------------------------------------------

# Each stage runs only if the ones before it passed, and the pending list is printed whatever happened.
test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl views $(MAKE) -j$(JOBS) views || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl central signoff run $(CONFIG) -D set=central --only drawn,models || status=$$?; \
	[ $$status -ne 0 ] || tclsh tests/stage.tcl whole signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	tclsh tests/stage.tcl unit tclsh tests/all.tcl

pending:
	@echo "------------------------------------------------------------------------------"
	@echo "signoff/pending"
	@echo "------------------------------------------------------------------------------"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
