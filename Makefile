# cartune ring VCO macro

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
VCT ?= 0.35
BAND ?= 3
PASSIVES ?=

PDK ?= ihp-sg13g2
export PDK

CELLS := cartune_bias cartune_ring cartune_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
RUN = tclsh scripts/run.tcl
CONDITIONS = $(CORNER) $(TEMP) $(VDD) "$(PASSIVES)" $(VCT) $(BAND)

.PHONY: all netlist sim op500 startup bias_start ring_osc buf_drive tune pnoise \
	test unit signoff layout pex model clean

all: netlist

# Schematics to SPICE, one leaf a file
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; exit 1; }

# Benches by hand, at the conditions given on the command line
sim op500 startup bias_start ring_osc buf_drive pnoise:
	@$(RUN) check $@ $(CONDITIONS)
	@$(MAKE) --no-print-directory netlist
	@$(RUN) $@ $(CONDITIONS)

tune:
	@$(RUN) check table $(CONDITIONS)
	@$(MAKE) --no-print-directory netlist
	@$(RUN) table $(CONDITIONS)

# Measurement tests, then the sign-off run
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: netlist
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

layout pex:
	@echo "$@: the drawn ring core is not built yet (listed in signoff/pending)"; exit 1

model:
	@echo "model: the SystemVerilog model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build spec
