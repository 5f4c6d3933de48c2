# sound-rows build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.SECONDEXPANSION:

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3.11
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
STAGE := $(VENV_PYTHON) -m soundrows.stage
JOBS ?= $(shell nproc)

FLOW_HOME ?= /opt/orfs/flow
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Central cells come first in every stage
CENTRAL_CELLS := sr16_tap_1 sr16_fill_1 sr16_fill_2 sr16_fill_4 sr16_tie_1 sr16_inv_2 sr16_and2_1 sr16_ha_1
CELLS := $(CENTRAL_CELLS)

# Cells with Liberty, in library order; tap and fill cells have none
LIB_CELLS := sr16_tie_1 sr16_inv_2 sr16_and2_1 sr16_ha_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LIBS := $(foreach c,$(CORNERS),build/lib/sr16__$(c).lib)
CHAR_SOURCES := $(wildcard src/soundrows/char/*.py) tech/sr16_char.toml signoff/sr16.limits.toml

view_files = $(foreach c,$(1),build/sch/$(c).spice build/gds/$(c).gds build/lef/$(c).lef)

.PHONY: all venv views views-central characterise block update-views test stage-views stage-qa stage-signoff \
	signoff qa qa-kits studies model-load clean

all: venv views characterise qa

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Views of every cell
views: $(call view_files,$(CELLS))
views-central: $(call view_files,$(CENTRAL_CELLS))

build/gds/%.gds build/lef/%.lef build/mag/%.mag: cells/$$*/$$*.tcl layout/template.tcl layout/build.tcl
	@mkdir -p build/log
	@echo "layout $*"
	@SR16_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/log/$*.magic.log 2>&1 \
		|| { tail -n 20 build/log/$*.magic.log; exit 1; }

# Fail the run when xschem leaves no netlist or one with a missing symbol,
# because xschem itself exits 0 on both
XSCHEM_SETTINGS := set lvs_netlist 1; set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}
XSCHEM_CHECK := set n $$netlist_dir/[xschem get netlist_name]; \
	if {![file exists $$n] || [string match {*IS MISSING*} [read [open $$n]]]} {file delete $$n; exit 1}

build/sch/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p build/sch build/log "$$HOME/.xschem"
	@echo "schematic $*"
	@rm -f $@
	@xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_SETTINGS)' --command '$(XSCHEM_CHECK)' \
		-o build/sch -N $*.spice $< > build/log/$*.xschem.log 2>&1 \
		|| { tail -n 20 build/log/$*.xschem.log; exit 1; }
	test -s $@

# Extracted netlists, which characterisation and signoff both simulate
build/extracted/%.spice: build/gds/%.gds build/sch/%.spice signoff/sr16.toml
	@mkdir -p build/log
	@echo "extract $*"
	@signoff extract signoff/sr16.toml $* > build/log/$*.extract.log 2>&1 \
		|| { tail -n 20 build/log/$*.extract.log; exit 1; }
	test -s $@

# Kit cells that the studies and their tests set beside sr16 cells, extracted the same way
KIT_EXTRACTED := build/extracted/sky130_fd_sc_hd__and2_1.spice build/extracted/sky130_fd_sc_hd__ha_1.spice

$(KIT_EXTRACTED): build/extracted/%.spice: signoff/kitcells.toml
	@mkdir -p build/log
	@echo "extract $*"
	@signoff extract signoff/kitcells.toml $* > build/log/$*.extract.log 2>&1 \
		|| { tail -n 20 build/log/$*.extract.log; exit 1; }
	test -s $@

# The first drawing of sr16_and2_1, rebuilt from its commit with that commit's layout
# procedures and extracted the same way, for the studies that set it beside the cell
AND2_1_FIRST := a1ccf2d
FIRST := build/first

$(FIRST)/sr16_and2_1.spice: signoff/first.toml
	@rm -rf $(FIRST)/src && mkdir -p $(FIRST)/src/build/sch "$$HOME/.xschem"
	@echo "first drawing sr16_and2_1 ($(AND2_1_FIRST))"
	git archive $(AND2_1_FIRST) cells/sr16_and2_1 layout | tar -x -C $(FIRST)/src
	@cd $(FIRST)/src && SR16_CELL=sr16_and2_1 magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > ../magic.log 2>&1 \
		|| { tail -n 20 $(FIRST)/magic.log; exit 1; }
	@xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_SETTINGS)' --command '$(XSCHEM_CHECK)' \
		-o $(FIRST)/src/build/sch -N sr16_and2_1.spice $(FIRST)/src/cells/sr16_and2_1/sr16_and2_1.sch > $(FIRST)/xschem.log 2>&1 \
		|| { tail -n 20 $(FIRST)/xschem.log; exit 1; }
	@signoff extract signoff/first.toml sr16_and2_1 --to $(FIRST) --out $(FIRST)/signoff > $(FIRST)/extract.log 2>&1 \
		|| { tail -n 20 $(FIRST)/extract.log; exit 1; }
	test -s $@

# Liberty at every corner, then models with specify delays from the typical corner
VERILOG_MODELS := $(foreach c,$(CELLS),build/verilog/$(c).v)

characterise: $(LIBS) $(VERILOG_MODELS)

$(LIBS) &: $(foreach c,$(LIB_CELLS),build/extracted/$(c).spice cells/$(c)/$(c).v lef/$(c).lef) $(CHAR_SOURCES)
	$(VENV_PYTHON) -m soundrows.char $(LIB_CELLS)

$(VERILOG_MODELS) &: $(foreach c,$(CELLS),cells/$(c)/$(c).v) build/lib/sr16__tt_025C_1v80.lib src/soundrows/char/specify.py
	$(VENV_PYTHON) -m soundrows.char.specify --lib build/lib/sr16__tt_025C_1v80.lib $(CELLS)

# Routed test block through ORFS on the sr16 platform, timed at every corner
BLOCK := rowtest
BLOCK_WORK := build/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/sr16/$(BLOCK)/base
ORFS := $(MAKE) --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/designs/$(BLOCK)/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(JOBS)
BLOCK_STEPS := ^(Running|\[ERROR)
BLOCK_TABLE := /^Log /{table = $$0 "\n"; keep = 1; next} keep && /^Total/{printf "%s%s\n", table, $$0; keep = 0} \
	keep && /^[0-9]_[0-9a-z_]+ +[0-9]/{table = table $$0 "\n"; next} {keep = 0}

block: $(call view_files,$(CELLS)) $(LIBS)
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	@echo "block $(BLOCK): ORFS on $(JOBS) cores, log in $(BLOCK_WORK)/flow.log"
	@$(ORFS) finish 2>&1 | tee $(BLOCK_WORK)/flow.log | grep --line-buffered -E '$(BLOCK_STEPS)' \
		|| { tail -n 30 $(BLOCK_WORK)/flow.log; exit 1; }
	@awk '$(BLOCK_TABLE)' $(BLOCK_WORK)/flow.log
	@echo "block $(BLOCK): timing at $(CORNERS)"
	@BLOCK_NAME=$(BLOCK) BLOCK_NETLIST=$(BLOCK_RESULTS)/6_final.v BLOCK_SDC=$(BLOCK_RESULTS)/6_final.sdc \
		BLOCK_SPEF=$(BLOCK_RESULTS)/6_final.spef BLOCK_LIBS="$(LIBS)" \
		sta -no_init -no_splash -exit flow/scripts/corners.tcl | tee $(BLOCK_WORK)/timing.txt

# QA kit on sr16, where every finding must be zero
QA := PDK_ROOT=$(PDK_ROOT) $(VENV)/bin/sound-rows qa
QA_KITS := sky130_fd_sc_hd sky130_fd_sc_hdll sg13g2_stdcell

qa: venv $(call view_files,$(CELLS))
	$(QA) templates/sr16.toml

# QA kit on the kit libraries, whose findings are reported as they are: exit 1
# (findings) passes here, exit 2 (an input that can't be read) fails
QA_KIT_SUMMARY := ^qa [a-z0-9_]+:

qa-kit-%: venv
	@mkdir -p build/qa
	@$(QA) templates/$*.toml > build/qa/$*.txt 2>&1; code=$$?; \
		grep -E '$(QA_KIT_SUMMARY)' build/qa/$*.txt; \
		if [ $$code -gt 1 ]; then tail -n 5 build/qa/$*.txt; exit 1; fi

# Committed reports of the kit libraries, each with its run's time and the labelled
# precision sample; python -m soundrows.qa.sample prints a sample to label
qa-kits: venv
	@mkdir -p build/qa reports
	@for lib in $(QA_KITS); do \
		command="sound-rows qa templates/$$lib.toml"; \
		echo "qa-kits: $$command"; \
		PDK_ROOT=$(PDK_ROOT) /usr/bin/time -v -o build/qa/$$lib.time $(VENV)/bin/sound-rows qa templates/$$lib.toml > build/qa/$$lib.txt 2>&1; \
		code=$$?; [ $$code -le 1 ] || { tail -n 5 build/qa/$$lib.txt; exit 1; }; \
		$(VENV_PYTHON) -m soundrows.qa.summary build/qa/$$lib/findings.json build/qa/$$lib.time \
			--command "/usr/bin/time -v $$command" --labels reports/qa-$$lib.labels.toml > build/qa/$$lib.md || exit 1; \
		cp build/qa/$$lib.md reports/qa-$$lib.md; \
		echo "qa-kits: wrote reports/qa-$$lib.md"; \
	done

# Studies, outside make test: each writes its report with the run's command and commit
INV_2_FIRST := f9b0373

studies: venv build/extracted/sr16_inv_2.spice build/extracted/sr16_and2_1.spice lef/sr16_and2_1.lef $(KIT_EXTRACTED) \
		build/extracted/sr16_ha_1.spice lef/sr16_ha_1.lef \
		$(FIRST)/sr16_and2_1.spice
	$(VENV_PYTHON) -m soundrows.sizing
	PDK_ROOT=$(PDK_ROOT) $(VENV_PYTHON) -m soundrows.sizing.kitside --before $(INV_2_FIRST)
	PDK_ROOT=$(PDK_ROOT) $(VENV_PYTHON) -m soundrows.sizing.gdi
	PDK_ROOT=$(PDK_ROOT) $(VENV_PYTHON) -m soundrows.sizing.kitpair --first-commit $(AND2_1_FIRST)
	PDK_ROOT=$(PDK_ROOT) $(VENV_PYTHON) -m soundrows.sizing.ha
	PDK_ROOT=$(PDK_ROOT) $(VENV_PYTHON) -m soundrows.sizing.kitpair_ha

# Copy rebuilt views over the committed ones, after a layout or circuit change
update-views: views characterise
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	cp $(LIBS) lib/
	cp $(VERILOG_MODELS) verilog/

# Test stages, each stopping make test at its first failure
test: venv
	$(STAGE) views -- $(MAKE) --no-print-directory stage-views
	$(STAGE) characterise -- $(MAKE) --no-print-directory characterise
	$(STAGE) pytest -- $(VENV_PYTHON) -m pytest tests
	$(STAGE) block -- $(MAKE) --no-print-directory block
	$(STAGE) other-cells -- $(MAKE) --no-print-directory stage-qa
	$(STAGE) signoff -- $(MAKE) --no-print-directory stage-signoff

stage-views:
	$(MAKE) --no-print-directory -j $(JOBS) views-central $(foreach c,$(LIB_CELLS),build/extracted/$(c).spice) $(KIT_EXTRACTED)

stage-qa: qa $(foreach lib,$(QA_KITS),qa-kit-$(lib))

stage-signoff signoff:
	signoff run signoff/sr16.toml

# Time one load of the kit's models, the floor of every ngspice process
model-load:
	@mkdir -p build/probe
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' benches/model_load.sp > build/probe/model_load.sp
	cd build/probe && for run in 1 2 3; do \
		/usr/bin/time -f "model load: wall %e s, CPU %U s user + %S s system" ngspice -b model_load.sp > model_load.out 2>&1 \
			|| { cat model_load.out; exit 1; }; \
		tail -n 1 model_load.out; \
	done

clean:
	rm -rf build
