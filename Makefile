# every cell, those of them with arcs, and the level shifters
CELLS := INVHV_X1 BUFHV_X2 TAPHV FILLHV_1 LSCONV_X1 LSLC_X1
# The slowest to characterise come first, so that make -j starts them first and no core idles at the end.
TIMED := LSLC_X1 LSCONV_X1 BUFHV_X2 INVHV_X1
SHIFTERS := LSCONV_X1 LSLC_X1
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C slow_1p08V_3p60V_125C
TYPICAL := typ_1p20V_3p30V_25C

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
# Make stops here without the kit, since Magic would fall back to its minimum technology and write empty cells.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; the kit is expected in $$PDK_ROOT/ihp-sg13g2/libs.tech)
else ifeq ($(wildcard $(KIT)),)
$(error PDK_ROOT is $(PDK_ROOT), which has no ihp-sg13g2/libs.tech; the kit is expected in $$PDK_ROOT/ihp-sg13g2/libs.tech)
endif
endif
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
# The environment may name another kit in PDK, which the kit's xschemrc would follow.
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := build/lef/tulsync.lef build/lef/tulsync_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/tulsync_%.lib)
VERILOG := build/verilog/tulsync.v
DATASHEETS := $(CELLS:%=build/datasheets/%.md)
KIT_FIGURES := build/study/kit_compare/figures.tcl

.PHONY: all spice gds lef extracted char liberty liberty-over-committed verilog datasheets views spec-figures block domain devices tap-pitch crosscheck halfstep test clean
.DELETE_ON_ERROR:

all: spice gds lef liberty verilog datasheets block

spice: $(SPICE)
gds: $(GDS)
lef: $(LEF)
extracted: $(EXTRACTED)
liberty: $(LIBERTY)
verilog: $(VERILOG)
datasheets: $(DATASHEETS)

# schematic netlists
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/spice
	$(XSCHEM) -o build/spice xschem/$*.sch > build/spice/$*.log 2>&1 || { echo "$@: xschem failed; see build/spice/$*.log"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; exit 1; }

# sources, named when missing
missing = @test -e $@ || { echo "$@ is missing"; exit 1; }
xschem/%.sch:
	$(missing)
xschem/%.sym:
	$(missing)
mag/%.mag:
	$(missing)

# layout
build/gds/%.gds: mag/%.mag scripts/gds.tcl scripts/cell.tcl
	@mkdir -p build/gds
	CELL=$* $(MAGIC) scripts/gds.tcl < /dev/null > build/gds/$*.log 2>&1 || { grep '^gds: ' build/gds/$*.log; echo "see build/gds/$*.log"; exit 1; }
	@test -s $@ || { echo "$@ was not written; see build/gds/$*.log"; exit 1; }

# abstracts
$(LEF) &: $(CELLS:%=mag/%.mag) scripts/lef.tcl scripts/cell.tcl
	@mkdir -p build/lef
	CELLS="$(CELLS)" $(MAGIC) scripts/lef.tcl < /dev/null > build/lef/lef.log 2>&1 || { grep '^lef: ' build/lef/lef.log; echo "see build/lef/lef.log"; exit 1; }
	@test -s build/lef/tulsync.lef || { echo "LEF was not written; see build/lef/lef.log"; exit 1; }

# The netlists that signoff simulates. One extraction at a time, since each run of signoff renews its own folder.
$(EXTRACTED) &: $(CELLS:%=mag/%.mag) $(CELLS:%=build/spice/%.spice)
	signoff extract signoff/tulsync.toml $(CELLS)

# characterisation, one ngspice run for each cell and corner
define characterised
build/char/$(1)/$(2).tcl: build/extracted/$(1).spice char/$(1).tcl char/grid.tcl scripts/characterize.tcl scripts/waves.tcl scripts/numbers.tcl scripts/corners.tcl scripts/settings.tcl signoff/tulsync.limits.toml
	tclsh scripts/characterize.tcl $(1) $(2)
endef
$(foreach cell,$(TIMED),$(foreach corner,$(CORNERS),$(eval $(call characterised,$(cell),$(corner)))))

# standby leakage of each held state, from the standby bench of each level shifter
define held
build/char/$(1)/standby_$(2).tcl: build/extracted/$(1).spice char/$(1).tcl benches/standby_$(shell echo $(1) | tr A-Z a-z).sp scripts/standby.tcl scripts/bench.tcl benches/judge.tcl scripts/corners.tcl signoff/tulsync.limits.toml
	tclsh scripts/standby.tcl $(1) $(2)
endef
$(foreach cell,$(SHIFTERS),$(foreach corner,$(CORNERS),$(eval $(call held,$(cell),$(corner)))))
STANDBY = $(foreach cell,$(SHIFTERS),build/char/$(cell)/standby_$(1).tcl)

char: $(foreach cell,$(TIMED),$(CORNERS:%=build/char/$(cell)/%.tcl)) $(foreach corner,$(CORNERS),$(call STANDBY,$(corner)))

# Liberty from the measurements alone
define written
build/lib/tulsync_$(1).lib: $(TIMED:%=build/char/%/$(1).tcl) $(call STANDBY,$(1)) $(CELLS:%=char/%.tcl) lef/tulsync.lef scripts/liberty.tcl scripts/corners.tcl scripts/settings.tcl scripts/pins.tcl scripts/numbers.tcl
	CELLS="$(CELLS)" tclsh scripts/liberty.tcl $(1) $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call written,$(corner))))

# The committed Liberty written again from build/char alone, without remaking anything before it, as the
# leakage fault's build needs.
liberty-over-committed:
	for corner in $(CORNERS); do CELLS="$(CELLS)" tclsh scripts/liberty.tcl $$corner lib/tulsync_$$corner.lib || exit 1; done

# Verilog and datasheets come from the committed Liberty and LEF, the views that users get.
$(VERILOG): lib/tulsync_$(TYPICAL).lib scripts/verilog.tcl scripts/libparse.tcl
	tclsh scripts/verilog.tcl lib/tulsync_$(TYPICAL).lib $@

$(DATASHEETS) &: $(CORNERS:%=lib/tulsync_%.lib) lef/tulsync.lef $(KIT_FIGURES) doc/datasheets/spec_figures.tcl scripts/datasheet.tcl scripts/libparse.tcl scripts/pins.tcl scripts/numbers.tcl
	tclsh scripts/datasheet.tcl -kit $(KIT_FIGURES) -spec doc/datasheets/spec_figures.tcl build/datasheets lef/tulsync.lef $(CORNERS:%=lib/tulsync_%.lib)

# The datasheets print the results of the specification's rows from the last signoff run, which make test
# holds equal to its own run. After a change that moves them, run signoff, then this, then make views.
spec-figures:
	tclsh scripts/spec_figures.tcl build/signoff/tulsync/report.json build/spec_figures.tcl
	cp build/spec_figures.tcl doc/datasheets/spec_figures.tcl

# the shifters beside sg13g2_LevelUp in one bench, and the logic cells beside the kit's from Liberty
$(KIT_FIGURES): $(SHIFTERS:%=build/extracted/%.spice) lef/tulsync.lef lib/tulsync_$(TYPICAL).lib study/kit_compare/compare.tcl study/kit_compare/measure.tcl scripts/corners.tcl scripts/libparse.tcl
	tclsh study/kit_compare/compare.tcl build/study/kit_compare

# committed views, renewed from build in dependency order
views: $(LEF) $(LIBERTY)
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	$(MAKE) --no-print-directory verilog datasheets
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) doc/datasheets/

# The stage A island, placed and routed by OpenROAD-flow-scripts on the platform flow/tulsync from the committed
# LEF and Liberty and the GDS just built. The flow starts afresh each time, and its own make gets no -j of ours.
BLOCK := build/block/results/tulsync/island_a/base
BLOCK_VIEWS := $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/6_final.v
block: $(BLOCK_VIEWS)
$(BLOCK_VIEWS) &: $(wildcard block/*) $(wildcard flow/tulsync/*) lef/tulsync.lef lef/tulsync_site.lef $(CORNERS:%=lib/tulsync_%.lib) $(GDS)
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME names no OpenROAD-flow-scripts flow folder"; exit 1; }
	rm -rf build/block
	mkdir -p build/block
	cd build/block && MAKEFLAGS= $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(shell nproc) > flow.log 2>&1 || { tail -40 flow.log; echo "the block flow failed; see build/block/flow.log"; exit 1; }
	@grep -E '^(Log|Total) ' build/block/flow.log | tail -2
	@for view in $(BLOCK_VIEWS); do test -s $$view || { echo "$$view was not written"; exit 1; }; done

# The block's 1.2 V nets reach shifter inputs alone. signoff's bench block_domain runs the same check but
# cannot (see signoff/pending), so this target stands in, and fails on any foreign pin.
BLOCK_VDDL_PORTS := core_in
domain: $(BLOCK)/6_final.v lib/tulsync_$(TYPICAL).lib scripts/domain.tcl scripts/libparse.tcl
	tclsh scripts/domain.tcl $(BLOCK)/6_final.v lib/tulsync_$(TYPICAL).lib $(BLOCK_VDDL_PORTS) > build/block/domain.txt
	@cat build/block/domain.txt
	@grep -qx 'foreign_pins = 0' build/block/domain.txt || { echo "domain: foreign pins on the block's 1.2 V nets"; exit 1; }

# The square-law fit of the latch devices and the slides' minimum input voltage against the swept lowest VDDL.
# It fails only when the study cannot run, never on the difference.
devices:
	tclsh study/devices/run.tcl build/study/devices

# the template's tap pitch against the kit's latch-up rules
tap-pitch: $(GDS)
	tclsh study/tap_pitch/pitch.tcl build/study/tap_pitch 79 84

# leakage, capacitance and energy of the typical Liberty against a second simulation
CROSSCHECK := $(TIMED:%=crosscheck/%)
.PHONY: $(CROSSCHECK)
crosscheck: $(CROSSCHECK)
$(CROSSCHECK): crosscheck/%: build/lib/tulsync_$(TYPICAL).lib $(EXTRACTED)
	tclsh study/crosscheck/crosscheck.tcl $(TYPICAL) build/lib/tulsync_$(TYPICAL).lib $*

# every transient bench of the shifters again at half its time step, one target a bench
HALFSTEP := $(foreach bench,slow_edge wake standby powerup vddl_min,$(SHIFTERS:%=halfstep/$(bench)/%))
.PHONY: $(HALFSTEP)
halfstep: $(HALFSTEP)
$(HALFSTEP): halfstep/%: $(SHIFTERS:%=build/extracted/%.spice)
	tclsh benches/halfstep.tcl $(subst /,_,$(*D))_$(shell echo $(*F) | tr A-Z a-z) $(*F) slow_1p08V_3p60V_125C 125

# A half-step target runs two ngspice processes and the device study two, so the studies' make may start more
# processes than there are cores, which keeps every core busy while a stated-step run has ended before its
# half-step one.
test: all
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory domain
	$(MAKE) --no-print-directory -O -j$(shell nproc) tap-pitch devices crosscheck halfstep
	@signoff run signoff/tulsync.toml; verdict=$$?; \
	echo "signoff/pending, the items not met or not built yet:"; cat signoff/pending; \
	tclsh scripts/spec_figures.tcl build/signoff/tulsync/report.json build/spec_figures.tcl && \
	{ cmp -s build/spec_figures.tcl doc/datasheets/spec_figures.tcl || \
	{ echo "the specification's results of this run differ from doc/datasheets/spec_figures.tcl:"; \
	diff doc/datasheets/spec_figures.tcl build/spec_figures.tcl; false; }; } || verdict=1; exit $$verdict

clean:
	rm -rf build
