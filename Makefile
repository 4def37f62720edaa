# ============================================================================
# Makefile   Vouscan build, benches and sign-off
# ============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST    := build/netlist
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

.PHONY: netlists
netlists: $(CELLS:%=$(NETLIST)/%.spice)

# xschem needs a ~/.xschem even in batch mode, and an in-memory undo buffer
# when several netlists start in the same second.
$(NETLIST)/%.spice: cells/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
