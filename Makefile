# Build every view of the read-path cells into build/
PYTHON ?= python3
SA_CELLS := lp_sa_deq lp_sa_conv
COLUMN_CELLS := lp_bitcell lp_bl_precharge lp_column64
ARRAY_CELLS := lp_array16x2
CELLS := $(SA_CELLS) $(COLUMN_CELLS) $(ARRAY_CELLS)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SOURCES := $(wildcard ledger_pair/*.py) $(wildcard ledger_pair/data/*.toml)

# the sources of this folder, also in a copy that signoff makes for a fault
export PYTHONPATH := $(CURDIR)

.PHONY: all schematics netlists layouts pictures signoff check-guard-ring check-matching test clean

all: schematics netlists layouts

schematics: $(CELLS:%=build/xschem/%.sch)
netlists: $(CELLS:%=build/netlist/%.spice)
layouts: $(CELLS:%=build/mag/%.mag) $(CELLS:%=build/gds/%.gds)

build/xschem/%.sch: $(SOURCES)
	@mkdir -p build/xschem
	$(PYTHON) -m ledger_pair.xschem_writer $* build/xschem

# xschem needs $HOME/.xschem, and undo in memory when runs start together
build/netlist/%.spice: build/xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o ../netlist -N $*.spice $*.sch
	@grep -q '^.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the amplifiers, the column cells and the array have their own layout writers
$(SA_CELLS:%=build/mag/%.mag): LAYOUT_WRITER := sa_layout
$(COLUMN_CELLS:%=build/mag/%.mag): LAYOUT_WRITER := column_layout
$(ARRAY_CELLS:%=build/mag/%.mag): LAYOUT_WRITER := array_layout

build/mag/%.mag: $(SOURCES)
	@mkdir -p build/mag
	$(PYTHON) -m ledger_pair.$(LAYOUT_WRITER) $* build/mag
	cd build/mag && rm -f $*.mag $*.gds && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/mag/$*.magic.log"; exit 1; }

# magic writes an empty GDS when it cannot read the kit's rc file
build/gds/%.gds: build/mag/%.mag
	@mkdir -p build/gds
	@test -s build/mag/$*.gds || { echo "magic wrote no build/mag/$*.gds, see build/mag/$*.magic.log"; exit 1; }
	cp build/mag/$*.gds $@

# pictures of the layouts for the docs, committed with them
KLAYOUT_LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
WHOLE_PICTURES := $(filter-out doc/lp_column64.png doc/lp_array16x2.png,$(CELLS:%=doc/%.png))
PICTURES := $(WHOLE_PICTURES) doc/lp_column64.png doc/lp_array16x2.png

pictures: $(PICTURES)

$(WHOLE_PICTURES): doc/%.png: build/gds/%.gds
	$(PYTHON) -m ledger_pair.picture $* $< $@ --lyp $(KLAYOUT_LYP)

# the column is 70 um tall, so only its lower strap and first rows are drawn
doc/lp_column64.png: build/gds/lp_column64.gds
	$(PYTHON) -m ledger_pair.picture lp_column64 $< $@ --lyp $(KLAYOUT_LYP) --width 700 --window=-0.3,-0.2,4.1,5.5

# the array is tall, so it is drawn narrower
doc/lp_array16x2.png: build/gds/lp_array16x2.gds
	$(PYTHON) -m ledger_pair.picture lp_array16x2 $< $@ --lyp $(KLAYOUT_LYP) --width 560

signoff: all
	signoff run signoff/readpath.toml

check-guard-ring: layouts netlists
	$(PYTHON) -m ledger_pair.guard_ring --gds 'build/gds/{cell}.gds' --netlist 'build/netlist/{cell}.spice' $(SA_CELLS)

check-matching: all
	signoff extract signoff/readpath.toml $(SA_CELLS)
	for cell in $(SA_CELLS); do $(PYTHON) -m ledger_pair.cap_match build/extracted/$$cell.spice || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
