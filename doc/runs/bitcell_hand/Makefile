# Hand figures of the 6T tile at every corner of the specification
# One ngspice run per corner, one at a time, each in its own folder under $(RUN) with one thread.
RUN ?= /tmp/bitcell_hand
PYTHON ?= python3
ROOT := $(abspath ../../..)
export PYTHONPATH := $(ROOT)

.PHONY: all

all:
	@$(PYTHON) hand.py $(RUN)
