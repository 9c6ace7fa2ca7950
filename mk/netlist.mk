# ----------------------------------------------------------------------------
# netlist.mk  Netlists of the xschem views
# ----------------------------------------------------------------------------
# Included by the Makefile:
#   build/netlist/gmcell.spice     .subckt gmcell, the schematic that LVS and the benches read
#   build/netlist/gmcell_steer.spice  .subckt gmcell_steer, the steered unit, for LVS
#   build/netlist/tb_gmcell.spice  the testbench that eistapcells.benches.gmcell_op runs
#   build/netlist/tb_gmcell_steer.spice  the same for gmcell_steer (gmcell_op --cell gmcell_steer)
#   build/netlist/gmrail.spice     .subckt gmrail, the VDDG regulator with its units, for LVS
#   build/netlist/gmfold.spice     .subckt gmfold, the steered unit folded for the array
#   build/netlist/enbuf.spice      .subckt enbuf, the enable buffer
#   build/netlist/gmarray.spice    .subckt gmarray, the four gmDAC halves with their buffers
#   build/netlist/guardring.spice  .subckt guardring, the substrate ring (ports only: no device)
#   build/netlist/shieldline.spice .subckt shieldline, the shielded line (ports only: no device)
#   build/netlist/capbank.spice    .subckt capbank, the eight integration caps with their dummies
#   build/netlist/capswitch.spice  .subckt capswitch, the integrate, readout and reset switches of a half
#   build/netlist/prefilter.spice  .subckt prefilter, one side's input prefilter
# xschem/xschemrc sources the kit's xschemrc from $PDK_ROOT and adds xschem/ for the cells' symbols.

NETLIST_DIR := build/netlist
NETLIST_XSCHEM ?= xschem
NETLIST_RC := xschem/xschemrc
# xschem may exit 1 and write nothing where $HOME has no .xschem folder (CI's HOME is empty).
NETLIST_RUN = mkdir -p $(NETLIST_DIR) "$$HOME/.xschem" && rm -f $@ && \
	PDK=ihp-sg13g2 $(NETLIST_XSCHEM) -n -s -q -x -r --rcfile $(NETLIST_RC) \
	--tcl 'set undo_type memory; set top_is_subckt $(1)' \
	-o $(NETLIST_DIR) --netlist_filename $(notdir $@) $< </dev/null >$@.log 2>&1 \
	|| { cat $@.log >&2; echo "netlist: xschem failed on $<" >&2; exit 1; }; \
	test -s $@ || { cat $@.log >&2; echo "netlist: xschem wrote nothing for $<" >&2; exit 1; }; \
	if grep -q 'IS MISSING' $@; then echo "netlist: a symbol of $< is missing in $@" >&2; \
	rm -f $@; exit 1; fi

# The array's sub-schematics and symbols, on which its netlists depend.
ARRAY_SCH := xschem/gmfold.sch xschem/gmfold.sym xschem/enbuf.sch xschem/enbuf.sym \
	xschem/gmarray.sym

.PHONY: netlist schematics
netlist: $(NETLIST_DIR)/gmcell.spice $(NETLIST_DIR)/gmcell_steer.spice $(NETLIST_DIR)/tb_gmcell.spice \
	$(NETLIST_DIR)/tb_gmcell_steer.spice $(NETLIST_DIR)/gmrail.spice $(NETLIST_DIR)/gmfold.spice \
	$(NETLIST_DIR)/enbuf.spice $(NETLIST_DIR)/gmarray.spice $(NETLIST_DIR)/guardring.spice \
	$(NETLIST_DIR)/shieldline.spice $(NETLIST_DIR)/capbank.spice $(NETLIST_DIR)/capswitch.spice \
	$(NETLIST_DIR)/prefilter.spice

$(NETLIST_DIR)/gmcell.spice: xschem/gmcell.sch $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt gmcell in out en enb vddg vss$$' $@ || \
		{ echo "netlist: $@ has no .subckt gmcell in out en enb vddg vss" >&2; rm -f $@; exit 1; }

# Named, so that the Makefile's gmcell_% rule (the other sizes, from build/xschem) cannot take it.
$(NETLIST_DIR)/gmcell_steer.spice: xschem/gmcell_steer.sch xschem/gmcell_steer.sym $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt gmcell_steer in out dump en enb vddg vss$$' $@ || \
		{ echo "netlist: $@ has no .subckt gmcell_steer in out dump en enb vddg vss" >&2; \
		rm -f $@; exit 1; }

$(NETLIST_DIR)/gmrail.spice: xschem/gmrail.sch xschem/gmrail.sym xschem/gmcell_steer.sym \
		xschem/gmcell_steer.sch $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt gmrail vdd vss vddg vsen vref vdd_su$$' $@ || \
		{ echo "netlist: $@ has no .subckt gmrail vdd vss vddg vsen vref vdd_su" >&2; \
		rm -f $@; exit 1; }

$(NETLIST_DIR)/gmfold.spice: xschem/gmfold.sch xschem/gmfold.sym $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt gmfold in out dump en enb vddg vss$$' $@ || \
		{ echo "netlist: $@ has no .subckt gmfold in out dump en enb vddg vss" >&2; \
		rm -f $@; exit 1; }

$(NETLIST_DIR)/enbuf.spice: xschem/enbuf.sch xschem/enbuf.sym $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt enbuf in en enb vdd vss$$' $@ || \
		{ echo "netlist: $@ has no .subckt enbuf in en enb vdd vss" >&2; rm -f $@; exit 1; }

$(NETLIST_DIR)/gmarray.spice: xschem/gmarray.sch $(ARRAY_SCH) $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt gmarray in_ap ' $@ || \
		{ echo "netlist: $@ has no .subckt gmarray" >&2; rm -f $@; exit 1; }

$(NETLIST_DIR)/guardring.spice: xschem/guardring.sch xschem/guardring.sym $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt guardring vss$$' $@ || \
		{ echo "netlist: $@ has no .subckt guardring vss" >&2; rm -f $@; exit 1; }

$(NETLIST_DIR)/shieldline.spice: xschem/shieldline.sch xschem/shieldline.sym $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt shieldline a vss$$' $@ || \
		{ echo "netlist: $@ has no .subckt shieldline a vss" >&2; rm -f $@; exit 1; }

# The integration caps, the switch cell of a half and the input prefilter (plan step 5).
$(NETLIST_DIR)/capbank.spice: xschem/capbank.sch xschem/capbank.sym $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt capbank ' $@ || \
		{ echo "netlist: $@ has no .subckt capbank" >&2; rm -f $@; exit 1; }

$(NETLIST_DIR)/capswitch.spice: xschem/capswitch.sch xschem/capswitch.sym $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt capswitch ' $@ || \
		{ echo "netlist: $@ has no .subckt capswitch" >&2; rm -f $@; exit 1; }

$(NETLIST_DIR)/prefilter.spice: xschem/prefilter.sch xschem/prefilter.sym $(NETLIST_RC)
	@$(call NETLIST_RUN,1)
	@grep -q '^\.subckt prefilter in out vss$$' $@ || \
		{ echo "netlist: $@ has no .subckt prefilter in out vss" >&2; rm -f $@; exit 1; }

$(NETLIST_DIR)/tb_gmcell.spice: xschem/tb_gmcell.sch xschem/gmcell.sym xschem/gmcell.sch $(NETLIST_RC)
	@$(call NETLIST_RUN,0)

$(NETLIST_DIR)/tb_gmcell_steer.spice: xschem/tb_gmcell_steer.sch xschem/gmcell_steer.sym \
		xschem/gmcell_steer.sch $(NETLIST_RC)
	@$(call NETLIST_RUN,0)

# Rewrites the committed generated schematics after a change of the default sizes.
schematics:
	python3 -m eistapcells.xschem gmcell xschem/gmcell.sch
	python3 -m eistapcells.xschem gmcell_steer xschem/gmcell_steer.sch
	python3 -m eistapcells.xschem gmrail xschem/gmrail.sch
	python3 -m eistapcells.xschem gmfold xschem/gmfold.sch
	python3 -m eistapcells.xschem enbuf xschem/enbuf.sch
	python3 -m eistapcells.xschem gmarray xschem/gmarray.sch
	python3 -m eistapcells.xschem guardring xschem/guardring.sch
	python3 -m eistapcells.xschem shieldline xschem/shieldline.sch
	python3 -m eistapcells.xschem capbank xschem/capbank.sch
	python3 -m eistapcells.xschem capswitch xschem/capswitch.sch
	python3 -m eistapcells.xschem prefilter xschem/prefilter.sch
