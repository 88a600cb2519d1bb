# ------------------------------------------------------------------------------
# Makefile    Osarq build, benches and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/osarq.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)

.PHONY: all test unit rtl signoff pending loop model gmid dco tdc quadrature \
        dco-step div2-stopped retimer tspc tspc-restart peakdet comparator bias \
        deadcheck amplitude-mc calibration clean

all: test

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit rtl pending signoff

unit:
	$(PYTHON) -m pytest -q tests

rtl:
	bash tests/rtl/run.sh

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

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

gmid:
	$(PYTHON) scripts/gmid_sweep.py --corner $(CORNER)

clean:
	rm -rf build
