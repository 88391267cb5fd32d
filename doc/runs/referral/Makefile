# Referral of a threshold step on the footer, DEQ and pass PMOS, at tt on the schematic
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/referral
PYTHON ?= python3
ROOT := $(abspath ../../..)
export PYTHONPATH := $(ROOT)

.PHONY: all

all:
	@$(MAKE) -s -C $(ROOT) netlists
	@rm -rf $(RUN) && mkdir -p $(RUN)
	@$(PYTHON) referral.py $(RUN)
