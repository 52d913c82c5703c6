# ----------------------------------------------------------------------------
# Makefile    builds and tests the uvring cell library
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
KLAYOUT    ?= klayout
KIT        := $(PDK_ROOT)/ihp-sg13g2
TYPICAL    := build/lib/uvring_typ_1p20V_25C.lib
TABLES     := tech/template.csv tech/hardening.csv
SOURCES    := $(wildcard uvring/*.py) $(TABLES)
VENV       := build/venv
PYTEST     := pytest==8.3.4 pytest-xdist==3.6.1
PLOTTING   := matplotlib==3.10.8
BLOCK      := build/block/results/uvring/uvring_block/base

# the library's one cell list is [library] cells of signoff/uvring.toml
CELLS := $(shell $(PYTHON_EXE) -m uvring.library 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(CELLS))
endif

# the locked corners, one Liberty file each
CORNERS := $(shell $(PYTHON_EXE) -c "from uvring import spice; print(' '.join(c['name'] for c in spice.corners()))" 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(CORNERS))
endif
LIBS := $(CORNERS:%=build/lib/uvring_%.lib)
LEFS := build/lef/uvr_site.lef $(CELLS:%=build/lef/%.lef)

# tools that each goal calls, checked before any work starts
TOOLS.gds            := klayout
TOOLS.lef            := klayout
TOOLS.hardening-cell := klayout
TOOLS.extract        := klayout signoff
TOOLS.area-model     := klayout signoff
TOOLS.lib            := klayout signoff ngspice
TOOLS.all            := $(TOOLS.lib)
TOOLS.verilog        := $(TOOLS.lib)
TOOLS.views          := $(TOOLS.lib)
TOOLS.study          := $(TOOLS.lib)
TOOLS.ratio          := $(TOOLS.lib)
TOOLS.seu            := $(TOOLS.lib)
TOOLS.seu-study      := $(TOOLS.lib)
TOOLS.tiled-study    := $(TOOLS.lib)
TOOLS.benches        := $(TOOLS.lib)
TOOLS.block          := $(TOOLS.lib) openroad yosys
TOOLS.picture        := $(TOOLS.block)
TOOLS.sta            := $(TOOLS.block)
TOOLS.hardening      := $(TOOLS.block)
TOOLS.datasheets     := $(TOOLS.block)
TOOLS.test           := $(TOOLS.block) iverilog sta
TOOLS.check          := $(TOOLS.test) magic netgen
GOALS   := $(or $(MAKECMDGOALS),all)
MISSING := $(strip $(foreach tool,$(sort $(foreach goal,$(GOALS),$(TOOLS.$(goal)))),$(if $(shell command -v $(tool) 2>/dev/null),,$(tool))))
ifneq ($(MISSING),)
$(error not installed or not on the PATH: $(MISSING); README section 2 lists the tools)
endif

# the flow's folder, checked before the cells are built for a goal that routes the block
comma := ,
FLOW_PROBLEM = $(if $(FLOW_HOME),$(if $(wildcard $(FLOW_HOME)/Makefile),,no Makefile under FLOW_HOME ($(FLOW_HOME)); FLOW_HOME must name the flow folder of OpenROAD-flow-scripts),FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts$(comma) which holds its Makefile)
ifneq ($(filter block sta picture hardening datasheets views test check,$(GOALS)),)
ifneq ($(FLOW_PROBLEM),)
$(error $(FLOW_PROBLEM))
endif
endif

.PHONY: all gds lef extract lib verilog study ratio seu seu-study tiled-study benches datasheets views block sta picture test area-model hardening hardening-cell check clean kit flow
.DELETE_ON_ERROR:

all: gds lef lib verilog

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2 (such as PDK_ROOT=/opt/pdk)" >&2; exit 1; }
	@test -d "$(KIT)" || { echo "no ihp-sg13g2 under PDK_ROOT ($(PDK_ROOT)); PDK_ROOT must name the folder that holds it" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Layout and abstracts
# ----------------------------------------------------------------------------

gds: $(CELLS:%=build/gds/%.gds)

# The kit's PCell library writes and deletes a fixed file in TMPDIR as it loads,
# so each klayout run gets a folder of its own to keep parallel builds apart.
$(CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/%.cdl $(SOURCES) | kit
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT) -zz -r uvring/build.py -rd cells_to_build=$* -rd out=build/gds

lef: $(LEFS)

# one run writes every abstract, the site's last
$(LEFS) &: $(CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) -m uvring.lef --gds build/gds --out build/lef $(CELLS)

# ----------------------------------------------------------------------------
# Timing views
# ----------------------------------------------------------------------------

# the netlist of each cell with parasitics, which the characteriser simulates
extract: $(CELLS:%=build/extracted/%.spice)

$(CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds cells/%.cdl signoff/uvring.toml
	signoff extract signoff/uvring.toml $*

# one run of the characteriser writes the Liberty of every corner
lib: $(LIBS)

$(LIBS) &: $(CELLS:%=build/extracted/%.spice) $(LEFS) $(SOURCES) $(CELLS:%=cells/%.cdl) signoff/uvring.toml
	$(PYTHON_EXE) -m uvring.characterise --out build/lib $(CELLS)

verilog: $(CELLS:%=build/verilog/%.v)

# every cell has a model: those without devices (fillers and the tap cell) only their rails
$(CELLS:%=build/verilog/%.v): $(TYPICAL) uvring/verilog.py $(CELLS:%=cells/%.cdl)
	$(PYTHON_EXE) -m uvring.verilog --lib $(TYPICAL) --out build/verilog $(CELLS)

# step and parasitics study; the rc extraction is kept apart, as signoff extract writes one file a cell
study: $(TYPICAL)
	$(PYTHON_EXE) -m uvring.characterise --step-study uvr_inv_x8 uvr_clkbuf_x16
	mkdir -p build/characterise/rc
	signoff extract tests/cases/characterise/rc.toml uvr_inv_x1
	cp build/extracted/uvr_inv_x1.spice build/characterise/rc/uvr_inv_x1.spice
	signoff extract signoff/uvring.toml uvr_inv_x1
	$(PYTHON_EXE) -m uvring.characterise --rc-study build/characterise/rc/uvr_inv_x1.spice uvr_inv_x1

# PMOS to NMOS ratio of the clock cells: the sweep on stand-ins, then each bench on the
# extraction and on the nearest kit cell at every corner
ratio: $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)
	$(PYTHON_EXE) -m uvring.ratio
	$(PYTHON_EXE) -m uvring.ratio --extracted build/extracted
	$(PYTHON_EXE) -m uvring.ratio --kit build/extracted

# every form of every device width, tiled against finger-type, drawn, extracted and simulated
# under build/tiled_study, its record doc/tiled_study.csv; a named study, run when the drivers
# or the template change
tiled-study: | kit
	$(PYTHON_EXE) -m uvring.forms

# ----------------------------------------------------------------------------
# Charge injection
# ----------------------------------------------------------------------------

KIT_CELLS := $(shell $(PYTHON_EXE) -m uvring.seu --kit-cells 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(KIT_CELLS))
endif
LOAD_CELL := $(shell $(PYTHON_EXE) -m uvring.seu --load-cell 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(LOAD_CELL))
endif

# the kit's cells beside which the study sets the library's, extracted as the library's are
$(addprefix build/extracted/,$(addsuffix .spice,$(filter sg13g2_%,$(KIT_CELLS)))): build/extracted/%.spice: signoff/uvring.toml
	signoff extract signoff/uvring.toml $*

# the run of every landing: the library's cells at the typical corner, beside the kit's
# figures in the study's committed record
seu: build/seu/seu.csv

build/seu/seu.csv: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/gds/%.gds) build/extracted/$(LOAD_CELL).spice \
                   decks/hardening.drc uvring/seu.py uvring/spice.py doc/charge_injection.csv | kit
	$(PYTHON_EXE) -m uvring.seu

# the named study: the kit's cells beside the library's, and the slow corner too; run when
# what it measures changes, and its record doc/charge_injection.csv committed
seu-study: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/gds/%.gds) $(KIT_CELLS:%=build/extracted/%.spice) | kit
	$(PYTHON_EXE) -m uvring.seu --study

# the sign-off benches of the critical charge of each output, generated from the extraction
benches: $(CELLS:%=build/extracted/%.spice) build/extracted/$(LOAD_CELL).spice
	$(PYTHON_EXE) -m uvring.seu --benches benches

# ----------------------------------------------------------------------------
# Datasheets
# ----------------------------------------------------------------------------

# one page a cell, from the Liberty, the hardening deck's summaries, the charge-injection
# record and the benches, which signoff sim runs
DATASHEETS := $(CELLS:%=build/datasheets/%.rst)

datasheets: $(DATASHEETS)

$(DATASHEETS) &: $(LIBS) $(CELLS:%=build/gds/%.gds) build/hardening/done doc/charge_injection.csv tech/pairs.csv signoff/uvring.toml \
                 $(wildcard benches/*.sp) uvring/datasheet.py $(VENV)/bin/python | kit
	$(VENV)/bin/python -m uvring.datasheet --out build/datasheets

views: lef lib verilog datasheets
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	mkdir -p doc/datasheets
	cp build/datasheets/*.rst doc/datasheets/

# ----------------------------------------------------------------------------
# Test block
# ----------------------------------------------------------------------------

flow:
	@test -z "$(FLOW_PROBLEM)" || { echo "$(FLOW_PROBLEM)" >&2; exit 1; }

# The flow repeats every step from the netlist on each run, so a run starts
# from an empty folder; its output goes to build/block/flow.log. The block reads
# the LEF and Liberty just built under build/, not the committed views. The
# flow's make is named through FLOW_MAKE, not $(MAKE), so that make -n and
# make -q print its call and do not run the flow. The flow's Makefile stops
# on a missing floorplan file under make -j, so it runs one job at a time.
FLOW_MAKE = $(MAKE) -j1

block: $(BLOCK)/6_final.gds

$(BLOCK)/6_final.gds: $(CELLS:%=build/gds/%.gds) $(LEFS) $(LIBS) \
                      tests/cases/block.v $(filter-out block/sta.tcl,$(wildcard block/* platform/uvring/*)) | kit flow
	rm -rf build/block
	mkdir -p build/block
	$(FLOW_MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
	    UVRING_VIEWS=$(CURDIR)/build finish \
	    > build/block/flow.log 2>&1 || { tail -n 40 build/block/flow.log >&2; echo "the flow failed; see build/block/flow.log" >&2; exit 1; }

# OpenSTA on the routed block at each corner, with the flow's extraction; reports under build/block
sta: block
	@for corner in $(CORNERS); do \
	    UVRING_VIEWS=$(CURDIR)/build UVRING_CORNER=$$corner openroad -no_init -exit block/sta.tcl > build/block/sta_$$corner.log 2>&1 \
	        || { tail -n 5 build/block/sta_$$corner.log >&2; echo "OpenSTA failed at $$corner; see build/block/sta_$$corner.log" >&2; exit 1; }; \
	    echo "$$corner: $$(grep -m1 'slack' build/block/sta_$$corner.log) $$(grep '^spread' build/block/sta_$$corner.log)"; \
	done

# picture of the routed block, never committed
picture: block
	$(KLAYOUT) -b -r uvring/picture.py -rd gds=$(BLOCK)/6_final.gds -rd out=build/block/uvring_block.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

$(VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PYTEST) $(PLOTTING)

# the test files run side by side, one worker a core, each file whole in one worker
test: all block build/seu/seu.csv build/hardening/done $(DATASHEETS) $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q -n $(shell nproc) --dist loadfile tests

# every cell, both arrays and the routed block; the stamp is written only when every run is clean
hardening: build/hardening/done

build/hardening/done: $(CELLS:%=build/gds/%.gds) $(BLOCK)/6_final.gds decks/hardening.drc $(TABLES) uvring/hardening.py | kit
	$(PYTHON_EXE) -m uvring.hardening --gds build/gds --out build/hardening --block $(BLOCK)/6_final.gds $(CELLS)
	touch $@

# one cell alone, every rule but without the search for the worst reach; a planted fault
# rebuilds and checks the cell it is planted in and nothing else
hardening-cell: | kit
	@test "$(words $(CELL))" = 1 -a -n "$(filter $(CELL),$(CELLS))" || { echo "CELL must name one cell of the library ($(CELLS))" >&2; exit 1; }
	$(MAKE) --no-print-directory build/gds/$(CELL).gds
	$(PYTHON_EXE) -m uvring.hardening --alone --gds build/gds --out build/hardening/alone $(CELL)

area-model: $(VENV)/bin/python | kit
	$(VENV)/bin/python -m pytest -q tests/test_area_model.py

check: test
	signoff run signoff/uvring.toml

clean:
	rm -rf build
