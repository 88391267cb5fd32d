# Delay and energy of the sense bench read a second time, from its waveforms
# The run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/sense_second
PYTHON ?= python3
export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := $(abspath ../../..)
CELLS := lp_sa_deq lp_sa_conv
EXTRACTED := $(CELLS:%=$(ROOT)/build/extracted/%.spice)
DECK := $(ROOT)/benches/sense.sp

# waveforms of the read of one on lp_sa_deq, written right after the bench's transient
WRITE := set wr_singlescale\nset wr_vecnames\nwrdata waves.txt v(sae_deq_one) v(q_deq_one) v(vdd_deq_one) i(vdd_deq_one) v(bl_deq_one) i(vbl_deq_one) v(blb_deq_one) i(vblb_deq_one)

.PHONY: all fine tt fine.tt

all: tt
	@$(PYTHON) compare.py $(RUN)/tt/waves.txt $(RUN)/tt/ngspice.log $(DECK)

# the bench with its 5 ps step against the same run at 1 ps
fine: tt fine.tt
	@for run in tt fine.tt; do grep -E '^(conv_)?(delay_ps|energy_fj|sae_energy_fj) = ' $(RUN)/$$run/ngspice.log | sed "s/^/$$run /"; done

$(EXTRACTED) &: $(CELLS:%=$(ROOT)/build/mag/%.mag)
	cd $(ROOT) && signoff extract signoff/readpath.toml $(CELLS)

tt fine.tt: $(EXTRACTED)
	@rm -rf $(RUN)/$@ && mkdir -p $(RUN)/$@
	@cp $(SPICEINIT) $(RUN)/$@/.spiceinit
	@echo 'set num_threads=1' >> $(RUN)/$@/.spiceinit
	@cat $(EXTRACTED) > $(RUN)/$@/cells.spice
	@grep -q '^tran 5p \$$&tstop$$' $(DECK) || { echo "no 'tran 5p \$$&tstop' line in $(DECK)"; exit 1; }
	@{ sed -n 1p $(DECK); cat tt.inc; echo '.include cells.spice'; \
	   sed '1d; s/^tran 5p \$$&tstop$$/&\n$(WRITE)/; $(if $(findstring fine,$@),s/^tran 5p /tran 1p /)' $(DECK); } > $(RUN)/$@/run.sp
	@cd $(RUN)/$@ && ngspice -b run.sp > ngspice.log 2>&1 || { echo "ngspice failed, see $(RUN)/$@/ngspice.log"; exit 1; }
	@! grep -i '^error' $(RUN)/$@/ngspice.log
