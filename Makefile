# APURA build and checks
BUILD := build
# the project's Python packages live in a venv of their own, made from requirements.txt
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
# signoff starts the command benches as python3, which must find the venv first
RUN := PATH="$(abspath $(VENV))/bin:$$PATH"

.PHONY: all python rtl flow tables layout merged test signoff example sequencer conversion ripple ripple-phase crossed decision speed tolerance plots model-records clean

all: rtl tables layout

python: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(BUILD)/rtl/apura_seq.vvp

$(BUILD)/rtl/apura_seq.vvp: rtl/apura_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the sequencer through the stock OpenROAD flow, in build/flow: violations and slack at slow and fast
flow:
	python3 flow/sequencer.py

tables: python
	$(RUN) $(PYTHON) model/sizing.py --out $(BUILD)/tables

# drawn core, from the kit's PCells, with the wide-metal spacing that the kit's deck misses
layout: python
	$(RUN) $(PYTHON) layout/core.py
	klayout -b -r layout/wide_spacing.drc -rd gds=$(abspath $(BUILD)/gds/apura_core.gds) -rd report=$(abspath $(BUILD)/gds/apura_core_wide_spacing.lyrdb)

# Magic's extraction of the drawn core with its parallel fingers merged, one instance of m fingers
# each (layout/merge_fingers.py): the core's netlist in every configuration
merged: layout
	$(RUN) signoff extract signoff/apura_core.toml apura_core -D core_netlist= --to $(BUILD)/magic
	$(RUN) $(PYTHON) layout/merge_fingers.py $(BUILD)/magic/apura_core.spice $(BUILD)/extracted/apura_core_merged.spice

# decoder tests and sign-off of every configuration
test: rtl merged
	$(RUN) $(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(RUN) signoff run $$config || exit 1; \
	done

signoff: merged
	$(RUN) signoff run signoff/apura.toml

# three inputs converted at typical, with their decisions and codes, in eight transients
example: rtl merged
	$(RUN) signoff sim sweeps/crossed.toml conversion_few --corner tt
	@grep -h -e '^input' -e '^max_error' -e '^extrapolated' $(BUILD)/signoff/apura_crossed.sim.conversion_few/spec/conversion_few/tt/command.log

# the sequencer's self-checking bench and reset test in Icarus
sequencer:
	$(RUN) signoff sim signoff/apura.toml sequencer_bench --corner tt

# conversion outside CI, for its CPU; CORNERS=tt,ss,ss_hot,ff for all of them
CORNERS ?= tt
conversion: rtl merged
	$(RUN) signoff sim sweeps/conversion.toml conversion --corner $(CORNERS)

# supply ripple on the two seeds of the row, outside CI for its CPU
ripple: rtl merged
	$(RUN) signoff sim sweeps/ripple.toml ripple --corner $(CORNERS)

# the design review's case of a ripple edge 5 ns before a sensitive instant, on the same seeds
ripple-phase: rtl merged
	$(RUN) signoff sim sweeps/ripple.toml ripple_phase --corner tt

# each block's shortest bench and a short conversion at the crossed corners, outside CI
CROSSED := x_ss_bcs_108_cold,x_ss_bcs_108_hot,x_ff_wcs_108_hot,x_ff_bcs_108_hot,x_ff_wcs_132_cold,x_tt_wcs_120,x_tt_bcs_120
# the residue gain at both ends of supply and temperature for each process with its own resistor
# and capacitor corner; ss, ss_hot and ff are the locked corners, whose residue_dc runs in CI
SUPPLY_CROSSED := x_tt_108_cold,x_tt_108_hot,x_tt_132_cold,x_tt_132_hot,x_ss_wcs_132_cold,x_ss_wcs_132_hot,x_ff_bcs_108_cold,x_ff_bcs_108_hot,x_ff_bcs_132_cold
crossed: rtl merged
	$(RUN) signoff sim sweeps/crossed.toml bias_startup --corner $(CROSSED)
	$(RUN) signoff sim sweeps/crossed.toml replica_loop --corner $(CROSSED)
	$(RUN) signoff sim sweeps/crossed.toml comparator_offset --corner $(CROSSED) --samples 2
	$(RUN) signoff sim sweeps/crossed.toml residue_dc --corner $(CROSSED)
	$(RUN) signoff sim sweeps/crossed.toml conversion_few --corner $(CROSSED)
	$(RUN) signoff sim sweeps/crossed.toml core_gain --corner $(SUPPLY_CROSSED),tt,ss,ss_hot,ff --out $(BUILD)/signoff/apura_crossed.supply.core_gain
	$(RUN) signoff sim sweeps/crossed.toml residue_dc --corner $(SUPPLY_CROSSED) --out $(BUILD)/signoff/apura_crossed.supply.residue_dc

# the model's code-density INL and DNL and a 65,536-point spectrum, too long for CI
MODEL_CORNERS ?= ss
model-records: merged
	$(RUN) signoff sim sweeps/model.toml model_linearity model_long_spectrum --corner $(MODEL_CORNERS)

# comparator decision 1 mV from threshold against the drivers' hold window; it has no row, so
# signoff run leaves it out
decision: rtl merged
	$(RUN) signoff sim signoff/apura.toml decision_time --corner tt,ss,ss_hot,ff

# CPU-seconds per simulated us at typical: the whole converter with its sequencer, then the
# forced-decision transient of the stage curves
speed: rtl merged
	$(RUN) signoff sim sweeps/speed.toml speed --corner tt
	$(RUN) signoff sim sweeps/speed.toml speed_forced --corner tt

# residues of one test point at the benches' tolerances against a reltol 1e-5 run, on the
# stage-curve deck and on the whole converter
tolerance: rtl merged
	$(RUN) signoff sim sweeps/speed.toml tolerance --corner tt
	$(RUN) signoff sim sweeps/speed.toml tolerance_whole --corner tt

# the datasheet's plots in doc/ from a sign-off run's folder; ONLY=NAME makes one of them
RUNS ?= $(BUILD)/signoff/apura
plots: python
	$(RUN) $(PYTHON) doc/plots.py --runs $(RUNS) $(if $(ONLY),--only $(ONLY))

clean:
	rm -rf $(BUILD)
