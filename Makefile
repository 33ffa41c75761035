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

.PHONY: all gds lef extract views cell test check signoff c4m-trial clean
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

c4m-trial:
	$(PYTHON) flow/c4m_trial.py build/c4m_trial

clean:
	rm -rf build
