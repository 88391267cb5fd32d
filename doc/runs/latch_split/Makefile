# Latch split of lp_sa_deq behind a ramped bitline, extracted and schematic netlists
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/latch_split
ROOT := $(abspath $(CURDIR)/../../..)
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
LAYOUT := $(ROOT)/build/mag/lp_sa_deq.mag
NETLIST_extracted := $(ROOT)/build/extracted/lp_sa_deq.spice
NETLIST_schematic := $(ROOT)/build/netlist/lp_sa_deq.spice
PORTS := .subckt lp_sa_deq BL BLB SAE PD Q QB VDD VSS
FIGURES := 10

RUNS := $(foreach case,weak strong,$(foreach corner,tt ss_125,$(foreach view,extracted schematic,$(case).$(corner).$(view))))

.PHONY: all selftest FORCE $(RUNS)

all: $(RUNS)

# the root Makefile decides whether the views are stale
$(LAYOUT) $(ROOT)/build/netlist/lp_sa_deq.spice: FORCE
	@$(MAKE) -s -C $(ROOT) $(patsubst $(ROOT)/%,%,$@)

$(ROOT)/build/extracted/lp_sa_deq.spice: $(LAYOUT)
	cd $(ROOT) && signoff extract signoff/readpath.toml lp_sa_deq

# run name: case.corner.view
.SECONDEXPANSION:
$(RUNS): $$(NETLIST_$$(word 3,$$(subst ., ,$$@)))
	@set -e; \
	case=$(word 1,$(subst ., ,$@)); corner=$(word 2,$(subst ., ,$@)); dir=$(RUN)/$@; \
	rm -rf $$dir && mkdir -p $$dir; \
	cp $(SPICEINIT) $$dir/.spiceinit; \
	echo 'set num_threads=1' >> $$dir/.spiceinit; \
	cp latch_split.sp $$dir/; \
	cp $$corner.inc $$dir/corner.inc; \
	cp $$case.inc $$dir/case.inc; \
	cp $< $$dir/dut.spice; \
	grep -qixF '$(PORTS)' $$dir/dut.spice || { echo "$@: $< has no '$(PORTS)' line"; exit 1; }; \
	cd $$dir && { PDK=ihp-sg13g2 ngspice -b latch_split.sp > ngspice.log 2>&1 || { echo "$@: $$(grep -h '^latch_split:' ngspice.log || echo ngspice failed), see $$dir/ngspice.log"; exit 1; }; }; \
	if grep -i 'error' ngspice.log; then echo "$@: see $$dir/ngspice.log"; exit 1; fi; \
	count=$$(grep -cE '^[a-z_]+ = -?[0-9.]+(e[-+]?[0-9]+)?$$' ngspice.log || true); \
	test "$$count" = $(FIGURES) || { echo "$@: $$count of $(FIGURES) figures in $$dir/ngspice.log"; exit 1; }; \
	grep -E '^[a-z_]+ = ' ngspice.log | sed 's/^/$@ /'

# Each broken input must fail its run. A 200 kOhm leak from SO to VSS pulls
# SO just over 10 mV below VDD at rest, and 300 kOhm keeps it just under.
selftest: $(NETLIST_schematic)
	@set -e; dir=$(RUN)/selftest; rm -rf $$dir && mkdir -p $$dir; \
	sed 's/ QB VDD VSS$$/ VDD QB VSS/' $< > $$dir/ports.spice; \
	sed 's/\bSOB\b/SX/g' $< > $$dir/no_sob.spice; \
	sed '/^\.ends/i R_leak SO VSS 200k' $< > $$dir/leak_past.spice; \
	sed '/^\.ends/i R_leak SO VSS 300k' $< > $$dir/leak_inside.spice; \
	for input in ports no_sob leak_past missing leak_inside; do \
		if $(MAKE) -s weak.tt.schematic RUN=$$dir/$$input NETLIST_schematic=$$dir/$$input.spice > $$dir/$$input.log 2>&1; \
		then result=passes; else result=fails; fi; \
		echo "selftest $$input $$result: $$(grep -v 'Error [0-9]*$$' $$dir/$$input.log | tail -1)"; \
		case $$input.$$result in leak_inside.passes|ports.fails|no_sob.fails|leak_past.fails|missing.fails) ;; *) exit 1 ;; esac; \
	done
