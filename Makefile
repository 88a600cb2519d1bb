# ------------------------------------------------------------------------------
# Makefile    Osarq build, benches and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/osarq.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)

.PHONY: all test unit rtl signoff pending loop model gmid dco tdc quadrature \
        dco-step retimer tspc tspc-restart peakdet comparator bias plots clean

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
	$(SIM) loop --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py build/signoff/osarq.sim.loop/spec/loop/$(CORNER) doc/plots/lock_transient.png

model dco tdc quadrature retimer tspc peakdet comparator bias:
	$(SIM) $@ --corner $(CORNER)

dco-step:
	$(SIM) dco_step --corner $(CORNER)

tspc-restart:
	$(SIM) tspc_restart --corner $(CORNER)

gmid:
	$(PYTHON) scripts/gmid_sweep.py --corner $(CORNER)

clean:
	rm -rf build
