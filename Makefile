SHELL := /bin/bash
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/pintrel.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot

.PHONY: setup channel lane model test unit signoff pending plots lane-corners blocks clean

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/stamp

build/channel/backplane.s4p: channel/backplane.sp channel/gen_backplane.py $(VENV)/stamp
	python -m channel.gen_backplane --touchstone

channel: build/channel/backplane.s4p

lane: channel
	signoff sim $(CONFIG) lane --corner tt

model: channel
	signoff sim $(CONFIG) model --corner tt

unit: channel
	python -m unittest discover -s tests -v

signoff: channel
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the layout of the logic is made from the start, beside the sign-off run, whose bench flow waits for it and
# reads it; the unit tests run beside them too, their log printed after it; any of them failing fails the target.
# The sign-off run and the unit tests yield the processor to the flow, because the flow is the longest chain
# and signoff reaches bench flow only after every other row. Four threads, because on a busy machine more
# threads cost the router processor time and gain it nothing.
test: lint channel
	@mkdir -p build
	@status=0; \
	FLOW_THREADS=4 python -m bench.flow > build/flow.log 2>&1 & flow=$$!; \
	nice -n 10 python -m unittest discover -s tests -v > build/unit.log 2>&1 & unit=$$!; \
	nice -n 10 signoff run $(CONFIG) || status=1; \
	if ! wait $$flow; then status=1; cat build/flow.log; echo "the layout of the logic failed"; fi; \
	if wait $$unit; then tail -n 4 build/unit.log; else status=1; cat build/unit.log; echo "unit tests failed"; fi; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# eye, bathtub and training from the last signoff run; make duty-loop draws the duty settling
plots: channel
	python -m channel.plot_loss
	python -m bench.plot_eye
	python -m bench.plot_eye --worst
	python -m model.plot_bathtub
	python -m verif.plot_training

# logic and its benches
RTL := $(addprefix rtl/,tx_pkg.sv prbs.sv precoder.sv ser2to1.sv regs.sv dcc_loop.sv tap_search.sv tx_logic.sv)

.PHONY: lint logic reset reset-taps training-plot
lint:
	verilator --lint-only -Wall -Irtl --top-module tx_logic $(RTL)
	yosys -q -p "read_slang -I rtl $(RTL) --top tx_logic; synth -top tx_logic; check -assert"

logic: channel
	signoff sim $(CONFIG) logic --corner tt

reset: setup
	signoff sim $(CONFIG) reset --corner tt

reset-taps: channel
	python -m verif.reset_taps

training-plot: setup
	python -m verif.plot_training

# tables from the last signoff run
.PHONY: results
results: setup
	python -m bench.results

# longer runs, results recorded in doc/datasheet.rst
lane-corners: channel
	signoff sim $(CONFIG) lane --corner $(CORNERS) --out build/lane_corners

blocks: setup
	signoff sim $(CONFIG) ser16to4 ser4to1 driver return_loss clk_buf --corner $(CORNERS) --out build/blocks

# modes beyond the specification, with results in the datasheet: the transistor lane sending prbs31
# at tt, and the model at 28 Gb/s with its unit pulse from 7 GHz clocks
RATE_28G_CORNERS := tt,ss_hot

.PHONY: lane-prbs31 model-28g
lane-prbs31: channel
	signoff sim $(CONFIG) lane_prbs31 --corner tt --out build/lane_prbs31

model-28g: channel
	signoff sim $(CONFIG) model_28g --corner $(RATE_28G_CORNERS) --out build/model_28g

# block benches at the corners crossed within the specification's ranges, kept out of CI
# by a configuration of their own outside signoff/
CROSSED := crossed/pintrel_crossed.toml

.PHONY: crossed-corners
crossed-corners: setup
	signoff sim $(CROSSED) ser16to4 ser4to1 driver return_loss clk_buf duty -j 2 --out build/crossed

# level ratio over the mismatch seeds, SEED_JOBS seeds at a time with their corners side by side
SEEDS := 1 2 3 4 5 6 7 8
SEED_CORNERS := ss_hot,ss_cold
SEED_JOBS := 2
SEED_RUNS := build/level_ratio_seeds

# duty loop of ck0 on transistors at tt, seed 1, at most DUTY_DECISIONS decisions of 110 ns
DUTY_DECISIONS := 24
DUTY_LOOP_RUNS := build/duty_loop

.PHONY: duty-loop
duty-loop: setup
	signoff sim $(CONFIG) duty_loop --corner tt -D duty_decisions=$(DUTY_DECISIONS) --out $(DUTY_LOOP_RUNS)
	python -m bench.plot_duty_settling $(DUTY_LOOP_RUNS)

.PHONY: level-ratio-seeds
# a seed that fails goes on to the table as a failure, and the generator then fails the target
level-ratio-seeds: channel
	rm -rf $(SEED_RUNS)
	-printf '%s\n' $(SEEDS) | xargs -P $(SEED_JOBS) -I{} signoff sim $(CONFIG) lane_seed --corner $(SEED_CORNERS) -D lane_seed={} -j 2 --out $(SEED_RUNS)/seed{}
	python -m bench.level_ratio_seeds $(SEED_RUNS) --seeds $(SEEDS) --corners $(SEED_CORNERS)

# scaled wire loads against the last signoff run, one signoff sim call a bench and corner; a run that fails or
# is missing goes on to the table, and the generator then fails the target
# ser4to1 and duty run two ngspice processes each, so WIRE_LOAD_JOBS stays below the core count
WIRE_LOAD_RUN := build/wire_loads
WIRE_LOAD_JOBS := 6

.PHONY: wire-loads
wire-loads: channel
	rm -rf $(WIRE_LOAD_RUN)
	@mkdir -p $(WIRE_LOAD_RUN)
	python -m bench.wire_loads --runs --scaled $(WIRE_LOAD_RUN) > $(WIRE_LOAD_RUN)/runs.txt
	-xargs -P $(WIRE_LOAD_JOBS) -L 1 bash -c 'mkdir -p "$$(dirname "$$4")"; \
		PINTREL_WIRE_LOAD=$$1 signoff sim $(CONFIG) $$2 --corner $$3 --out "$$4" > "$$4.log" 2>&1' run \
		< $(WIRE_LOAD_RUN)/runs.txt
	python -m bench.wire_loads --scaled $(WIRE_LOAD_RUN)

# the logic through the stock OpenROAD flow in build/flow (made again only when its sources change), its figures
# and the layout plot
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
FLOW_RUN := build/flow

.PHONY: flow layout-plot
flow: setup
	python -m bench.flow --work $(FLOW_RUN)
	$(MAKE) layout-plot

layout-plot:
	$(KLAYOUT_PYTHON) flow/plot_layout.py $(FLOW_RUN)/results/asap7/tx_logic/base/6_final.gds doc/plots/layout_logic.png

clean:
	rm -rf build
