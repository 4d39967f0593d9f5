PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF_CONFIG := signoff/xband_source.toml

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all run test venv size render layout check-layout pytest study signoff clean

all: run

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/installed

size: venv
	$(VENV)/bin/tuttle size

render: size
	$(VENV)/bin/tuttle render

layout: venv
	$(PY) -m tuttle.layout.generate

check-layout: layout
	$(PY) -m tuttle.layout.checks build/gds/doubler_core.gds

# main job: size the default specification, render the cells and check them in ngspice
run: render
	$(VENV)/bin/tuttle check

pytest: venv
	$(PY) -m pytest -q

# accuracy study: fails when fewer points than the bar agree within 1.5 dB
study: venv
	$(VENV)/bin/tuttle study tests/cases/sweep30.csv

signoff: layout
	signoff run $(SIGNOFF_CONFIG)

test: pytest check-layout study signoff

clean:
	rm -rf build
