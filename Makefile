# ==============================================================================
# Makefile  Build and test the Dapper library
# ==============================================================================

PYTHON   ?= .venv/bin/python
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := dapper_xor2_1 dapper_restore_1
SOURCES  := $(wildcard dapper/*.py)

MAG      := $(CELLS:%=build/mag/%.mag)
LEF      := $(CELLS:%=build/lef/%.lef)
GDS      := $(CELLS:%=build/gds/%.gds)

.PHONY: all views gds test pytest signoff clean

all: views gds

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
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/dapper.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
