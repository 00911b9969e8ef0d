SIGNOFF ?= signoff
PYTHON_EXE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy control matplotlib pytest docutils
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/licq.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD := build
EXTREMES := tt,ss_cold,ff_hot

.PHONY: all rtl ladders layout sim test test-python signoff blocks comparator-delay delay-line-codes sampler-delay crossings trim-mismatch trim-smoke clean

all: $(VENV)/ready rtl ladders layout

# PYTHON ENVIRONMENT
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

# LOGIC
# ngspice lowers the case of d_cosim's sim_args, so the path that the trim bench gives must
# hold no capitals once $$ROOT is put in, and must reach the .vvp from a run folder.
COSIM_PATH = $(shell sed -n 's/.*sim_args=\["\([^"]*\)"\].*/\1/p' benches/trim.sp)
RUN_FOLDER := $(BUILD)/signoff/licq/spec/trim/tt
rtl: $(BUILD)/rtl/licq_trim_cosim.vvp
	@path='$(subst $$ROOT,$(CURDIR),$(COSIM_PATH))'; \
	case "$$path" in *[A-Z]*) echo "d_cosim path $$path holds capitals, which ngspice lowers"; exit 1;; esac; \
	case "$$path" in /*) target="$$path";; *) target="$$(realpath -m $(RUN_FOLDER)/$$path)";; esac; \
	test -f "$$target" || { echo "d_cosim path $$path does not reach the .vvp from $(RUN_FOLDER)"; exit 1; }

$(BUILD)/rtl/licq_trim_cosim.vvp: rtl/licq_trim_cosim.sv rtl/licq_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# LAYOUT
# Each script runs in build/gds and writes CELL.mag and CELL.gds there.
LAYOUTS := licq_comparator licq_delay_line
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUTS:%=$(BUILD)/gds/%.gds) $(LAYOUTS:%=doc/%.png)

doc/%.png: $(BUILD)/gds/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

$(BUILD)/gds/%.gds: layout/%.tcl cells/%.spice
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1
	test -s $@

# LADDER VALUES
ladders: $(VENV)/ready
	$(PYTHON) model/ladder_design.py

# WHOLE QUANTIZER AT TYPICAL
sim: all
	$(SIGNOFF) sim $(CONFIG) convert dc_transfer startup power amp_loop --corner tt

# TESTS AND SIGN-OFF
test: all test-python signoff

test-python:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each with its own log, printed in turn.
signoff: all
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== $$config"; cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# BLOCK RUNS AT THE THREE CORNERS
blocks: comparator-delay delay-line-codes sampler-delay

comparator-delay:
	$(SIGNOFF) sim $(CONFIG) comparator_delay --corner $(EXTREMES)

delay-line-codes:
	$(SIGNOFF) sim $(CONFIG) delay_line_codes --corner $(EXTREMES)

sampler-delay:
	$(SIGNOFF) sim $(CONFIG) sampler_delay --corner $(EXTREMES)

# CROSSINGS OF THE RANGES, EACH BLOCK'S SHORTEST BENCH AND THE TRIM
CROSSINGS := ss_cold,ss_cold_passives_low,ff_hot_low_supply,ff_hot_passives_high
crossings: all
	@status=0; $(SIGNOFF) sim benches/crossings.toml amp_loop comparator_delay delay_line_codes sampler_delay trim --corner $(CROSSINGS) > $(BUILD)/crossings.log 2>&1 || status=1; \
	cat $(BUILD)/crossings.log; exit $$status

# TRIM CODES OVER MISMATCH AT THE SLOW CORNER, WHERE THE CODE LIES NEAREST AN END
trim-mismatch: all
	@status=0; $(SIGNOFF) sim benches/trim_mismatch.toml trim --corner ss_cold $(if $(JOBS),-j $(JOBS)) > $(BUILD)/trim_mismatch.log 2>&1 || status=1; \
	cat $(BUILD)/trim_mismatch.log; exit $$status

# RUNS FOR THE REVIEW FINDINGS
# Each runs once, one simulation at a time, and its log is kept in build.
REVIEW_RUNS := benches/review_runs.toml
.PHONY: ladder-ac sampler-sweep trim-en-pulse

ladder-ac: $(VENV)/ready
	@status=0; $(SIGNOFF) sim $(REVIEW_RUNS) ladder_ac --corner $(EXTREMES) -j 1 > $(BUILD)/ladder_ac.log 2>&1 || status=1; \
	cat $(BUILD)/ladder_ac.log; exit $$status

sampler-sweep: $(VENV)/ready
	@status=0; $(SIGNOFF) sim $(REVIEW_RUNS) sampler_sweep --corner ss_cold -j 1 > $(BUILD)/sampler_sweep.log 2>&1 || status=1; \
	cat $(BUILD)/sampler_sweep.log; exit $$status

trim-en-pulse: all
	@status=0; $(SIGNOFF) sim $(REVIEW_RUNS) trim_en_pulse --corner tt -j 1 > $(BUILD)/trim_en_pulse.log 2>&1 || status=1; \
	cat $(BUILD)/trim_en_pulse.log; exit $$status

# LOOP MODEL AGAINST INPUT LEVEL AND COMPARATOR NOISE, AT THE TYPICAL CORNER
.PHONY: model-sweep
model-sweep: all
	@status=0; $(SIGNOFF) sim benches/model_sweep.toml model_sweep --corner tt > $(BUILD)/model_sweep.log 2>&1 || status=1; \
	cat $(BUILD)/model_sweep.log; exit $$status

# TRIM SEARCH IN D_COSIM AROUND A BEHAVIOURAL LOOP
trim-smoke: rtl
	ngspice -b benches/trim_cosim_smoke.sp

# TRIM LOGIC FLOW
.PHONY: flow
flow:
	$(SIGNOFF) sim $(CONFIG) trim_flow --corner tt

clean:
	rm -rf $(BUILD)

# DATASHEET
# The plots are drawn from finished runs of signoff/licq.toml and of `make model-sweep`, which
# this target does not start.
DATASHEET_RUN ?= $(BUILD)/signoff/licq
MODEL_SWEEP_RUN ?= $(BUILD)/signoff/licq_model_sweep.sim.model_sweep/spec/model_sweep/tt
.PHONY: datasheet
datasheet: $(VENV)/ready
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN) doc $(MODEL_SWEEP_RUN)
