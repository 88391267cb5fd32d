# Junction area that Magic gives a device with source and drain on one net
RUN ?= /tmp/shorted_dummy
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all

all:
	@set -e; for extra in 2 20; do \
		rm -rf $(RUN)/$$extra; mkdir -p $(RUN)/$$extra; \
		{ echo "set extra $$extra"; cat probe.tcl; } > $(RUN)/$$extra/run.tcl; \
		(cd $(RUN)/$$extra && magic -dnull -noconsole -rcfile $(MAGICRC) run.tcl > magic.log 2>&1); \
		grep sg13 $(RUN)/$$extra/probe.spice | sed "s/^/wire $$extra um: /"; \
	done
