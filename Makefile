# Mufar build

PYTHON_BASE ?= python3.11
PDK_ROOT ?= /opt/pdk
VENV := .venv
PY := $(VENV)/bin/python
CELLS := mufar_fa28_1 mufar_rmux4_1 mufar_faserf_1
BUILD := build
CORNERS := typ_1p20V_25C slow_1p08V_125C

# kit cells that check the characteriser against the kit's Liberty
KITREF_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_mux2_1

# kit cells of the benches: the input driver and the cells of the kit's own adder
BENCH_CELLS := sg13g2_buf_1 sg13g2_nor2_1 sg13g2_a21oi_1

# The kit's 7 x 7 index with its midpoints and two more small loads, because signoff's
# check between grid points finds the kit's own index too coarse for kind models.
KITREF_SLEWS := 0.0186,0.0576,0.0966,0.1353,0.174,0.2517,0.3294,0.4851,0.6408,0.9519,1.263,1.8852,2.5074
KITREF_LOADS := 0.001,0.003,0.006,0.0122,0.0234,0.0312,0.039,0.0519,0.0648,0.0864,0.108,0.144,0.18,0.24,0.3

.PHONY: all test env rules cells template views lef extract characterise lib kitref block block-carry block-baseline block-picture kit-adder study schematic-study step-study walk-study grid-study signoff pending unit cell review clean

all: env cells template views extract lib kitref block block-baseline block-picture study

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
	signoff extract signoff/mufar.toml $(CELLS) $(KITREF_CELLS) $(BENCH_CELLS)

# Liberty of the drawn cells at both corners, into build/lib
# Both corners run even when one fails, so that each corner's failing cells are named.
characterise: extract
	@failed=""; for corner in $(CORNERS); do \
	  $(PY) -m mufar.characterise --config signoff/mufar.toml --functions cells/functions.toml \
	    --corner $$corner --out $(BUILD)/lib/mufar_$$corner.lib $(CELLS) || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "characterisation failed at:$$failed"; exit 1; fi
	$(PY) -m mufar.characterise.outliers --functions cells/functions.toml $(CORNERS:%=$(BUILD)/lib/mufar_%.lib)

# committed Liberty and the specify blocks of the Verilog models, from those just built
lib: characterise
	mkdir -p lib
	cp $(BUILD)/lib/mufar_typ_1p20V_25C.lib $(BUILD)/lib/mufar_slow_1p08V_125C.lib lib/
	$(PY) -m mufar.specify lib/mufar_typ_1p20V_25C.lib $(CELLS:%=cells/%.v)

# the characteriser on kit cells, judged against the kit's own Liberty
kitref: extract
	@for corner in $(CORNERS); do \
	  $(PY) -m mufar.characterise --config signoff/kitref.toml --functions tech/kitref_functions.toml \
	    --corner $$corner --out $(BUILD)/kitref/kitref_$$corner.lib \
	    --slews $(KITREF_SLEWS) --loads $(KITREF_LOADS) $(KITREF_CELLS) || exit 1; \
	done
	signoff run signoff/kitref.toml

# demo block and its kit-only baseline through the flow on 2 cores or more
FLOW_HOME ?= /opt/orfs/flow
KIT_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
KIT_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
NPROC := $(shell nproc)

# Run the flow with a clean MAKEFLAGS, because this make's --trace and jobs
# options would reach the flow's own make. A short TMPDIR avoids the hang of
# Yosys's abc where TERM is unset and TMPDIR is long.
define flow
	rm -rf $(BUILD)/$(1)
	mkdir -p $(BUILD)/$(1)
	@echo "flow $(1), log in $(BUILD)/$(1)/flow.log"
	MAKEFLAGS= MAKELEVEL= TMPDIR=/tmp make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/$(2) \
	  MUFAR_ROOT=$(CURDIR) MUFAR_CELLS="$(CELLS)" WORK_HOME=$(CURDIR)/$(BUILD)/$(1)/flow \
	  NUM_CORES=$(NPROC) > $(BUILD)/$(1)/flow.log 2>&1 \
	  || { tail -40 $(BUILD)/$(1)/flow.log; exit 1; }
	cp $(BUILD)/$(1)/flow/results/ihp-sg13g2/$(3)/base/6_final.* $(BUILD)/$(1)/
endef

# antenna check of a routed block, with the ratios of the nets named
define antennas
	BLOCK_DIR=$(BUILD)/$(1) BLOCK_ANTENNA_NETS="$(2)" \
	  openroad -exit -no_init -no_splash block/antennas.tcl > $(BUILD)/$(1)/antennas.txt
	grep "ANT-000[12]" $(BUILD)/$(1)/antennas.txt
endef

# adders of the Mufar block's carry chain, each timed CI to CO
BLOCK_CHAIN := bit_0 bit_1 bit_2 bit_3

# The slow Liberty is at 125 C, which is not the slowest ss point of these adders, so
# their slow stage is scaled by their bench's worst ss point, which signoff writes.
BLOCK_BENCH_CARRY := mufar_fa28_1=fa28.carry_ps mufar_faserf_1=faserf.carry_ps
BLOCK_VALUES := $(BUILD)/signoff/mufar/spec/values.csv

# area, utilisation and carry-chain delay of a routed block at both corners
# Each corner's figures are counted again from the LEF sizes and Liberty tables. A block
# called with Mufar Liberty files holds Mufar cells, so it also gets their LEF files.
define figure_check
	$(PY) -m mufar.blockfigures $(BUILD)/$(1)/figures_$(2).txt --odb $(BUILD)/$(1)/6_final.odb \
	  --lef $(KIT_LEF) $(if $(3),$(CELLS:%=$(BUILD)/lef/%.lef)) --lib $(KIT_LIB)/sg13g2_stdcell_$(2).lib $(3) \
	  $(if $(4),--chain $(4)) $(if $(5),--bench-carry $(5))
endef

define figures
	BLOCK_DIR=$(BUILD)/$(1) BLOCK_CORNER=typ_1p20V_25C BLOCK_LIBS="$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib $(2)" \
	  openroad -exit -no_init -no_splash block/figures.tcl > $(BUILD)/$(1)/figures_typ_1p20V_25C.txt
	$(call figure_check,$(1),typ_1p20V_25C,$(2),$(4),)
	BLOCK_DIR=$(BUILD)/$(1) BLOCK_CORNER=slow_1p08V_125C BLOCK_LIBS="$(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib $(3)" \
	  openroad -exit -no_init -no_splash block/figures.tcl > $(BUILD)/$(1)/figures_slow_1p08V_125C.txt
	$(call figure_check,$(1),slow_1p08V_125C,$(3),$(4),$(5))
endef

block: cells lef
	$(call flow,block,config.mk,mufar_block)
	$(PY) -m mufar.masters --odb $(BUILD)/block/6_final.odb --netlist block/mufar_block.v --cells $(CELLS)
	$(call antennas,block,{carry\[2\]} {sel\[4\]})
	$(call figures,block,lib/mufar_typ_1p20V_25C.lib,lib/mufar_slow_1p08V_125C.lib,$(BLOCK_CHAIN),$(BLOCK_BENCH_CARRY))

# the block's slow carry with the bench figures that signoff wrote; make test runs it after signoff
block-carry:
	$(call figure_check,block,slow_1p08V_125C,lib/mufar_slow_1p08V_125C.lib,$(BLOCK_CHAIN),$(BLOCK_BENCH_CARRY)) \
	  --values $(BLOCK_VALUES) --limits signoff/mufar.limits.toml

block-baseline: env
	$(call flow,block-baseline,baseline.mk,kit_block)
	$(call antennas,block-baseline,)
	$(call figures,block-baseline,,,,)

# committed picture of the routed Mufar block
block-picture: block
	$(PY) block/picture.py $(BUILD)/block/6_final.gds --layers $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp \
	  --out doc/block/mufar_block.png

# the kit's own full adder, mapped as the flow maps the kit-only baseline
kit-adder:
	mkdir -p $(BUILD)/kit-adder
	TMPDIR=/tmp FLOW_HOME=$(FLOW_HOME) yosys -c study/kit_adder.tcl > $(BUILD)/kit-adder/yosys.log 2>&1 \
	  || { tail -20 $(BUILD)/kit-adder/yosys.log; exit 1; }
	grep -E "^ +[0-9]+ +[0-9.]+ +sg13g2_|Chip area" $(BUILD)/kit-adder/yosys.log

# the drawn adders against the kit's adder at both corners and four temperatures; not in CI
STUDY_BENCHES := fa28 faserf kit

study: extract lef
	$(PY) -m mufar.bench study --out $(BUILD)/study --table doc/study/comparison_table.rst $(STUDY_BENCHES)

# the thesis adders and their variants at schematic level, one ngspice thread a run; not in CI
SCHEMATIC_WORKERS ?= 3

schematic-study: extract
	$(PY) -m mufar.bench schematic --workers $(SCHEMATIC_WORKERS) --out $(BUILD)/schematic \
	  --results tests/cases/schematic/study.json --table doc/study/cells_table.rst

# studies behind the characteriser's step rule, walk and step lengths; each takes up to an hour, not in CI
STUDY_CASES := tests/cases/characterise

step-study: extract
	$(PY) -m mufar.characterise.convergence rules --out $(STUDY_CASES)/step_study.json --work $(BUILD)/convergence

walk-study: extract
	$(PY) -m mufar.characterise.convergence walks --out $(STUDY_CASES)/walk_study.json --work $(BUILD)/walks

grid-study: extract
	$(PY) -m mufar.characterise.convergence grid --corners slow_1p08V_125C --out $(STUDY_CASES)/grid_study.json \
	  --work $(BUILD)/grid

cell: env
	$(PY) cells/$(CELL).py --out $(BUILD)/gds/$(CELL).gds
	$(PY) -m mufar.template $(BUILD)/gds/$(CELL).gds
	$(PY) -m mufar.lef $(BUILD)/gds/$(CELL).gds --out $(BUILD)/lef/$(CELL).lef
	signoff extract signoff/mufar.toml $(CELL)

signoff: cells lef characterise block
	signoff run signoff/mufar.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit: env
	$(PY) -m pytest -v

test: cells template lef extract characterise kitref block signoff block-carry pending unit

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
