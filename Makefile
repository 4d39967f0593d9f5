PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF_CONFIG := signoff/xband_source.toml

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all run test venv render layout check-layout pytest signoff clean

all: run

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/installed

render: venv
	$(PY) -m tuttle.netlist

layout: venv
	$(PY) -m tuttle.layout.generate

check-layout: layout
	$(PY) -m tuttle.layout.checks build/gds/doubler_core.gds

# main job: render the core, simulate its testbench at the typical corner
run: render
	signoff sim $(SIGNOFF_CONFIG) core_tran --schematic --corner tt

pytest: venv
	$(PY) -m pytest -q

signoff: layout
	signoff run $(SIGNOFF_CONFIG)

test: pytest check-layout signoff

clean:
	rm -rf build
