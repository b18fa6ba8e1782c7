# Rudnel: fractional-N LC PLL on IHP SG13G2

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNERS := tt ss ff
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist layout layout-plots loop model loop-cost budget crossings plots datasheet test unit signoff clean logic reset bringup flow floating

all: netlist

# xschem wants a home folder of its own, and many runs at once need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

netlist: $(NETLISTS)

# Layout of the pump and its bias: Magic scripts in layout/, GDS and extraction in build/ (never
# committed). gds_post.py adds the EXTBlock layer that Magic leaves out of rppd; signoff's extract
# writes the capacitance-only netlists that the benches simulate (build/extracted/).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := cp bias
GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/gds_post.py
	@mkdir -p build/layout
	rm -f $@ && cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl >$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@: see build/layout/$*.log"; exit 1; }
	$(PYTHON_KLAYOUT) layout/gds_post.py $@

# the drawn cells extracted as signoff extracts them (capacitance only), for the runs made outside signoff
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .spice,$(LAYOUT_CELLS)))
$(EXTRACTED) &: $(GDS) $(NETLISTS)
	signoff extract signoff/cp.toml $(LAYOUT_CELLS)

layout: netlist $(GDS) $(EXTRACTED)

# The committed pictures of the drawn cells (doc/*_layout.png), from the GDS just built
layout-plots: $(GDS)
	$(PYTHON_KLAYOUT) layout/plot.py build/layout/cp.gds doc/cp_layout.png 700
	$(PYTHON_KLAYOUT) layout/plot.py build/layout/bias.gds doc/bias_layout.png 900

# Corners as signoff writes them into a run's header, for the runs made outside signoff
MOS_tt := tt
MOS_ss := ss
MOS_ff := ff
RES_tt := typ
RES_ss := wcs
RES_ff := bcs
TEMP_tt := 27
TEMP_ss := 125
TEMP_ff := -40
VDD_tt := 1.2
VDD_ss := 1.14
VDD_ff := 1.26
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
define corner_header
@printf '%s\n' '* $(CORNER)' '.lib $(KIT_MODELS)/cornerMOSlv.lib mos_$(MOS_$(CORNER))' \
  '.lib $(KIT_MODELS)/cornerMOShv.lib mos_$(MOS_$(CORNER))' '.lib $(KIT_MODELS)/cornerRES.lib res_$(RES_$(CORNER))' \
  '.lib $(KIT_MODELS)/cornerCAP.lib cap_$(RES_$(CORNER))' '.lib $(KIT_MODELS)/cornerHBT.lib hbt_$(RES_$(CORNER))' \
  '.lib $(KIT_MODELS)/cornerDIO.lib dio_$(MOS_$(CORNER))' '.include $(KIT_MODELS)/sg13g2_bondpad.lib' \
  '.option seed=1 method=trap' '.temp $(TEMP_$(CORNER))' '.param vdd=$(VDD_$(CORNER))' >$(1)
endef
# the leaf netlists with the drawn cells extracted (capacitance only), as signoff simulates them
DIRECT_NETLISTS = $(filter-out $(addprefix build/netlist/,$(addsuffix .spice,$(LAYOUT_CELLS))),$(NETLISTS)) \
  $(addprefix build/extracted/,$(addsuffix .spice,$(LAYOUT_CELLS)))

# FRAC=N runs the fits and the settling run alone at that fraction outside signoff, in
# build/loop/CORNER-FRAC, and ends with the settle time or the reason there is none; TURN_ON=N runs
# N cycles after the PFD's turn-on before the ten judged ones
loop: netlist $(GDS) $(if $(FRAC),$(EXTRACTED))
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
ifeq ($(FRAC),)
	$(if $(TURN_ON),LOOP_TURN_ON=$(TURN_ON) )signoff sim signoff/rudnel.toml loop --corner $(CORNER)
else
	@rm -rf build/loop/$(CORNER)-$(FRAC) && mkdir -p build/loop/$(CORNER)-$(FRAC)
	$(call corner_header,build/loop/$(CORNER)-$(FRAC)/header.spice)
	cat $(DIRECT_NETLISTS) >build/loop/$(CORNER)-$(FRAC)/cells.spice
	set -o pipefail; SIGNOFF_DIR=$(CURDIR)/build/loop/$(CORNER)-$(FRAC) LOOP_FRAC=$(FRAC) \
	  SIGNOFF_HEADER=$(CURDIR)/build/loop/$(CORNER)-$(FRAC)/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/build/loop/$(CORNER)-$(FRAC)/cells.spice SIGNOFF_CORNER=$(CORNER) \
	  SIGNOFF_VDD=$(VDD_$(CORNER)) SIGNOFF_TEMP=$(TEMP_$(CORNER)) \
	  $(PYTHON) benches/loop.py | tee build/loop/$(CORNER)-$(FRAC)/loop.log
endif

model: netlist $(GDS)
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
	signoff sim signoff/rudnel.toml model --corner $(CORNER)

# Cost of the whole loop on transistors at tt: the fits, then the all-transistor deck for 200 ns.
# It is a measurement for doc/loop_cost.md, run by hand; the models are the kit's typical corner.
loop-cost: CORNER = tt
loop-cost: netlist $(GDS) $(EXTRACTED)
	@rm -rf build/loop_cost && mkdir -p build/loop_cost
	$(call corner_header,build/loop_cost/header.spice)
	cat $(DIRECT_NETLISTS) >build/loop_cost/cells.spice
	SIGNOFF_DIR=$(CURDIR)/build/loop_cost SIGNOFF_HEADER=$(CURDIR)/build/loop_cost/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/build/loop_cost/cells.spice SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 \
	  $(PYTHON) benches/loop.py --cost 200 | tee build/loop_cost/loop_cost.log

# Logic: lint and synthesis checks, then the bench around the model (Verilator) and the reset test (Icarus)
RTL := $(wildcard rtl/*.sv)
logic:
	verilator --lint-only -Wall --top-module ctrl $(RTL)
	@mkdir -p build
	yosys -q -p "read_slang $(RTL) --top ctrl; synth -top ctrl; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*; tee -o build/logic_stat.txt stat"
	@grep -E "cells|DFF" build/logic_stat.txt
	signoff sim signoff/rudnel.toml logic --corner tt

reset:
	@rm -rf build/reset && mkdir -p build/reset
	SIGNOFF_DIR=$(CURDIR)/build/reset $(PYTHON) benches/reset.py

# The C bring-up code (gcc) against the model in Verilator, on the design values and on a DTC too short
bringup:
	@rm -rf build/bringup && mkdir -p build/bringup
	SIGNOFF_DIR=$(CURDIR)/build/bringup $(PYTHON) benches/bringup.py --echo

# The logic through the kit's stock OpenROAD flow from scratch (flow/config.mk, flow/ctrl.sdc), then
# its figures: violations left after routing, worst slack at the slow and fast corners, cells, CPU
flow:
	@rm -rf build/flow
	flow/flow.sh build/flow
	$(PYTHON) flow/report.py build/flow

# Noise budget at one corner: the model's block measurements in a run folder of their own, behind a
# header written as signoff writes it for that corner, then the budget by source (estimates). The
# tt plot goes to doc/.
BUDGET := build/budget/$(CORNER)
budget: netlist $(GDS) $(EXTRACTED)
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
	@rm -rf $(BUDGET) && mkdir -p $(BUDGET)
	$(call corner_header,$(BUDGET)/header.spice)
	cat $(DIRECT_NETLISTS) >$(BUDGET)/cells.spice
	set -o pipefail; SIGNOFF_DIR=$(CURDIR)/$(BUDGET) SIGNOFF_HEADER=$(CURDIR)/$(BUDGET)/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/$(BUDGET)/cells.spice SIGNOFF_CORNER=$(CORNER) SIGNOFF_VDD=$(VDD_$(CORNER)) \
	  $(PYTHON) model/measure.py | tee $(BUDGET)/measure.log
	set -o pipefail; $(PYTHON) model/budget.py $(BUDGET)/params.json --run "make budget CORNER=$(CORNER)" \
	  --png $(if $(filter tt,$(CORNER)),doc/phase_noise_tt.png,$(BUDGET)/phase_noise.png) | tee $(BUDGET)/budget.log

# Nodes of the extracted pump and bias with no DC path (a diagnostic outside CI; it exits 1 while the
# extraction leaves each rppd body on a node of its own, doc/failures.md)
floating: $(EXTRACTED)
	$(PYTHON) benches/floating_nodes.py $(EXTRACTED)

# Each block's shortest bench once at the crossings of the specification's ranges (corners in
# crossings/rudnel.toml), outside CI. Every run has its own folder, so the same bench can run at
# two corners at once; a run that fails or misses a row is logged and the others go on.
CROSSINGS ?= ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES ?= vco pfdcp fcnt dtc cp mmd pfd
CROSSING_JOBS ?= 3
crossings: netlist $(GDS)
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim -j 1 crossings/rudnel.toml $$0 --corner $$1 \
	    --out build/crossings/$$0.$$1 >build/crossings/$$0.$$1.log 2>&1; \
	    echo "exit $$?" >>build/crossings/$$0.$$1.log; echo "done $$0 $$1"'
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  grep -h -E "^$$bench $$corner:|^row |^exit |rror" build/crossings/$$bench.$$corner.log; \
	done; done | tee build/crossings/summary.txt

# plots for doc/, from the last tt runs of the vco and loop benches
plots:
	$(PYTHON) benches/plot_vco.py
	$(PYTHON) benches/plot_loop.py

# doc/datasheet.md and README's results table from one sign-off run's build folder, then whether
# the two agree. STAMP names the run (for example ".ci/run on a clean clone of 3010e7a, 2026-12-23");
# without it both say make test with the values file's date. DATASHEET_OPTIONS=--allow-missing-power
# serves a run older than the loop bench's power figures.
SIGNOFF_BUILD ?= build/signoff
STAMP ?=
DATASHEET_OPTIONS ?=
RUN_FILES = --values $(SIGNOFF_BUILD)/rudnel/spec/values.csv --drawn-report $(SIGNOFF_BUILD)/cp/report.json \
  --drawn-values $(SIGNOFF_BUILD)/cp/spec/values.csv $(if $(STAMP),--stamp "$(STAMP)")
datasheet:
	$(PYTHON) benches/datasheet.py $(RUN_FILES) $(DATASHEET_OPTIONS)
	$(PYTHON) benches/results_table.py $(RUN_FILES)
	$(PYTHON) benches/datasheet.py --check

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration at once, each into its own log, printed whole when it ends; the drawn
# blocks' short run hides under the long one of the loop. signoff starts the runs in the order of
# the locked rows, each command bench on one core of its count, and the loop bench's runs come
# after some 75 others (the pump's mismatch samples among them): with 8, the three loop benches,
# the longest, wait some 20 minutes for the oscillator and pump benches; with 12 they waited 5
# minutes for the short DTC runs. 16 starts them with the first runs, and gives each [[fault]]
# run 5 cores, so that a fault's three corners run at once. The command benches run
# up to four one-thread processes each, so the count is no measure of the load in either case;
# the loop bench's chains keep the CPU through priority: signoff runs SIGNOFF_NICE steps down, and
# the loop bench moves itself back up where the system allows (benches/loop.py, BENCH_NICE).
SIGNOFF_JOBS ?= 16
SIGNOFF_NICE ?= 10
signoff: netlist $(GDS)
	@mkdir -p build && rm -f build/signoff_*.log build/signoff_*.status
	@pids=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( nice -n $(SIGNOFF_NICE) signoff run $$config -j $(SIGNOFF_JOBS) >build/signoff_$$name.log 2>&1; echo $$? >build/signoff_$$name.status ) & \
	  pids="$$pids $$!"; \
	done; wait $$pids; \
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	  [ "$$(cat build/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: unit netlist signoff

clean:
	rm -rf build
