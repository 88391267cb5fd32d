# Static noise margins and write margin: the bench on single cells at every corner, and its second reading at tt
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/cell_margins
PYTHON ?= python3
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := $(abspath ../../..)
export PYTHONPATH := $(ROOT)
DECK := $(ROOT)/benches/cell_margins.sp
CORNER := $(PYTHON) $(ROOT)/doc/runs/cell_read/corner.py
SCHEMATIC := $(ROOT)/build/netlist/lp_bitcell.spice
BITCELL ?= $(SCHEMATIC)
EXTRACTED := $(ROOT)/build/extracted/lp_column64.spice

# extracted figures of a sign-off run, shown beside the single cells when given
VALUES ?=

CORNERS := tt ff_1v32_m55 fs_1v32_m55 sf_1v32_m55 ss_1v32_m55 ff_1v32_125 fs_1v32_125 sf_1v32_125 ss_1v32_125 \
	ff_1v08_m55 fs_1v08_m55 sf_1v08_m55 ss_1v08_m55 ff_1v08_125 fs_1v08_125 sf_1v08_125 ss_1v08_125
OURS := $(CORNERS:%=ours.%)
KITS := $(CORNERS:%=kit.%)
SECOND := bench.tt second.tt ramp.tt

.PHONY: all table second FORCE $(OURS) $(KITS) $(SECOND)

all: table second

table: $(OURS) $(KITS)
	@$(PYTHON) table.py $(RUN) $(if $(VALUES),--values $(VALUES))

second: $(SECOND)
	@$(PYTHON) second.py $(RUN)

# the repository's Makefile decides whether the netlist is stale
$(SCHEMATIC): FORCE
	@$(MAKE) -s -C $(ROOT) netlists
	@test -s $@ || { echo "no $@ after make netlists"; exit 1; }

# signoff extracts the column as the sign-off run does, with wire resistance
$(EXTRACTED): FORCE
	@$(MAKE) -s -C $(ROOT) layouts
	@cd $(ROOT) && signoff extract signoff/readpath.toml lp_column64 > /dev/null
	@test -s $@ || { echo "no $@ after signoff extract"; exit 1; }

PREPARE = rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@ && cp $(SPICEINIT) $(RUN)/$@/.spiceinit \
	&& echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit \
	&& $(CORNER) $(lastword $(subst ., ,$@)) $(RUN)/$@/corner.inc
# the bench as signoff assembles it: a title, the corner, the column, then the deck after its title
BENCH = { echo "* cell_margins bench on $(1)"; echo ".include corner.inc"; echo ".include $(2)"; \
	tail -n +2 $(DECK); } > $(RUN)/$@/run.sp
SIMULATE = cd $(RUN)/$@ && { ngspice -b run.sp > ngspice.log 2>&1 || { echo "$@: ngspice failed, see $(RUN)/$@/ngspice.log"; exit 1; }; } \
	&& ! grep -i '^error' ngspice.log

$(OURS): ours.%: $(BITCELL)
	@$(PREPARE)
	@$(PYTHON) column.py ours $(BITCELL) $(RUN)/$@/column.spice
	@$(call BENCH,64 copies of lp_bitcell,column.spice)
	@$(SIMULATE)

$(KITS): kit.%:
	@$(PREPARE)
	@$(PYTHON) -m ledger_pair.kit_bitcell netlist $(RUN)/$@ > /dev/null
	@$(PYTHON) column.py kit $(RUN)/$@/kit_bitcell.spice $(RUN)/$@/column.spice
	@$(call BENCH,64 copies of the kit's bitcell,column.spice)
	@$(SIMULATE)

bench.tt: $(EXTRACTED)
	@$(PREPARE)
	@cp $(EXTRACTED) $(RUN)/$@/lp_column64.spice
	@$(call BENCH,the extracted lp_column64,lp_column64.spice)
	@$(SIMULATE)

second.tt ramp.tt: %.tt: $(EXTRACTED)
	@$(PREPARE)
	@cp $(EXTRACTED) $(RUN)/$@/lp_column64.spice
	@cp $*.sp $(RUN)/$@/run.sp
	@$(SIMULATE)
