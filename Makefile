# ------------------------------------------------------------------------------
# Makefile    Osarq build, benches and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/osarq.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)

# The loop bench runs two ngspice processes at each of its three corners,
# so signoff gets three cores fewer than the machine has.
CORES   := $(shell nproc)
JOBS    ?= $(shell n=$(CORES); if [ $$n -ge 6 ]; then echo $$((n - 3)); else echo $$(((n + 1) / 2)); fi)

.PHONY: all test unit rtl signoff pending loop model gmid dco tdc quadrature \
        dco-step div2-stopped retimer tspc tspc-restart peakdet comparator bias \
        deadcheck amplitude-mc calibration crossings clean

all: test

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The sign-off's logic bench runs tests/rtl/run.sh, so the logic tests are
# not run a second time here.
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

rtl:
	bash tests/rtl/run.sh

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG) -j $(JOBS)

# ------------------------------------------------------------------------------
# Benches at one corner (CORNER=tt, ss_hot or ff_cold)
# ------------------------------------------------------------------------------

loop:
	@mkdir -p build
	@sh scripts/run_loop.sh $(CORNER) $(PYTHON)

model dco tdc quadrature retimer tspc peakdet comparator bias deadcheck:
	$(SIM) $@ --corner $(CORNER)

# about an hour of CPU a mismatch sample, so outside the sign-off run
calibration:
	signoff sim benches/calibration.toml calibration --corner $(CORNER)

dco-step:
	$(SIM) dco_step --corner $(CORNER)

div2-stopped:
	$(SIM) div2_stopped --corner $(CORNER)

tspc-restart:
	$(SIM) tspc_restart --corner $(CORNER)

# ------------------------------------------------------------------------------
# Amplitude error under mismatch, outside CI (about 40 minutes of CPU)
# ------------------------------------------------------------------------------

MC_CORNERS := tt ss_hot
MC_JOBS    ?= 1
MC_OUT     := build/signoff/amplitude-mc

amplitude-mc:
	@for corner in $(MC_CORNERS); do \
	  $(SIM) peakdet_mc --corner $$corner --samples 30 -j $(MC_JOBS) --out $(MC_OUT)-detector-$$corner || exit 1; \
	  $(SIM) comparator_mc --corner $$corner --samples 30 -j $(MC_JOBS) --out $(MC_OUT)-comparator-$$corner || exit 1; \
	  $(PYTHON) scripts/amplitude_stack.py --corner $$corner \
	    --detector $(MC_OUT)-detector-$$corner/spec/peakdet_mc \
	    --comparator $(MC_OUT)-comparator-$$corner/spec/comparator_mc || exit 1; \
	done

# ------------------------------------------------------------------------------
# Corner crossings of the block benches, outside CI
# ------------------------------------------------------------------------------

# Each run gets its own folder, build/crossings/BENCH-CORNER, with its exit
# status and the CPU of the whole process beside it. A failed run is recorded
# and the target goes on, because failures are results here. The block
# benches run three at once, cheap ones first. The dco bench runs two ngspice
# processes of its own, so its runs follow one at a time.

CROSS_CONFIG  := benches/crossings.toml
CROSS_OUT     := build/crossings
CROSS_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSS_BENCHES := bias tspc tspc_restart comparator peakdet retimer tdc_slip \
                 div2_stopped quadrature tdc
cross_runs     = $(foreach bench,$(1),$(foreach corner,$(CROSS_CORNERS),crossing/$(bench)/$(corner)))

crossings:
	@$(MAKE) --no-print-directory -j3 $(call cross_runs,$(CROSS_BENCHES))
	@$(MAKE) --no-print-directory -j1 $(call cross_runs,dco)
	@for run in $(call cross_runs,$(CROSS_BENCHES) dco); do \
	  folder=$(CROSS_OUT)/$$(echo $$run | cut -d/ -f2)-$$(echo $$run | cut -d/ -f3); \
	  printf '%-34s exit %s\n' $$folder "$$(cat $$folder.rc)"; \
	done

$(foreach bench,$(CROSS_BENCHES) dco,crossings-$(bench)): crossings-%:
	@$(MAKE) --no-print-directory $(call cross_runs,$*)

crossing/%:
	@mkdir -p $(CROSS_OUT)
	@bench=$$(dirname $*); corner=$$(basename $*); folder=$(CROSS_OUT)/$$bench-$$corner; \
	/usr/bin/time -v -o $$folder.time \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	  --out $$folder > $$folder.log 2>&1; \
	echo $$? > $$folder.rc; \
	echo "$$folder exit $$(cat $$folder.rc)"

gmid:
	$(PYTHON) scripts/gmid_sweep.py --corner $(CORNER)

clean:
	rm -rf build
