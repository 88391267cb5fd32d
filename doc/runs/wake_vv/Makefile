# Time for VV to reach 90% of VDD after the power-down release, by hand against the wake bench
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/wake_vv
PYTHON ?= python3
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
PARAMETERS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/sg13g2_moslv_parm.lib
ROOT := $(abspath ../../..)
EXTRACTED := $(ROOT)/build/extracted/lp_sa_deq.spice

.PHONY: all header.tt wake.tt

all: header.tt wake.tt
	@cd $(ROOT) && PYTHONPATH=$(ROOT) $(PYTHON) doc/runs/wake_vv/hand.py $(EXTRACTED) --parameters $(PARAMETERS) \
		--vdd 1.2 --header $(RUN)/header.tt/ngspice.log --bench $(RUN)/wake.tt/signoff.log

$(EXTRACTED): $(ROOT)/build/mag/lp_sa_deq.mag
	cd $(ROOT) && signoff extract signoff/readpath.toml lp_sa_deq lp_sa_conv

header.tt:
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@
	@cp $(SPICEINIT) $(RUN)/$@/.spiceinit
	@echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit
	@cp header.sp $(RUN)/$@/ && cp tt.inc $(RUN)/$@/corner.inc
	@cd $(RUN)/$@ && ngspice -b header.sp > ngspice.log 2>&1 || { echo "ngspice failed, see $(RUN)/$@/ngspice.log"; exit 1; }
	@! grep -i '^error' $(RUN)/$@/ngspice.log

# the wake bench as signoff runs it, on the extracted netlists at tt
wake.tt: $(EXTRACTED)
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@
	@cd $(ROOT) && signoff sim signoff/readpath.toml wake --corner tt > $(RUN)/$@/signoff.log 2>&1 \
		|| { echo "signoff sim failed, see $(RUN)/$@/signoff.log"; exit 1; }
