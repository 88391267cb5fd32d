# Predictions of the sizing record against the schematic of lp_sa_deq at tt
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/sizing_second
PYTHON ?= python3
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := $(abspath ../../..)
export PYTHONPATH := $(ROOT)
RECORD ?= $(ROOT)/ledger_pair/data/lp_sa_deq.toml
SCHEMATIC := $(ROOT)/build/netlist/lp_sa_deq.spice
CONV := $(ROOT)/build/netlist/lp_sa_conv.spice
EXTRA_FF := 0.5

OFFSETS := offset.base offset.so offset.sm
LAGS := lag.tt lag.ss_1v08_125
RUNS := sense sigma $(OFFSETS) $(LAGS)

.PHONY: all starting netlists FORCE $(RUNS)

all: $(RUNS)
	@$(PYTHON) compare.py $(RUN) --record $(RECORD)

# predictions for a record that has only its devices, compared with
# make RECORD=$(RUN)/starting.toml
starting:
	@mkdir -p $(RUN)
	@$(PYTHON) predict.py $(RECORD) $(RUN)/starting.toml
	@echo "wrote $(RUN)/starting.toml"

# the repository's Makefile decides whether the netlists are stale
netlists: $(SCHEMATIC) $(CONV)

$(SCHEMATIC) $(CONV) &: FORCE
	@$(MAKE) -s -C $(ROOT) netlists

# folder, .spiceinit and the schematic with the record's wiring; the
# offset runs add $(EXTRA_FF) fF on SO or SM
PREPARE = rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@ && cp $(SPICEINIT) $(RUN)/$@/.spiceinit \
	&& echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit \
	&& $(PYTHON) wired.py $(SCHEMATIC) $(RECORD) $(RUN)/$@/cells.spice $(ADD)
SIMULATE = cd $(RUN)/$@ && { ngspice -b run.sp > ngspice.log 2>&1 || { echo "$@: ngspice failed, see $(RUN)/$@/ngspice.log"; exit 1; }; } \
	&& ! grep -i '^error' ngspice.log

sense: DECK := $(ROOT)/benches/sense.sp
offset.%: DECK := $(ROOT)/benches/offset.sp
offset.so: ADD := --add SO=$(EXTRA_FF)
offset.sm: ADD := --add SM=$(EXTRA_FF)

# the bench's title line, then the corner, then the cells, as signoff composes it
sense $(OFFSETS): $(SCHEMATIC) $(CONV)
	@$(PREPARE)
	@cat $(CONV) >> $(RUN)/$@/cells.spice
	@{ sed -n 1p $(DECK); cat tt.inc; echo '.include cells.spice'; sed 1d $(DECK); } > $(RUN)/$@/run.sp
	@$(SIMULATE)

$(LAGS): lag.%: $(SCHEMATIC)
	@$(PREPARE)
	@cp $*.inc $(RUN)/$@/corner.inc
	@cp lag.sp $(RUN)/$@/run.sp
	@$(SIMULATE)

# signoff's own sample decks on the schematic as it is, one ngspice at a time
sigma: $(SCHEMATIC) $(CONV)
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)
	@cd $(ROOT) && signoff sim signoff/readpath.toml offset --corner tt --schematic --samples 40 -j 1 \
		--out $(RUN)/$@ > $(RUN)/$@.log 2>&1 || { echo "$@: signoff sim failed, see $(RUN)/$@.log"; exit 1; }
	@mv $(RUN)/$@.log $(RUN)/$@/signoff.log
