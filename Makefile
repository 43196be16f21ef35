# cartune ring VCO macro

SHELL := /bin/bash

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
VCT ?= 0.35
BAND ?= 3
PASSIVES ?=
RUN ?= build/signoff/cartune/spec
RUN_NAME ?= signoff run

PDK ?= ihp-sg13g2
PYTHON_EXE ?= python3
export PDK PYTHON_EXE

CELLS := cartune_bias cartune_ring cartune_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SIMULATE = tclsh scripts/run.tcl
LAYOUT := build/layout/cartune_ring.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONDITIONS = $(CORNER) $(TEMP) $(VDD) "$(PASSIVES)" $(VCT) $(BAND)

.PHONY: all netlist sim op500 startup startup_short bias_start ring_osc buf_drive tune pnoise \
	test unit signoff gds layout pex model plots clean

all: netlist

# Schematics to SPICE, one leaf a file
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; exit 1; }

# Benches by hand, at the conditions given on the command line
sim op500 startup startup_short bias_start ring_osc buf_drive pnoise:
	@$(SIMULATE) check $@ $(CONDITIONS)
	@$(MAKE) --no-print-directory netlist
	@$(SIMULATE) $@ $(CONDITIONS)

tune:
	@$(SIMULATE) check table $(CONDITIONS)
	@$(MAKE) --no-print-directory netlist
	@$(SIMULATE) table $(CONDITIONS)

# Measurement tests, then the sign-off run
test: unit signoff

unit:
	@mkdir -p build
	@set -o pipefail; tclsh tests/all.tcl 2>&1 | tee build/unit.log

signoff: netlist gds
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Ring core layout from its Magic script, then the kit's DRC through signoff
gds: $(LAYOUT)

$(LAYOUT): layout/ring.tcl layout/rhigh_marks.py xschem/ring_sizes.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/layout/ring.log 2>&1 \
		|| { tail -n 20 build/layout/ring.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -n 20 build/layout/ring.log; exit 1; }

layout: netlist gds
	signoff run signoff/ring.toml --only drc
	tclsh layout/rules.tcl $(LAYOUT) cartune_ring

# LVS and extraction through signoff, then tune and pnoise on the extracted ring
pex: netlist gds
	signoff run signoff/ring.toml --only lvs
	signoff extract signoff/ring.toml cartune_ring
	@$(MAKE) --no-print-directory tune pnoise

# Datasheet plots from the tables of a finished signoff run
plots:
	tclsh doc/plots.tcl $(RUN) "$(RUN_NAME)"

# Model parameters fitted to the tt tables of a signoff run
model:
	@tclsh scripts/fit_model.tcl $(RUN) model/cartune_params.svh

clean:
	rm -rf build spec
