# Mufar build

PYTHON_BASE ?= python3.11
PDK_ROOT ?= /opt/pdk
VENV := .venv
PY := $(VENV)/bin/python
CELLS := mufar_fa28_1 mufar_rmux4_1
BUILD := build

.PHONY: all test env rules cells template views lef extract signoff pending unit cell review clean

all: env cells template views extract

env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# rule and row table, read out of the kit
rules: env
	$(PY) -m mufar.rules --write tech/sg13g2_rules.toml

# layout of every drawn cell; lef/ holds the committed copies that sign-off compares
cells: env
	@for cell in $(CELLS); do \
	  echo "layout $$cell"; \
	  $(PY) cells/$$cell.py --out $(BUILD)/gds/$$cell.gds || exit 1; \
	done

# rails, NWell and pin widths of every drawn cell against the row table
template: cells
	$(PY) -m mufar.template $(CELLS:%=$(BUILD)/gds/%.gds)

views: lef

lef: cells
	@for cell in $(CELLS); do \
	  echo "lef $$cell"; \
	  $(PY) -m mufar.lef $(BUILD)/gds/$$cell.gds --out $(BUILD)/lef/$$cell.lef || exit 1; \
	done

extract: cells
	signoff extract signoff/mufar.toml $(CELLS)

cell: env
	$(PY) cells/$(CELL).py --out $(BUILD)/gds/$(CELL).gds
	$(PY) -m mufar.template $(BUILD)/gds/$(CELL).gds
	$(PY) -m mufar.lef $(BUILD)/gds/$(CELL).gds --out $(BUILD)/lef/$(CELL).lef
	signoff extract signoff/mufar.toml $(CELL)

signoff: cells lef
	signoff run signoff/mufar.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit: env
	$(PY) -m pytest -v

test: cells template lef signoff pending unit

# second-review cases, one ngspice run each
review:
	mkdir -p $(BUILD)/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/review/
	@for deck in pass_node pmos_fall pin_energy; do \
	  echo "review $$deck"; \
	  (cd $(BUILD)/review && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/tests/cases/review/$$deck.cir > $$deck.out 2>&1) || exit 1; \
	  grep -q "$$deck done" $(BUILD)/review/$$deck.out || { echo "$$deck did not finish"; exit 1; }; \
	  grep "=" $(BUILD)/review/$$deck.out | grep -v "^ *\*" | grep -i "_5ns\|v(\|e_pin\|e_drv"; \
	done

clean:
	rm -rf $(BUILD)
