# Restore of a bitline pair by the precharge set, by hand and on the schematic devices
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/precharge
PYTHON ?= python3
# the bitline of lp_column64 extracted at tt (39.0 fF, bitline_cap bench) less the
# drains of its 1.75 um precharge set (about 3 fF), which the runs add back
CBL_FF ?= 36
export PDK := ihp-sg13g2
ROOT := $(abspath ../../..)
export PYTHONPATH := $(ROOT)
RECORD ?= $(ROOT)/ledger_pair/data/lp_bl_precharge.toml
DEFAULT_AMP := $(ROOT)/build/netlist/lp_sa_deq.spice
AMP_NETLIST ?= $(DEFAULT_AMP)
SCRIPT := $(PYTHON) precharge.py

WIDTHS := $(shell LC_ALL=C seq -f %.2f 0.50 0.05 3.00)
SWEEP := $(WIDTHS:%=sweep/%)
RESTORES := restore.ss_1v08_m55 restore.tt restore.ss_1v08_125
WRITES := write.ss_1v08_m55
AMPS := amp.ss_1v08_m55
RUNS := $(RESTORES) $(WRITES) $(AMPS)

.PHONY: all sweep choose FORCE $(RUNS) $(SWEEP)

all: $(RUNS)
	@$(SCRIPT) compare $(RUN) --record $(RECORD)

sweep: $(SWEEP)
	@$(SCRIPT) choose $(RUN)/sweep --record $(RECORD) --dry-run

choose: $(SWEEP)
	@$(SCRIPT) choose $(RUN)/sweep --record $(RECORD)

# the repository's Makefile decides whether the amplifier's netlist is stale
ifeq ($(AMP_NETLIST),$(DEFAULT_AMP))
$(DEFAULT_AMP): FORCE
	@$(MAKE) -s -C $(ROOT) netlists
endif

SIMULATE = cd $(RUN)/$@ && { ngspice -b run.sp > ngspice.log 2>&1 || { echo "$@: ngspice failed, see $(RUN)/$@/ngspice.log"; exit 1; }; } \
	&& ! grep -i '^error' ngspice.log

$(RESTORES): restore.%:
	@$(SCRIPT) prepare $(RUN)/$@ --corner $* --kind read --cbl-ff $(CBL_FF) --record $(RECORD)
	@$(SIMULATE)

$(WRITES): write.%:
	@$(SCRIPT) prepare $(RUN)/$@ --corner $* --kind write --cbl-ff $(CBL_FF) --record $(RECORD)
	@$(SIMULATE)

$(AMPS): amp.%: $(AMP_NETLIST)
	@$(SCRIPT) prepare $(RUN)/$@ --corner $* --kind amp --cbl-ff $(CBL_FF) --record $(RECORD) \
		--amp-netlist $(AMP_NETLIST)
	@$(SIMULATE)

$(SWEEP): sweep/%:
	@$(SCRIPT) prepare $(RUN)/$@ --corner ss_1v08_m55 --kind read --cbl-ff $(CBL_FF) --width $*
	@$(SIMULATE)
