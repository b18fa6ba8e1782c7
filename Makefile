# Rudnel: fractional-N LC PLL on IHP SG13G2

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNERS := tt ss ff
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist loop test unit signoff clean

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
