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
LEAF_GDS := $(CELLS:%=build/layout/%.gds)
TOP_GDS := build/layout/cartune.gds
LEF := build/layout/cartune.lef
MACRO_NETLIST := build/netlist/cartune_macro.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONDITIONS = $(CORNER) $(TEMP) $(VDD) "$(PASSIVES)" $(VCT) $(BAND)

.PHONY: all netlist sim op500 startup startup_short bias_start ring_osc buf_drive tune ripple pnoise \
	coverage test unit signoff gds merged layout pex lef model plots ripple_plot clean

all: netlist

# Schematics to SPICE, one leaf a file, and the top with its leaves for the macro's LVS
netlist: $(NETLISTS) $(MACRO_NETLIST)

# The bias schematic is typed out from the device table that layout/bias.tcl reads too
xschem/cartune_bias.sch: $(wildcard xschem/gen_bias.tcl xschem/bias_sizes.tcl xschem/series.tcl)
	tclsh xschem/gen_bias.tcl > $@.new && mv $@.new $@

$(MACRO_NETLIST): spice/cartune.spice $(NETLISTS)
	cat $^ > $@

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

ripple:
	@$(SIMULATE) check ripple_sweep $(CONDITIONS)
	@$(MAKE) --no-print-directory netlist
	@$(SIMULATE) ripple_sweep $(CONDITIONS)

# Reach of the bands: the 500 MHz search over ten mismatch samples at the slow
# and fast corners, on the drawn leaves
COVERAGE_OUT ?= build/coverage

# signoff sim also judges the search's rows at these corners and ends with an
# error where a row holds at tt only (power), so its status is printed and the
# reach is judged from the runs' own figures.
coverage: netlist gds merged
	@mkdir -p $(dir $(COVERAGE_OUT))
	@echo "coverage: signoff sim of op500 at ss_cold and ff_hot, 10 samples each"
	@status=0; signoff sim signoff/cartune.toml op500 --corner ss_cold,ff_hot --samples 10 \
		--out $(COVERAGE_OUT) > $(COVERAGE_OUT).log 2>&1 || status=$$?; \
		echo "coverage: signoff sim ended with status $$status, log in $(COVERAGE_OUT).log"; \
		grep '^row .*missed' $(COVERAGE_OUT).log || true; \
		tclsh scripts/coverage.tcl $(COVERAGE_OUT)/spec ss_cold ff_hot 10 || { tail -n 20 $(COVERAGE_OUT).log; exit 1; }

# Measurement tests, then the sign-off run
test: unit signoff

unit:
	@mkdir -p build
	@set -o pipefail; tclsh tests/all.tcl 2>&1 | tee build/unit.log

# The whole-macro configuration runs longest, so the drawn cells' configurations
# run beside it, one after another, and each log is printed once all have ended
signoff: netlist gds merged $(if $(wildcard layout/lef.tcl),lef)
	@mkdir -p build/logs; \
	echo "signoff run signoff/cartune.toml, beside the drawn cells' configurations"; \
	signoff run signoff/cartune.toml > build/logs/cartune.log 2>&1 & whole=$$!; \
	status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|signoff/cartune.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		signoff run $$config > build/logs/$$name.log 2>&1 || status=1; \
		cat build/logs/$$name.log; \
	done; \
	wait $$whole || status=1; \
	echo "signoff run signoff/cartune.toml"; \
	cat build/logs/cartune.log; \
	exit $$status

# Leaf netlists with parallel fingers merged, which the whole-macro rows simulate
# The leaf configurations set no extracted netlist of their own, so signoff
# extract gives Magic's netlist there.
MERGED := $(CELLS:%=build/extracted/merged/%.spice)

merged: $(MERGED)

build/extracted/merged/%.spice: build/layout/%.gds build/netlist/%.spice scripts/merge_parallel.tcl \
		signoff/ring.toml signoff/bias.toml signoff/buf.toml
	@mkdir -p build/extracted/merged
	signoff extract signoff/$(*:cartune_%=%).toml $* --to build/extracted/magic
	tclsh scripts/merge_parallel.tcl build/extracted/magic/$*.spice $@

# Leaf layouts from their Magic scripts, then the assembled top, each once its script exists
DRAWN_GDS := $(foreach cell,ring bias buf,$(if $(wildcard layout/$(cell).tcl),build/layout/cartune_$(cell).gds)) \
	$(if $(wildcard layout/cartune.tcl),$(TOP_GDS))

gds: $(DRAWN_GDS)

# Run one Magic layout script; its log goes beside the GDS
# Magic returns success after a script error, so the old output goes first
# and the log is searched for the error.
define draw
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$(basename $(notdir $<)).log 2>&1 \
		|| { tail -n 20 build/layout/$(basename $(notdir $<)).log; exit 1; }
	@! grep -n '^Error' build/layout/$(basename $(notdir $<)).log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -n 20 build/layout/$(basename $(notdir $<)).log; exit 1; }
endef

build/layout/cartune_ring.gds: layout/ring.tcl layout/draw.tcl layout/rhigh_marks.py xschem/ring_sizes.tcl
	$(draw)

build/layout/cartune_bias.gds: layout/bias.tcl layout/draw.tcl layout/rhigh_marks.py $(wildcard xschem/bias_sizes.tcl)
	$(draw)

build/layout/cartune_buf.gds: layout/buf.tcl layout/draw.tcl layout/rhigh_marks.py
	$(draw)

$(TOP_GDS): layout/cartune.tcl layout/draw.tcl $(LEAF_GDS)
	$(draw)

# Abstract of the macro, with every metal obstructed but the pins
lef: $(LEF)

$(LEF): layout/lef.tcl $(TOP_GDS)
	$(draw)

# The kit's DRC through signoff on every drawn cell, then the project's own rule margins
layout: netlist gds
	@for cell in cartune_ring cartune_bias cartune_buf cartune; do \
		config=signoff/$$(case $$cell in cartune_*) echo $${cell#cartune_};; *) echo macro;; esac).toml; \
		echo "layout: DRC of $$cell ($$config)"; \
		signoff run $$config --only drc || exit 1; \
		tclsh layout/rules.tcl build/layout/$$cell.gds $$cell || exit 1; \
	done

# LVS and extraction of every drawn cell through signoff, then tune and pnoise on the extracted leaves
pex: netlist gds $(if $(wildcard layout/lef.tcl),lef)
	@for cell in cartune_ring cartune_bias cartune_buf cartune; do \
		config=signoff/$$(case $$cell in cartune_*) echo $${cell#cartune_};; *) echo macro;; esac).toml; \
		echo "pex: LVS and extraction of $$cell ($$config)"; \
		signoff run $$config --only lvs || exit 1; \
		signoff extract $$config $$cell || exit 1; \
	done
	@$(MAKE) --no-print-directory tune pnoise

# Datasheet plots from the tables of a finished signoff run
plots:
	tclsh doc/plots.tcl $(RUN) "$(RUN_NAME)"

# Ripple plot from make ripple's tables at tt and at ss_cold_bcs
RIPPLE_TABLES ?= build/ripple/ripple_tt_typ_27C_1.2V.csv build/ripple/ripple_ss_bcs_-40C_1.08V.csv
RIPPLE_RUN ?= make ripple

ripple_plot:
	tclsh doc/ripple_plot.tcl $(RIPPLE_TABLES) "$(RIPPLE_RUN)"

# Model parameters fitted to the tt tables of a signoff run
model:
	@tclsh scripts/fit_model.tcl $(RUN) model/cartune_params.svh

clean:
	rm -rf build spec
