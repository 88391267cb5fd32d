# Square-law fit and node capacitance of lp_sa_deq
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/square_law
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

RUNS := square_law.tt square_law.ss_125 square_law.ss_m55 nodes.tt nodes.ss_125 nodes.ss_m55

.PHONY: all $(RUNS)

all: $(RUNS)

$(RUNS):
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@
	@cp $(SPICEINIT) $(RUN)/$@/.spiceinit
	@echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit
	@cp $(basename $@).sp $(RUN)/$@/
	@cp $(subst .,,$(suffix $@)).inc $(RUN)/$@/corner.inc
	@cd $(RUN)/$@ && ngspice -b $(basename $@).sp > ngspice.log 2>&1
	@! grep -i '^error' $(RUN)/$@/ngspice.log
	@grep '^[a-z0-9_]* = ' $(RUN)/$@/ngspice.log | sed 's/^/$@ /'
