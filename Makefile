# ==============================================================================
# Makefile  Build and test the Dapper library
# ==============================================================================

PYTHON     ?= .venv/bin/python
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS      := dapper_xor2_1 dapper_restore_1 dapper_carry_pass_1 dapper_maj3_1 dapper_keeper_1 \
              dapper_to_dual_1 dapper_tap_1 dapper_carry_buf_1 dapper_to_single_1
LAYOUT     := dapper/netlist.py $(wildcard dapper/layout/*.py)
SIMULATION := $(wildcard dapper/simulation/*.py)
VIEWS      := dapper/netlist.py $(wildcard dapper/views/*.py) $(SIMULATION)
STUDIES    := $(wildcard dapper/studies/*.py) $(SIMULATION)

CORNERS  := tt_025C_1v80 ss_100C_1v60
WORKERS  ?= 2

MAG      := $(CELLS:%=build/mag/%.mag)
LEF      := $(CELLS:%=build/lef/%.lef)
GDS      := $(CELLS:%=build/gds/%.gds)
SPICE    := $(CELLS:%=build/extracted/%.spice)
LIB      := $(CORNERS:%=build/lib/dapper_%.lib)
VERILOG  := $(CELLS:%=build/verilog/%.v)

.PHONY: all views gds models block datasheets resistance sizing records study-fs study-cold test clean

all: views gds models block

# ------------------------------------------------------------------------------
# Generated layout and abstract
# ------------------------------------------------------------------------------

views: $(MAG) $(LEF)

build/mag/%.mag build/lef/%.lef: cells/%.cdl cells/%.toml $(LAYOUT)
	$(PYTHON) -m dapper.layout.generate cells/$*.cdl cells/$*.toml --mag build/mag/$*.mag --lef build/lef/$*.lef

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

$(LIB) &: $(SPICE) $(CELLS:%=cells/%.toml) signoff/dapper.limits.toml $(VIEWS)
	$(PYTHON) -m dapper.views.characterise --limits signoff/dapper.limits.toml --cells $(CELLS) --workers $(WORKERS)

$(VERILOG) &: build/lib/dapper_tt_025C_1v80.lib $(VIEWS)
	$(PYTHON) -m dapper.views.verilog --lib $< --cells $(CELLS) --out build/verilog

# ------------------------------------------------------------------------------
# Routed block of the row cells
# ------------------------------------------------------------------------------

KIT_HD     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
BLOCK_TOP  := dapper_block
BLOCK_BITS := 4
TILED      := build/block/$(BLOCK_TOP).v build/block/placement.tcl build/block/tracks.txt

block: build/block/6_final.odb build/block/6_final.gds
	@$(ANTENNA_CHECK)

# The router's antenna count passes at zero, or where signoff/pending holds a row for it that gives that count.
# A row left standing over a count of zero fails too.
ROUTE_LOG   := build/block/route.log
PENDING     := signoff/pending
ANTENNA_ROW := $(BLOCK_TOP):antenna

define ANTENNA_CHECK
test -f $(ROUTE_LOG) || { echo "$(ROUTE_LOG) is missing"; exit 1; }; \
test -f $(PENDING) || { echo "$(PENDING) is missing"; exit 1; }; \
count=$$(sed -n 's/^antenna violations = //p' $(ROUTE_LOG)); \
case "$$count" in ''|*[!0-9]*) echo "$(ROUTE_LOG) gives no single antenna count"; exit 1;; esac; \
row=$$(grep '^$(ANTENNA_ROW)[[:space:]]' $(PENDING)); \
if [ "$$count" -eq 0 ]; then \
  [ -z "$$row" ] || { echo "no antenna violation; remove the $(ANTENNA_ROW) row from $(PENDING)"; exit 1; }; \
elif [ -z "$$row" ]; then \
  echo "$$count antenna violations and no $(ANTENNA_ROW) row in $(PENDING)"; exit 1; \
elif ! printf '%s\n' "$$row" | grep -Eq "(^|[^0-9.])$$count([^0-9.]|$$)"; then \
  echo "$$count antenna violations, but the $(ANTENNA_ROW) row gives another count"; exit 1; \
fi; \
echo "antenna violations = $$count"
endef

.PHONY: antennas
antennas:
	@$(ANTENNA_CHECK)

# The tiler takes the template's tap cell, whose LEF is one of the cells'.
$(TILED) &: $(LEF) $(wildcard dapper/macro/*.py) $(LAYOUT)
	$(PYTHON) -m dapper.macro.tiler --bits $(BLOCK_BITS) --top $(BLOCK_TOP) --lef $(LEF) \
	  --verilog build/block/$(BLOCK_TOP).v --placement build/block/placement.tcl --tracks build/block/tracks.txt

build/block/6_final.odb build/block/6_final.def &: $(TILED) $(LEF) flow/block.tcl
	TOP=$(BLOCK_TOP) VERILOG=build/block/$(BLOCK_TOP).v PLACEMENT=build/block/placement.tcl \
	  CELL_LEFS="$(LEF)" OUTPUT_DIR=build/block \
	  openroad -exit -no_init flow/block.tcl > build/block/route.log 2>&1 \
	  || { tail -n 20 build/block/route.log; false; }

build/block/6_final.gds: build/block/6_final.def $(GDS) flow/stream_block.py
	$(PYTHON) flow/stream_block.py $< --top $(BLOCK_TOP) \
	  --map $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map \
	  --lef $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef $(LEF) --gds $(GDS) --output $@

# ------------------------------------------------------------------------------
# Datasheets and the pass resistance study
# ------------------------------------------------------------------------------

SHEET_CELLS := dapper_xor2_1 dapper_carry_pass_1 dapper_restore_1 dapper_maj3_1 \
               dapper_to_dual_1 dapper_keeper_1 dapper_tap_1 dapper_carry_buf_1 dapper_to_single_1
SHEETS      := $(SHEET_CELLS:%=doc/datasheets/%.rst)
PICTURES    := $(SHEET_CELLS:%=doc/datasheets/%.png)
COLOURS     := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
RECORDS     := doc/datasheets/runs
MARGIN_RUNS := build/signoff/dapper/spec/restorer

datasheets: $(SHEETS) $(PICTURES)

$(SHEETS) &: $(CORNERS:%=lib/dapper_%.lib) signoff/dapper.limits.toml $(wildcard dapper/datasheets/*.py) $(VIEWS) \
             $(STUDIES) $(wildcard $(RECORDS)/*.txt) $(CELLS:%=cells/%.cdl) lef/dapper_keeper_1.lef lef/dapper_tap_1.lef \
             mag/dapper_tap_1.mag
	$(PYTHON) -m dapper.datasheets --cells $(SHEET_CELLS) --out doc/datasheets --runs $(RECORDS)

# ------------------------------------------------------------------------------
# Records of the runs that the datasheets read
# ------------------------------------------------------------------------------

# The sizing grid takes about half an hour on one core, so it runs only when asked.
sizing: $(SPICE)
	mkdir -p $(RECORDS)
	$(PYTHON) -m dapper.studies.sizing --runs build/sizing --out $(RECORDS)/sizing.txt
	$(PYTHON) -m dapper.studies.sizing --extracted build/extracted --runs build/sizing_extracted \
	  --out $(RECORDS)/sizing_extracted.txt
	$(PYTHON) -m dapper.studies.buffer_sizing --runs build/buffer_sizing --out $(RECORDS)/buffer_sizing.txt
	$(PYTHON) -m dapper.studies.buffer_sizing --extracted build/extracted --runs build/buffer_sizing_extracted \
	  --out $(RECORDS)/buffer_sizing_extracted.txt

# The output buffer's grid runs only when asked. Its extracted record keeps the rows of the dummies drawn before
# the committed one, so the dummy's widths can be set against the layout.
.PHONY: single
single: $(SPICE)
	mkdir -p $(RECORDS)
	$(PYTHON) -m dapper.studies.single --runs build/single --out $(RECORDS)/single.txt
	$(PYTHON) -m dapper.studies.single --extracted build/extracted --runs build/single_extracted --append \
	  --out $(RECORDS)/single_extracted.txt

build/keeper_cin.txt: build/extracted/dapper_keeper_1.spice signoff/dapper.limits.toml $(STUDIES)
	$(PYTHON) -m dapper.studies.keeper --out $@

# The margin records are the margin bench's output of the last sign-off run, so they follow it.
records: build/keeper_cin.txt
	test -s $(MARGIN_RUNS)/tt_025C_1v80/command.log
	cp build/keeper_cin.txt $(RECORDS)/keeper_cin.txt
	for run in $(MARGIN_RUNS)/*/; do \
	  name=$$(basename $$run); \
	  { echo "# dapper.studies.margin output of sign-off run $$name, copied by make records"; \
	    cat $$run/command.log; } > $(RECORDS)/margin_$$name.txt || exit 1; \
	done

doc/datasheets/%.png: build/gds/%.gds flow/picture.py
	$(PYTHON) flow/picture.py $< --layers $(COLOURS) --output $@

resistance: build/pass_resistance.txt

build/pass_resistance.txt: $(SPICE) $(CORNERS:%=lib/dapper_%.lib) signoff/dapper.limits.toml $(VIEWS) $(STUDIES)
	$(PYTHON) -m dapper.studies.resistance --out $@

# ------------------------------------------------------------------------------
# Restorer margin studies off the sign-off corners
# ------------------------------------------------------------------------------

MODELS     := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
STUDY_FS   := build/study/fs_100C_1v60
STUDY_COLD := build/study/ss_n40C_1v60
SECTIONS   := tt fs sf

study-fs: $(STUDY_FS)/margin.txt $(SECTIONS:%=$(STUDY_FS)/saturation_%.txt)
	@cat $^

study-cold: $(STUDY_COLD)/margin.txt
	@cat $^

# A study runs at no sign-off corner, so its header is written here: $(call MARGIN_STUDY,section,temp,vdd).
define MARGIN_STUDY
mkdir -p $(@D)
cat $(SPICE) > $(@D)/cells.spice
printf '.lib $(MODELS) $(1)\n.option seed=1\n.temp $(2)\n.param vdd=$(3)\n' > $(@D)/header.spice
SIGNOFF_HEADER=$(@D)/header.spice SIGNOFF_NETLIST=$(@D)/cells.spice SIGNOFF_DIR=$(@D) \
  SIGNOFF_PROCESS=$(1) SIGNOFF_VDD=$(3) SIGNOFF_TEMP=$(2) SIGNOFF_SEED= \
  $(PYTHON) -m dapper.studies.margin > $@.part
mv $@.part $@
endef

$(STUDY_FS)/margin.txt: $(SPICE) $(STUDIES)
	$(call MARGIN_STUDY,fs,100,1.6)

$(STUDY_COLD)/margin.txt: $(SPICE) $(STUDIES)
	$(call MARGIN_STUDY,ss,-40,1.6)

$(STUDY_FS)/saturation_%.txt: benches/saturation.sp
	mkdir -p $(STUDY_FS)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $(STUDY_FS)/.spiceinit
	printf '* saturation current, section $*\n.lib $(MODELS) $*\n.include $(CURDIR)/$<\n.end\n' \
	  > $(STUDY_FS)/saturation_$*.sp
	SPICE_USERINIT_DIR=$(CURDIR)/$(STUDY_FS) ngspice -b $(STUDY_FS)/saturation_$*.sp > $(STUDY_FS)/saturation_$*.log 2>&1
	! grep -Eqi '^(error|fatal)' $(STUDY_FS)/saturation_$*.log
	grep -E '^[np]fet_idsat_ua_um' $(STUDY_FS)/saturation_$*.log | sed 's/^/$* /' > $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The carry delay cross-check runs the kit's full adder as Magic extracts the kit's layout.
KIT_ADDER := build/extracted/sky130_fd_sc_hd__fa_1.spice

$(KIT_ADDER): signoff/dapper.toml
	mkdir -p build
	signoff extract signoff/dapper.toml sky130_fd_sc_hd__fa_1 > build/extract_kit.log 2>&1

# The cross-checks read the figures of the sign-off run just made, so they follow it.
test: all build/pass_resistance.txt build/keeper_cin.txt $(KIT_ADDER)
	$(PYTHON) -m pytest -q tests
	signoff run signoff/dapper.toml
	$(PYTHON) -m dapper.studies.crosscheck --workers $(WORKERS)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
