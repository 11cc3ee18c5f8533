# dataholdslice library build
PYTHON ?= python3
CELLS  := dhs_endtap dhs_latch_dice dhs_dffr_dice dhs_clkdrv_sp dhs_mos_pairs
GDS    := $(CELLS:%=build/gds/%.gds)
LEF    := $(CELLS:%=build/lef/%.lef)
CDL    := build/cdl/dhs_mos_pairs.cdl
FRAMEWORK := $(wildcard dhs/*.py) tech/sg13g2.yaml
STAGE  := bash .ci/stage

STRUCK := dhs_latch_dice dhs_dffr_dice sg13g2_dfrbp_1

.PHONY: all deps gds lef cdl publish hardening columns clock-driver spacing wide-space test unit signoff clean
all: deps gds lef cdl

deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -c "import klayout.db, yaml, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

gds: deps $(GDS)
lef: deps $(LEF)
cdl: deps $(CDL)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.py $(FRAMEWORK)
	$(PYTHON) cells/$*/$*.py $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl dhs/lef.py
	$(PYTHON) -m dhs.lef $< cells/$*/$*.cdl $@

# The template array's abstract covers it whole; nothing is routed over a test array.
build/lef/dhs_mos_pairs.lef: build/gds/dhs_mos_pairs.gds build/cdl/dhs_mos_pairs.cdl dhs/lef.py
	$(PYTHON) -m dhs.lef $< build/cdl/dhs_mos_pairs.cdl $@ --cover

# The template array's schematic is generated from the same template sequence as its layout.
build/cdl/dhs_mos_pairs.cdl: cells/dhs_mos_pairs/dhs_mos_pairs.py $(FRAMEWORK)
	$(PYTHON) $< --cdl $@

# Refresh the committed views from the build; signoff's `rebuilt` check compares them.
publish: lef
	for c in $(CELLS); do cp build/lef/$$c.lef cells/$$c/$$c.lef; done

# Hardening study: strike runs on the extracted cells, the pair lists and reports/hardening.md
hardening: gds
	signoff extract signoff/dhs.toml $(STRUCK)
	$(PYTHON) benches/hardening.py

# Column count of latch, flop and clock driver on the MOS templates: reports/columns.md
columns:
	$(PYTHON) benches/columns.py

# Clock driver study: the schematic driver with eight extracted flops, reports/clock-driver.md
clock-driver: gds
	signoff extract signoff/dhs.toml dhs_dffr_dice
	$(PYTHON) benches/clock_driver_study.py

# Node spacing: drain-to-drain distance of every listed pair, reports/spacing.md
SPACED := dhs_latch_dice dhs_dffr_dice dhs_clkdrv_sp
spacing: gds
	signoff extract signoff/dhs.toml $(SPACED)
	$(PYTHON) benches/spacing.py --report $(SPACED:%=--netlist build/extracted/%.spice)

# Wide-line spacing over a run (M1.e, Mn.e) joined across steps, which the kit's deck measures per edge
wide-space: gds
	$(PYTHON) -m dhs.wide_space $(GDS)

unit: deps
	$(STAGE) unit-tests $(PYTHON) -m pytest -q tests

signoff: deps
	$(STAGE) build-views $(MAKE) --no-print-directory all
	$(STAGE) wide-space $(MAKE) --no-print-directory wide-space
	$(STAGE) signoff-dhs signoff run signoff/dhs.toml

test: unit signoff

clean:
	rm -rf build
