PYTHON ?= python3.11
VENV := .venv
MICQO := $(VENV)/bin/python -m micqo
REBUILT := build/rebuilt

.PHONY: venv tables design model netlist views layout extract check test signoff demo clean

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# COMMITTED VIEWS
tables: venv
	$(MICQO) characterise --out models/kit_tables.json

design: venv
	$(MICQO) size specs/qvco_c_band.toml --objective area

model: venv
	$(MICQO) model

netlist: venv
	$(MICQO) netlist qvco

# REBUILT VIEWS, compared with the committed ones by signoff
views: venv
	$(MICQO) characterise --out $(REBUILT)/models/kit_tables.json
	$(MICQO) size specs/qvco_c_band.toml --objective area --out $(REBUILT)/designs/qvco.json
	$(MICQO) --design $(REBUILT)/designs/qvco.json model --out $(REBUILT)/models/coils.spice
	$(MICQO) --design $(REBUILT)/designs/qvco.json netlist qvco --out $(REBUILT)/netlists

# LAYOUT
layout: venv
	$(MICQO) layout qvco

extract: layout
	$(MICQO) extract qvco

check: layout
	$(MICQO) check qvco

test: check
	$(VENV)/bin/python -m pytest -q tests

signoff: views extract
	signoff run signoff/qvco.toml

demo: venv design model netlist views extract
	$(MICQO) signoff qvco

clean:
	rm -rf build
