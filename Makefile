# ============================================================================
# Makefile    build, views and sign-off of fulcrum_rh
# ============================================================================

PYTHON  ?= python3
CELLS   := INV_X1 TAP DIV3_WN
SIGNOFF := signoff/fulcrum.toml

export PDK          ?= ihp-sg13g2
export PYTHONPATH   := $(CURDIR)
export PYTHONDONTWRITEBYTECODE := 1

GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/views/lef/%.lef) build/views/lef/fulcrum_site.lef
LAYOUT  := fulcrum/layout/__init__.py fulcrum/layout/layers.py fulcrum/template.py

.PHONY: all gds lef extract views cell test check signoff corners sizing kit-compare c4m-trial clean
.SECONDARY:
.SECONDEXPANSION:

all: lef extract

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

views: lef
	mkdir -p views/lef
	cp build/views/lef/*.lef views/lef/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# $(call timed,STAGE,COMMAND) runs COMMAND and prints the stage's wall time
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF)

check:
	$(call timed,unit tests,$(PYTHON) -m pytest -q tests)
	$(call timed,layout LEF extraction,$(MAKE) --no-print-directory all)
	$(call timed,signoff run,signoff run $(SIGNOFF))

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------

EXTRA_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C sf_1p20V_25C fs_1p20V_25C

corners: all
	signoff sim signoff/corners.toml div3_wn
	mkdir -p doc/cells
	$(PYTHON) -m fulcrum.corner_table build/signoff/fulcrum.sim.div3_wn/spec/div3_wn \
		$(EXTRA_CORNERS) --out doc/cells/DIV3_WN_corners.rst

# the three forms with Y from Q2b as the reference document has it, then the
# chosen form again from its result with Y from Q1b
sizing: all
	$(PYTHON) -m fulcrum.sizing --out build/sizing/forms.json
	$(PYTHON) -m fulcrum.sizing --forms series --output q1b --start-from build/sizing/forms.json \
		--folder build/sizing/q1b --out build/sizing/series_q1b.json
	$(PYTHON) -m fulcrum.sizing --out build/sizing/forms.json --also build/sizing/series_q1b.json \
		--tables doc/cells/DIV3_WN_forms.rst

kit-compare:
	$(PYTHON) -m fulcrum.kit_compare --corners $(EXTRA_CORNERS) --out doc/cells/DIV3_WN_kit.rst

c4m-trial:
	$(PYTHON) flow/c4m_trial.py build/c4m_trial

clean:
	rm -rf build
