VENV := build/venv
PYTHON := $(VENV)/bin/python
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH
CONFIG := signoff/astpipe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := settle ota_gain ota_loop comp_offset startup switch_ron clkgen
CORNER ?= tt
RAMP_RUN := build/signoff/astpipe.sim.ramp/spec/ramp/tt_conversions_64.0
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CROSSINGS := ss_cold_plow,ss_hot_plow,ff_hot_lowv_plow,ff_hot_lowv_phigh,sf_cold,sf_hot,fs_cold,fs_hot
BLOCK_BENCHES := switch_ron clkgen comp_offset ota_gain ota_gain_half ota_gain_quarter ota_loop ota_loop_half ota_loop_quarter ota_loop_sha settle settle_half settle_quarter startup
JOBS ?= $(shell nproc)
LOGIC := build/logic
COSIM := $(LOGIC)/align_cosim.vvp

.PHONY: check test signoff ramp initial crossed mismatch layout layout-png extract logic flow model-cases plots $(BENCHES)

check: test extract signoff

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: $(VENV)/done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done $(COSIM)
	@for config in $(CONFIGS); do $(WITH_VENV) signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the main job: 64 conversions at the typical corner, its codes, error and a plot
ramp: extract $(COSIM)
	$(WITH_VENV) signoff sim $(CONFIG) ramp --corner tt --at conversions=64
	$(PYTHON) -m astpipe.plot ramp $(RAMP_RUN)/codes.csv doc/ramp.png "64-conversion ramp at tt, transistors, extracted mdac"
	cat $(RAMP_RUN)/codes.csv

# outside CI: each block's shortest bench once at every crossing of the supply, temperature,
# process and passive ranges, and the 16-conversion ramp under mismatch
crossed: extract
	$(WITH_VENV) signoff sim signoff/sweeps/crossed.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossed

mismatch: extract $(COSIM)
	$(WITH_VENV) signoff sim signoff/sweeps/mismatch.toml ramp --corner tt,ss_hot --at conversions=16 -j $(JOBS) --out build/mismatch

# settled state at tt for the initial conditions of the converter benches; rerun after any change in cells/
initial: extract
	$(WITH_VENV) $(PYTHON) -m astpipe.initial benches/converter_ic.inc tt build/initial

$(BENCHES): extract
	$(WITH_VENV) signoff sim $(CONFIG) $@ --corner $(CORNER)

# the alignment logic through the stock OpenROAD flow on sky130hd, into build/flow
flow:
	flow/run.sh

# the alignment logic's self-checking bench and reset test in Icarus, by hand
logic:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/align_tb.vvp rtl/align.sv benches/align_tb.sv
	vvp -n $(LOGIC)/align_tb.vvp
	iverilog -g2012 -o $(LOGIC)/align_reset_tb.vvp rtl/align.sv benches/align_reset_tb.sv
	vvp -n $(LOGIC)/align_reset_tb.vvp

# the ramp bench runs the logic under d_cosim from this build, which signoff copies into each run
$(COSIM): rtl/align.sv benches/align_cosim.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -s align_cosim -o $@ $^

# the drawn mdac cells, the first stage's and the quarter one of stages 3 to 8, with klayout's python module
layout:
	$(LAYOUT_PYTHON) layout/mdac.py build/layout/mdac.gds
	$(LAYOUT_PYTHON) layout/mdac.py build/layout/mdac_quarter.gds

# magic's netlist has one instance a finger; folding identical fingers into one instance with m
# gives the same figures in about a third of the simulation time. the wiring includes of
# ota_gain, ota_loop and switch_ron are written from the folded netlists, and the quarter stage's
# input side also as the next stage that the half and quarter amplifiers drive
extract: layout $(VENV)/done
	$(WITH_VENV) signoff extract signoff/mdac.toml mdac -D extracted= --to build/extracted/magic
	$(WITH_VENV) signoff extract signoff/mdac_quarter.toml mdac_quarter -D extracted= --to build/extracted/magic
	$(PYTHON) -m astpipe.fingers build/extracted/magic/mdac.spice build/extracted/mdac_folded.spice
	$(PYTHON) -m astpipe.fingers build/extracted/magic/mdac_quarter.spice build/extracted/mdac_quarter_folded.spice
	$(PYTHON) -m benches.model.clkgen build/extracted/clock_load.inc \
		build/extracted/mdac_folded.spice build/extracted/mdac_quarter_folded.spice \
		$(addprefix cells/,sha.sp ota_sha.sp mdac_half.sp ota_half.sp tgate.sp cmfb.sp comparator.sp dacctl.sp clkgen.sp bias.sp ladder.sp)
	$(PYTHON) -m astpipe.wiring build/extracted/mdac_folded.spice build/extracted/mdac_wiring.inc \
		build/extracted/mdac_wiring.param
	$(PYTHON) -m astpipe.wiring build/extracted/mdac_quarter_folded.spice build/extracted/mdac_quarter_wiring.inc \
		build/extracted/mdac_quarter_wiring.param mdac_quarter build/extracted/mdac_quarter_next_wiring.inc

layout-png: layout
	$(LAYOUT_PYTHON) layout/plot.py build/layout/mdac.gds doc/mdac_layout.png
	$(LAYOUT_PYTHON) layout/plot.py build/layout/mdac_quarter.gds doc/mdac_quarter_layout.png

# the transistor sine codes at tt and ss_cold that tests/test_model_sine.py compares, copied from
# the sine runs of a sign-off run, and the model's block parameters at both, without mismatch
SINE_RUN ?= build/signoff/astpipe/spec/sine
RUN_NAME ?= the last sign-off run
CASE_MODEL := build/model-cases/spec/model
model-cases:
	$(WITH_VENV) signoff sim $(CONFIG) model --corner tt,ss_cold --at compare=0 --samples 0 -j 2 --out build/model-cases
	for corner in tt ss_cold; do \
	  { echo "# sine bench codes at $$corner from $(RUN_NAME), copied by make model-cases"; cat $(SINE_RUN)/$$corner/codes.csv; } > tests/cases/sine_$${corner}_codes.csv; \
	  $(PYTHON) -c "import json, sys; blocks = json.load(open(sys.argv[1]))['blocks']; json.dump({'source': 'block parameters of the model bench at ' + sys.argv[2] + ' without mismatch, written by make model-cases', 'blocks': blocks}, open(sys.argv[3], 'w'), indent=1)" \
	    $(CASE_MODEL)/$${corner}_compare_0.0/model.json $$corner tests/cases/model_$${corner}_blocks.json || exit 1; \
	done

# the datasheet's curves from a sign-off run's folders: the model bench's transistor ramp, extracted settling at
# ss_hot, and the model's spectrum and linearity at tt
SPEC_RUN ?= build/signoff/astpipe/spec
plots:
	$(PYTHON) -m astpipe.plot ramp $(SPEC_RUN)/model/tt_compare_1/codes.csv doc/ramp.png "64-conversion ramp at tt, transistors, extracted mdac"
	$(PYTHON) -m astpipe.plot settle $(SPEC_RUN)/settle/ss_hot doc/settle.png "first-stage settling at ss_hot (extracted mdac)"
	$(PYTHON) -m astpipe.plot model $(SPEC_RUN)/model/tt/model.json doc/spectrum.png doc/linearity.png "error model at tt, 4.9 MHz, -0.5 dBFS"
