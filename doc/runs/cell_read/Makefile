# Read current of one bitcell at every corner: lp_bitcell from its schematic netlist and the kit's 6T cell
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/cell_read
PYTHON ?= python3
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := $(abspath ../../..)
export PYTHONPATH := $(ROOT)
SCHEMATIC := $(ROOT)/build/netlist/lp_bitcell.spice
BITCELL ?= $(SCHEMATIC)

# extracted far and near figures of a sign-off run, compared when given
VALUES ?=

CORNERS := tt ff_1v32_m55 fs_1v32_m55 sf_1v32_m55 ss_1v32_m55 ff_1v32_125 fs_1v32_125 sf_1v32_125 ss_1v32_125 \
	ff_1v08_m55 fs_1v08_m55 sf_1v08_m55 ss_1v08_m55 ff_1v08_125 fs_1v08_125 sf_1v08_125 ss_1v08_125
OURS := $(CORNERS:%=ours.%)
KITS := $(CORNERS:%=kit.%)

.PHONY: all FORCE $(OURS) $(KITS)

all: $(OURS) $(KITS)
	@$(PYTHON) compare.py $(RUN) $(if $(VALUES),--values $(VALUES))

# the repository's Makefile decides whether the netlist is stale
$(SCHEMATIC): FORCE
	@$(MAKE) -s -C $(ROOT) netlists
	@test -s $@ || { echo "no $@ after make netlists"; exit 1; }

PREPARE = rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@ && cp $(SPICEINIT) $(RUN)/$@/.spiceinit \
	&& echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit \
	&& $(PYTHON) corner.py $* $(RUN)/$@/corner.inc
SIMULATE = cd $(RUN)/$@ && { ngspice -b run.sp > ngspice.log 2>&1 || { echo "$@: ngspice failed, see $(RUN)/$@/ngspice.log"; exit 1; }; } \
	&& ! grep -i '^error' ngspice.log

$(OURS): ours.%: $(BITCELL)
	@$(PREPARE)
	@cp $(BITCELL) $(RUN)/$@/cells.spice
	@cp ours.sp $(RUN)/$@/run.sp
	@$(SIMULATE)

$(KITS): kit.%:
	@$(PREPARE)
	@$(PYTHON) -m ledger_pair.kit_bitcell netlist $(RUN)/$@ > /dev/null
	@cp kit.sp $(RUN)/$@/run.sp
	@$(SIMULATE)
