PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout
LAYOUT_CELLS := ota dda core
CELLS := ota dda bias pseudores reset_timer reset_pump reset_window reset_differential reset_rails reset_restore reset_common
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

BENCHES := ac noise cmrr loop_dm loop_cm startup startup_vdd drift drift_end swing mains_cm recovery gatepath power function thd model
CROSSINGS := ff_hot_055,ss_cold_065,sf_cold_055,sf_cold_065,sf_hot_055,sf_hot_065,fs_cold_055,fs_cold_065,fs_hot_055,fs_hot_065,ss_cold_passives_low,ff_hot_passives_high
CROSSING_RUN := signoff sim sweeps/crossings.toml startup startup_vdd function ac loop_cm --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings
PLOT_BENCHES := plot_ac plot_noise plot_loop_dm plot_loop_cm plot_startup plot_restore
PLOT_RUN := signoff sim sweeps/plots.toml $(PLOT_BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/plots/extracted
PLOT_SCHEMATIC_RUN := signoff sim sweeps/plots.toml plot_ac --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/plots/schematic

PLATES_DIR := build/plates
PLATES_RUN := signoff sim signoff/core.toml loop_cm --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(PLATES_DIR)/extracted
PLATES_CAPACITOR := ^C[^ ]* (vnw xdda_zero|xdda_zero vnw) [^ ]+$$

MODEL_DIR := build/model
MODEL_PARAMS := tests/cases/model_tt.params
QUIET := -e 's/^vn_white_v = .*/vn_white_v = 0/' -e 's/^vn_flicker_v = .*/vn_flicker_v = 0/'

.PHONY: all netlists layout layout-png sim test unit model-test wellcheck records signoff skew-table crossings plots mim-plates clean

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

# one run folder a bench, since signoff sim empties its folder first; every bench runs
# before the target fails, so one miss does not hide the others
sim: netlists layout
	@failed=""; \
	for bench in $(BENCHES); do \
	  signoff sim signoff/julvane.toml $$bench --corner $(CORNER) --samples 0 --out build/sim/$(CORNER)/$$bench \
	    || failed="$$failed $$bench"; \
	done; \
	test -z "$$failed" || { echo "sim at $(CORNER) failed or missed a row in:$$failed"; exit 1; }

unit:
	tclsh tests/all.tcl

signoff: netlists layout
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists unit model-test wellcheck signoff

# LVS sees no potential on a deep n-well without a device terminal, so the extraction is read for floating wells
wellcheck: netlists layout
	signoff extract signoff/core.toml core
	tclsh tools/wellcheck.tcl build/extracted/core.spice

# The band edges run on a copy with no noise and r_gate_ohm at 1e9, because the typical
# high-pass corner near 8 mHz would take minutes of simulated time to find. The same copy
# moves vdd_v to 0.65 V, which the testbench powers at supply_low_v. The gain probe runs on
# copies with no noise. Each failure run and each deliberate break of the model (made in
# build/model by tests/model_breaks.tcl) must stop with a non-zero exit and its own message.
model-test:
	@mkdir -p $(MODEL_DIR)
	iverilog -g2012 -o $(MODEL_DIR)/tb_channel.vvp model/julvane_channel.sv model/tb_channel.sv
	iverilog -g2012 -o $(MODEL_DIR)/gain_probe.vvp model/julvane_channel.sv model/gain_probe.sv
	sed $(QUIET) -e 's/^r_gate_ohm = .*/r_gate_ohm = 1e9/' -e 's/^vdd_v = .*/vdd_v = 0.65/' \
	  -e 's/^vocm_v = .*/vocm_v = 0.325/' $(MODEL_PARAMS) > $(MODEL_DIR)/edge.params
	vvp -n $(MODEL_DIR)/tb_channel.vvp +params=$(MODEL_PARAMS) +edge_params=$(MODEL_DIR)/edge.params
	sed $(QUIET) $(MODEL_PARAMS) > $(MODEL_DIR)/quiet.params
	sed $(QUIET) tests/cases/model_fast.params > $(MODEL_DIR)/quiet_fast.params
	vvp -n $(MODEL_DIR)/gain_probe.vvp +params=$(MODEL_DIR)/quiet.params > $(MODEL_DIR)/gain_probe.txt
	@grep -Eqx 'model_gain_db = -?[0-9]+\.[0-9]+' $(MODEL_DIR)/gain_probe.txt && test $$(wc -l < $(MODEL_DIR)/gain_probe.txt) -eq 1 \
	  || { echo "FAIL gain_probe: not one model_gain_db line"; cat $(MODEL_DIR)/gain_probe.txt; exit 1; }
	@echo "PASS gain_probe: $$(cat $(MODEL_DIR)/gain_probe.txt)"
	@# 19.599 dB is the nodal solution of the same parameters at 40 Hz
	vvp -n $(MODEL_DIR)/gain_probe.vvp +params=$(MODEL_DIR)/quiet_fast.params > $(MODEL_DIR)/gain_fast.txt
	@awk '$$1 == "model_gain_db" { found = 1; error = $$3 - 19.599; if (error < 0) error = -error } \
	  END { exit !(found && error < 0.02) }' $(MODEL_DIR)/gain_fast.txt \
	  || { echo "FAIL gain_fast: not within 0.02 dB of 19.599"; cat $(MODEL_DIR)/gain_fast.txt; exit 1; }
	@echo "PASS gain_fast: $$(cat $(MODEL_DIR)/gain_fast.txt)"
	@if vvp -n $(MODEL_DIR)/gain_probe.vvp +params=$(MODEL_PARAMS) > $(MODEL_DIR)/gain_noisy.log 2>&1; then \
	  echo "FAIL gain_noisy: the probe ran with noise"; exit 1; fi; \
	grep -q "carry noise" $(MODEL_DIR)/gain_noisy.log || { echo "FAIL gain_noisy: no \"carry noise\""; cat $(MODEL_DIR)/gain_noisy.log; exit 1; }; \
	echo "PASS gain_noisy: the probe stopped on parameters with noise"
	@rm -f $(MODEL_DIR)/absent.params
	@for case in "missing:+params=$(MODEL_DIR)/absent.params:cannot open parameter file" \
	             "garbled:+params=tests/cases/model_garbled.params:is not name = value" \
	             "nan_input:+params=$(MODEL_PARAMS) +nan_input:output is not a number"; do \
	  name=$${case%%:*}; rest=$${case#*:}; arguments=$${rest%%:*}; message=$${rest#*:}; \
	  if vvp -n $(MODEL_DIR)/tb_channel.vvp $$arguments +edge_params=$(MODEL_DIR)/edge.params > $(MODEL_DIR)/$$name.log 2>&1; then \
	    echo "FAIL $$name: the run passed"; exit 1; \
	  fi; \
	  grep -q "$$message" $(MODEL_DIR)/$$name.log || { echo "FAIL $$name: no \"$$message\""; cat $(MODEL_DIR)/$$name.log; exit 1; }; \
	  echo "PASS $$name: the run stopped with \"$$message\""; \
	done
	tclsh tests/model_breaks.tcl model/julvane_channel.sv $(MODEL_DIR) > $(MODEL_DIR)/breaks.txt
	@while read name message; do \
	  iverilog -g2012 -o $(MODEL_DIR)/$$name.vvp $(MODEL_DIR)/$$name.sv model/tb_channel.sv || exit 1; \
	  if vvp -n $(MODEL_DIR)/$$name.vvp +params=$(MODEL_PARAMS) +edge_params=$(MODEL_DIR)/edge.params +triggers_only > $(MODEL_DIR)/$$name.log 2>&1; then \
	    echo "FAIL $$name: the testbench passed the broken model"; exit 1; \
	  fi; \
	  grep -qF "$$message" $(MODEL_DIR)/$$name.log || { echo "FAIL $$name: no \"$$message\""; cat $(MODEL_DIR)/$$name.log; exit 1; }; \
	  echo "PASS $$name: the testbench stopped with \"$$message\""; \
	done < $(MODEL_DIR)/breaks.txt

# Each corner's loop_cm deck is run again by hand, as signoff wrote it and without the wire
# capacitance that Magic finds between the plates of CC1 and CC2, whose models already hold
# the full capacitance. signoff refuses the stripped netlist as an extraction, since it holds
# under half of Magic's wiring capacitance. Not part of make test.
mim-plates: netlists layout
	$(PLATES_RUN)
	@test -s $(PLATES_DIR)/extracted/spice/.spiceinit || { echo "mim-plates: no .spiceinit in $(PLATES_DIR)/extracted/spice"; exit 1; }
	@for corner in tt ss_cold ff_hot; do \
	  from=$(PLATES_DIR)/extracted/spec/loop_cm/$$corner; \
	  for netlist in with without; do \
	    to=$(PLATES_DIR)/$$netlist/$$corner; rm -rf $$to; mkdir -p $$to; cp $$from/run.sp $$to/; \
	    if [ $$netlist = with ]; then cp $$from/cells.spice $$to/; \
	    else grep -Ev '$(PLATES_CAPACITOR)' $$from/cells.spice > $$to/cells.spice; fi; \
	    (cd $$to && SPICE_USERINIT_DIR=$(CURDIR)/$(PLATES_DIR)/extracted/spice ngspice -b run.sp > run.log 2>&1) \
	      || { echo "mim-plates: ngspice failed in $$to"; exit 1; }; \
	    ! grep -qiE '^ *(error|fatal)' $$to/run.log || { echo "mim-plates: errors in $$to/run.log"; exit 1; }; \
	    SIGNOFF_DIR=$$to tclsh tools/post.tcl loop > $$to/post.log || { cat $$to/post.log; exit 1; }; \
	  done; \
	  removed=$$(grep -E '$(PLATES_CAPACITOR)' $$from/cells.spice); \
	  test $$(echo "$$removed" | grep -c .) -eq 1 || { echo "mim-plates: not one vnw to xdda_zero capacitor in $$from/cells.spice"; exit 1; }; \
	  cmp -s $$from/post.log $(PLATES_DIR)/with/$$corner/post.log \
	    || { echo "mim-plates: the rerun at $$corner differs from signoff's"; diff $$from/post.log $(PLATES_DIR)/with/$$corner/post.log; exit 1; }; \
	  echo "$$corner: removed $$removed"; \
	  paste -d ' ' $(PLATES_DIR)/with/$$corner/post.log $(PLATES_DIR)/without/$$corner/post.log \
	    | awk '{ printf "  %-12s %10s with, %10s without\n", $$1, $$3, $$6 }'; \
	done

records:
	@test -n "$(PARAMS)" -a -n "$(RUN)" || { echo "usage: make records PARAMS=FILE RUN='the run that wrote it'"; exit 1; }
	@mkdir -p build
	tclsh tools/records.tcl $(PARAMS) "$(RUN)" build/records.rst

skew-table: netlists
	@mkdir -p build
	tclsh tools/skew_table.tcl > build/skew_table.rst
	mv build/skew_table.rst doc/skew_table.rst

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
