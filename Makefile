# isotap: build every view of the row cells, then sign off.
#   make        build GDS and LEF of every cell and the proof block into build/, then signoff run
#   make lef    build, then refresh the committed LEF views in lef/
#   make checks the own checks: tie-off (extracted netlists), template and tie contacts (GDS),
#               leakage agreement, and the routed block's tie contacts and database
#   make liberty  characterise every cell at both corners (char/, ngspice) into build/lib/
#   make lib    build, characterise, then refresh the committed Liberty files in lib/
#   make study  the leakage study (study/, ngspice) into build/study/; make leakage-table
#               refreshes its committed report docs/leakage-table.md and .csv
#   make leakage-check  every leakage entry of the committed Liberty against the study
#   make midpoints  probe: the committed tables between grid points against ngspice
#   make block  the proof block (block/, OpenROAD): placed and routed database, DEF and GDS
#               in build/block/; make block-sta reports its paths at both corners
#   make test   pytest, the own checks, then signoff run on every configuration;
#               fails on SIGNOFF FAIL/ERROR
# One run folder per cell under build/run/, so `make -j` workers never share one.

SHELL   := /bin/bash
CELLS   := tap fill1 inv_1 tiehi tielo buf_2 biasend
CONFIGS := signoff/isotap.toml
PYTHON  ?= python3
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := $(CELLS:%=build/gds/%.gds) build/gds/bias_array.gds
BUILTLEF := $(CELLS:%=build/lef/%.lef) build/lef/isotap_site.lef
# What Magic prints, and goes on, when a layout script is wrong
MAGIC_ERRORS := Error parsing|Unrecognized layer|invalid command name|can't read|wrong \# args|Unknown

# Corners of the locked specification (signoff/isotap.limits.toml), by name; the characteriser
# reads their voltages, temperatures and Liberty file names from that file.
CORNERS := tt ss_hot
CHAR_JOBS ?= 2
EXTRACTED := $(CELLS:%=build/extracted/%.spice) build/extracted/bias_array.spice
LIBS := lib/isotap_tt_1p20V_25C.lib lib/isotap_ss_1p08V_125C.lib
BLOCK   := build/block/isotap_block
CHARDAT := $(foreach c,$(CORNERS),$(CELLS:%=build/char/$(c)/%.dat))

.PHONY: all views lef extract tieoff template-check checks test signoff check-env clean liberty lib chardat \
	study leakage-table leakage-check midpoints block block-gds block-sta tie-contacts tie-contacts-block \
	routed-db-check
.DELETE_ON_ERROR:

all: views block signoff

views: check-env $(GDS) $(BUILTLEF)

check-env:
	@test -n "$(PDK_ROOT)" -a -f "$(MAGICRC)" || { echo "PDK_ROOT: kit magicrc not found ($(MAGICRC))" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "magic: not on PATH" >&2; exit 1; }

# One Magic layout script, run in its own folder build/run/NAME: $(1) NAME, $(2) the views it
# must write (gds, lef), $(3) more environment. Magic exits 0 after a Tcl error, so its log is
# searched too; the views are written under temporary names and only a complete set is moved
# into build/.
define magic_run
@rm -rf build/run/$(1) $(foreach v,$(2),build/$(v)/$(1).$(v)) && mkdir -p build/run/$(1)/out $(foreach v,$(2),build/$(v))
@cd build/run/$(1) && $(3) ISOTAP_OUT=$(CURDIR)/build/run/$(1)/out timeout 300 magic -dnull -noconsole \
    -rcfile $(MAGICRC) $(CURDIR)/cells/$(1)/$(1).tcl </dev/null >magic.log 2>&1; \
  rc=$$?; if [ $$rc -ne 0 ] $(foreach v,$(2),|| [ ! -s out/$(1).$(v) ]) || grep -q -E "$(MAGIC_ERRORS)" magic.log; then \
    grep -E "$(MAGIC_ERRORS)|^isotap layout" magic.log | head -20 >&2; \
    echo "cells/$(1)/$(1).tcl: magic run failed (exit $$rc), see build/run/$(1)/magic.log" >&2; exit 1; fi
@$(foreach v,$(2),mv build/run/$(1)/out/$(1).$(v) build/$(v)/$(1).$(v) &&) echo "built $(1) ($(foreach v,$(2),build/$(v)/$(1).$(v)))"
endef

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef &: cells/$$*/$$*.tcl cells/$$*/$$*.spice $(wildcard cells/*.tcl) template/isotap.tcl
	$(call magic_run,$*,gds lef)

# bias_array: the row cells' GDS as built, abutted in one row (row = false in signoff)
build/gds/bias_array.gds: cells/bias_array/bias_array.tcl cells/bias_array/bias_array.spice cells/common.tcl \
		$(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)
	$(call magic_run,bias_array,gds,ISOTAP_GDS=$(CURDIR)/build/gds ISOTAP_LEF=$(CURDIR)/build/lef)

# A cell folder without its schematic stops the build with the file's name.
cells/%.spice:
	@echo "$@: schematic missing" >&2; exit 1

build/lef/isotap_site.lef: template/site_lef.tcl template/isotap.tcl
	@mkdir -p build/lef
	tclsh template/site_lef.tcl $@

# The netlists signoff itself simulates; old ones go first, so a failed match leaves none.
extract: views $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(foreach c,$(CELLS),cells/$(c)/$(c).spice) cells/bias_array/bias_array.spice
	@rm -f $(EXTRACTED)
	signoff extract $(CONFIGS) $(CELLS) bias_array

# Characterisation (architecture section 5): one ngspice job a cell and corner, each in its
# own run folder build/char/run/CORNER/CELL; CHAR_JOBS workers.
build/char/%.dat: char/char.tcl char/cells.tcl char/corners.tcl \
		signoff/isotap.limits.toml build/extracted/$$(notdir $$*).spice
	@mkdir -p $(dir $@)
	tclsh char/char.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) $@

chardat: $(CHARDAT)

liberty: views
	$(MAKE) --no-print-directory -j$(CHAR_JOBS) chardat
	@$(foreach c,$(CORNERS),tclsh char/liberty.tcl $(c) build/lib build/char/$(c) &&) true

lib: liberty
	cp build/lib/*.lib lib/

# Probe, not part of make test: the committed tables between grid points against ngspice
# (char/midpoints.tcl; report in docs/char-midpoints.md). Exit 3: it ran and some points miss.
midpoints: extract
	tclsh char/midpoints.tcl -j $(CHAR_JOBS) build/midpoints/report
	cp build/midpoints/report/char-midpoints.md docs/char-midpoints.md

# Tie-off check (architecture section 6): row cells as extracted; the array, whose wells
# the tap and biasends tie, also for every body on its rail.
tieoff: extract
	$(PYTHON) checks/tieoff.py $(CELLS:%=build/extracted/%.spice)
	$(PYTHON) checks/tieoff.py --tied build/extracted/bias_array.spice

# Template check of every row cell's GDS against template/isotap.tcl
template-check: views
	$(PYTHON) checks/template_cells.py $(CELLS:%=build/gds/%.gds)

# Leakage study (architecture section 6): the independent run that the agreement check
# holds every Liberty leakage entry against
study: build/study/leakage.csv

build/study/leakage.csv: study/leakage.tcl char/corners.tcl signoff/isotap.limits.toml $(EXTRACTED) \
		$(foreach c,$(CELLS),cells/$(c)/$(c).v)
	tclsh study/leakage.tcl build/study $(CELLS)

leakage-table: study
	cp build/study/leakage.csv docs/leakage-table.csv
	cp build/study/leakage-table.md docs/leakage-table.md

leakage-check: study
	$(PYTHON) checks/leakage_agreement.py --study build/study/leakage.csv --pending signoff/pending \
		--verilog-dir cells $(LIBS)

# Tie contact check (design review R13): each tie of tap and biasend reaches its rail through
# Conts of its own, read from the GDS (signoff extract drops ntap1/ptap1): the cells, the array,
# and (tie-contacts-block) every tap and biasend instance of the routed block
tie-contacts: views
	$(PYTHON) checks/tie_contacts.py --expect-ties tap,biasend --cell $(GDS)
	$(PYTHON) checks/tie_contacts.py --expect-ties tap,biasend --block build/gds/bias_array.gds --top bias_array

tie-contacts-block: $(BLOCK).gds
	$(PYTHON) checks/tie_contacts.py --expect-ties tap,biasend --block $(BLOCK).gds --top isotap_block

# The proof block (architecture section 8). The flow reads the committed LEF and tt Liberty,
# as a user would; its GDS is streamed with each cell's GDS as built. The flow fails on a Tcl
# error (openroad exits 0 after one: the closing line is looked for) and on any violation
# left by the detailed router.
block: $(BLOCK).gds

$(BLOCK).odb $(BLOCK).def $(BLOCK).v &: block/flow.tcl block/isotap_block.v template/isotap.tcl \
		lef/isotap_site.lef $(CELLS:%=lef/%.lef) lib/isotap_tt_1p20V_25C.lib
	@rm -f $(BLOCK).odb $(BLOCK).def $(BLOCK).v build/block/drt.rpt && mkdir -p build/block
	@cd build/block && openroad -no_init -exit $(CURDIR)/block/flow.tcl >flow.log 2>&1; \
	  rc=$$?; if [ $$rc -ne 0 ] || ! grep -q "^block/flow.tcl: wrote" flow.log; then \
	    grep -E "ERROR|Error|block/flow.tcl" flow.log | head -20 >&2; \
	    echo "block/flow.tcl failed (exit $$rc), see build/block/flow.log" >&2; rm -f $(BLOCK).odb; exit 1; fi
	@test -f build/block/drt.rpt && ! test -s build/block/drt.rpt || \
	  { echo "block: detailed routing left violations, see build/block/drt.rpt" >&2; rm -f $(BLOCK).odb; exit 1; }
	@echo "built $(BLOCK).odb ($$(grep "^COMPONENTS" $(BLOCK).def))"

$(BLOCK).gds: $(BLOCK).def block/stream.py $(CELLS:%=build/gds/%.gds)
	$(MAKE) --no-print-directory block-gds

# Streams again from the routed DEF, e.g. after a cell's GDS changed (the tap faults)
block-gds: views
	$(PYTHON) block/stream.py $(BLOCK).def $(BLOCK).gds \
		--lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/isotap_site.lef \
		$(CELLS:%=lef/%.lef) --cells $(CELLS:%=build/gds/%.gds)

# Routed-database check (design review R1, R2, R14): every row master placed, VDD, VSS and BIAS
# each one net through metal alone, no cell farther from a tie than tap_distance. openroad exits
# 0 after a Tcl error: the closing "db_dump: wrote" line is looked for.
BLOCK_DB := build/block-db
routed-db-check: $(BLOCK).odb
	@rm -rf $(BLOCK_DB) && mkdir -p $(BLOCK_DB)
	@DB_IN=$(BLOCK).odb DUMP_OUT=$(BLOCK_DB)/isotap_block.dump \
	  openroad -no_init -exit block/db_dump.tcl >$(BLOCK_DB)/db_dump.log 2>&1; \
	  rc=$$?; if [ $$rc -ne 0 ] || ! grep -q "^db_dump: wrote" $(BLOCK_DB)/db_dump.log; then \
	    tail -20 $(BLOCK_DB)/db_dump.log >&2; echo "block/db_dump.tcl failed (exit $$rc), see $(BLOCK_DB)/db_dump.log" >&2; exit 1; fi
	$(PYTHON) checks/routed_db.py $(BLOCK_DB)/isotap_block.dump --masters $(CELLS)

checks: tieoff template-check leakage-check tie-contacts tie-contacts-block routed-db-check

lef: views
	cp $(BUILTLEF) lef/

signoff: views block
	scripts/signoff_verdict.sh $(CONFIGS)

test: views liberty block
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory checks
	scripts/signoff_verdict.sh $(CONFIGS)

clean:
	rm -rf build

# Static timing of the proof block (architecture section 8): OpenRCX wires (the kit's typical
# rules), OpenSTA at both corners, docs/block-sta.md. openroad and sta exit 0 after a Tcl
# error: the closing DONE line is looked for.
BLOCK_STA := build/block-sta
block-sta: $(BLOCK).odb $(BLOCK).v
	@rm -rf $(BLOCK_STA) && mkdir -p $(BLOCK_STA)
	@DB_IN=$(BLOCK).odb SPEF_OUT=$(BLOCK_STA)/isotap_block.spef \
	  openroad -no_init -exit block/rcx.tcl >$(BLOCK_STA)/rcx.log 2>&1; \
	  rc=$$?; if [ $$rc -ne 0 ] || ! grep -q "^block/rcx.tcl: DONE" $(BLOCK_STA)/rcx.log; then \
	    tail -20 $(BLOCK_STA)/rcx.log >&2; echo "block/rcx.tcl failed (exit $$rc), see $(BLOCK_STA)/rcx.log" >&2; exit 1; fi
	@VERILOG_IN=$(BLOCK).v SPEF_IN=$(BLOCK_STA)/isotap_block.spef STA_OUT=$(BLOCK_STA) \
	  sta -no_init -no_splash -exit block/sta.tcl >$(BLOCK_STA)/sta.log 2>&1; \
	  rc=$$?; if [ $$rc -ne 0 ] || ! grep -q "^block/sta.tcl: DONE" $(BLOCK_STA)/sta.log; then \
	    tail -20 $(BLOCK_STA)/sta.log >&2; echo "block/sta.tcl failed (exit $$rc), see $(BLOCK_STA)/sta.log" >&2; exit 1; fi
	$(PYTHON) block/sta_report.py $(BLOCK_STA) docs/block-sta.md
