# ------------------------------------------------------------------------------
# Makefile    Osarq build, benches and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/osarq.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)

.PHONY: all test unit rtl signoff pending loop model gmid dco tdc quadrature \
        dco-step div2-stopped retimer tspc tspc-restart peakdet comparator bias clean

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

model dco tdc quadrature retimer tspc peakdet comparator bias:
	$(SIM) $@ --corner $(CORNER)

dco-step:
	$(SIM) dco_step --corner $(CORNER)

div2-stopped:
	$(SIM) div2_stopped --corner $(CORNER)

tspc-restart:
	$(SIM) tspc_restart --corner $(CORNER)

gmid:
	$(PYTHON) scripts/gmid_sweep.py --corner $(CORNER)

clean:
	rm -rf build
