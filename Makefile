VENV := build/venv
PYTHON := $(VENV)/bin/python
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH
CONFIG := signoff/astpipe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := settle ota_gain ota_loop comp_offset startup switch_ron clkgen
CORNER ?= tt
RAMP_RUN := build/signoff/astpipe.sim.ramp/spec/ramp/tt_conversions_64.0

.PHONY: check test signoff ramp initial $(BENCHES)

check: test signoff

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: $(VENV)/done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done
	@for config in $(CONFIGS); do $(WITH_VENV) signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the main job: 64 conversions at the typical corner, its codes, error and a plot
ramp: $(VENV)/done
	$(WITH_VENV) signoff sim $(CONFIG) ramp --corner tt --at conversions=64
	$(PYTHON) -m astpipe.plot $(RAMP_RUN)/codes.csv doc/ramp.png "astpipe ramp, 64 conversions, tt (schematic)"
	cat $(RAMP_RUN)/codes.csv

# settled state at tt for the initial conditions of the converter benches; rerun after any change in cells/
initial: $(VENV)/done
	$(WITH_VENV) $(PYTHON) -m astpipe.initial benches/converter_ic.inc tt build/initial

$(BENCHES): $(VENV)/done
	$(WITH_VENV) signoff sim $(CONFIG) $@ --corner $(CORNER)
