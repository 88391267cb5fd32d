# Offset of lp_sa_deq with one device drawn 20% longer in its extracted netlist, no mismatch
# Each run gets its own folder under $(RUN) with the kit's .spiceinit and one thread.
RUN ?= /tmp/single_device
PYTHON ?= python3
FACTOR ?= 1.2
ROOT := $(abspath ../../..)
export PDK := ihp-sg13g2
export PYTHONPATH := $(ROOT)
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
CELLS := lp_sa_deq lp_sa_conv
EXTRACTED := $(CELLS:%=$(ROOT)/build/extracted/%.spice)
DEQ ?= $(ROOT)/build/extracted/lp_sa_deq.spice
CONV := $(ROOT)/build/extracted/lp_sa_conv.spice

DEVICES := mp4a mp4b mnq mnqb
CORNERS := tt ff_1v32_m55 fs_1v32_m55 sf_1v32_m55 ss_1v32_m55 ff_1v32_125 fs_1v32_125 sf_1v32_125 ss_1v32_125 \
	ff_1v08_m55 fs_1v08_m55 sf_1v08_m55 ss_1v08_m55 ff_1v08_125 fs_1v08_125 sf_1v08_125 ss_1v08_125
RUNS := $(foreach corner,$(CORNERS),$(foreach device,reference $(DEVICES),$(device).$(corner)))

.PHONY: all corners every_corner symmetry selftest $(RUNS)

all: $(filter %.tt,$(RUNS))

corners: $(foreach corner,ss_1v08_m55 ff_1v32_125,$(foreach device,reference mp4a mnq,$(device).$(corner)))

every_corner: $(RUNS)

$(EXTRACTED) &: $(CELLS:%=$(ROOT)/build/mag/%.mag)
	cd $(ROOT) && signoff extract signoff/readpath.toml $(CELLS)

# run name: device.corner, where the device reference leaves the netlist as extracted;
# the deck is the offset bench as it is, lp_sa_conv beside it as extracted
$(RUNS): $(EXTRACTED)
	@set -e; \
	device=$(word 1,$(subst ., ,$@)); corner=$(word 2,$(subst ., ,$@)); dir=$(RUN)/$@; \
	rm -rf $$dir && mkdir -p $$dir; \
	cp $(SPICEINIT) $$dir/.spiceinit; \
	echo 'set num_threads=1' >> $$dir/.spiceinit; \
	if [ $$device = reference ]; then cp $(DEQ) $$dir/deq.spice; \
	else $(PYTHON) lengthen.py --factor $(FACTOR) $(DEQ) $$device $$dir/deq.spice > $$dir/lengthen.log; fi; \
	cat $$dir/deq.spice $(CONV) > $$dir/cells.spice; \
	{ cat $$corner.inc; echo '.include cells.spice'; cat $(ROOT)/benches/offset.sp; } > $$dir/run.sp; \
	cd $$dir; \
	ngspice -b run.sp > ngspice.log 2>&1 || { echo "$@: ngspice failed, see $$dir/ngspice.log"; exit 1; }; \
	if grep -i '^error' ngspice.log; then echo "$@: see $$dir/ngspice.log"; exit 1; fi; \
	count=$$(grep -cE '^offset_mv = -?[0-9.]+(e[-+]?[0-9]+)?$$' ngspice.log || true); \
	test "$$count" = 1 || { echo "$@: $$count lines of offset_mv in $$dir/ngspice.log, expected one"; exit 1; }; \
	grep '^offset_mv = ' ngspice.log | sed 's/^/$@ /'

# lengthen.py must refuse a netlist that lacks the device or one of its fingers
selftest: $(EXTRACTED)
	@set -e; dir=$(RUN)/selftest; rm -rf $$dir && mkdir -p $$dir; \
	grep -v '^X[0-9]* VSS sob Q VSS sg13_lv_nmos ' $(DEQ) > $$dir/no_mnq.spice; \
	awk '/ so sob sm VSS sg13_lv_nmos / && !done { done = 1; next } { print }' $(DEQ) > $$dir/three_mn1.spice; \
	for case in no_mnq.mnq three_mn1.mn1; do \
		netlist=$${case%.*}; device=$${case#*.}; \
		if $(PYTHON) lengthen.py $$dir/$$netlist.spice $$device $$dir/$$netlist.out > $$dir/$$netlist.log 2>&1; \
		then echo "selftest $$netlist passes, expected a failure"; exit 1; fi; \
		test ! -e $$dir/$$netlist.out || { echo "selftest $$netlist left $$dir/$$netlist.out"; exit 1; }; \
		echo "selftest $$netlist fails: $$(cat $$dir/$$netlist.log)"; \
	done; \
	$(PYTHON) lengthen.py $(DEQ) mnq $$dir/mnq.spice > /dev/null; \
	changed=$$(diff $(DEQ) $$dir/mnq.spice | grep -c '^>' || true); \
	test "$$changed" = 1 || { echo "selftest mnq changed $$changed lines, expected one"; exit 1; }; \
	echo "selftest mnq changes one line: $$(diff $(DEQ) $$dir/mnq.spice | grep '^>')"

# the symmetry test on each copy, figure by figure against the netlist as extracted
symmetry: $(filter %.tt,$(RUNS))
	@set -e; \
	for device in reference $(DEVICES); do \
		$(PYTHON) -m ledger_pair.cap_match --figures --cell lp_sa_deq $(RUN)/$$device.tt/deq.spice > $(RUN)/$$device.tt/symmetry.txt; \
		grep -q '^so_sob_ratio = ' $(RUN)/$$device.tt/symmetry.txt || { echo "$$device.tt: no symmetry figures"; exit 1; }; \
	done; \
	for device in $(DEVICES); do \
		count=$$(diff $(RUN)/reference.tt/symmetry.txt $(RUN)/$$device.tt/symmetry.txt | grep -c '^>' || true); \
		echo "$$device.tt symmetry_differences = $$count"; \
	done
