SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy control matplotlib pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/licq.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD := build
EXTREMES := tt,ss_cold,ff_hot

.PHONY: all rtl ladders layout sim test test-python signoff blocks comparator-delay delay-line-codes sampler-delay trim-smoke clean

all: $(VENV)/ready rtl ladders

# PYTHON ENVIRONMENT
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

# LOGIC
rtl: $(BUILD)/rtl/licq_trim_cosim.vvp

$(BUILD)/rtl/licq_trim_cosim.vvp: rtl/licq_trim_cosim.sv rtl/licq_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# LAYOUT
# Each script runs in build/gds and writes CELL.mag and CELL.gds there.
LAYOUTS := licq_comparator licq_delay_line
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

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

signoff: all
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

# BLOCK RUNS AT THE THREE CORNERS
blocks: comparator-delay delay-line-codes sampler-delay

comparator-delay:
	$(SIGNOFF) sim $(CONFIG) comparator_delay --corner $(EXTREMES)

delay-line-codes:
	$(SIGNOFF) sim $(CONFIG) delay_line_codes --corner $(EXTREMES)

sampler-delay:
	$(SIGNOFF) sim $(CONFIG) sampler_delay --corner $(EXTREMES)

# TRIM SEARCH IN D_COSIM AROUND A BEHAVIOURAL LOOP
trim-smoke:
	ngspice -b benches/trim_cosim_smoke.sp

clean:
	rm -rf $(BUILD)
