# Leaf cell netlists from their xschem schematics

XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/cells
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(SCHEMATICS:cells/%.sch=$(NETLIST_DIR)/%.spice)

.PHONY: netlists

netlists: $(NETLISTS)

# Netlist each schematic as a subcircuit and fail when xschem writes none
$(NETLIST_DIR)/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}; set netlist_dir $(abspath $(@D))' $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# A parent's netlist holds its children's, so rebuild every netlist when any cell changes
$(NETLISTS): $(SCHEMATICS) $(wildcard cells/*.sym)
