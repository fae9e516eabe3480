# stophop
PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CORNER ?= tt

.PHONY: setup loop loop-transistors vco bank pfd pfd-lock pump model logic flow step pushing-sweep divider-split edge-noise spur outbuf test pytest signoff pending clean layout layout-png

$(BIN)/activate: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --no-cache-dir -r requirements.txt
	touch $@

setup: $(BIN)/activate

loop: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/loop.py --corner $(CORNER) --dir build/hand/loop-$(CORNER)

# settling runs and the rate steps up and back on the whole transistor loop, about an hour at one corner
loop-transistors: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/loop_transistors.py --corner $(CORNER) --dir build/hand/loop-transistors-$(CORNER)

vco: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/vco.py --corner $(CORNER) --dir build/hand/vco-$(CORNER)

bank: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/bank.py --corner $(CORNER) --dir build/hand/bank-$(CORNER)

pfd: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/pfd.py --corner $(CORNER) --dir build/hand/pfd-$(CORNER)

spur: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/spur.py --corner $(CORNER) --dir build/hand/spur-$(CORNER)

outbuf: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/outbuf.py --corner $(CORNER) --dir build/hand/outbuf-$(CORNER)

pfd-lock: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/pfd_lock.py --corner $(CORNER) --dir build/hand/pfd-lock-$(CORNER)

pump: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/pump.py --corner $(CORNER) --dir build/hand/pump-$(CORNER)

model: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/model.py --corner $(CORNER) --dir build/hand/model-$(CORNER)

logic: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/logic.py --dir build/hand/logic

# the control logic through the OpenROAD flow at both library corners, work and reports in build/flow
flow: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/flow.py --dir build/flow

# transient pushing sweep, 0.1 to 10 MHz, hours at one corner
pushing-sweep: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/pushing_sweep.py --corner $(CORNER) --dir build/hand/pushing-sweep-$(CORNER) --workers 3

# share of the feedback delay's supply slope by block, about ten minutes at one corner
divider-split: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/divider_split.py --corner $(CORNER) --dir build/hand/divider-split-$(CORNER)

# timing noise of each PFD and divider stage, the model bench's edge decks alone, about a minute and a half at one corner
edge-noise: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/edge_noise.py --corner $(CORNER) --dir build/hand/edge-noise-$(CORNER)

# pulsed 3.0 to 3.1 GHz step on transistors, about an hour at one corner
step: setup
	PATH=$(abspath $(BIN)):$$PATH python3 benches/step.py --corner $(CORNER) --dir build/hand/step-$(CORNER)

pytest: setup
	$(BIN)/python -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

# every configuration in signoff/. The crossings and the pump's own run beside
# the main one and print after it. The main run takes 30 jobs at once, because
# signoff queues the benches in the row order of the specification's limits
# file, which puts the loop bench, the longest, 26th to 28th: with 16 jobs it
# started 34 to 38 minutes into the clean-clone CI of 4947ae3 and ended the run.
# Every deck of the three waits for one of nine ngspice slots on the machine
# and runs at nice 5, but the loop bench's longest path, which keeps two slots
# of its own and the callers' priority (stophop.bench).
signoff: setup layout
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/crossings.toml > build/crossings.log 2>&1 & crossings=$$!; \
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/chargepump.toml > build/chargepump.log 2>&1 & pump=$$!; \
	status=0; PATH=$(abspath $(BIN)):$$PATH signoff run signoff/stophop.toml -j 30 || status=1; \
	wait $$crossings || status=1; wait $$pump || status=1; \
	cat build/crossings.log build/chargepump.log; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# pytest runs beside the sign-off, whose benches leave a core idle most of the
# time, and prints after it; either failing fails the target
test: setup
	@mkdir -p build
	$(BIN)/python -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests; code=$$?; cat build/pytest.log; \
	if [ $$code -eq 5 ]; then echo "pytest collected no test"; status=1; \
	elif [ $$code -ne 0 ]; then echo "pytest failed ($$code)"; status=1; fi; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# charge pump layout and its extraction for simulation, a few seconds; Magic
# returns 0 after a script error, so its outputs are checked
layout:
	mkdir -p build
	rm -f build/layout/chargepump.gds build/layout/chargepump_flat.spice build/layout/chargepump.merged.spice
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/chargepump.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	@grep "^chargepump:" build/layout.log
	@test -s build/layout/chargepump.gds || (tail -20 build/layout.log; false)
	@test -s build/layout/chargepump_flat.spice || (tail -20 build/layout.log; false)
	$(PYTHON) tools/merge_fingers.py build/layout/chargepump_flat.spice build/layout/chargepump.merged.spice --name chargepump --ground vss --couple-share 0.01

# the pump's picture in doc/, by KLayout's own Python
layout-png: layout
	$${PYTHON_EXE:?needs PYTHON_EXE, a Python with the klayout module} tools/layout_png.py build/layout/chargepump.gds --out doc/chargepump_layout.png
