# ----------------------------------------------------------------------------
# Makefile  Layouts, netlists, views and tests of eistapcells
# ----------------------------------------------------------------------------
#   make            every layout and view into build/ (the main job)
#   make layout     the generators' Tcl, then Magic headless with the kit's magicrc
#   make layout-CELL  one primitive at its default size
#   make netlist    xschem netlists (mk/netlist.mk)
#   make klvs       the kit's KLayout LVS (run_lvs.py --run_mode=deep) on each primitive
#   make centroid-check  the centroid check of every gm array, read from its drawn layout
#   make ring-check the guard-ring check of every built layout that holds a gm array
#   make test       pytest, every signoff run, klvs; prints signoff/pending at the end
#   make png, make datasheets   the layout pictures and figure tables of docs/
# Needs PDK_ROOT (the kit is $PDK_ROOT/ihp-sg13g2), magic, xschem, ngspice, klayout and signoff.

ifndef PDK_ROOT
$(error PDK_ROOT is not set: the IHP kit is looked up as $$PDK_ROOT/ihp-sg13g2)
endif
export PDK := ihp-sg13g2
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
RUN_LVS := $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py
# The working tree's package, also in the copies where signoff plants its faults.
PY := PYTHONPATH=$(CURDIR) $(PYTHON)
KPY := PYTHONPATH=$(CURDIR) $(KLAYOUT_PYTHON)

# gmcell_steer: the always-biased unit that steers its current (architecture D2's fallback).
# gmrail: the constant-gm replica regulator that makes VDDG from gmcell_steer units (D1).
# gmfold: gmcell_steer folded for the array (series NMOS side by side), the tile gmarray abuts.
# enbuf: the local enable buffer with a weak pull-down at its input (design review R5).
# gmarray: the four gmDAC halves with dummies, buffers, spines and guard ring (section 4).
# guardring: closed substrate ring round a box. shieldline: a line between grounded shields.
# capbank: the eight integration caps, ping-pong pairs interleaved, in a ring of dummy caps.
# capswitch: a half's integrate, readout and reset switches. prefilter: one side's rppd and cap.
PRIMS := gmcell gmcell_steer gmrail gmfold enbuf gmarray guardring shieldline capbank capswitch \
	prefilter
# The primitives whose benches fill a datasheet (docs/CELL_figures.md).
DATASHEETS := gmcell gmcell_steer gmrail enbuf gmarray capbank prefilter
# Other sizes of the gm unit, drawn by the same generator and signed off for DRC, LVS and
# extraction (signoff/prims.toml), so that the generator holds beyond its default size.
GMCELL_SIZES := gmcell_n1 gmcell_n3 gmcell_wide
gmcell_n1_ARGS := --nser-n 1 --wn-um 0.3 --ln-um 20 --wp-um 0.5 --lp-um 4
gmcell_n3_ARGS := --nser-n 3 --ln-um 10 --wp-um 1.0 --lp-um 8 --wsn-um 0.5 --wsp-um 0.5
gmcell_wide_ARGS := --nser-n 1 --wn-um 2.0 --ln-um 3 --wp-um 3 --lp-um 3
# A small array through the same generator (1 thermometer and 2 binary bits: 7 units a half),
# drawn, matched and checked on every run.
ARRAY_SIZES := gmarray_3b
gmarray_3b_ARGS := --therm-bits 1 --bin-bits 2 --cols-per-half 2
# The guard ring with its n-well ring (vdd) inside, round another box.
RING_SIZES := guardring_nw
guardring_nw_ARGS := --nwell --box-w-um 30 --box-h-um 12
# The shielded line's coupling structures (bench shield): a victim line beside the shield, and
# the same victim beside the line drawn without its shields.
SHIELD_SIZES := shieldline_vic shieldline_bare
shieldline_vic_ARGS := --victim-um 0.3
shieldline_bare_ARGS := --victim-um 0.3 --bare
# The bank, switch cell and prefilter at other sizes.
CAP_SIZES := capbank_4u capswitch_wide prefilter_small
capbank_4u_ARGS := --units 4 --unit-um 10
capswitch_wide_ARGS := --int-wn-um 8 --int-wp-um 16 --rd-wn-um 8 --rd-wp-um 16 --rst-wn-um 8 \
	--weak-wn-um 0.6
prefilter_small_ARGS := --r-l-um 20 --nx 2 --ny 1 --unit-um 10
# The arrays' bit counts, for the centroid check.
gmarray_BITS := --therm-bits 4 --bin-bits 4
gmarray_3b_BITS := --therm-bits 1 --bin-bits 2

.PHONY: all layout sizes views klvs centroid-check ring-check test png datasheets clean
all: layout sizes netlist

include mk/netlist.mk

# Always redrawn, each cell in a folder of its own emptied first (Magic would otherwise read the
# device subcells of an earlier run from disk); the faults patch the generators and rebuild here.
LAYOUT_RUN = rm -rf build/layout/$(1); mkdir -p build/layout/$(1); \
	  (cd build/layout/$(1) && $(PY) -m eistapcells.cells.$(2) --cell $(1) --out $(1).tcl \
	     --gds ../$(1).gds --lef ../$(1).lef $(3) && \
	   magic -dnull -noconsole -rcfile $(MAGICRC) $(1).tcl </dev/null >magic.log 2>&1) || \
	   { tail -20 build/layout/$(1)/magic.log >&2; echo "layout: $(1) failed" >&2; exit 1; }; \
	  if grep -q '^eistapcells:' build/layout/$(1)/magic.log; then \
	    grep '^eistapcells:' build/layout/$(1)/magic.log >&2; exit 1; fi; \
	  test -s build/layout/$(1).gds || { echo "layout: Magic wrote no GDS for $(1)" >&2; exit 1; }; \
	  $(if $($(1)_POST),$($(1)_POST) || { echo "layout: $(1)_POST failed" >&2; exit 1; };) \
	  echo "layout: build/layout/$(1).gds"

# A cell's step on the GDS after Magic: Magic writes rppd without EXTBlock (111/0), which the
# kit's decks need to see the resistor ('signoff help drawn').
gmrail_POST = $(KPY) -m eistapcells.cells.gmrail --extblock build/layout/gmrail.gds
prefilter_POST = $(KPY) -m eistapcells.cells.prefilter --extblock build/layout/prefilter.gds
prefilter_small_POST = $(KPY) -m eistapcells.cells.prefilter --extblock \
	build/layout/prefilter_small.gds

layout:
	@set -e; $(foreach c,$(PRIMS),$(call LAYOUT_RUN,$(c),$(c),);)

# One primitive's layout at its default size (make layout-capbank).
layout-%:
	@$(call LAYOUT_RUN,$*,$*,)

# The other sizes: layout, and the schematic of the same sizes netlisted by xschem.
# SIZE_RUN(generator, cells): each cell drawn and written with its own _ARGS.
SIZE_RUN = $(foreach c,$(2),$(call LAYOUT_RUN,$(c),$(1),$($(c)_ARGS)); \
	  $(PY) -m eistapcells.xschem $(1) build/xschem/$(c).sch $($(c)_ARGS);)
ALL_SIZES := $(GMCELL_SIZES) $(ARRAY_SIZES) $(RING_SIZES) $(SHIELD_SIZES) $(CAP_SIZES)
sizes:
	@set -e; mkdir -p build/xschem; $(call SIZE_RUN,gmcell,$(GMCELL_SIZES))
	@set -e; $(call SIZE_RUN,gmarray,$(ARRAY_SIZES))
	@set -e; $(call SIZE_RUN,guardring,$(RING_SIZES))
	@set -e; $(call SIZE_RUN,shieldline,$(SHIELD_SIZES))
	@set -e; $(call SIZE_RUN,capbank,capbank_4u)
	@set -e; $(call SIZE_RUN,capswitch,capswitch_wide)
	@set -e; $(call SIZE_RUN,prefilter,prefilter_small)
	@$(MAKE) --no-print-directory $(ALL_SIZES:%=build/netlist/%.spice)

# The arrays' netlists also hang on their subcells' views.
build/netlist/gmarray_%.spice: build/xschem/gmarray_%.sch $(ARRAY_SCH) $(NETLIST_RC)
	@$(call NETLIST_RUN,1)

build/netlist/%.spice: build/xschem/%.sch $(NETLIST_RC)
	@$(call NETLIST_RUN,1)

# Copies the LEF abstracts just built over the committed ones (signoff's [[rebuilt]] compares them).
views: layout sizes
	@mkdir -p views/lef
	@for c in $(PRIMS) $(RING_SIZES); do cp build/layout/$$c.lef views/lef/$$c.lef; done

# The kit's KLayout LVS reads MOS as M lines, caps as C and resistors as R: xschem's LVS
# netlist mode writes them.
CDL_RUN = mkdir -p build/netlist "$$HOME/.xschem"; rm -f $@; \
	  PDK=ihp-sg13g2 $(NETLIST_XSCHEM) -n -s -q -x -r --rcfile $(NETLIST_RC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' \
	  -o build/netlist --netlist_filename $(notdir $@) $< </dev/null >$@.log 2>&1 || \
	  { cat $@.log >&2; exit 1; }; \
	  grep -q '^[MCR]' $@ || { echo "klvs: $@ has no M, C or R devices" >&2; exit 1; }

build/netlist/%.cdl: xschem/%.sch $(NETLIST_RC)
	@$(CDL_RUN)

# Named, so that the gmcell_% rule below (the other sizes, from build/xschem) cannot take it.
build/netlist/gmcell_steer.cdl: xschem/gmcell_steer.sch xschem/gmcell_steer.sym $(NETLIST_RC)
	@$(CDL_RUN)

build/netlist/gmcell_%.cdl: build/xschem/gmcell_%.sch $(NETLIST_RC)
	@$(CDL_RUN)

build/netlist/gmrail.cdl: xschem/gmrail.sch xschem/gmrail.sym xschem/gmcell_steer.sym \
		xschem/gmcell_steer.sch $(NETLIST_RC)
	@$(CDL_RUN)

# Named, so that the gmarray_% rule below (the other sizes) cannot take them.
build/netlist/gmarray.cdl: xschem/gmarray.sch $(ARRAY_SCH) $(NETLIST_RC)
	@$(CDL_RUN)

build/netlist/gmarray_%.cdl: build/xschem/gmarray_%.sch $(ARRAY_SCH) $(NETLIST_RC)
	@$(CDL_RUN)

# The guard rings and shielded lines hold no device, and the kit's LVS extracts an empty netlist
# from them and reports a mismatch (signoff/pending, their tool: rows).
NO_DEVICE := guardring $(RING_SIZES) shieldline $(SHIELD_SIZES)
KLVS_CELLS := $(filter-out $(NO_DEVICE),$(PRIMS) $(GMCELL_SIZES) $(ARRAY_SIZES))
klvs: layout sizes
	@$(MAKE) --no-print-directory $(KLVS_CELLS:%=build/netlist/%.cdl)
	@set -e; for c in $(KLVS_CELLS); do \
	  rm -rf build/klvs/$$c; mkdir -p build/klvs/$$c; \
	  $(KLAYOUT_PYTHON) $(RUN_LVS) --layout=build/layout/$$c.gds --netlist=build/netlist/$$c.cdl \
	    --run_dir=build/klvs/$$c --topcell=$$c --run_mode=deep >build/klvs/$$c/run.log 2>&1 || true; \
	  if grep -q 'Comparison mode: PASS' build/klvs/$$c/run.log; then echo "klvs: $$c PASS"; \
	  else tail -15 build/klvs/$$c/run.log >&2; echo "klvs: $$c FAIL" >&2; exit 1; fi; \
	done

# Each array's placement read back from its GDS (eistapcells/checks/centroid.py): every
# thermometer segment's centroid at the array's centre within one pitch, and the halves'.
CENTROID_ARRAYS := gmarray $(ARRAY_SIZES)
centroid-check: layout sizes
	@set -e; $(foreach c,$(CENTROID_ARRAYS),$(if $($(c)_BITS),,$(error centroid-check: no \
	  $(c)_BITS)) $(PY) -m eistapcells.checks.centroid build/layout/$(c).gds --top $(c) $($(c)_BITS);)

# Every gm array in the layouts as built (make, make layout, make sizes) must sit in a closed
# substrate ring tied to vss (eistapcells/checks/ring.py). It does not redraw them: the no_ring
# fault patches a generator, runs make layout, and then this on its copy.
RING_LAYOUTS := gmarray $(ARRAY_SIZES)
ring-check:
	@$(PY) -m eistapcells.checks.ring $(RING_LAYOUTS:%=build/layout/%.gds)

png: layout
	@mkdir -p docs
	@for c in $(PRIMS); do klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$c.gds \
	  -rd png=docs/$$c.png -rd width=2400; done

# The figures tables of docs/CELL.md, from the last `signoff run signoff/prims.toml`.
datasheets:
	@test -f build/signoff/prims/report.json || { echo "datasheets: run signoff first" >&2; exit 1; }
	@set -e; for c in $(DATASHEETS); do \
	  $(PY) -m eistapcells.datasheet build/signoff/prims --config signoff/prims.toml --cell $$c \
	    > docs/$${c}_figures.md.tmp && mv docs/$${c}_figures.md.tmp docs/$${c}_figures.md; done

# Every step runs; the first failure decides the exit status, and the pending list is printed.
test: all
	@st=0; \
	$(PY) -m pytest -q || st=1; \
	signoff run signoff/prims.toml || st=1; \
	signoff run signoff/afir.toml || st=1; \
	$(MAKE) --no-print-directory klvs || st=1; \
	$(MAKE) --no-print-directory centroid-check || st=1; \
	$(MAKE) --no-print-directory ring-check || st=1; \
	echo "== signoff/pending (open items) =="; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$st

clean:
	rm -rf build
