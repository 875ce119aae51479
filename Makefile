ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := bias plate_drive spin_matrix gm_core chop_fb fold_cascode out_stage rstring
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/sequencer.mk

.PHONY: all netlists function test pytest signoff clean

all: netlists sequencer

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' -o $(ROOT)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

function: all
	$(SIGNOFF) sim signoff/hall_fe.toml function --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: all pytest signoff

clean:
	rm -rf build spec
