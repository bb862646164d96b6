PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEM ?= xschem
IVERILOG ?= iverilog
SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= python3
OPENVAF ?= openvaf

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
UPPER_NETLISTS := $(sort netlist/dac_array.spice $(wildcard netlist/*.spice)) $(wildcard bench/include/*.spice)
CORE_LEAVES := dac_unit dac_bias sink booster dac_vref
CHANNEL_NETLISTS := $(filter-out $(CORE_LEAVES:%=build/xschem/%.spice),$(LEAF_NETLISTS)) build/extracted/dac_sink.spice
RTL := rtl/wistim_sequencer.sv rtl/wistim_cosim.sv
SUPPLY_VECTORS := --extra 'i(vhv)' --extra 'i(vls)' --extra 'i(vdd)' --extra 'i(vel)'
DUMP_CURRENT := @m.xdut.xbridge.xdump.msky130_fd_pr__nfet_g5v0d10v5[id]
SAVE_LISTS := build/save/pulse.spice build/save/core_stress.spice build/save/reset_run.spice build/save/cv_pulse.spice

.PHONY: all deps netlist layout layout-png rtl saves model test pytest signoff pending pulse cv-pulse plots curve-runs reset-run \
  crossings mismatch supply-orders width-127 cv-width-127 model-record model-heldout clean

all: deps netlist layout rtl saves model routed

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

# LEAF NETLISTS
netlist: $(LEAF_NETLISTS) netlist/dac_array.spice

# Parallel xschem runs need their own ~/.xschem and an in-memory undo, or some exit 1 with no netlist.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(dir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

netlist/dac_array.spice: scripts/gen_dac_array.py
	$(PYTHON) scripts/gen_dac_array.py --out $@

# DRAWN CORE
layout: build/layout/dac_sink.gds build/lvs/dac_sink.spice

# Relative paths only, so a planted fault's build writes into its own copy.
build/layout/dac_sink.gds: layout/dac_sink.tcl
	@mkdir -p $(dir $@)
	rm -f $(dir $@)*.mag
	cd $(dir $@) && $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc ../../layout/dac_sink.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/lvs/dac_sink.spice: $(CORE_LEAVES:%=build/xschem/%.spice) netlist/dac_array.spice netlist/dac_sink.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

build/extracted/dac_sink.spice: build/layout/dac_sink.gds build/lvs/dac_sink.spice
	$(SIGNOFF) extract signoff/wistim.toml dac_sink

# Committed picture, remade by hand after a layout change
layout-png: build/layout/dac_sink.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< --out doc/dac_sink_layout.png

# SEQUENCER IMAGE FOR D_COSIM
rtl: build/rtl/wistim_cosim.vvp

build/rtl/wistim_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s wistim_cosim -o $@ $(RTL)

# ROUTED SEQUENCER
# One run of the flow leaves the netlist, parasitics and reports that the flow bench reads.
# It writes only below build/flow, so it runs beside the other build steps.
ROUTED := $(addprefix build/flow/,6_final.v 6_final.spef final_sta.log 5_2_route.json 5_route_drc.rpt)
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQUENCER_PORTS := clk rst_n trigger ramp code_low code_high width gap discharge mode therm \
  sink_en dump hs1 hs2 ls1 ls2 dis cv_en pass1 pass2 ret1 ret2 code busy

.PHONY: routed
routed: build/routed/wistim_sequencer.spice

$(ROUTED) &: rtl/wistim_sequencer.sv $(wildcard flow/*) scripts/flow.py
	$(PYTHON) scripts/flow.py --out build/flow

# The idle bench wires the subcircuit in this port order.
build/routed/wistim_sequencer.spice: build/flow/6_final.v build/flow/6_final.spef wistim/routed.py
	$(PYTHON) -m wistim.routed --verilog build/flow/6_final.v --spef build/flow/6_final.spef \
	  --library $(KIT_CELLS) --ports $(SEQUENCER_PORTS) --out $@

# VERILOG-A MODEL
model: build/model/wistim.osdi

build/model/wistim.osdi: model/wistim.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# SAVE LISTS
saves: $(SAVE_LISTS)

# The pulse bench also saves the supply currents and the dump switch's current for its overhead figures.
build/save/pulse.spice: SAVE_EXTRA = $(SUPPLY_VECTORS) --extra '$(DUMP_CURRENT)'

# The voltage-mode pulse also saves Cdl's inner node for the residual after the discharge.
build/save/cv_pulse.spice: SAVE_EXTRA = $(SUPPLY_VECTORS) --extra 'v(ecdl)'

# Written from the netlist that signoff simulates, so the core's nets carry their extracted names.
build/save/%.spice: bench/%.sp $(CHANNEL_NETLISTS) $(UPPER_NETLISTS) scripts/save_list.py
	$(PYTHON) scripts/save_list.py $< $(CHANNEL_NETLISTS) $(SAVE_EXTRA) --out $@

# TESTS AND SIGN-OFF
# Under make -j, pytest runs beside the sequencer's flow and the sign-off, and the pending list is printed last.
test: all pytest signoff
	@$(MAKE) --no-print-directory pending

# The save-list tests read the extraction and the lists written from it.
pytest: saves
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each with its own log, printed once both have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# FULL-SCALE PULSE AT TYPICAL
pulse: all
	$(SIGNOFF) sim signoff/wistim.toml pulse --corner tt
	$(PYTHON) -m wistim.plot --raw build/signoff/wistim.sim.pulse/spec/pulse/tt/pulse.raw --out doc/pulse_tt.png

# FULL-SCALE VOLTAGE-MODE PULSE AT TYPICAL
cv-pulse: all
	$(SIGNOFF) sim signoff/wistim.toml cv_pulse --corner tt
	$(PYTHON) -m wistim.plot --raw build/signoff/wistim.sim.cv_pulse/spec/cv_pulse/tt/cv_pulse.raw \
	  --what 'Full-scale voltage-mode pulse' --out doc/cv_pulse_tt.png

# DATASHEET CURVES
# `make -j2 plots` runs the pulse beside the other benches, two simulations at a time.
CURVE_BENCHES := inl codes knee compliance booster_loop model
curve_run = build/signoff/plots_$(1)/spec/$(1)/tt

plots: pulse cv-pulse curve-runs layout-png
	$(PYTHON) -m wistim.curves linearity --codes-raw $(call curve_run,codes)/codes.raw \
	  --stairs-raw $(call curve_run,inl)/inl.raw --t0 4e-6 --step 2e-6 --out doc/linearity_tt.png
	$(PYTHON) -m wistim.curves sink --knee-raw $(call curve_run,knee)/knee.raw \
	  --compliance-raw $(call curve_run,compliance)/compliance.raw --out doc/sink_voltage_tt.png
	$(PYTHON) -m wistim.curves loop --folder $(call curve_run,booster_loop) --out doc/booster_loop_tt.png
	$(PYTHON) -m wistim.curves output --folder $(call curve_run,model) --out doc/output_compliance_tt.png

curve-runs: all
	@for bench in $(CURVE_BENCHES); do \
	  $(SIGNOFF) sim runs/extra.toml $$bench --corner tt --samples 0 --out build/signoff/plots_$$bench || exit 1; \
	done

# RUNS OUTSIDE CI, RESULTS RECORDED IN THE README
reset-run: all
	@for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim runs/extra.toml reset_run --corner $$corner --out build/signoff/reset_run_$$corner || exit 1; \
	done

CROSSINGS := ss_cold_high ff_hot_low sf_cross fs_cross fs_cold_cross

# At fs_cold_cross a pulse of width 90 also runs, the case in which G3 is kicked above VLS.
crossings: all build/save/pulse_long.spice
	@for corner in $(CROSSINGS); do \
	  for bench in gain compliance booster_loop pulse; do \
	    $(SIGNOFF) sim runs/extra.toml $$bench --corner $$corner --samples 0 \
	      --out build/signoff/cross_$${bench}_$$corner || exit 1; \
	  done; \
	done
	$(SIGNOFF) sim runs/extra.toml pulse_long --corner fs_cold_cross --samples 0 --at width=90 --at resistance=3000 \
	  --out build/signoff/cross_pulse_long_fs_cold_cross_width90

# MISMATCH, 100 SAMPLES AT THE DEFAULT SEED
MISMATCH_VALUES := $(foreach corner,tt ss_cold ff_hot,build/signoff/mismatch_gain_$(corner)/spec/values.csv) \
  build/signoff/mismatch_inl_tt/spec/values.csv

mismatch: all
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/wistim.toml gain --corner $$corner --samples 100 -j 3 \
	    --out build/signoff/mismatch_gain_$$corner || exit 1; \
	done
	$(SIGNOFF) sim signoff/wistim.toml inl --corner tt --samples 100 -j 3 --out build/signoff/mismatch_inl_tt
	$(PYTHON) scripts/sample_statistics.py $(MISMATCH_VALUES)

# RUN LISTS, THREE AT A TIME
# An entry CORNER:NAME=VALUE,NAME=VALUE runs in build/signoff/PREFIX_CORNER_NAMEVALUE_NAMEVALUE, and its
# printout goes to the .log beside that folder. A failed run fails the target once the others have ended.
run_folder = build/signoff/$(1)_$${corner}_$$(echo $$settings | sed "s/=//g; s/,/_/g")

define run_list
	@mkdir -p build/signoff
	@printf '%s\n' $(2) | xargs -P 3 -I ENTRY sh -c '\
	  corner=$${0%%:*}; settings=$${0#*:}; out=$(call run_folder,$(1)); \
	  $(SIGNOFF) sim runs/extra.toml $(3) --corner $$corner --samples 0 -j 1 \
	    $$(echo $$settings | sed "s/^/--at /; s/,/ --at /g") --out $$out > $$out.log 2>&1 || \
	  { echo "failed: $$out"; exit 1; }' ENTRY
	@for entry in $(2); do \
	  corner=$${entry%%:*}; settings=$${entry#*:}; cat $(call run_folder,$(1)).log; \
	done
endef

# POWER-UP IN EVERY SUPPLY ORDER
# The ss and ff runs use ss_cold and ff_hot, and the sf and fs runs the crossings sf_cross and fs_cross.
build/save/powerup_order.spice: SAVE_EXTRA = --extra 'i(vel)'

SUPPLY_ORDERS := 123 132 213 231 312 321
SUPPLY_RUNS := ss_cold:order=123,hold=200e-6 ff_hot:order=123,hold=200e-6 \
  $(foreach corner,ss_cold ff_hot sf_cross fs_cross,$(SUPPLY_ORDERS:%=$(corner):order=%))

supply-orders: all build/save/powerup_order.spice
	$(call run_list,supply,$(SUPPLY_RUNS),powerup_order)

# PULSE OF WIDTH 127 AND LOAD SWEEP
build/save/pulse_long.spice: SAVE_EXTRA = $(SUPPLY_VECTORS)
build/save/cv_pulse_long.spice: SAVE_EXTRA = $(SUPPLY_VECTORS) --extra 'v(ecdl)'

WIDTH_RUNS := ff_hot:width=127,resistance=3000 fs_cross:width=127,resistance=3000 \
  $(foreach ohm,1000 300 10,ff_hot:width=127,resistance=$(ohm)) \
  $(foreach ohm,3000 1000 300 10,ff_hot:width=50,resistance=$(ohm))

width-127: all build/save/pulse_long.spice
	$(call run_list,pulse_long,$(WIDTH_RUNS),pulse_long)

# VOLTAGE-MODE PULSE OF WIDTH 127 AT FF_HOT: THE FLOATING ELECTRODE IN THE ANODIC PRE-CLOSE AGAINST VHV
CV_WIDTH_RUNS := ff_hot:width=127,resistance=3000 ff_hot:width=50,resistance=3000

cv-width-127: all build/save/cv_pulse_long.spice
	$(call run_list,cv_pulse_long,$(CV_WIDTH_RUNS),cv_pulse_long)

# MODEL RECORD: FIT AT EACH CORNER, THEN 2,000 PULSES WITHOUT DISCHARGE ON THE MODEL
MODEL_CORNERS := tt ss_cold ff_hot

model-record: all
	@mkdir -p build/signoff
	@printf '%s\n' $(MODEL_CORNERS) | xargs -P 3 -I CORNER sh -c '\
	  $(SIGNOFF) sim runs/extra.toml model_record --corner CORNER --out build/signoff/model_record_CORNER \
	    > build/signoff/model_record_CORNER.log 2>&1 || { echo "failed: model_record_CORNER"; exit 1; }'
	@cat $(MODEL_CORNERS:%=build/signoff/model_record_%.log)

# HELD-OUT PULSES: FULL SCALE AT WIDTH 50 INTO 5.6 KOHM, PAST THE OUTPUT COMPLIANCE, AND AT WIDTH 127
# INTO THE TEST LOAD, PAST THE PRE-CLOSE BOUND; MODEL AND TRANSISTORS AT EACH CORNER
HELD_OUT_RUNS := $(foreach corner,tt ss_cold ff_hot,$(corner):width=50,resistance=5600 $(corner):width=127,resistance=3000)

model-heldout: all
	$(call run_list,heldout,$(HELD_OUT_RUNS),model_heldout)

clean:
	rm -rf build
