# ----------------------------------------------------------------------------
# Makefile    builds and tests the uvring cell library
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
KLAYOUT    ?= klayout
KIT        := $(PDK_ROOT)/ihp-sg13g2
CELLS      := uvr_inv_x1 uvr_fill1 uvr_tiehi uvr_inv_x8 uvr_buf_x4 uvr_clkbuf_x16
LOGIC      := uvr_inv_x1 uvr_tiehi uvr_inv_x8 uvr_buf_x4 uvr_clkbuf_x16
TYPICAL    := build/lib/uvring_typ_1p20V_25C.lib
TABLES     := tech/template.csv tech/hardening.csv
SOURCES    := $(wildcard uvring/*.py) $(TABLES)
VENV       := build/venv
PYTEST     := pytest==8.3.4

.PHONY: all gds lef lib verilog study ratio views test area-model hardening check clean kit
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

lef: build/lef/uvr_site.lef

build/lef/uvr_site.lef: $(CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) -m uvring.lef --gds build/gds --out build/lef $(CELLS)

# ----------------------------------------------------------------------------
# Timing views
# ----------------------------------------------------------------------------

# one run of the characteriser writes the Liberty of every corner
lib: $(TYPICAL)

$(TYPICAL): $(CELLS:%=build/gds/%.gds) build/lef/uvr_site.lef $(SOURCES) $(CELLS:%=cells/%.cdl) signoff/uvring.toml
	signoff extract signoff/uvring.toml $(CELLS)
	$(PYTHON_EXE) -m uvring.characterise --out build/lib $(CELLS)

verilog: $(LOGIC:%=build/verilog/%.v)

$(LOGIC:%=build/verilog/%.v): $(TYPICAL) uvring/verilog.py
	$(PYTHON_EXE) -m uvring.verilog --lib $(TYPICAL) --out build/verilog $(LOGIC)

# step and parasitics study; the rc extraction is kept apart, as signoff extract writes one file a cell
study: $(TYPICAL)
	mkdir -p build/characterise/rc
	signoff extract tests/cases/characterise/rc.toml uvr_inv_x1
	cp build/extracted/uvr_inv_x1.spice build/characterise/rc/uvr_inv_x1.spice
	signoff extract signoff/uvring.toml uvr_inv_x1
	$(PYTHON_EXE) -m uvring.characterise --study build/characterise/rc/uvr_inv_x1.spice uvr_inv_x1

# PMOS to NMOS ratio of the clock buffer: the sweep on stand-ins, then its bench on the extraction
ratio: $(TYPICAL)
	$(PYTHON_EXE) -m uvring.ratio
	$(PYTHON_EXE) -m uvring.ratio --extracted build/extracted/uvr_clkbuf_x16.spice

views: lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

$(VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PYTEST)

test: all $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

hardening: gds
	$(PYTHON_EXE) -m uvring.hardening --gds build/gds --out build/hardening $(CELLS)

area-model: $(VENV)/bin/python | kit
	$(VENV)/bin/python -m pytest -q tests/test_area_model.py

check: test
	signoff run signoff/uvring.toml

clean:
	rm -rf build
