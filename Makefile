# stophop
PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CORNER ?= tt

.PHONY: setup loop vco pfd step test pytest signoff pending clean

$(BIN)/activate: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --no-cache-dir -r requirements.txt
	touch $@

setup: $(BIN)/activate

loop: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/loop.py --corner $(CORNER) --dir build/hand/loop-$(CORNER)

vco: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/vco.py --corner $(CORNER) --dir build/hand/vco-$(CORNER)

pfd: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/pfd.py --corner $(CORNER) --dir build/hand/pfd-$(CORNER)

# pulsed 3.0 to 3.1 GHz step on transistors, about an hour at one corner
step: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/step.py --corner $(CORNER) --dir build/hand/step-$(CORNER)

pytest: setup
	$(BIN)/python -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

signoff: setup
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/stophop.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
