PYTHON ?= python3.11
VENV := .venv
VENV_HDL := .venv-hdl
MICQO := $(VENV)/bin/python -m micqo
REBUILT := build/rebuilt
CORNERS := typ,fast,slow

.PHONY: venv venv-hdl tables design model netlist views layout extract check test bench winner signoff demo clean

venv: $(VENV)/.done venv-hdl

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# ihp-hdl21 pins older versions of its dependencies, so the Hdl21 generators run in an environment of their own
venv-hdl: $(VENV_HDL)/.done

$(VENV_HDL)/.done: hdl/requirements.txt
	$(PYTHON) -m venv $(VENV_HDL)
	$(VENV_HDL)/bin/pip install -q -r hdl/requirements.txt
	touch $@

# COMMITTED VIEWS
tables: venv
	$(MICQO) characterise --out models/kit_tables.json

design: venv
	$(MICQO) size specs/qvco_c_band.toml --objective area

model: venv
	$(MICQO) model

netlist: venv
	$(MICQO) netlist qvco --corners $(CORNERS)

# SCHEMATIC BENCHES, outside signoff: figures by corner and the sized design against its benches
bench: netlist
	$(MICQO) bench qvco --short

winner: netlist
	$(MICQO) winner qvco

# REBUILT VIEWS, compared with the committed ones by signoff
views: venv
	$(MICQO) characterise --out $(REBUILT)/models/kit_tables.json
	$(MICQO) size specs/qvco_c_band.toml --objective area --out $(REBUILT)/designs/qvco.json
	$(MICQO) --design $(REBUILT)/designs/qvco.json model --out $(REBUILT)/models/coils.spice
	$(MICQO) --design $(REBUILT)/designs/qvco.json netlist qvco --out $(REBUILT)/netlists \
		--bench $(REBUILT)/models/qvco_bench.spice

# LAYOUT
layout: venv
	$(MICQO) layout qvco

extract: layout
	$(MICQO) extract qvco

check: layout
	$(MICQO) check qvco

test: check netlist
	$(VENV)/bin/python -m pytest -q tests

signoff: views extract netlist
	signoff run signoff/qvco.toml

demo: venv design model netlist views extract
	$(MICQO) signoff qvco

clean:
	rm -rf build
