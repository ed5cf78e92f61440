# weirpipe
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

# the kit's Python, which has the klayout module (gdstk comes from PyPI)
KIT_PYTHON = @test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: point it at the kit's Python, which has the klayout module"; exit 1; }

.PHONY: setup pipeline test unit signoff sim sizing layout cosim plots crossings crossing-runs logic logic-reset \
        tester-cases read-memory-corners model-bench model-linearity model-pedestal-map model-plot flow flow-plot datasheet clean FORCE

setup:
	$(KIT_PYTHON)
	@for tool in ngspice signoff $(PYTHON) $(PYTHON_EXE) patch iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "missing: $$tool"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "$(PYTHON_EXE) has no klayout module"; exit 1; }
	@$(PYTHON_EXE) -c "import gdstk" 2>/dev/null || $(PYTHON_EXE) -m pip install -q gdstk
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@echo "tools and kit found"

pipeline: cosim
	signoff sim signoff/weirpipe.toml pipeline --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff: layout cosim
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || echo "none"; echo
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner while designing: make sim BENCH=read_loop CORNER=ff_hot
sim: cosim
	signoff sim signoff/weirpipe.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the supply and temperature ranges
# make crossings, or make -j2 crossings for two runs at once
CROSSINGS := ss_cold_high ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES := edges write_loop read_loop settling
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(bench)-$(corner))) \
                 pipeline-ss_cold_high pipeline-ff_hot_low
CROSSING_LOGS := $(CROSSING_RUNS:%=build/crossings/%.log)

# A run that misses a row or cannot run still leaves its log, and -k lets the others finish.
crossings:
	@$(MAKE) --no-print-directory -k crossing-runs

crossing-runs: $(CROSSING_LOGS)

$(CROSSING_LOGS): build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	@signoff sim crossings/weirpipe.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
	  -j 1 --out build/crossings/$* > $@ 2>&1; status=$$?; \
	  grep -h -e '^row ' -e 'SIGNOFF' $@ | sed 's|^|$*: |'; exit $$status

FORCE:

# the read memory at the two corners that CI leaves out, one run folder each
read-memory-corners: layout
	@mkdir -p build; status=0; for corner in ff_hot sf_cold; do \
	  signoff sim signoff/weirpipe.toml read_memory --corner $$corner -j 1 --out build/read-memory-$$corner \
	    > build/read-memory-$$corner.log 2>&1 || status=1; \
	  grep -h -e '^row ' build/read-memory-$$corner.log || status=1; done; exit $$status

# the sequencer as the pipeline deck's d_cosim loads it
cosim: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# sequencer benches in Icarus, built in build/logic around the channel model
IVERILOG ?= iverilog
VVP ?= vvp
CHANNEL_MODEL ?= model/weirpipe.sv
LOGIC_BUILD := build/logic

# The logic benches take the model's committed parameters at tt (model/weirpipe_params.svh), so
# they need no transistor run and give the same records on every machine.
MODEL_PARAMS ?= model/weirpipe_params.svh
LOGIC_MODEL := -DWEIRPIPE_PARAMS=\"$(CURDIR)/$(MODEL_PARAMS)\" $(CHANNEL_MODEL)

logic:
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -I tb -o $(LOGIC_BUILD)/logic_tb.vvp tb/logic_tb.sv rtl/sequencer.sv $(LOGIC_MODEL)
	$(VVP) -n $(LOGIC_BUILD)/logic_tb.vvp

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $(LOGIC_BUILD)/reset_tb.vvp tb/reset_tb.sv rtl/sequencer.sv
	$(VVP) -n $(LOGIC_BUILD)/reset_tb.vvp

# test-mode records for tests/test_tester.py, committed in tests/cases
tester-cases:
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -I tb -o $(LOGIC_BUILD)/tester_cases_tb.vvp tb/tester_cases_tb.sv rtl/sequencer.sv $(LOGIC_MODEL)
	$(VVP) -n $(LOGIC_BUILD)/tester_cases_tb.vvp +cases=tests/cases +params=$(MODEL_PARAMS)

sizing:
	$(PYTHON) sizing/cv_table.py
	$(PYTHON) sizing/gmid_table.py > /dev/null
	$(PYTHON) sizing/delay_table.py > /dev/null

# the drawn row, then Magic's extraction of it with XMj's second diffusion put back (layout/junctions.py),
# which is the netlist that signoff/cell_row.toml simulates
layout:
	$(KIT_PYTHON)
	$(PYTHON_EXE) layout/cell_row.py
	signoff extract signoff/cell_row.toml cell_row --to build/magic -D junctions=
	$(PYTHON) layout/junctions.py build/magic/cell_row.spice build/extracted/cell_row.junctions.spice

RENDER = KLAYOUT_HOME=build/klayout KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz

plots: layout
	@mkdir -p build/klayout
	$(RENDER) -rd gds=build/gds/cell_row.gds -rd png=doc/cell_row.png -rd width=2400 -r layout/render.py

# model records: each corner's parameters come from a model bench run at that corner
# make model-bench CORNER=ff_hot, then make model-linearity model-pedestal-map model-plot
model-bench: layout
	signoff sim signoff/weirpipe.toml model --corner $(CORNER) -j 1 --out build/sim-model-$(CORNER)

model-linearity:
	$(PYTHON) model/records.py linearity

model-pedestal-map:
	$(PYTHON) model/records.py pedestal-map

model-plot: model-pedestal-map
	$(PYTHON) model/plot_pedestal.py $(CORNER)

# the sequencer through the stock OpenROAD flow into build/flow, then its slack and route violations
flow:
	flow/flow.sh

# the routed sequencer from the last make flow, rendered to doc/sequencer.png
flow-plot:
	@mkdir -p build/klayout
	$(RENDER) -rd gds=build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds -rd png=doc/sequencer.png \
	  -rd width=700 -r layout/render.py

# the datasheet's electrical table and curves from a finished run of signoff/weirpipe.toml
# make datasheet RUN="commit 1234567, make test on a clean clone"
RUN_DIR ?= build/signoff/weirpipe
datasheet:
	@test -n "$(RUN)" || { echo "name the run that made $(RUN_DIR): make datasheet RUN=..."; exit 1; }
	$(PYTHON) doc/datasheet_figures.py table $(RUN_DIR) "$(RUN)" --out doc/electrical.rst
	$(PYTHON) doc/datasheet_figures.py inl $(RUN_DIR) "$(RUN)" --out doc/inl.png
	$(PYTHON) doc/datasheet_figures.py transient $(RUN_DIR) "$(RUN)" --corner fs_hot --out doc/read_transient.png

clean:
	rm -rf build
