# Dahtex: benches, tests and sign-off
PYTHON ?= python3
CORNER ?= tt
STAMP := build/.setup

.PHONY: all setup test unit signoff loop swap osc behavioural plots pending clean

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

# Closed loop on transistors at one corner, by hand
loop: setup
	$(PYTHON) bench/loop.py --corner $(CORNER)

# The loop with the pump path (SWAP=pump) or the divider too (SWAP=divider) on transistors
SWAP ?= pump
swap: setup
	$(PYTHON) bench/loop.py --swap $(SWAP) --corner $(CORNER)

osc: setup
	$(PYTHON) bench/osc.py --corner $(CORNER)

behavioural: setup
	$(PYTHON) bench/loop.py --behavioural --corner $(CORNER)

# Plots for the datasheet, from finished runs of the oscillator and loop benches
plots: setup
	$(PYTHON) bench/osc.py --corner $(CORNER) > build/osc-$(CORNER).txt
	$(PYTHON) doc/plots.py --corner $(CORNER) --osc build/osc-$(CORNER).txt --loop build/run/loop/$(CORNER)

clean:
	rm -rf build
