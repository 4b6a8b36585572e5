# runpadswitch: build and sign-off targets.
# Leaf cells are xschem schematics in cells/; their SPICE is generated into build/xschem/ and never committed.
# The sequencer's RTL is compiled for ngspice's d_cosim (Icarus) into build/rtl/.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
RTL        := $(wildcard rtl/*.sv)
CONFIG     := signoff/runpadswitch.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS    := tt ss ff sf fs
# The benches of `make typ`: wake and read, a written pattern read back, program mode, I/O mode.
TYP_BENCHES := wake writeread prog io

.PHONY: all build schematics netlists rtl logic typ corners mismatch test clean
all: build
build: netlists rtl

netlists: $(NETLISTS)

# The leaf schematics are generated from their device lists (tools/schematics/NAME.txt) and committed.
schematics:
	@for f in tools/schematics/*.txt; do python3 tools/schematics/gensch.py $$f cells/$$(basename $$f .txt).sch || exit 1; done

# One xschem run per cell; undo_type memory lets several start at once, and HOME needs a .xschem folder.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $${HOME:-/root}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

rtl: build/rtl/rpsw_seq.vvp

build/rtl/rpsw_seq.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s rpsw_seq -o $@ $(RTL)

# The sequencer's self-checking bench and reset test (Icarus); the OpenROAD flow is not built yet.
logic:
	bash tests/logic/run.sh

# The whole macro at typical: each bench once at tt.
typ: build
	@for b in $(TYP_BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

# The same benches at every corner.
corners: build
	@for c in $(CORNERS); do for b in $(TYP_BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $$c || exit 1; done; done

# The read column with 30 fixed mismatch seeds at ss and at ff (DR13); the record goes to runs/.
mismatch: build
	@mkdir -p runs
	@for c in ss ff; do signoff sim $(CONFIG) column_mc --corner $$c --samples 30 || exit 1; done \
	  | tee runs/mismatch.txt

# The sign-off: every configuration in signoff/, whole. Only SIGNOFF PASS is signed off.
test: build
	@for f in $(CONFIGS); do echo "== signoff run $$f"; signoff run $$f || exit 1; done

clean:
	rm -rf build
