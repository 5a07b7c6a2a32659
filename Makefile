# ------------------------------------------------------------------
# Makefile -- rouse-afe netlists, benches and sign-off
# ------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/channel.toml
CELLS      := afe_ota afe_pr afe_caps afe_bias afe_buf
NETLISTS   := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist clean

all: netlist

# ------------------------------------------------------------------
# Netlists from the xschem leaves
# ------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(CURDIR)/$(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }

clean:
	rm -rf build
