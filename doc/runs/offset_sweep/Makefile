# Offset of lp_sa_deq and lp_sa_conv: the bisection of the offset bench against a 1 mV sweep
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/offset_sweep
PYTHON ?= python3
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := $(abspath ../../..)
CELLS := lp_sa_deq lp_sa_conv
EXTRACTED := $(CELLS:%=$(ROOT)/build/extracted/%.spice)

RUNS := search.tt sweep.tt settled.tt search.ss_m55 sweep.ss_m55 settled.ss_m55

.PHONY: all ss_m55 settled_tt settled_ss_m55 draws.tt $(RUNS)

all: search.tt sweep.tt
	@$(PYTHON) compare.py $(RUN)/search.tt/ngspice.log $(RUN)/sweep.tt/ngspice.log

ss_m55: search.ss_m55 sweep.ss_m55
	@$(PYTHON) compare.py $(RUN)/search.ss_m55/ngspice.log $(RUN)/sweep.ss_m55/ngspice.log

settled_tt: search.tt settled.tt
	@$(PYTHON) compare.py $(RUN)/search.tt/ngspice.log $(RUN)/settled.tt/ngspice.log

settled_ss_m55: search.ss_m55 settled.ss_m55
	@$(PYTHON) compare.py $(RUN)/search.ss_m55/ngspice.log $(RUN)/settled.ss_m55/ngspice.log

$(EXTRACTED) &: $(CELLS:%=$(ROOT)/build/mag/%.mag)
	cd $(ROOT) && signoff extract signoff/readpath.toml $(CELLS)

# the search is the offset bench as it is, under the header alone
search.%: DECK = $(ROOT)/benches/offset.sp
sweep.%: DECK = sweep.sp
sweep.%: SETTLE = 0
settled.%: DECK = sweep.sp
settled.%: SETTLE = 9.9e-9

$(RUNS): $(EXTRACTED)
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@
	@cp $(SPICEINIT) $(RUN)/$@/.spiceinit
	@echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit
	@cat $(EXTRACTED) > $(RUN)/$@/cells.spice
	@{ cat $(lastword $(subst ., ,$@)).inc; \
	   $(if $(SETTLE),echo '.csparam tsettle=$(SETTLE)';) \
	   echo '.include cells.spice'; cat $(DECK); } > $(RUN)/$@/run.sp
	@cd $(RUN)/$@ && ngspice -b run.sp > ngspice.log 2>&1
	@! grep -i '^error' $(RUN)/$@/ngspice.log

# drawn delvto of mn1 and mp0 of both cells on the schematic netlists, seed 1;
# the circuit is the bench's, up to its control block
SCHEMATIC := $(CELLS:%=$(ROOT)/build/netlist/%.spice)

draws.tt:
	@cd $(ROOT) && $(MAKE) -s netlists
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@
	@cp $(SPICEINIT) $(RUN)/$@/.spiceinit
	@echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit
	@cat $(SCHEMATIC) > $(RUN)/$@/cells.spice
	@{ cat tt.inc; echo '.include cells.spice'; sed '/^\.control/,$$d' $(ROOT)/benches/offset.sp; cat draws.control; } > $(RUN)/$@/run.sp
	@cd $(RUN)/$@ && ngspice -b run.sp > ngspice.log 2>&1
	@! grep -i '^error' $(RUN)/$@/ngspice.log
	@grep '^delvto_' $(RUN)/$@/ngspice.log | sed 's/^/$@ /'
