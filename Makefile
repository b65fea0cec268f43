CELLS := INVHV_X1 BUFHV_X2 TAPHV FILLHV_1
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
# The environment may name another kit in PDK, which the kit's xschemrc would follow.
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := build/lef/tulsync.lef build/lef/tulsync_site.lef

.PHONY: all spice gds lef views tap-pitch test clean
.DELETE_ON_ERROR:

all: spice gds lef

spice: $(SPICE)
gds: $(GDS)
lef: $(LEF)

# schematic netlists
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/spice
	$(XSCHEM) -o build/spice xschem/$*.sch > build/spice/$*.log 2>&1
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; exit 1; }

# layout
build/gds/%.gds: mag/%.mag scripts/gds.tcl
	@mkdir -p build/gds
	CELL=$* $(MAGIC) scripts/gds.tcl < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { echo "$@ was not written; see build/gds/$*.log"; exit 1; }

# abstracts
$(LEF) &: $(CELLS:%=mag/%.mag) scripts/lef.tcl
	@mkdir -p build/lef
	CELLS="$(CELLS)" $(MAGIC) scripts/lef.tcl < /dev/null > build/lef/lef.log 2>&1
	@test -s build/lef/tulsync.lef || { echo "LEF was not written; see build/lef/lef.log"; exit 1; }

# committed views, renewed from build
views: $(LEF)
	cp $(LEF) lef/

# the template's tap pitch against the kit's latch-up rules
tap-pitch: $(GDS)
	tclsh study/tap_pitch/pitch.tcl build/study/tap_pitch 79 84

test: all
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory tap-pitch
	@signoff run signoff/tulsync.toml; verdict=$$?; \
	echo "signoff/pending, the items not met or not built yet:"; cat signoff/pending; exit $$verdict

clean:
	rm -rf build
