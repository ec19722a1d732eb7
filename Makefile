# Dahtex: benches, tests and sign-off
PYTHON ?= python3
CORNER ?= tt
STAMP := build/.setup

.PHONY: all setup test unit signoff loop loop-runs model swap osc pump behavioural logic reset sweep trim plots pending wires ramp crossings flow clean supply tone

all: setup

# Python packages that the benches and the model import
setup: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/dahtex.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# The test command: unit tests, then the whole sign-off, then what stays open
test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/dahtex.toml
	@$(MAKE) --no-print-directory pending

# The whole loop on transistors, 80 cycles from a 200 ps lead, at tt, ss and ff side by side
# (3 ngspice runs, about 40 minutes), then its record doc/loop.md
loop: setup
	$(PYTHON) doc/loop_record.py

# The sign-off's loop bench at one corner: the settling run, then ten cycles on transistors
loop-runs: setup
	$(PYTHON) bench/loop.py --corner $(CORNER)

# Block runs, .noise and the ring's kicks at one corner, then the model's rows
model: setup
	$(PYTHON) bench/model.py --corner $(CORNER)

# The settling run alone, with its comparison to the model
swap: setup
	$(PYTHON) bench/loop.py --settling --corner $(CORNER)

osc: setup
	$(PYTHON) bench/osc.py --corner $(CORNER)

# Every path from VDD to the output with the ring's regulator, the regulator's noise, and the headroom of
# the ring's supply path, at one corner (about 1 CPU minute, two ngspice runs at once), printed and kept
# in build/supply-CORNER.txt
supply: setup
	$(PYTHON) bench/supply.py --corner $(CORNER) --with-baseline --curve --out build/supply-$(CORNER).txt

# Two 10 mV tones on VDD, the whole loop on transistors from lock against a clean run, at one
# corner (two ngspice runs at once), its row written into doc/tone.md
tone: setup
	$(PYTHON) bench/tone.py --corner $(CORNER) --record doc/tone.md

# 30 mismatch seeds of the PFD, pump and filter at the lock offsets
pump: setup
	$(PYTHON) bench/pump.py --corner $(CORNER)

# Every corner bench at 0.15 and 0.30 fF of wire load, then doc/margins.md
wires: setup
	$(PYTHON) bench/wires.py

# Each block's shortest bench at the crossings that the corners leave out, then doc/crossings.md
crossings: setup
	$(PYTHON) bench/crossings.py

# The logic through the stock OpenROAD flow, then its timing at the slow and fast corners
flow: setup
	$(PYTHON) flow/run.py

# Calibrate at one temperature end and ramp to the other while locked, every corner, then doc/ramp.md
ramp: setup
	$(PYTHON) -m model.ramp

behavioural: setup
	$(PYTHON) bench/loop.py --behavioural --corner $(CORNER)

# The logic's cocotb bench around the model, and its Icarus reset test
logic: setup
	$(PYTHON) bench/logic/run.py

reset: setup
	$(PYTHON) bench/reset/run.py

# Bandwidth and peaking over loop gain and passives +-20% at N = 20, 25 and 28
sweep: setup
	$(PYTHON) -m model.sweep

# The pump-code trim K's reset value, from the pump and ladder results at tt in model/params.py
trim: setup
	$(PYTHON) -m model.trim

# Plots for the datasheet, from a finished sign-off run (RUNS is its spec folder)
RUNS ?= build/signoff/dahtex/spec
plots: setup
	$(PYTHON) doc/plots.py --osc tt=$(RUNS)/osc/tt/command.log --osc ss=$(RUNS)/osc/ss/command.log \
		--osc ff=$(RUNS)/osc/ff/command.log --loop $(RUNS)/loop/tt --model $(RUNS)/model/tt

clean:
	rm -rf build
