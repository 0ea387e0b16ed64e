# ==============================================================================
# Makefile  letra-sense simulation, tests and sign-off
# ==============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/letra.toml
CORNER  ?= tt
SIGNOFF ?= signoff
PYTHON  ?= python3
CORNERS := tt slow_cold fast_hot

.PHONY: sim test pytest signoff corners mc linearity layout model datasheet clean

# ------------------------------------------------------------------ simulation
sim:
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER) --out build/sim-$(CORNER) > build/sim-$(CORNER).log 2>&1 \
	    || { tail -20 build/sim-$(CORNER).log; exit 1; }
	@$(PYTHON) -m letra.record sim build/sim-$(CORNER).log level_mv level_ff sensitivity_mv_ff ideal_mv_ff

# ------------------------------------------------------------------ tests
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------ recorded sweeps
corners:
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) frontend function --out build/corners > build/corners.log 2>&1 \
	    || { tail -20 build/corners.log; exit 1; }
	$(PYTHON) -m letra.record corners build/corners.log doc/corners.rst

mc:
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30 --out build/mc > build/mc.log 2>&1 \
	    || { tail -20 build/mc.log; exit 1; }
	$(PYTHON) -m letra.record mc build/mc/spec/values.csv doc/mc.rst

clean:
	rm -rf build spec
