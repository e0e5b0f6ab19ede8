PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota dda bias reset pseudores
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all netlists sim test unit signoff design skew crossings clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem $<
	@test -s $@

sim: netlists
	tclsh tools/table.tcl signoff/julvane.toml $(CORNER)

unit:
	tclsh tests/all.tcl

signoff: netlists
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists unit signoff

skew: netlists
	signoff sim sweeps/design.toml skew --corner $(CORNER)

crossings: netlists
	tclsh tools/crossings.tcl

clean:
	rm -rf build
