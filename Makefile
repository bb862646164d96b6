PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEM ?= xschem
IVERILOG ?= iverilog
SIGNOFF ?= signoff

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
UPPER_NETLISTS := $(sort netlist/dac_array.spice $(wildcard netlist/*.spice)) $(wildcard bench/include/*.spice)
RTL := rtl/wistim_sequencer.sv rtl/wistim_cosim.sv
SUPPLY_VECTORS := --extra 'i(vhv)' --extra 'i(vls)' --extra 'i(vdd)' --extra 'i(vel)'
DUMP_CURRENT := @m.xdut.xbridge.xdump.msky130_fd_pr__nfet_g5v0d10v5[id]
SAVE_LISTS := build/save/pulse.spice build/save/core_stress.spice build/save/reset_run.spice

.PHONY: all deps netlist rtl saves test pytest signoff pending pulse reset-run crossings clean

all: deps netlist rtl saves

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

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

# SEQUENCER IMAGE FOR D_COSIM
rtl: build/rtl/wistim_cosim.vvp

build/rtl/wistim_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s wistim_cosim -o $@ $(RTL)

# SAVE LISTS
saves: $(SAVE_LISTS)

# The pulse bench also saves the supply currents and the dump switch's current for its overhead figures.
build/save/pulse.spice: SAVE_EXTRA = $(SUPPLY_VECTORS) --extra '$(DUMP_CURRENT)'

build/save/%.spice: bench/%.sp $(LEAF_NETLISTS) $(UPPER_NETLISTS) scripts/save_list.py
	$(PYTHON) scripts/save_list.py $< $(LEAF_NETLISTS) $(SAVE_EXTRA) --out $@

# TESTS AND SIGN-OFF
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# FULL-SCALE PULSE AT TYPICAL
pulse: all
	$(SIGNOFF) sim signoff/wistim.toml pulse --corner tt
	$(PYTHON) -m wistim.plot --raw build/signoff/wistim.sim.pulse/spec/pulse/tt/pulse.raw --out doc/pulse_tt.png

# RUNS OUTSIDE CI, RESULTS RECORDED IN THE README
reset-run: all
	@for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim runs/extra.toml reset_run --corner $$corner --out build/signoff/reset_run_$$corner || exit 1; \
	done

CROSSINGS := ss_cold_high ff_hot_low sf_cross fs_cross

crossings: all
	@for corner in $(CROSSINGS); do \
	  for bench in gain compliance booster_loop pulse; do \
	    $(SIGNOFF) sim runs/extra.toml $$bench --corner $$corner --samples 0 \
	      --out build/signoff/cross_$${bench}_$$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
