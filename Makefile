# ------------------------------------------------------------------
# Makefile -- rouse-afe netlists, benches, studies and sign-off
# ------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
VENV       := .venv
PYTHON     ?= $(CURDIR)/$(VENV)/bin/python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG     := signoff/channel.toml
CONFIGS    := signoff/channel.toml signoff/core.toml
SIM        := signoff sim $(CONFIG)
CELLS      := afe_ota afe_pr afe_caps afe_bias afe_buf
CORE_CELLS := afe_ota afe_pr afe_caps
NETLISTS   := $(patsubst %,build/netlist/%.spice,$(CELLS)) build/netlist/afe_core.spice
MODEL      := build/model/afe_channel.osdi
LAYOUTS    := $(wildcard layout/*.tcl)
BENCHES    := ac noise thd psrr power function loop startup sampling
BLOCKS     := ota_open ota_noise pr_element replica_loop bias_out buf_load
SHORT      := ota_open bias_out buf_load pr_element replica_loop
CORNERS    := tt ss_cold ss_hot ff_cold ff_hot
CORNER_SET := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSED    := $(SHORT) ac thd startup sampling
STUDY      := build/study
JOBS       ?= 4

.PHONY: all setup netlist layout model results test signoff pending blocks op gmin \
        abstol noise-blocks step startup-low crossings margin mismatch-hot ecg \
        integrator plots clean

all: results

# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

# The packages go into a virtual environment, which a Debian python3
# requires, and its bin leads PATH so the benches' posts use it too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

setup: $(VENV)/.setup

$(VENV)/.setup: requirements.txt
	@for tool in ngspice xschem magic openvaf signoff; do \
	    command -v $$tool > /dev/null || { echo "$$tool is not on PATH"; exit 1; }; \
	done
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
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

# The core's schematic: the three leaves and the hand-written level,
# without the estimated wire loads that the drawn core replaces
build/netlist/afe_core.spice: $(patsubst %,build/netlist/%.spice,$(CORE_CELLS)) spice/afe_core.spice
	{ echo "* afe_core -- assembled by make from the leaf netlists"; \
	  for leaf in $(CORE_CELLS); do \
	      sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	          build/netlist/$$leaf.spice; \
	  done; \
	  grep -v -e '^\.include' -e '^xwires' spice/afe_core.spice; } > $@

# ------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------

model: $(MODEL)

$(MODEL): model/afe_channel.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }

# ------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------

layout: build/gds/afe_core.gds build/merged/afe_core.spice

build/gds/afe_core.gds: $(LAYOUTS) $(NETLISTS)
	@mkdir -p $(@D)
	$(MAGIC) layout/afe_core.tcl > build/gds/afe_core.log 2>&1 || { tail -20 build/gds/afe_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/gds/afe_core.log; exit 1; }

# The channel benches simulate the extracted core with its parallel
# fingers joined, which runs about as fast as the schematic
build/merged/afe_core.spice: build/gds/afe_core.gds rouse_afe/merge.py
	@mkdir -p $(@D)
	signoff extract signoff/core.toml afe_core
	$(PYTHON) -m rouse_afe.merge build/extracted/afe_core.spice $@

# ------------------------------------------------------------------
# Main job: every channel bench at tt
# ------------------------------------------------------------------

results: setup netlist layout model
	$(SIM) $(BENCHES) model --corner tt --samples 0 -j $(JOBS) --out build/results | grep -v '^row'

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test: setup netlist layout model
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# Every configuration runs, and any one that fails fails the target
signoff: setup netlist layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# ------------------------------------------------------------------
# Drawn blocks, each alone into build/gds
# ------------------------------------------------------------------

# layout-caps, layout-ota and layout-pr
layout-%: netlist
	@mkdir -p build/gds
	AFE_BLOCK=afe_$* $(MAGIC) layout/afe_core.tcl > build/gds/afe_$*.log 2>&1 || { tail -20 build/gds/afe_$*.log; exit 1; }
	@grep -q '^afe_$*: ' build/gds/afe_$*.log || { tail -20 build/gds/afe_$*.log; exit 1; }
	@test -s build/gds/afe_$*.gds || { echo "magic wrote no afe_$*.gds"; exit 1; }

# ------------------------------------------------------------------
# Studies, run by hand and recorded in doc/
# ------------------------------------------------------------------

blocks: setup netlist layout
	$(SIM) $(BLOCKS) --corner $(CORNER_SET) --samples 0 -j $(JOBS) --out $(STUDY)/blocks | grep -v '^row'

# Studies that probe devices by their schematic names
op: setup netlist layout
	$(SIM) op --corner tt,ss_cold,ss_hot,ff_hot --schematic -j $(JOBS) --out $(STUDY)/op \
	    | grep -v '^row' | tr ',' '\n'

noise-blocks: setup netlist layout
	$(SIM) noise_blocks --corner $(CORNER_SET) --schematic -j $(JOBS) --out $(STUDY)/noise_blocks \
	    | grep -v '^row'

# The ac bench with gmin a decade higher, from a copy of the configuration
build/study/gmin.toml: $(CONFIG)
	@mkdir -p $(@D)
	sed 's/gmin=1e-18/gmin=1e-17/' $< > $@

gmin: setup netlist layout build/study/gmin.toml
	$(SIM) ac --corner tt --samples 0 --out $(STUDY)/gmin_18 | head -1 | tee build/study/gmin_18.txt
	signoff sim build/study/gmin.toml ac --corner tt --samples 0 --out $(STUDY)/gmin_17 \
	    | head -1 | tee build/study/gmin_17.txt
	$(PYTHON) -m rouse_afe.compare fhp_hz 2 build/study/gmin_18.txt build/study/gmin_17.txt

step: setup netlist layout
	$(SIM) step --corner tt --out $(STUDY)/step | head -1
	-$(SIM) step --corner tt --at boost=0 --at tstop=150 --out $(STUDY)/step_low | head -1

startup-low: setup netlist layout
	-$(SIM) startup --corner tt --at boost=0 --at tafter=30 --at tmax=1m --out $(STUDY)/startup_low | head -1

# Supply crossings by --at, skewed passives from two extra corners
build/study/crossings.toml: $(CONFIG) studies/crossing_corners.toml
	@mkdir -p $(@D)
	cat $^ > $@

crossings: setup netlist layout build/study/crossings.toml
	$(SIM) $(CROSSED) --corner ff_hot --at vdd=1.62 --samples 0 -j $(JOBS) \
	    --out $(STUDY)/cross_ff_hot_1v62 | grep -v '^row'
	$(SIM) $(CROSSED) --corner ss_cold --at vdd=1.98 --samples 0 -j $(JOBS) \
	    --out $(STUDY)/cross_ss_cold_1v98 | grep -v '^row'
	signoff sim build/study/crossings.toml $(CROSSED) --corner ss_cold_passives_low,ff_hot_passives_high \
	    --samples 0 -j $(JOBS) --out $(STUDY)/cross_passives | grep -v '^row'
	@$(MAKE) --no-print-directory margin

# The element beyond the range's edge, at ff, 1.98 V and 85 C
margin: setup netlist layout
	$(SIM) pr_element --corner ff_hot --at temp=70,85 -j 2 --out $(STUDY)/margin | grep -v '^row'

# Mismatch where the junctions leak most, 30 fixed-seed samples
mismatch-hot: setup netlist layout
	@mkdir -p build/study
	@for corner in ss_hot ff_hot; do \
	    $(SIM) ac --corner $$corner --samples 30 -j $(JOBS) --out $(STUDY)/mismatch_$$corner \
	        > build/study/mismatch_$$corner.txt; \
	    grep -v '^row' build/study/mismatch_$$corner.txt | head -40; \
	done

# The 10 s ECG record on the model at three corners, and its slice
# around the step on the extracted channel at tt
ecg: setup netlist layout model
	@mkdir -p build/study
	@status=0; for corner in tt ss_cold ff_hot; do \
	    $(SIM) ecg --corner $$corner --out build/study/ecg_$$corner > build/study/ecg_$$corner.txt 2>&1; \
	    head -1 build/study/ecg_$$corner.txt | tr ',' '\n'; \
	    grep -v ' = ' build/study/ecg_$$corner/spec/ecg/$$corner/command.log || true; \
	    grep -q 'r_gain_db=' build/study/ecg_$$corner.txt || status=1; \
	done; exit $$status

# The ac and thd benches with abstol a decade under its 1 pA default
build/study/abstol.toml: $(CONFIG)
	@mkdir -p $(@D)
	sed 's/gmin=1e-18/gmin=1e-18 abstol=1e-13/' $< > $@

abstol: setup netlist layout build/study/abstol.toml
	$(SIM) ac thd --corner tt --samples 0 -j 2 --out $(STUDY)/abstol_default | grep -v '^row'
	signoff sim build/study/abstol.toml ac thd --corner tt --samples 0 -j 2 --out $(STUDY)/abstol_low \
	    | grep -v '^row'

# Rejection over 30 fixed-seed samples, and the input impedance
integrator: setup netlist layout
	@mkdir -p build/study
	$(SIM) cmrr --corner tt --samples 30 --out build/study/cmrr | head -1
	@status=0; for figure in cmrr_50hz_db cmrr_60hz_db gain_cm_50hz_db gain_cm_60hz_db; do \
	    cat build/study/cmrr/spec/cmrr/tt_sample_*/run.log \
	    | awk -v name=$$figure '$$1 == name { print $$3 }' | sort -g \
	    | awk -v name=$$figure '{ value[NR] = $$1 } \
	        END { if (NR != 30) { print name ": " NR " of 30 samples"; exit 1 } \
	              printf "%-16s min %7.2f   median %7.2f   max %7.2f\n", \
	                     name, value[1], (value[15] + value[16]) / 2, value[30] }' || status=1; \
	done > build/study/cmrr.txt; cat build/study/cmrr.txt; exit $$status
	@for corner in tt ss_cold ff_hot; do \
	    $(SIM) zin --corner $$corner --out build/study/zin_$$corner | head -1; \
	done | tee build/study/zin.txt
	@test $$(grep -c 'zin_diff_mohm=' build/study/zin.txt) -eq 3 || { echo "a zin run failed"; exit 1; }

# Datasheet curves from the folders of the last signoff run and of make ecg
plots: setup layout
	$(PYTHON) -m rouse_afe.plots build/signoff/channel/spec doc/img build/study/ecg_tt/spec/ecg/tt
	$(PYTHON_EXE) layout/plot_layout.py build/gds/afe_core.gds doc/img/layout.png

clean:
	rm -rf build
