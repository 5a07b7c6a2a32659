# ------------------------------------------------------------------
# Makefile -- rouse-afe netlists, benches, studies and sign-off
# ------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG     := signoff/channel.toml
SIM        := signoff sim $(CONFIG)
CELLS      := afe_ota afe_pr afe_caps afe_bias afe_buf
NETLISTS   := $(patsubst %,build/netlist/%.spice,$(CELLS))
BENCHES    := ac noise thd psrr power function loop startup
BLOCKS     := ota_open ota_noise pr_element bias_out buf_load
CORNERS    := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all setup netlist results test signoff pending blocks op gmin \
        step startup-low crossings plots layout-caps clean

all: results

# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D)
	@for tool in ngspice xschem signoff; do \
	    command -v $$tool > /dev/null || { echo "$$tool is not on PATH"; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------
# Netlists from the xschem leaves
# ------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(CURDIR)/$(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }

# ------------------------------------------------------------------
# Layout, one block at a time into build/gds
# ------------------------------------------------------------------

layout-caps: netlist
	@mkdir -p build/gds
	AFE_BLOCK=afe_caps $(MAGIC) layout/afe_core.tcl > build/gds/afe_caps.log 2>&1
	@grep -q '^afe_caps: ' build/gds/afe_caps.log || { cat build/gds/afe_caps.log; exit 1; }
	@test -s build/gds/afe_caps.gds || { echo "magic wrote no afe_caps.gds"; exit 1; }

# ------------------------------------------------------------------
# Main job: every channel bench at tt
# ------------------------------------------------------------------

results: setup netlist
	@for bench in $(BENCHES); do $(SIM) $$bench --corner tt --samples 0 | head -1; done

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test: setup netlist
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff: setup netlist
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------
# Studies, run by hand and recorded in doc/
# ------------------------------------------------------------------

blocks: setup netlist
	@for bench in $(BLOCKS); do \
	    for corner in $(CORNERS); do $(SIM) $$bench --corner $$corner --samples 0 | head -1; done; \
	done

op: setup netlist
	@for corner in tt ss_cold; do $(SIM) op --corner $$corner | head -1 | tr ',' '\n'; done

# The ac bench with gmin a decade higher, from a copy of the configuration
build/study/gmin.toml: $(CONFIG)
	@mkdir -p $(@D)
	sed 's/gmin=1e-18/gmin=1e-17/' $< > $@

gmin: setup netlist build/study/gmin.toml
	$(SIM) ac --corner tt --samples 0 | head -1 | tee build/study/gmin_18.txt
	signoff sim build/study/gmin.toml ac --corner tt --samples 0 | head -1 | tee build/study/gmin_17.txt
	$(PYTHON) -m rouse_afe.compare fhp_hz 2 build/study/gmin_18.txt build/study/gmin_17.txt

step: setup netlist
	$(SIM) step --corner tt | head -1
	-$(SIM) step --corner tt --at boost=0 --at tstop=150 | head -1

startup-low: setup netlist
	-$(SIM) startup --corner tt --at boost=0 --at tstop=30 | head -1

# Supply crossings by --at, skewed passives from two extra corners
build/study/crossings.toml: $(CONFIG) studies/crossing_corners.toml
	@mkdir -p $(@D)
	cat $^ > $@

crossings: setup netlist build/study/crossings.toml
	@for bench in ac thd startup pr_element; do \
	    $(SIM) $$bench --corner ff_hot --at vdd=1.62 --samples 0 | head -1; \
	    $(SIM) $$bench --corner ss_cold --at vdd=1.98 --samples 0 | head -1; \
	    for corner in ss_cold_passives_low ff_hot_passives_high; do \
	        signoff sim build/study/crossings.toml $$bench --corner $$corner --samples 0 | head -1; \
	    done; \
	done

# Datasheet curves from the folders of the last signoff run
plots: setup
	$(PYTHON) -m rouse_afe.plots build/signoff/channel/spec doc/img

clean:
	rm -rf build
