# phonepolyphase

KIT ?= sky130
CORNER ?= tt
CONFIG := signoff/phonepolyphase.toml
CELLS := pp_gm pp_cmfb pp_bias pp_tgate pp_testmux
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/corners.toml)
BENCHES := filter filter_tone offset noise im3 lowpass cmfb_loop bias_startup powerup
NETLISTS := $(CELLS:%=build/netlist/%.spice)
space := $(subst ,, )
comma := ,

ifneq ($(KIT),sky130)
$(error unknown kit '$(KIT)': phonepolyphase is designed on sky130 only (PDK_ROOT/sky130A))
endif
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error unknown corner '$(CORNER)': the corners are $(CORNERS) (signoff/corners.toml))
endif

SHELL := /bin/bash

.PHONY: list-configs layout layout-bias wiring all netlist sim sim-typ corners crossings noise-breakdown nodesets test unit signoff core model testmode mc-long clean

all: netlist

SECTIONS := pp_section1 pp_section2
DRAWN := $(SECTIONS) pp_bias
netlist: $(NETLISTS) $(SECTIONS:%=build/netlist/%_wired.spice)

# xschem needs a ~/.xschem folder, which an empty HOME lacks
build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.tcl
	@mkdir -p build/netlist $(HOME)/.xschem
	tclsh scripts/netlist.tcl $* build/netlist

# the filter's trim search runs all 16 codes here and in corners and crossings, for the trim curve
SWEEP := --at trim_sweep=1

# signoff sim extracts section 1 itself, so the drawing is enough here; filter_tone runs the
# specification's tones beside the AC figures of the filter bench, and both sweep the 16 codes
sim-typ: netlist layout
	signoff sim $(CONFIG) filter filter_tone --corner tt --samples 0 -j 2 $(SWEEP)

# a wrong bench stops make before anything is built
ifneq ($(filter sim,$(MAKECMDGOALS)),)
ifeq ($(filter $(BENCH),$(BENCHES)),)
$(error make sim: BENCH must be one of $(BENCHES))
endif
endif
sim: netlist core
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench at every corner, with the temperatures and ramps that its rows name, no mismatch
corners: netlist core
	@mkdir -p runs
	( for bench in $(BENCHES); do \
	    sweep=; [ $$bench != filter ] || sweep="$(SWEEP)"; \
	    signoff sim $(CONFIG) $$bench --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 3 $$sweep \
	      || echo "$$bench: FAILED"; \
	  done ) 2>&1 | tee runs/corners.log

# the crossings of the ranges, once outside CI; the log is kept
CROSSINGS := ss_cold_low,tt_cold,ff_cold,ff_hot_low_supply,ss_hot_high
crossings: netlist core
	@mkdir -p runs
	( for bench in filter im3 cmfb_loop testmux; do \
	    sweep=; [ $$bench != filter ] || sweep="$(SWEEP)"; \
	    signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) -j 3 $$sweep || echo "$$bench: FAILED"; \
	  done; \
	  signoff sim signoff/crossings.toml bias_startup --corner $(CROSSINGS) --at tramp=1u,100u -j 3 \
	    || echo "bias_startup: FAILED" ) 2>&1 | tee runs/crossings.log

# output noise of I by device group and section, at the noise row's ss and 85 C unless CORNER or TEMP is given
ifeq ($(origin CORNER),file)
BREAKDOWN_AT := --corner ss --at temp=$(or $(TEMP),85)
else
BREAKDOWN_AT := --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))
endif
noise-breakdown: netlist
	@case "$(TEMP)" in *[!0-9-]*|?*-*|-) echo "make noise-breakdown: TEMP must be whole degrees C"; exit 1;; esac
	@[ -z "$(TEMP)" ] || { [ $(TEMP) -ge -40 ] && [ $(TEMP) -le 85 ]; } \
	  || { echo "make noise-breakdown: TEMP must lie from -40 to 85 C"; exit 1; }
	signoff sim breakdown/noise_breakdown.toml noise_breakdown $(BREAKDOWN_AT) --schematic --out build/sim/noise_breakdown
	@cat build/sim/noise_breakdown/spec/noise_breakdown/*/breakdown.txt

# operating-point guesses of the filter benches, to rerun after a cell or layout change
NODESET_CORNERS := $(shell sed -n 's/^name = "\(tt_.*\)"/\1/p' benches/op/nodesets.toml)
nodesets: netlist core
	signoff sim benches/op/nodesets.toml nodesets --corner $(subst $(space),$(comma),$(NODESET_CORNERS)) -j 3 \
	  --out build/sim/nodesets
	tclsh scripts/nodesets.tcl build/sim/nodesets/spec/nodesets spice/pp_section1.spice spice/pp_section2.spice \
	  build/netlist/pp_bias.spice \
	  benches/lib/filter_nodesets.sp benches/lib/core_nodesets.sp

unit: netlist
	tclsh tests/all.tcl

signoff: netlist core
	signoff run $(CONFIG)

# every configuration in signoff/ but the files that they include
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

list-configs:
	@echo $(CONFIGS)

# Runs at once in make test: one a core, and at most one for each 2.5 GB of memory. A run with section 1
# extracted peaks near 1.1 GB, and one with all three blocks of the core extracted is estimated at 2.2 GB.
MEMORY_GB := $(shell awk '/^MemTotal/ {print int($$2 / 1048576)}' /proc/meminfo)
JOBS ?= $(shell cores=$$(nproc); runs=$$(( $(MEMORY_GB) * 2 / 5 )); [ $$runs -ge 1 ] || runs=1; \
  echo $$(( cores < runs ? cores : runs )))

# the CI command: each configuration's log goes to build/ci, and any FAIL fails the target
test: netlist core
	tclsh tests/all.tcl
	@echo "--- signoff/pending"
	@cat signoff/pending
	@mkdir -p build/ci
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "--- signoff run $$config"; \
	    signoff run -j $(JOBS) $$config 2>&1 | tee build/ci/$$name.log; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

# long mismatch runs of the filter and offset benches at tt and ss, outside CI; the log is kept
MC_SAMPLES ?= 100
MC_CORES ?= 3
mc-long: netlist core
	@mkdir -p runs
	-signoff sim $(CONFIG) filter offset --corner tt,ss --samples $(MC_SAMPLES) -j $(MC_CORES) \
	  --out build/mc_long > build/mc_long.txt 2>&1
	tclsh scripts/mc_long.tcl build/mc_long/spec $(MC_SAMPLES) runs/mc_long.log

# each section's schematic view with the wiring of its drawing, which the decks include; make wiring
# rewrites the committed loads from the present extraction
build/netlist/%_wired.spice: spice/%.spice spice/%_wiring.spice scripts/section_wiring.tcl
	@mkdir -p build/netlist
	tclsh scripts/section_wiring.tcl insert $* spice/$*_wiring.spice spice/$*.spice $@

wiring: core
	for cell in $(SECTIONS); do \
	  tclsh scripts/section_wiring.tcl loads $$cell build/extracted/$$cell.spice spice/$$cell.spice \
	    spice/$${cell}_wiring.spice || exit 1; \
	done

# both sections and the bias drawn by Magic, one run each (a second GDS write in one run loses the
# resistors' RPM layer); the scripts exit non-zero on any error or on Magic DRC errors, and the
# pictures in doc/ are taken from the GDS files
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	for cell in $(SECTIONS); do \
	    SECTION=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/pp_sections.tcl < /dev/null || exit 1; \
	    test -s build/layout/$$cell.gds || exit 1; \
	done
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pp_bias.tcl < /dev/null
	test -s build/layout/pp_bias.gds
	klayout -zz -r layout/pp_sections_png.py
	klayout -zz -r layout/pp_bias_png.py

# pp_bias drawn by its own Magic script, which exits non-zero on any error or on Magic DRC errors;
# it writes build/layout/pp_bias.gds and leaves the sections' drawings alone
layout-bias: build/netlist/pp_bias.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pp_bias.tcl < /dev/null
	test -s build/layout/pp_bias.gds
	klayout -zz -r layout/pp_bias_png.py

# the extraction stops here when the layout does not match the schematic; the probes of the im3
# headroom measurement are taken from it
core: layout
	signoff extract $(CONFIG) $(DRAWN)
	tclsh scripts/headroom_ctl.tcl build/bench build/extracted/pp_section1.spice build/extracted/pp_section2.spice

# pp_filter_model: block benches and transistor trim search at every corner, one parameter file a
# corner in build/model, the model's fc against the transistors (build/model/summary.md)
MODEL_CORNERS := $(subst $(space),$(comma),$(CORNERS))
model: netlist core
	rm -rf build/model
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model/sim
	signoff sim benches/model/blocks.toml unit_offset --corner $(MODEL_CORNERS) --samples 16 -j 2 --out build/model/offset
	signoff sim benches/model/blocks.toml unit_cubic --corner $(MODEL_CORNERS) --samples 0 -j 2 --out build/model/cubic
	tclsh benches/model/model_params.tcl build/model $(CORNERS)

.PHONY: model-records

# records of the model too long for CI, from the typical parameters of make model; the log is kept
model-records:
	@test -s build/model/tt.params || { echo "make model-records: run make model first"; exit 1; }
	@mkdir -p runs
	tclsh benches/model/records.tcl build/model/tt.params build/model/records runs/model.log

# test sequencer: cocotb bench and reset test in Icarus, and the stock OpenROAD flow in build/flow
.PHONY: venv sequencer flow
COCOTB := build/venv/bin/cocotb-config
$(COCOTB): benches/sequencer/requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r benches/sequencer/requirements.txt
	touch $@

venv: $(COCOTB)

sequencer: $(COCOTB)
	tclsh benches/sequencer/run.tcl

flow:
	tclsh flow/run.tcl

# pp_sequencer in Icarus drives the filter through its tester modes, at tt with section 1 extracted.
# One run takes about 11 minutes, so it has its own configuration outside signoff/.
.PHONY: testmode-faults datasheet
TESTMODE_VVP := build/testmode/pp_testmode_cosim.vvp
$(TESTMODE_VVP): benches/lib/pp_testmode_cosim.sv rtl/pp_sequencer.sv
	@mkdir -p build/testmode
	iverilog -g2012 -o $@ $^

testmode: netlist core $(TESTMODE_VVP)
	@mkdir -p runs
	set -o pipefail; signoff sim testmode/testmode.toml testmode --corner tt --out build/sim/testmode 2>&1 \
	  | tee runs/testmode.log

# the same run with a mode pin of the filter held, one patch of tests/faults each: the figures of the
# mode that is not taken move and the measurement refuses the run, and a run that passes fails the target
TESTMODE_FAULTS := $(wildcard tests/faults/testmode_*.patch)
testmode-faults: netlist core $(TESTMODE_VVP)
	@mkdir -p runs build/testmode_faults
	set -o pipefail; ( status=0; for patch in $(TESTMODE_FAULTS); do \
	    name=$$(basename $$patch .patch); \
	    patch -s -o build/testmode_faults/$$name.sp benches/testmode.sp $$patch || exit 1; \
	    sed "s|benches/testmode.sp|build/testmode_faults/$$name.sp|" testmode/testmode.toml \
	      > build/testmode_faults/$$name.toml; \
	    echo "--- $$name"; \
	    if signoff sim build/testmode_faults/$$name.toml testmode --corner tt --out build/sim/$$name; then \
	      echo "$$name: missed, the run passed"; status=1; \
	    elif grep -q "^Error: measure:" build/sim/$$name/spec/testmode/tt/post.log; then \
	      echo "$$name: caught, the measurement refused the run after these figures:"; \
	      cat build/sim/$$name/spec/testmode/tt/post.log; \
	    else \
	      echo "$$name: the run failed before the measurement"; status=1; \
	    fi; \
	  done; exit $$status ) 2>&1 | tee runs/testmode_faults.log

# the curves of doc/datasheet.md, outside CI: simulations into build/datasheet, PNGs into doc/
datasheet: netlist core
	tclsh scripts/datasheet.tcl simulate
	tclsh scripts/datasheet.tcl plot

clean:
	rm -rf build
