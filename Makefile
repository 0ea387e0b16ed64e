# ==============================================================================
# Makefile  letra-sense simulation, tests and sign-off
# ==============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/letra.toml
CORNER  ?= tt
SIGNOFF ?= signoff
PYTHON  ?= python3
CORNERS := tt slow_cold fast_hot
CROSSING_BENCHES := bias ota ca_loop cds_loop int_loop dac dac_sweep phases

.PHONY: sim test pytest signoff corners mc crossings linearity layout model datasheet clean rtl

# ------------------------------------------------------------------ logic
# The decks co-simulate the compiled logic through d_cosim.
RTL_VVP := build/rtl/phase_logic.vvp

rtl: $(RTL_VVP)

$(RTL_VVP): rtl/phase_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# ------------------------------------------------------------------ simulation
sim: rtl layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER) --out build/sim-$(CORNER) > build/sim-$(CORNER).log 2>&1 \
	    || { tail -20 build/sim-$(CORNER).log; exit 1; }
	@$(PYTHON) -m letra.record sim build/sim-$(CORNER).log level_mv level_ff sensitivity_mv_ff ideal_mv_ff

# ------------------------------------------------------------------ tests
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log
	set -o pipefail; $(SIGNOFF) run signoff/charge_amp.toml 2>&1 | tee build/signoff-charge_amp.log
	@echo "--- signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------ recorded sweeps
corners: rtl layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) frontend function --out build/corners > build/corners.log 2>&1 \
	    || { tail -20 build/corners.log; exit 1; }
	$(PYTHON) -m letra.record corners build/corners.log doc/corners.rst

mc: rtl layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) offset dac_sweep --corner tt --samples 30 --out build/mc > build/mc.log 2>&1 \
	    || { tail -20 build/mc.log; exit 1; }
	$(PYTHON) -m letra.record mc build/mc/spec/values.csv doc/mc.rst

# Short block benches at the crossings of the ranges. The run goes on past a
# missed row, since the record keeps failures too.
crossings: rtl
	@mkdir -p build
	-$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) -j 4 --out build/crossings > build/crossings.log 2>&1
	$(PYTHON) -m letra.record crossings build/crossings.log doc/crossings.rst

# ------------------------------------------------------------------ layout
# Both outputs are generated. The GDS stays in build/; the PNG is committed
# with its generator, layout/charge_amp.py.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(KLAYOUT_PYTHON) layout/charge_amp.py build/gds/charge_amp.gds doc/charge_amp_layout.png

clean:
	rm -rf build spec
