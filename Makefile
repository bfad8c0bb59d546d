# ==========================================================================
# Makefile   Build, characterise, route and sign off isotap
# ==========================================================================

SHELL     := /bin/bash
CONFIGS   := signoff/isotap.toml
CORNERS   := tt ss_hot
CHAR_JOBS ?= 2
BLOCK     := build/block/isotap_block
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
PY_READY  := $(VENV)/ready
MAGICRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TECH_LEF   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

.PHONY: all help views lef extract liberty lib chardat study diode-study leakage-table midpoints \
	block block-gds block-sta checks tieoff template-check leakage-check decap-estimate \
	diode-order tie-contacts tie-contacts-block routed-db-check signoff test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views liberty study block signoff

help:
	@echo "make                 every view signoff judges (GDS, LEF, Liberty, study table, block), then signoff"
	@echo "make test            make's views, pytest, the own checks, then signoff; fails on FAIL or ERROR"
	@echo "make views           GDS and LEF of every cell into build/gds, build/lef"
	@echo "make lef             refresh the committed LEF views in lef/"
	@echo "make liberty         characterise every cell at both corners into build/lib (CHAR_JOBS workers)"
	@echo "make lib             refresh the committed Liberty files in lib/"
	@echo "make study           the leakage study and the diode study into build/study"
	@echo "make diode-study     the antenna diodes' reverse currents and their fit into build/study"
	@echo "make leakage-table   refresh doc/leakage-table.md, .csv, -decap.csv, -kit.csv and doc/diode-table.*"
	@echo "make block           place and route the proof block into build/block"
	@echo "make block-sta       the proof block's paths at both corners into doc/block-sta.md"
	@echo "make midpoints       probe the Liberty tables between grid points (not in make test)"
	@echo "make decap-estimate  the study's decap capacitance against Cox x gate area"
	@echo "make diode-order     the antenna cells' leakage order against their perimeter"
	@echo "make checks          the own checks on the built views"
	@echo "make signoff         signoff run on every configuration; the verdict is the last line"
	@echo "make clean           remove build/"

# --- Environment -----------------------------------------------------------
# Check the tools, kit, template and cell list while the Makefile is read, so that a fault
# stops every goal but help and clean with one line naming it, before anything is built.
ifneq ($(filter-out help clean,$(or $(MAKECMDGOALS),all)),)
# Tools and kit
ifeq ($(shell command -v tclsh),)
$(error tclsh is not on PATH: the template, the cell list and the characteriser run in it)
endif
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit)
endif
ifeq ($(wildcard $(MAGICRC)),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit: $(MAGICRC) not found)
endif
# Template on the kit grid
TEMPLATE_FAULT := $(shell tclsh template/grid.tcl 2>&1)
ifneq ($(TEMPLATE_FAULT),)
$(error $(TEMPLATE_FAULT))
endif
# Row cells
CELLS := $(shell tclsh <<<'source cells/library.tcl; puts [join $$library_cells]' 2>/dev/null)
ifeq ($(CELLS),)
$(error cells/library.tcl: no list of row cells (library_cells) could be read)
endif
endif

# --- Views -----------------------------------------------------------------
GDS       := $(CELLS:%=build/gds/%.gds) build/gds/bias_array.gds
BUILTLEF  := $(CELLS:%=build/lef/%.lef) build/lef/isotap_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice) build/extracted/bias_array.spice
LIBS      := lib/isotap_tt_1p20V_25C.lib lib/isotap_ss_1p08V_125C.lib
CHARDAT   := $(foreach c,$(CORNERS),$(CELLS:%=build/char/$(c)/%.dat))
FRAME     := $(filter-out cells/library.tcl,$(wildcard cells/*.tcl)) template/isotap.tcl \
	template/grid.tcl scripts/magic_run.sh

# Cell views
views: $(GDS) $(BUILTLEF)

# Run each cell's Magic in its own folder build/run/CELL, so that `make -j` workers never
# share one.
build/gds/%.gds build/lef/%.lef &: cells/$$*/$$*.tcl cells/$$*/$$*.spice $(FRAME)
	@scripts/magic_run.sh $* gds lef

# Abutted row of every cell
build/gds/bias_array.gds: cells/bias_array/bias_array.tcl cells/bias_array/bias_array.spice \
		cells/library.tcl $(FRAME) $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)
	@ISOTAP_GDS=$(CURDIR)/build/gds ISOTAP_LEF=$(CURDIR)/build/lef scripts/magic_run.sh bias_array gds

# Missing schematic
cells/%.spice:
	@echo "$@: schematic missing" >&2; exit 1

# Site
build/lef/isotap_site.lef: template/site_lef.tcl template/isotap.tcl
	@mkdir -p build/lef
	tclsh template/site_lef.tcl $@

# Committed LEF
lef: views
	cp $(BUILTLEF) lef/

# Extracted netlists
extract: views $(EXTRACTED)

# Remove the old netlists first, so that a failed match leaves none.
$(EXTRACTED) &: $(GDS) $(foreach c,$(CELLS),cells/$(c)/$(c).spice) cells/bias_array/bias_array.spice
	@rm -f $(EXTRACTED)
	signoff extract $(CONFIGS) $(CELLS) bias_array

# --- Characterisation ------------------------------------------------------
# One ngspice job per cell and corner
build/char/%.dat: char/char.tcl char/cells.tcl char/corners.tcl char/states.tcl cells/library.tcl \
		signoff/isotap.limits.toml build/extracted/$$(notdir $$*).spice
	@mkdir -p $(dir $@)
	tclsh char/char.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) $@

chardat: $(CHARDAT)

# Both corners' Liberty. Extract before the sub-make: under `make -j`, a sub-make that
# extracted too would delete the netlists that another job was reading.
liberty: extract
	$(MAKE) --no-print-directory -j$(CHAR_JOBS) chardat
	@$(foreach c,$(CORNERS),tclsh char/liberty.tcl $(c) build/lib build/char/$(c) &&) true

# Committed Liberty
lib: liberty
	cp build/lib/*.lib lib/

# Grid probe, exit 3 on misses
midpoints: extract
	tclsh char/midpoints.tcl -j $(CHAR_JOBS) build/midpoints/report
	cp build/midpoints/report/char-midpoints.md doc/char-midpoints.md

# --- Leakage study ---------------------------------------------------------
study: build/study/leakage.csv build/study/decap.csv build/study/kit.csv diode-study

# The kit comparison reads the committed Liberty and LEF views.
build/study/leakage.csv build/study/decap.csv build/study/kit.csv &: study/leakage.tcl study/files.tcl \
		char/corners.tcl char/states.tcl char/netlist.tcl char/libread.tcl signoff/isotap.limits.toml \
		cells/library.tcl $(EXTRACTED) $(LIBS) $(CELLS:%=lef/%.lef) \
		$(foreach c,$(CELLS),cells/$(c)/$(c).v)
	tclsh study/leakage.tcl build/study $(CELLS)

# --- Diode study -----------------------------------------------------------
ANTENNA := $(filter ant_%,$(CELLS))
DIODES  := build/study/diodes.csv build/study/diodes-fit.csv build/study/diode-table.md

diode-study: $(DIODES)

$(DIODES) &: study/diodes.tcl study/files.tcl char/corners.tcl char/netlist.tcl char/spice.tcl \
		signoff/isotap.limits.toml $(ANTENNA:%=build/extracted/%.spice)
	@mkdir -p build/study
	tclsh study/diodes.tcl build/study $(ANTENNA)

# Committed tables
leakage-table: study
	cp build/study/leakage.csv doc/leakage-table.csv
	cp build/study/leakage-table.md doc/leakage-table.md
	cp build/study/decap.csv doc/leakage-table-decap.csv
	cp build/study/kit.csv doc/leakage-table-kit.csv
	cp build/study/diodes.csv doc/diode-table.csv
	cp build/study/diodes-fit.csv doc/diode-table-fit.csv
	cp build/study/diode-table.md doc/diode-table.md

# --- Python for the checks and tests ---------------------------------------
# Make the environment under build/: Debian's python refuses pip (PEP 668). It sees the
# system's packages, so KLayout's own klayout module is used where there is one.
$(PY_READY): requirements.txt
	@rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -c "import klayout.db" 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check klayout==0.30.8
	@touch $@

# --- Own checks ------------------------------------------------------------
# One OpenROAD or OpenSTA Tcl run: $(1) environment and command, $(2) script, $(3) log, $(4) the
# script's closing line. Both tools exit 0 after a Tcl error, so the closing line is looked for,
# and the tool's last error line names the cause.
define tool_run
$(1) $(strip $(2)) >$(3) 2>&1; rc=$$?; \
  if [ $$rc -ne 0 ] || ! grep -q "^$(4)" $(3); then \
    cause=$$(grep -E "^($(strip $(2)): |Error|\[ERROR)" $(3) | tail -n 1); \
    [ $$rc -eq 0 ] && end="ended without its closing line" || end="stopped with exit $$rc"; \
    echo "$${cause:-$(strip $(2)): $$end} (log: $(3))" >&2; exit 1; fi
endef

# Tie-off
tieoff: extract | $(PY_READY)
	$(PYTHON) checks/tieoff.py $(CELLS:%=build/extracted/%.spice)
	$(PYTHON) checks/tieoff.py --tied build/extracted/bias_array.spice

# Template bands
template-check: views | $(PY_READY)
	$(PYTHON) checks/template_cells.py $(CELLS:%=build/gds/%.gds)

# Leakage agreement
leakage-check: study | $(PY_READY)
	$(PYTHON) checks/leakage_agreement.py --study build/study/leakage.csv --pending signoff/pending \
		--verilog-dir cells $(LIBS)

# Decap capacitance against Cox x gate area
decap-estimate: study views | $(PY_READY)
	$(PYTHON) checks/decap_estimate.py --study build/study/decap.csv --gds-dir build/gds

# Read the ties from the GDS: signoff extract drops ntap1 and ptap1. The antenna cells tie
# their own diodes' well and substrate.
comma := ,
space := $(subst ,, )
TIED  := tap,biasend,$(subst $(space),$(comma),$(ANTENNA))
tie-contacts: views | $(PY_READY)
	$(PYTHON) checks/tie_contacts.py --expect-ties $(TIED) --cell $(GDS)
	$(PYTHON) checks/tie_contacts.py --expect-ties $(TIED) --block build/gds/bias_array.gds --top bias_array

# Tie contacts in the block
tie-contacts-block: $(BLOCK).gds | $(PY_READY)
	$(PYTHON) checks/tie_contacts.py --expect-ties $(TIED) --block $(BLOCK).gds --top isotap_block

# Routed supply nets
BLOCK_DB := build/block-db
routed-db-check: $(BLOCK).odb | $(PY_READY)
	@rm -rf $(BLOCK_DB) && mkdir -p $(BLOCK_DB)
	@$(call tool_run,DB_IN=$(BLOCK).odb DUMP_OUT=$(BLOCK_DB)/isotap_block.dump openroad -no_init -exit,\
		block/db_dump.tcl,$(BLOCK_DB)/db_dump.log,db_dump: wrote)
	$(PYTHON) checks/routed_db.py $(BLOCK_DB)/isotap_block.dump

# Antenna cells' leakage order: dpantenna lies at the gmin floor at tt, so only dantenna is judged.
diode-order: diode-study | $(PY_READY)
	$(PYTHON) checks/diode_order.py --study build/study/diodes.csv --fit build/study/diodes-fit.csv \
		--diode dantenna

checks: tieoff template-check leakage-check decap-estimate diode-order tie-contacts \
	tie-contacts-block routed-db-check

# --- Proof block -----------------------------------------------------------
block: $(BLOCK).gds

# Place and route from the committed LEF and tt Liberty, as a user would. The flow moves its
# outputs into place only after its router-violation check; an interrupted run's temporary
# files are removed.

$(BLOCK).odb $(BLOCK).def $(BLOCK).v &: block/flow.tcl block/isotap_block.v template/isotap.tcl \
		cells/library.tcl lef/isotap_site.lef $(CELLS:%=lef/%.lef) lib/isotap_tt_1p20V_25C.lib
	@rm -rf build/block && mkdir -p build/block
	@trap 'rm -f build/block/*.tmp' EXIT; \
	  $(call tool_run,openroad -no_init -exit,block/flow.tcl,build/block/flow.log,block/flow.tcl: wrote)
	@echo "built $(BLOCK).odb ($$(grep "^COMPONENTS" $(BLOCK).def))"

# Block GDS
$(BLOCK).gds: $(BLOCK).def block/stream.py $(CELLS:%=build/gds/%.gds) | $(PY_READY)
	$(MAKE) --no-print-directory block-gds

# Stream again from the routed DEF
block-gds: views | $(PY_READY)
	$(PYTHON) block/stream.py $(BLOCK).def $(BLOCK).gds --lef $(TECH_LEF) lef/isotap_site.lef \
		$(CELLS:%=lef/%.lef) --cells $(CELLS:%=build/gds/%.gds)

# Block timing
BLOCK_STA := build/block-sta
block-sta: $(BLOCK).odb $(BLOCK).v | $(PY_READY)
	@rm -rf $(BLOCK_STA) && mkdir -p $(BLOCK_STA)
	@$(call tool_run,DB_IN=$(BLOCK).odb SPEF_OUT=$(BLOCK_STA)/isotap_block.spef openroad -no_init -exit,\
		block/rcx.tcl,$(BLOCK_STA)/rcx.log,block/rcx.tcl: DONE)
	@$(call tool_run,VERILOG_IN=$(BLOCK).v SPEF_IN=$(BLOCK_STA)/isotap_block.spef STA_OUT=$(BLOCK_STA) \
		sta -no_init -no_splash -exit,block/sta.tcl,$(BLOCK_STA)/sta.log,block/sta.tcl: DONE)
	$(PYTHON) block/sta_report.py $(BLOCK_STA) doc/block-sta.md

# --- Sign-off --------------------------------------------------------------
# Verdict
signoff: views liberty study block
	scripts/signoff_verdict.sh $(CONFIGS)

# Tests, checks, verdict
test: views liberty study block | $(PY_READY)
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory checks
	scripts/signoff_verdict.sh $(CONFIGS)

clean:
	rm -rf build
