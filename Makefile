# APURA build and checks
PYTHON ?= python3
BUILD := build

.PHONY: all rtl tables layout test signoff example conversion ripple ripple-phase speed tolerance clean

all: rtl tables layout

rtl: $(BUILD)/rtl/apura_seq.vvp

$(BUILD)/rtl/apura_seq.vvp: rtl/apura_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) model/sizing.py --out $(BUILD)/tables

# drawn core, from the kit's PCells
layout:
	$(PYTHON) layout/core.py

# decoder tests and sign-off of every configuration
test: rtl
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

signoff:
	signoff run signoff/apura.toml

# eight inputs converted at typical, with their decisions and code errors
example: rtl
	signoff sim sweeps/corners.toml conversion --corner tt

# whole-converter benches too long for CI; CORNERS=tt,ss,ss_hot,ff for all of them
CORNERS ?= tt
conversion: rtl
	signoff sim sweeps/corners.toml conversion --corner $(CORNERS)

# supply ripple on two seeds
ripple:
	signoff sim sweeps/ripple.toml ripple --corner $(CORNERS)

ripple-phase:
	signoff sim sweeps/ripple.toml ripple_phase --corner tt

# CPU-seconds per simulated us at typical: the whole converter with its sequencer, then the
# forced-decision transient of the stage curves
speed: rtl
	signoff sim sweeps/speed.toml speed --corner tt
	signoff sim sweeps/speed.toml speed_forced --corner tt

# residues of one test point at the benches' tolerances against a reltol 1e-5 run
tolerance:
	signoff sim sweeps/speed.toml tolerance --corner tt

clean:
	rm -rf $(BUILD)
