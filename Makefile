PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout
LAYOUT_CELLS := ota dda core
CELLS := ota dda bias reset pseudores
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

BENCHES := ac noise cmrr loop_dm loop_cm startup drift swing recovery gatepath power function thd
CROSSINGS := ff_hot_055,ss_cold_065,sf_cold_055,sf_cold_065,sf_hot_055,sf_hot_065,fs_cold_055,fs_cold_065,fs_hot_055,fs_hot_065,ss_cold_passives_low,ff_hot_passives_high
CROSSING_RUN := signoff sim sweeps/crossings.toml startup function ac loop_cm --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings
PLOT_BENCHES := plot_ac plot_noise plot_loop_dm plot_loop_cm plot_startup plot_restore
PLOT_RUN := signoff sim sweeps/plots.toml $(PLOT_BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/plots/extracted
PLOT_SCHEMATIC_RUN := signoff sim sweeps/plots.toml plot_ac --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/plots/schematic

.PHONY: all netlists layout layout-png sim test unit signoff skew-table crossings plots reset-schematic clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem $<
	@test -s $@

layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

# one cell a run of the script
$(LAYOUT_DIR)/%.gds: layout/core.tcl
	@mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@test -s $@

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_DIR)/core.gds core doc/core_layout.png

sim: netlists
	@for bench in $(BENCHES); do \
	  signoff sim signoff/julvane.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

unit:
	tclsh tests/all.tcl

signoff: netlists layout
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists unit signoff

reset-schematic:
	tclsh xschem/reset_sch.tcl xschem

skew-table: netlists
	tclsh tools/skew_table.tcl > doc/skew_table.rst

# the record is written even where a crossing misses a row, since listing those is its purpose
crossings: netlists
	-$(CROSSING_RUN)
	tclsh tools/crossings.tcl sweeps/crossings.toml build/crossings/spec/values.csv "$(CROSSING_RUN)" > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

# datasheet plots into doc/plots, not part of CI; gnuplot comes from Debian (apt-get install -y gnuplot-nox)
plots: netlists layout
	$(PLOT_RUN)
	$(PLOT_SCHEMATIC_RUN)
	tclsh tools/plots.tcl build/plots/extracted build/plots/schematic doc/plots "$(PLOT_RUN)" "$(PLOT_SCHEMATIC_RUN)"

clean:
	rm -rf build
