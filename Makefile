# Dahtex: benches, tests and sign-off
PYTHON ?= python3
CORNER ?= tt
STAMP := build/.setup

.PHONY: all setup test unit signoff loop osc behavioural pending clean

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

osc: setup
	$(PYTHON) bench/osc.py --corner $(CORNER)

behavioural: setup
	$(PYTHON) bench/loop.py --behavioural --corner $(CORNER)

clean:
	rm -rf build
