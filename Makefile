# SHIM build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all logic dac check test signoff hot-supply reltol-check plots clean

all: dac

logic: build/shim_logic.vvp

# bench stimulus, generated and committed
STIMULUS := bench/settling_codes.inc bench/function_codes.inc bench/linearity_staircase.inc

$(STIMULUS) &: bench/make_codes.py
	$(PYTHON) bench/make_codes.py

# margin probes of every bias and amplifier MOS, generated and committed
bench/margins.ctl: bench/make_margins.py cells/shim_bias.spice cells/shim_amp.spice
	$(PYTHON) bench/make_margins.py

build/shim_logic.vvp: rtl/shim_logic.sv bench/shim_logic_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s shim_logic_cosim -o $@ $^

# run the whole DAC at the typical corner through the logic
dac: logic $(STIMULUS) bench/margins.ctl
	signoff sim signoff/shim.toml settling function --corner tt

test:
	$(PYTHON) -m pytest -v tests

signoff: logic $(STIMULUS) bench/margins.ctl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: logic test signoff

# linearity and margins at 1.08 V and 105 C: slow devices with rppd at both ends, fast with rppd low
hot-supply: $(STIMULUS) bench/margins.ctl
	signoff sim signoff/shim.toml linearity --corner ss_cold --at temp=105 --samples 0 --out build/hot_supply_ss
	signoff sim signoff/shim.toml linearity --corner ss_cold_low_res --at temp=105 --samples 0 --out build/hot_supply_ss_low_res
	signoff sim signoff/shim.toml linearity --corner ff_hot --at vdd=1.08 --samples 0 --out build/hot_supply_ff

# settling at tt with a tenth of the sign-off reltol
reltol-check: logic $(STIMULUS)
	signoff sim bench/reltol.toml settling --corner tt --out build/reltol_check

# datasheet plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
