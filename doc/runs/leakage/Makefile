# Power-down leakage of lp_sa_deq and lp_sa_conv: devices alone, the bench's nodes, and what each cut costs
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/leakage
PYTHON ?= python3
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := $(abspath $(CURDIR)/../../..)
CELLS := lp_sa_deq lp_sa_conv
EXTRACTED := $(CELLS:%=$(ROOT)/build/extracted/%.spice)

DECKS := devices.ff_1v32_125 devices.ff_1v08_125 cuts.ff_1v32_125 cuts.ff_1v08_125 cuts.ss_1v08_125 \
	delay.ss_1v08_125 delay.ss_1v08_m55
NODES := nodes.ff_1v32_125 nodes.ff_1v08_125

.PHONY: all $(DECKS) $(NODES)

all: $(DECKS) $(NODES)

$(EXTRACTED) &: $(CELLS:%=$(ROOT)/build/mag/%.mag)
	cd $(ROOT) && signoff extract signoff/readpath.toml $(CELLS)

$(DECKS):
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@
	@cp $(SPICEINIT) $(RUN)/$@/.spiceinit
	@echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit
	@cp $(basename $@).sp $(RUN)/$@/
	@cp $(subst .,,$(suffix $@)).inc $(RUN)/$@/corner.inc
	@cd $(RUN)/$@ && { ngspice -b $(basename $@).sp > ngspice.log 2>&1 || { grep -h '^delay:' ngspice.log; echo "$@: ngspice failed, see $(RUN)/$@/ngspice.log"; exit 1; }; }
	@! grep -i '^error' $(RUN)/$@/ngspice.log
	@grep '^[a-z0-9_]* = ' $(RUN)/$@/ngspice.log | sed 's/^/$@ /'

# the circuit is the leakage bench's, up to its control block, on the extracted cells
$(NODES): $(EXTRACTED)
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@
	@cp $(SPICEINIT) $(RUN)/$@/.spiceinit
	@echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit
	@cat $(EXTRACTED) > $(RUN)/$@/cells.spice
	@$(PYTHON) fingers.py $(RUN)/$@/cells.spice > $(RUN)/$@/fingers.control
	@{ cat $(subst .,,$(suffix $@)).inc; echo '.include cells.spice'; sed '/^\.control/,$$d' $(ROOT)/benches/leakage.sp; \
	   cat nodes.control $(RUN)/$@/fingers.control; echo '.endc'; echo '.end'; } > $(RUN)/$@/run.sp
	@cd $(RUN)/$@ && ngspice -b run.sp > ngspice.log 2>&1
	@! grep -i '^error' $(RUN)/$@/ngspice.log
	@grep '^[a-z0-9_]* = ' $(RUN)/$@/ngspice.log | sed 's/^/$@ /'
