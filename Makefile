# Vilma build

PYTHON ?= python3.11
VENV := .venv
HDL21_VENV := .venv-hdl21
PY := $(VENV)/bin/python
HDL21_PY := $(HDL21_VENV)/bin/python
SPEC ?= specs/c_band.toml
LIMITS := signoff/vector_modulator.limits.toml

.PHONY: all venv sizing netlists update-netlists layouts test signoff clean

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
sizing: build/sizing/polyphase.json

build/sizing/polyphase.json: $(VENV)/.done $(SPEC) $(LIMITS) vilma/sizing/polyphase.py vilma/kit.py vilma/spec.py
	$(PY) -m vilma.sizing.polyphase --spec $(SPEC) --limits $(LIMITS) --output $@

# Generate the schematic netlists; sign-off compares them with the committed ones
netlists: build/netlist/polyphase.spice

build/netlist/polyphase.spice: $(HDL21_VENV)/.done build/sizing/polyphase.json generators/polyphase.py
	$(HDL21_PY) generators/polyphase.py --record build/sizing/polyphase.json --output $@

# Copy the generated netlists over the committed ones
update-netlists: netlists
	cp build/netlist/polyphase.spice netlist/polyphase.spice

# Draw the layouts
layouts: build/gds/polyphase.gds

build/gds/polyphase.gds: $(VENV)/.done build/sizing/polyphase.json layout/polyphase.py layout/draw.py
	$(PY) layout/polyphase.py --record build/sizing/polyphase.json --output $@

# Run the tests
test: $(VENV)/.done $(HDL21_VENV)/.done
	$(PY) -m pytest -q tests

# Run the sign-off on what is built
signoff: all
	signoff run signoff/vector_modulator.toml

clean:
	rm -rf build
