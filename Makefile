# APURA build and checks
PYTHON ?= python3
BUILD := build

.PHONY: all rtl tables test signoff example ripple ripple-phase clean

all: rtl tables

rtl: $(BUILD)/rtl/apura_seq.vvp

$(BUILD)/rtl/apura_seq.vvp: rtl/apura_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) model/sizing.py --out $(BUILD)/tables

# decoder tests and sign-off of every configuration
test: rtl
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

signoff:
	signoff run signoff/apura.toml

# a few inputs converted at typical, with their codes
example: rtl
	signoff sim signoff/apura.toml conversion --corner tt

# supply ripple on two seeds at typical; every corner with CORNERS=tt,ss,ss_hot,ff
CORNERS ?= tt
ripple:
	signoff sim sweeps/ripple.toml ripple --corner $(CORNERS)

ripple-phase:
	signoff sim sweeps/ripple.toml ripple_phase --corner tt

clean:
	rm -rf $(BUILD)
