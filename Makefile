# Vilma build

PYTHON ?= python3.11
VENV := .venv
HDL21_VENV := .venv-hdl21
PY := $(VENV)/bin/python
HDL21_PY := $(HDL21_VENV)/bin/python
SPEC ?= specs/c_band.toml
LIMITS := signoff/vector_modulator.limits.toml

.PHONY: all venv sizing netlists update-netlists layouts check-layouts test signoff clean

all: sizing netlists layouts

# Create the two virtual environments
venv: $(VENV)/.done $(HDL21_VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

$(HDL21_VENV)/.done: generators/requirements.txt
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_PY) -m pip install --quiet --upgrade pip
	$(HDL21_PY) -m pip install --quiet -r generators/requirements.txt
	touch $@

# Size every cell and print its budgets per corner
sizing: build/sizing/polyphase.json build/sizing/gilbert_vga.json build/sizing/output.json build/sizing/bias.json build/sizing/matching.json build/sizing/vector_modulator.json

build/sizing/polyphase.json: $(VENV)/.done $(SPEC) $(LIMITS) netlist/gilbert_vga_input.json vilma/sizing/polyphase.py vilma/kit.py vilma/spec.py
	$(PY) -m vilma.sizing.polyphase --spec $(SPEC) --limits $(LIMITS) --vga-input netlist/gilbert_vga_input.json --output $@

build/sizing/gilbert_vga.json: build/sizing/polyphase.json vilma/sizing/vga.py vilma/simulate.py
	$(PY) -m vilma.sizing.vga --spec $(SPEC) --limits $(LIMITS) --polyphase build/sizing/polyphase.json --output $@

build/sizing/output.json: build/sizing/gilbert_vga.json $(LIMITS) vilma/sizing/output.py vilma/sizing/modulator.py vilma/sizing/devices.py vilma/sizing/vga.py vilma/simulate.py
	$(PY) -m vilma.sizing.output --limits $(LIMITS) --vga build/sizing/gilbert_vga.json --output $@

build/sizing/bias.json: build/sizing/gilbert_vga.json vilma/sizing/bias.py vilma/sizing/output.py vilma/sizing/devices.py vilma/simulate.py
	$(PY) -m vilma.sizing.bias --limits $(LIMITS) --vga build/sizing/gilbert_vga.json --output $@

# Predict the modulator's mismatch from every cell, with each source's part
build/sizing/matching.json: build/sizing/polyphase.json build/sizing/gilbert_vga.json build/sizing/bias.json $(SPEC) $(LIMITS) vilma/sizing/matching.py vilma/sizing/vga.py vilma/sizing/bias.py vilma/sizing/polyphase.py vilma/simulate.py
	$(PY) -m vilma.sizing.matching --spec $(SPEC) --limits $(LIMITS) --polyphase build/sizing/polyphase.json --vga build/sizing/gilbert_vga.json --bias build/sizing/bias.json --output $@

# Print the top-level S21 per corner and the predicted table of the 16 states
MODULATOR_RECORDS := build/sizing/polyphase.json build/sizing/gilbert_vga.json build/sizing/output.json build/sizing/bias.json build/sizing/matching.json
build/sizing/vector_modulator.json: $(MODULATOR_RECORDS) $(SPEC) $(LIMITS) vilma/sizing/modulator.py vilma/sizing/output.py vilma/sizing/vga.py vilma/sizing/bias.py vilma/sizing/polyphase.py vilma/simulate.py
	$(PY) -m vilma.sizing.modulator --spec $(SPEC) --limits $(LIMITS) --polyphase build/sizing/polyphase.json --vga build/sizing/gilbert_vga.json --output-record build/sizing/output.json --bias build/sizing/bias.json --output $@

# Generate the schematic netlists and the VGA's input admittance; sign-off compares them with the committed ones
netlists: build/netlist/polyphase.spice build/netlist/gilbert_vga.spice build/netlist/gilbert_vga_input.json build/netlist/bias.spice build/netlist/control.spice build/netlist/output.spice build/netlist/vector_modulator.spice

build/netlist/polyphase.spice: $(HDL21_VENV)/.done build/sizing/polyphase.json generators/polyphase.py generators/netlisting.py
	$(HDL21_PY) generators/polyphase.py --record build/sizing/polyphase.json --output $@

build/netlist/gilbert_vga.spice: $(HDL21_VENV)/.done build/sizing/gilbert_vga.json generators/gilbert_vga.py generators/netlisting.py
	$(HDL21_PY) generators/gilbert_vga.py --record build/sizing/gilbert_vga.json --output $@

build/netlist/gilbert_vga_input.json: build/netlist/gilbert_vga.spice build/sizing/gilbert_vga.json vilma/sizing/vga_input.py vilma/simulate.py
	$(PY) -m vilma.sizing.vga_input --netlist build/netlist/gilbert_vga.spice --record build/sizing/gilbert_vga.json --output $@

build/netlist/bias.spice build/netlist/control.spice: build/netlist/%.spice: $(HDL21_VENV)/.done build/sizing/bias.json generators/bias_control.py generators/netlisting.py
	$(HDL21_PY) generators/bias_control.py --record build/sizing/bias.json --cell $* --output $@

build/netlist/output.spice: $(HDL21_VENV)/.done build/sizing/output.json generators/output.py generators/bias_control.py generators/netlisting.py
	$(HDL21_PY) generators/output.py --record build/sizing/output.json --output $@

# Join the generated cell netlists at the top level
CELL_NETLISTS := build/netlist/polyphase.spice build/netlist/gilbert_vga.spice build/netlist/bias.spice build/netlist/control.spice build/netlist/output.spice
build/netlist/vector_modulator.spice: $(HDL21_VENV)/.done $(CELL_NETLISTS) generators/vector_modulator.py generators/netlisting.py
	$(HDL21_PY) generators/vector_modulator.py --netlists build/netlist --output $@

# Copy the generated netlists over the committed ones
update-netlists: netlists
	cp build/netlist/polyphase.spice netlist/polyphase.spice
	cp build/netlist/gilbert_vga.spice netlist/gilbert_vga.spice
	cp build/netlist/gilbert_vga_input.json netlist/gilbert_vga_input.json
	cp build/netlist/bias.spice netlist/bias.spice
	cp build/netlist/control.spice netlist/control.spice
	cp build/netlist/output.spice netlist/output.spice
	cp build/netlist/vector_modulator.spice netlist/vector_modulator.spice

# Draw the layouts
layouts: build/gds/polyphase.gds build/gds/gilbert_vga.gds build/gds/bias.gds build/gds/control.gds build/gds/output.gds build/gds/vector_modulator.gds

build/gds/polyphase.gds: $(VENV)/.done build/sizing/polyphase.json layout/polyphase.py layout/draw.py
	$(PY) layout/polyphase.py --record build/sizing/polyphase.json --output $@

build/gds/gilbert_vga.gds: $(VENV)/.done build/sizing/gilbert_vga.json layout/gilbert_vga.py layout/draw.py
	$(PY) layout/gilbert_vga.py --record build/sizing/gilbert_vga.json --output $@

build/gds/output.gds: $(VENV)/.done build/sizing/output.json layout/output.py layout/rows.py layout/draw.py
	$(PY) layout/output.py --record build/sizing/output.json --output $@

build/gds/bias.gds build/gds/control.gds: build/gds/%.gds: $(VENV)/.done build/netlist/%.spice layout/%.json layout/rows.py layout/draw.py
	$(PY) layout/rows.py --netlist build/netlist/$*.spice --cell $* --plan layout/$*.json --output $@

# Place the five cells and join them in the top level
CELL_LAYOUTS := build/gds/polyphase.gds build/gds/gilbert_vga.gds build/gds/bias.gds build/gds/control.gds build/gds/output.gds
build/gds/vector_modulator.gds: $(VENV)/.done $(CELL_LAYOUTS) layout/vector_modulator.py layout/draw.py
	$(PY) layout/vector_modulator.py --cells build/gds --output $@

# Check every layout's Vmim cuts, and the VGA's substrate rings against its sizing record
check-layouts: layouts
	$(PY) layout/check.py --gds build/gds/polyphase.gds
	$(PY) layout/check.py --gds build/gds/gilbert_vga.gds --record build/sizing/gilbert_vga.json
	$(PY) layout/check.py --gds build/gds/bias.gds
	$(PY) layout/check.py --gds build/gds/control.gds
	$(PY) layout/check.py --gds build/gds/output.gds
	$(PY) layout/check.py --gds build/gds/vector_modulator.gds --shields i_p,i_n,q_p,q_n

# Run the tests
test: $(VENV)/.done $(HDL21_VENV)/.done
	$(PY) -m pytest -q tests

# Run the sign-off on what is built
signoff: all
	signoff run signoff/vector_modulator.toml

clean:
	rm -rf build
