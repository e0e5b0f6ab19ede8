PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota dda bias reset pseudores
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

BENCHES := ac noise cmrr loop_dm loop_cm startup drift power function thd

.PHONY: all netlists sim test unit signoff skew-table reset-schematic clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem $<
	@test -s $@

sim: netlists
	@for bench in $(BENCHES); do \
	  signoff sim signoff/julvane.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

unit:
	tclsh tests/all.tcl

signoff: netlists
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists unit signoff

reset-schematic:
	tclsh xschem/reset_sch.tcl xschem

skew-table: netlists
	tclsh tools/skew_table.tcl > doc/skew_table.rst

clean:
	rm -rf build
