# ==============================================================================
# Makefile  Build and test the Dapper library
# ==============================================================================

PYTHON   ?= .venv/bin/python
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := dapper_xor2_1 dapper_restore_1
SOURCES  := $(wildcard dapper/*.py)

CORNERS  := tt_025C_1v80 ss_100C_1v60
WORKERS  ?= 2

MAG      := $(CELLS:%=build/mag/%.mag)
LEF      := $(CELLS:%=build/lef/%.lef)
GDS      := $(CELLS:%=build/gds/%.gds)
SPICE    := $(CELLS:%=build/extracted/%.spice)
LIB      := $(CORNERS:%=build/lib/dapper_%.lib)
VERILOG  := $(CELLS:%=build/verilog/%.v)

.PHONY: all views gds models test clean

all: views gds models

# ------------------------------------------------------------------------------
# Generated layout and abstract
# ------------------------------------------------------------------------------

views: $(MAG) $(LEF)

build/mag/%.mag build/lef/%.lef: cells/%.cdl cells/%.toml $(SOURCES)
	$(PYTHON) -m dapper.generate cells/$*.cdl cells/$*.toml --mag build/mag/$*.mag --lef build/lef/$*.lef

# ------------------------------------------------------------------------------
# GDS streamed by Magic
# ------------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: build/mag/%.mag
	mkdir -p build/gds
	CELLS=$* MAG_DIR=build/mag GDS_DIR=build/gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) flow/stream_gds.tcl < /dev/null > build/gds/$*.log 2>&1
	test -s $@

# ------------------------------------------------------------------------------
# Extraction, characterisation and Verilog models
# ------------------------------------------------------------------------------

models: $(LIB) $(VERILOG)

# signoff extracts the committed layouts, which the rebuilt check holds equal to build/mag
$(SPICE) &: $(CELLS:%=mag/%.mag) $(CELLS:%=cells/%.cdl) signoff/dapper.toml
	mkdir -p build
	signoff extract signoff/dapper.toml $(CELLS) > build/extract.log 2>&1

$(LIB) &: $(SPICE) $(CELLS:%=cells/%.toml) signoff/dapper.limits.toml $(SOURCES)
	$(PYTHON) -m dapper.characterise --limits signoff/dapper.limits.toml --cells $(CELLS) --workers $(WORKERS)

$(VERILOG) &: build/lib/dapper_tt_025C_1v80.lib
	$(PYTHON) -m dapper.verilog --lib $< --cells $(CELLS) --out build/verilog

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/dapper.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
