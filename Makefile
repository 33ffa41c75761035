# ============================================================================
# Makefile    build, views and sign-off of fulcrum_rh
# ============================================================================

PYTHON  ?= python3
CELLS   := INV_X1 TAP DIV3_WN DIV23 TFF_R
SIGNOFF := signoff/fulcrum.toml

export PDK          ?= ihp-sg13g2
export PYTHONPATH   := $(CURDIR)
export PYTHONDONTWRITEBYTECODE := 1

GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/views/lef/%.lef) build/views/lef/fulcrum_site.lef
LAYOUT  := fulcrum/layout/__init__.py fulcrum/layout/layers.py fulcrum/template.py
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS    := $(CORNERS:%=build/views/lib/fulcrum_rh_%.lib)
TYPICAL := build/views/lib/fulcrum_rh_typ_1p20V_25C.lib

.PHONY: all gds lef extract lib verilog datasheet views spec-record cell block test check signoff \
	stamp qa corners sizing sizing-div23 pdp-sizing pdp-measure pdp-tables kit-compare \
	c4m-trial clean
.SECONDARY:
.SECONDEXPANSION:

all: lef extract lib verilog datasheet

# ----------------------------------------------------------------------------
# Layout and LEF
# ----------------------------------------------------------------------------

gds: $(GDS)
lef: $(LEF)

build/gds/%.gds: cells/$$*/$$*.py $(LAYOUT)
	$(PYTHON) cells/$*/$*.py $@

build/views/lef/%.lef: build/gds/%.gds cells/$$*/$$*.toml fulcrum/lef.py fulcrum/cell.py
	$(PYTHON) -m fulcrum.lef cells/$*/$*.toml $< $@

build/views/lef/fulcrum_site.lef: fulcrum/lef.py fulcrum/template.py
	$(PYTHON) -m fulcrum.lef --site $@

# one cell's GDS and LEF, for the planted layout faults
cell:
	@test -n "$(CELL)" || { echo "make cell needs CELL=NAME" >&2; exit 2; }
	$(MAKE) build/gds/$(CELL).gds build/views/lef/$(CELL).lef

# ----------------------------------------------------------------------------
# Extraction and views
# ----------------------------------------------------------------------------

extract: lef
	signoff extract $(SIGNOFF)

# one ngspice process a corner, both corners side by side
CHARACTERISE := $(PYTHON) -m fulcrum.characterise --corners $(CORNERS) --cells $(CELLS)
VERILOG      := $(PYTHON) -m fulcrum.verilog --lib $(TYPICAL) --out build/views/verilog $(CELLS)
DATASHEET    := $(PYTHON) -m fulcrum.datasheet $(LIBS:%=--lib %) \
		--limits signoff/fulcrum.limits.toml --limits $(SIGNOFF) --values views/spec/values.csv \
		--gds build/gds --out build/views/doc $(CELLS)
DRIVE        := $(PYTHON) -m fulcrum.drive $(LIBS:%=--lib %) --out build/views/doc/drive.rst

lib: extract
	$(CHARACTERISE)

verilog: lib
	$(VERILOG)

datasheet: lib gds
	$(DATASHEET)
	$(DRIVE)

views: all
	mkdir -p views/lef views/lib views/verilog doc/cells
	cp build/views/lef/*.lef views/lef/
	cp $(LIBS) views/lib/
	cp build/views/verilog/*.v views/verilog/
	$(QA)
	cp build/views/doc/*.rst build/views/doc/*.png doc/cells/

# the spec figures of the last signoff run, for the datasheets
spec-record:
	$(PYTHON) -m fulcrum.spec_record build/signoff/fulcrum/spec/values.csv --config $(SIGNOFF) \
		--extracted build/extracted --simulated build/signoff/fulcrum/netlists \
		--out views/spec/values.csv

# ----------------------------------------------------------------------------
# QA deck
# ----------------------------------------------------------------------------

HARDENED := DIV3_WN DIV23 TFF_R
QA := $(PYTHON) -m fulcrum.qa cells --report build/views/doc/qa.rst \
		$(HARDENED:%=--netlist build/extracted/%.spice)

qa: extract
	$(QA)

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

BLOCK  := build/block
GRID   := $(PYTHON) -c 'from fulcrum import template as t; print(" ".join( \
		f"{name}={getattr(t, name)}" for name in ("M2_OFFSET", "M2_PITCH", "TRACK_PITCH", "RAIL_WIDTH")))'

# the clock nets and every divider and TFF_R output
WIRES  := clk_n clk_buf y3 q3 REF y23 q23 FB

block: $(BLOCK)/block.gds $(BLOCK)/wires.csv

# track grids and rail width from the row template
$(BLOCK)/block.def: flow/block.tcl flow/block.v fulcrum/template.py $(LEF)
	@mkdir -p $(BLOCK)
	@echo "openroad flow/block.tcl, log in $(BLOCK)/route.log"
	@grid=$$($(GRID)) && env $$grid openroad -no_init -exit -threads 2 \
		-log $(BLOCK)/route.log flow/block.tcl > /dev/null \
		|| { tail -n 20 $(BLOCK)/route.log >&2; exit 1; }
	@grep '^block.tcl:' $(BLOCK)/route.log

$(BLOCK)/block.gds: $(BLOCK)/block.def flow/stream.py $(GDS) $(LEF)
	$(PYTHON) flow/stream.py $< $@ --gds $(GDS) --lef $(LEF)

$(BLOCK)/wires.csv: $(BLOCK)/block.def fulcrum/wires.py
	$(PYTHON) -m fulcrum.wires $(BLOCK)/block.spef --nets $(WIRES) --out $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# $(call timed,STAGE,COMMAND) runs COMMAND and prints the stage's wall time
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

# committed results against this build
STAMP := $(PYTHON) -m fulcrum.stamp --config $(SIGNOFF) --extracted build/extracted \
		--simulated build/signoff/fulcrum/netlists --values views/spec/values.csv \
		--run build/signoff/fulcrum/spec/values.csv --steps signoff/steps.toml \
		--table doc/cells/DIV3_WN_corners.rst

BLOCK_STAGE := block place, route and stream

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF)

check:
	$(call timed,unit tests,$(PYTHON) -m pytest -q tests)
	$(call timed,layout LEF extraction,$(MAKE) --no-print-directory lef extract)
	$(call timed,QA deck,$(QA))
	$(call timed,characterisation,$(CHARACTERISE))
	$(call timed,Verilog and datasheets,$(VERILOG) && $(DATASHEET) && $(DRIVE))
	$(call timed,$(BLOCK_STAGE),$(MAKE) --no-print-directory block)
	$(call timed,signoff run,signoff run $(SIGNOFF))
	$(call timed,stamp,$(STAMP))

stamp:
	$(STAMP)

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------

EXTRA_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C sf_1p20V_25C fs_1p20V_25C

corners: all
	signoff sim signoff/corners.toml div3_wn
	mkdir -p doc/cells
	$(PYTHON) -m fulcrum.corner_table build/signoff/fulcrum.sim.div3_wn/spec/div3_wn \
		$(EXTRA_CORNERS) --netlist build/extracted/DIV3_WN.spice \
		--netlist build/extracted/INV_X1.spice \
		--simulated build/signoff/fulcrum.sim.div3_wn/netlists --out doc/cells/DIV3_WN_corners.rst

# the three forms with Y from Q2b as the reference document has it, then the
# chosen form again from its result with Y from Q1b
sizing: all
	$(PYTHON) -m fulcrum.sizing --out build/sizing/forms.json
	$(PYTHON) -m fulcrum.sizing --forms series --output q1b --start-from build/sizing/forms.json \
		--folder build/sizing/q1b --out build/sizing/series_q1b.json
	$(PYTHON) -m fulcrum.sizing --out build/sizing/forms.json --also build/sizing/series_q1b.json \
		--tables doc/cells/DIV3_WN_forms.rst

# DIV23 in the series form, from its schematic widths, on its own extraction
sizing-div23: extract
	$(PYTHON) -m fulcrum.sizing --cell DIV23 --workers 3 --folder build/sizing/div23 \
		--out build/sizing/div23.json
	$(PYTHON) -m fulcrum.sizing --cell DIV23 --out build/sizing/div23.json \
		--tables doc/cells/DIV23_sizing.rst

# power-delay sizing of the dividers from their first drawings' schematics
# (kept as test cases) on the present drawings' wiring, every device and the
# ratioed lengths free; then the tables, with the figures of the drawn cells
# measured by pdp-measure (LABEL=start before a redraw, LABEL=end after it)
PDP_CELLS := DIV3_WN DIV23
LABEL     ?= end
WORKERS   ?= 4

pdp-sizing: extract
	for cell in $(PDP_CELLS); do \
		$(PYTHON) -m fulcrum.sizing --cell $$cell --pdp --workers $(WORKERS) \
			--schematic tests/cases/$${cell}_start.spice \
			--folder build/sizing/pdp_$$cell --out build/sizing/pdp_$$cell.json || exit 1; \
	done

pdp-measure: extract lef
	for cell in $(PDP_CELLS); do \
		$(PYTHON) -m fulcrum.sizing --cell $$cell --measure build/extracted/$$cell.spice \
			--lef build/views/lef/$$cell.lef --label $(LABEL) --workers $(WORKERS) \
			--folder build/sizing/measure_$${cell}_$(LABEL) \
			--out build/sizing/measure_$${cell}_$(LABEL).json || exit 1; \
	done

pdp-tables:
	for cell in $(PDP_CELLS); do \
		$(PYTHON) -m fulcrum.sizing --cell $$cell --out build/sizing/pdp_$$cell.json \
			--measured build/sizing/measure_$${cell}_start.json \
			build/sizing/measure_$${cell}_end.json \
			--pdp-tables doc/cells/$${cell}_pdp.rst || exit 1; \
	done

kit-compare:
	$(PYTHON) -m fulcrum.kit_compare --corners $(EXTRA_CORNERS) --out doc/cells/DIV3_WN_kit.rst

c4m-trial:
	$(PYTHON) flow/c4m_trial.py build/c4m_trial

clean:
	rm -rf build
