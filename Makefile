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

.PHONY: sim test pytest signoff corners mc crossings linearity layout model datasheet clean rtl install logic view

# ------------------------------------------------------------------ logic
# The decks co-simulate the compiled logic through d_cosim.
RTL_VVP := build/rtl/phase_logic.vvp

rtl: $(RTL_VVP)

$(RTL_VVP): rtl/phase_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# The stock flow routes the logic, and the SPICE view of its netlist is what
# the phases bench simulates. CI compares build/logic/phases.spice with the
# committed circuits/phases.spice, which `make view` renews.
LOGIC_VIEW := build/logic/phases.spice

logic: $(LOGIC_VIEW)

$(LOGIC_VIEW): rtl/phase_logic.sv flow/run $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)
	flow/run build/logic
	$(PYTHON) flow/spice_view.py build/logic/work/results/ihp-sg13g2/phase_logic/base $@

view: logic
	cp $(LOGIC_VIEW) circuits/phases.spice

# ------------------------------------------------------------------ install
# sim and test install what they import first, so that both run on a fresh machine.
PIP_STAMP := build/requirements.stamp

install: $(PIP_STAMP) rtl

$(PIP_STAMP): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# ------------------------------------------------------------------ simulation
# The whole converter for 100 cycles. CDIFF sets C+ - C- in fF (the bench
# sensor, +50 fF, when unset). The rows hold at the bench sensor alone, so the
# run goes on past a missed row and prints the verdicts; a run that stops or
# gives no level fails the target. The sensitivity is printed where CDIFF is
# not 0.
SIM_CYCLES := 100

sim: install layout
	@mkdir -p build
	-$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER) --at cycles=$(SIM_CYCLES) $(if $(CDIFF),--at cdiff=$(CDIFF)f) \
	    --out build/sim-$(CORNER) > build/sim-$(CORNER).log 2>&1
	@grep '^row ' build/sim-$(CORNER).log || true
	@$(PYTHON) -m letra.record sim build/sim-$(CORNER).log level_mv level_ff 'sensitivity_mv_ff?' ideal_mv_ff \
	    || { tail -20 build/sim-$(CORNER).log; exit 1; }

# ------------------------------------------------------------------ tests
test: pytest signoff

pytest: install
	$(PYTHON) -m pytest -q tests

signoff: install layout logic
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log
	set -o pipefail; $(SIGNOFF) run signoff/charge_amp.toml 2>&1 | tee build/signoff-charge_amp.log
	@echo "--- signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------ recorded sweeps
comma := ,
empty :=
space := $(empty) $(empty)

# The whole converter at five points across +-50 fF, none a multiple of the
# 8.3 fF step, at every corner. Each point misses the rows of the bench sensor
# by design, so the run goes on past them. The record lists every run that
# stopped or gave no level, and the target fails after writing it.
# CORNERS_RUN, CORNERS_FF, CORNERS_AT (more --at settings) and CORNERS_DOC
# narrow a trial run.
CORNERS_FF  ?= -43.7 -17.9 4.6 21.3 46.2
CORNERS_RUN ?= $(CORNERS)
CORNERS_AT  ?=
CORNERS_DOC ?= doc/corners.rst
JOBS        ?= 5
CORNERS_SIM  = $(SIGNOFF) sim $(CONFIG) function --corner $(subst $(space),$(comma),$(strip $(CORNERS_RUN))) \
               --at cdiff=$(subst $(space),$(comma),$(strip $(CORNERS_FF:%=%f))) $(CORNERS_AT) -j $(JOBS) --out build/corners

corners: install layout
	@mkdir -p build
	git describe --always --dirty > build/corners.commit
	-$(CORNERS_SIM) > build/corners.log 2>&1
	$(PYTHON) -m letra.record corners build/corners/spec/values.csv build/corners.log $(CORNERS_DOC) \
	    "$$(cat build/corners.commit)" "$(strip $(CORNERS_SIM))" $(subst $(space),$(comma),$(strip $(CORNERS_RUN))) \
	    $(CORNERS_FF)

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

# The whole loop at five points 24.1 fF apart, 92.5 times the sweep step, so
# neighbours land on opposite phases of the lattice residual. A point off the
# bench sensor misses function_tt, so the run goes on past it.
LINEARITY_FF := -47 -22.9 1.2 25.3 49.4

linearity: install layout
	@mkdir -p build
	-$(SIGNOFF) sim $(CONFIG) function --corner tt --at cdiff=$(subst $(space),$(comma),$(LINEARITY_FF:%=%f)) -j 5 \
	    --out build/linearity > build/linearity.log 2>&1
	$(PYTHON) -m letra.record linearity build/linearity/spec/values.csv doc/linearity.rst $(LINEARITY_FF)

# ------------------------------------------------------------------ model
# The model bench at tt. The replay of a 200 Hz sine of +-25 fF, one row a
# cycle, is left at build/model/replay.csv for the datasheet.
MODEL_FIGURES := sensitivity_match_pct sensitivity_model_mv_ff sensitivity_transistor_mv_ff resolution_ff \
                 loop_nonlinearity_pct noise_x_uv noise_band_ff

model: rtl layout
	@mkdir -p build/model
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model/tt > build/model/tt.log 2>&1 \
	    || { tail -20 build/model/tt.log; exit 1; }
	@$(PYTHON) -m letra.record sim build/model/tt.log $(MODEL_FIGURES)
	cp build/model/tt/spec/model/tt/replay.csv build/model/replay.csv
	@echo "replay: build/model/replay.csv"

# ------------------------------------------------------------------ datasheet
# RUN, MC and REPLAY may point at results that exist; the default ones are
# built when absent. RUN_NAME, MC_NAME and REPLAY_NAME are the words that name them.
RUN         ?= build/signoff/letra
MC          ?= build/mc/spec/values.csv
REPLAY      ?= build/model/replay.csv
RUN_NAME    ?= local run
MC_NAME     ?= make mc, local run
REPLAY_NAME ?= make model at tt, local run
PM_SWEEP    := build/datasheet/pm

datasheet: install layout
	@test -f $(RUN)/report.json || test "$(RUN)" != build/signoff/letra || $(MAKE) signoff
	@test -f $(MC) || test "$(MC)" != build/mc/spec/values.csv || $(MAKE) mc
	@test -f $(REPLAY) || test "$(REPLAY)" != build/model/replay.csv || $(MAKE) model
	@mkdir -p build/datasheet
	$(SIGNOFF) sim $(CONFIG) ca_loop --at cpar=1p,2p,3p,4p,5p,6p --out $(PM_SWEEP) > $(PM_SWEEP).log 2>&1 \
	    || { tail -20 $(PM_SWEEP).log; exit 1; }
	$(PYTHON) -m letra.datasheet --run $(RUN) --run-name "$(RUN_NAME)" --mc $(MC) --mc-name "$(MC_NAME)" \
	    --replay $(REPLAY) --replay-name "$(REPLAY_NAME)" --pm $(PM_SWEEP)

# ------------------------------------------------------------------ layout
# Both outputs are generated. The GDS stays in build/; the PNG is committed
# with its generator, layout/charge_amp.py.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(KLAYOUT_PYTHON) layout/charge_amp.py build/gds/charge_amp.gds doc/charge_amp_layout.png

clean:
	rm -rf build spec
