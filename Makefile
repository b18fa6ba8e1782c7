# Rudnel: fractional-N LC PLL on IHP SG13G2

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNERS := tt ss ff
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist loop loop-cost plots test unit signoff clean

all: netlist

# xschem wants a home folder of its own, and many runs at once need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

netlist: $(NETLISTS)

loop: netlist
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
	signoff sim signoff/rudnel.toml loop --corner $(CORNER)

# Cost of the whole loop on transistors at tt: the fits, then the all-transistor deck for 200 ns.
# It is a measurement for doc/loop_cost.md, run by hand; the models are the kit's typical corner.
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
loop-cost: netlist
	@rm -rf build/loop_cost && mkdir -p build/loop_cost
	@printf '%s\n' '* tt' '.lib $(KIT_MODELS)/cornerMOSlv.lib mos_tt' '.lib $(KIT_MODELS)/cornerMOShv.lib mos_tt' \
	  '.lib $(KIT_MODELS)/cornerRES.lib res_typ' '.lib $(KIT_MODELS)/cornerCAP.lib cap_typ' \
	  '.lib $(KIT_MODELS)/cornerHBT.lib hbt_typ' '.lib $(KIT_MODELS)/cornerDIO.lib dio_tt' \
	  '.option seed=1 method=trap' '.temp 27' '.param vdd=1.2' >build/loop_cost/header.spice
	cat $(NETLISTS) >build/loop_cost/cells.spice
	SIGNOFF_DIR=$(CURDIR)/build/loop_cost SIGNOFF_HEADER=$(CURDIR)/build/loop_cost/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/build/loop_cost/cells.spice SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 \
	  $(PYTHON) benches/loop.py --cost 200 | tee build/loop_cost/loop_cost.log

# plots for doc/, from the last tt runs of the vco and loop benches
plots:
	$(PYTHON) benches/plot_vco.py
	$(PYTHON) benches/plot_loop.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit netlist signoff

clean:
	rm -rf build
