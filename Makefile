# highlinear-deltasigma
SIGNOFF ?= signoff

# Every Python step runs in the project's own virtual environment, made from the first
# python3 on PATH. A system Python that is externally managed refuses pip, and the
# benches' own python3 lines reach the environment because its bin comes first on PATH.
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
# the layout pictures need klayout, which the tools' Python has
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl model layout merged decks density convergence convergence-drawn postlayout counter-flow decimator-flow counter-bench check test signoff venv plots clean

all: rtl model

# the ones counter and the sinc3 decimator in one Icarus top, because ngspice runs one
# Icarus simulation a process, and the test-mode deck's two ones counters in another
rtl: build/rtl/logic.vvp build/rtl/test_logic.vvp

build/rtl/logic.vvp: rtl/logic_cosim.sv rtl/ones_counter.sv rtl/sinc3_decimator.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s logic_cosim -o $@ $^

build/rtl/test_logic.vvp: rtl/test_cosim.sv rtl/ones_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s test_cosim -o $@ $^

# behavioural model with its stimulus top, run by model/run_model.py --build build/model
model: build/model/modulator_model.vvp

build/model/modulator_model.vvp: model/modulator.sv model/model_run.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

# drawn core, rebuilt every time because it takes seconds
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
LAYOUT_CELLS := ota1 cs1_array cint1_array boot_switch cmfb hold switches input_network integrator1
layout:
	mkdir -p build/layout
	rm -f build/layout/*.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || exit 1; done

# the drawn first integrator as Magic extracts it (signoff's extract, which matches it
# against its schematic first), and the same netlist with its parallel fingers merged
# (doc/layout.rst). No configuration simulates the merged netlist yet.
merged: venv layout
	$(SIGNOFF) extract signoff/integrator1.toml integrator1
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/integrator1.spice build/merged/integrator1.spice

# main job: the modulator at +0.25 of full scale, typical corner, on the schematics; CI runs the
# same deck inside the model bench with the drawn ota1
density: venv rtl layout
	$(SIGNOFF) sim density/modulator_density.toml modulator_dc --corner tt

# convergence study of the whole-circuit density deck (doc/convergence.rst), several hours
# on eight cores; the table goes to build/convergence/table.md
convergence: venv rtl
	mkdir -p build/convergence
	$(PYTHON) scripts/convergence.py study --folder build/convergence --jobs $(CORES) > build/convergence/table.md
	cat build/convergence/table.md

# the same study on the drawn first integrator, about an hour and a half on eight cores
convergence-drawn: venv rtl layout decks
	mkdir -p build/convergence_drawn
	$(PYTHON) scripts/convergence.py study --config postlayout/modulator_postlayout.toml --folder build/convergence_drawn \
	  --jobs $(CORES) > build/convergence_drawn/table.md
	cat build/convergence_drawn/table.md

# ones counter through the stock OpenROAD flow, in build/counter_flow
counter-flow: venv
	flow/counter.sh

# sinc3 decimator through the same flow, in build/decimator_flow
decimator-flow: venv
	flow/decimator.sh

counter-bench: venv
	benches/counter_bench.sh

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv rtl
	$(PYTHON) -m pytest -q tests

# The model bench is the longest chain, so it starts alone with every core: the modulator's
# configuration takes half the cores as job slots, the model bench's four corners first, and
# the other half are core tokens under build/model_tokens, one for each corner's second lane.
# A second lane marks the pool with done.CORNER once its token is back. The other configurations
# run in two side lanes, each started once enough tokens are back that its job slots fit:
# no more simulations than cores run at once. Without a mark, a side lane starts once the
# modulator's configuration has ended.
CORES := $(shell nproc)
MODEL_CORES := $(shell n=$$(( $(CORES) / 2 )); [ $$n -lt 1 ] && n=1; echo $$n)
MODEL_TOKENS := $(shell echo $$(( $(CORES) - $(MODEL_CORES) )))
MODEL_CORNERS := 4
TOKEN_POOL := build/model_tokens
# the drawn core's lane and the loop's lane, half the tokens each; on one token they share one lane
FIRST_SIDE_CORES := $(shell n=$$(( $(MODEL_TOKENS) / 2 )); [ $$n -lt 1 ] && n=1; echo $$n)
SECOND_SIDE_CORES := $(shell echo $$(( $(MODEL_TOKENS) - $(FIRST_SIDE_CORES) )))
FIRST_SIDE_CONFIGS := signoff/integrator1.toml
SECOND_SIDE_CONFIGS := signoff/loop.toml signoff/chop.toml
ifeq ($(SECOND_SIDE_CORES),0)
FIRST_SIDE_CONFIGS += $(SECOND_SIDE_CONFIGS)
SECOND_SIDE_CONFIGS :=
endif
# corners whose token must be back before each side lane starts
FIRST_SIDE_AFTER := $(shell n=$$(( $(MODEL_CORNERS) - $(MODEL_TOKENS) + $(FIRST_SIDE_CORES) )); [ $$n -lt 0 ] && n=0; echo $$n)
SECOND_SIDE_AFTER := $(shell n=$$(( $(MODEL_CORNERS) - $(MODEL_TOKENS) + $(FIRST_SIDE_CORES) + $(SECOND_SIDE_CORES) )); [ $$n -lt 0 ] && n=0; echo $$n)
MODEL_CONFIGS := $(filter-out $(FIRST_SIDE_CONFIGS) $(SECOND_SIDE_CONFIGS),$(CONFIGS))
SIDE_LANE = ( while [ $$(ls $(TOKEN_POOL) | grep -c '^done\.') -lt $(1) ] && [ ! -f build/modulator.signoff.status ]; do sleep 5; done; \
	  echo "$(3) on $(2) job slots, after $$(ls $(TOKEN_POOL) | grep -c '^done\.') corners were done"; \
	  for config in $(3); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run -j $(2) $$config > build/$$name.signoff.log 2>&1; \
	    echo $$? > build/$$name.signoff.status; \
	  done )
signoff: venv rtl model layout decks
	@rm -rf $(TOKEN_POOL) build/*.signoff.status; mkdir -p $(TOKEN_POOL); \
	for k in $$(seq 1 $(MODEL_TOKENS)); do : > $(TOKEN_POOL)/token.$$k; done; \
	echo "$(MODEL_CORES) job slots for $(MODEL_CONFIGS) and $(MODEL_TOKENS) model bench tokens;" \
	  "then $(FIRST_SIDE_CORES) for $(FIRST_SIDE_CONFIGS) after $(FIRST_SIDE_AFTER) corners" \
	  "and $(SECOND_SIDE_CORES) for $(SECOND_SIDE_CONFIGS) after $(SECOND_SIDE_AFTER)"; \
	for config in $(MODEL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( MODEL_TOKENS=$(abspath $(TOKEN_POOL)) $(SIGNOFF) run -j $(MODEL_CORES) $$config > build/$$name.signoff.log 2>&1; \
	    echo $$? > build/$$name.signoff.status ) & \
	done; \
	$(call SIDE_LANE,$(FIRST_SIDE_AFTER),$(FIRST_SIDE_CORES),$(FIRST_SIDE_CONFIGS)) & \
	$(if $(SECOND_SIDE_CONFIGS),$(call SIDE_LANE,$(SECOND_SIDE_AFTER),$(SECOND_SIDE_CORES),$(SECOND_SIDE_CONFIGS)) &) \
	wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; \
	  test "$$(cat build/$$name.signoff.status)" = 0 || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# whole-circuit decks for the drawn first integrator, generated from the benches' own
decks: venv
	$(PYTHON) scripts/drawn_decks.py build/drawn

# post-layout sweep: every whole-circuit deck at every corner on the drawn first
# integrator at the converged setting (doc/postlayout.rst). It is not part of CI; about three
# hours on eight cores of the machine measured.
SWEEP_CONFIG := postlayout/modulator_postlayout.toml
postlayout: venv rtl model layout decks
	$(SIGNOFF) run -j $(CORES) $(SWEEP_CONFIG) > build/postlayout.signoff.log 2>&1; \
	status=$$?; cat build/postlayout.signoff.log; \
	$(PYTHON) scripts/bench_minutes.py build/signoff/modulator_postlayout; exit $$status

check: test signoff

# datasheet curves from the last whole sign-off runs of both configurations, layout
# pictures from a fresh build. The model sweeps take a few minutes.
plots: venv layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements-plot.txt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/modulator doc/model_spectrum_6dbfs.png
	$(PYTHON) scripts/plot_decimated_spectrum.py build/signoff/modulator doc/decimated_spectrum_r64.png
	$(PYTHON) scripts/plot_sndr_level.py build/signoff/modulator doc/model_sndr_vs_level.png
	$(PYTHON) scripts/plot_density.py build/signoff/modulator doc/ones_density_vs_dc.png
	$(PYTHON) scripts/plot_loop_gain.py build/signoff/integrator1 doc/ota1_loop_gain.png
	$(PYTHON) scripts/plot_injection.py build/signoff/integrator1 doc/injection_deviation.png
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout doc

clean:
	rm -rf build
