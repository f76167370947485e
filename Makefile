# SHIM build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all logic dac layout layout-png flow check test signoff hot-supply reltol-check linearity-step crossed gradient noise plots clean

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

# common-centroid array and steering row: drawings, GDS and the merged extractions that their sign-off simulates
layout: build/layout/shim_array_merged.spice build/layout/shim_steer_merged.spice

build/layout/shim_array.gds: layout/shim_array.tcl
	rm -f $@ build/layout/centroids.txt build/layout/placement.txt
	mkdir -p build/layout
	$(MAGIC) layout/shim_array.tcl < /dev/null > build/layout/draw.log 2>&1
	test -s $@ || { tail -20 build/layout/draw.log; exit 1; }
	cat build/layout/centroids.txt

build/layout/shim_array_merged.spice: build/layout/shim_array.gds layout/extract.tcl layout/merged_netlist.py cells/shim_array.spice
	rm -f build/layout/shim_array_extracted.spice
	LAYOUT_CELL=shim_array $(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	test -s build/layout/shim_array_extracted.spice || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merged_netlist.py build/layout/shim_array_extracted.spice $@

build/layout/shim_steer.gds: layout/shim_steer.tcl
	rm -f $@
	mkdir -p build/layout
	$(MAGIC) layout/shim_steer.tcl < /dev/null > build/layout/steer_draw.log 2>&1
	test -s $@ || { tail -20 build/layout/steer_draw.log; exit 1; }
	grep "^shim_steer:" build/layout/steer_draw.log

build/layout/shim_steer_merged.spice: build/layout/shim_steer.gds layout/extract.tcl layout/merged_netlist.py cells/shim_steer.spice
	rm -f build/layout/shim_steer_extracted.spice
	LAYOUT_CELL=shim_steer $(MAGIC) layout/extract.tcl < /dev/null > build/layout/steer_extract.log 2>&1
	test -s build/layout/shim_steer_extracted.spice || { tail -20 build/layout/steer_extract.log; exit 1; }
	$(PYTHON) layout/merged_netlist.py build/layout/shim_steer_extracted.spice $@ --cell shim_steer

# pictures of the drawn array and steering row for the datasheet (needs KLayout's Python module)
layout-png: build/layout/shim_array.gds build/layout/shim_steer.gds
	$(KLAYOUT_PYTHON) doc/layout_png.py build/layout/shim_array.gds doc/shim_array.png
	$(KLAYOUT_PYTHON) doc/layout_png.py build/layout/shim_steer.gds doc/shim_steer.png

# the logic through the stock OpenROAD flow, two cores
flow:
	bash flow/run_flow.sh build/flow

# run the whole DAC at the typical corner through the logic
dac: logic layout $(STIMULUS) bench/margins.ctl
	signoff sim signoff/shim.toml settling function --corner tt

test:
	$(PYTHON) -m pytest -v tests

signoff: logic layout $(STIMULUS) bench/margins.ctl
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

# linearity deck against its former time-step settings at one point, for example
# make linearity-step STEP_CORNER=ss_cold STEP_AT=temp=105
STEP_CORNER ?= tt
STEP_AT ?=
linearity-step: layout $(STIMULUS) bench/margins.ctl
	mkdir -p build/linearity_step
	sed 's/^\.option trtol=20 chgtol=1e-12 klu$$/.option trtol=20 chgtol=1e-13/' bench/linearity.sp > build/linearity_step/reference.sp
	grep -q '^\.option trtol=20 chgtol=1e-13$$' build/linearity_step/reference.sp
	signoff sim bench/linearity_step.toml linearity linearity_reference --corner $(STEP_CORNER) \
	  $(if $(STEP_AT),--at $(STEP_AT)) --samples 0 -j 2 --out build/linearity_step/runs
	$(PYTHON) bench/compare_linearity.py build/linearity_step/runs/spec/linearity_reference/* \
	  build/linearity_step/runs/spec/linearity/*

# INL under a 1 mV threshold gradient, drawn and row-by-row placements, from the model at tt
gradient: layout
	signoff sim signoff/shim.toml model --corner tt --out build/gradient
	$(PYTHON) model/gradient_inl.py build/gradient/spec/model/tt/shim_model_params.txt

# short benches at every crossed corner, linearity where a margin binds, CROSSED_JOBS runs at a time
CROSSED_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' bench/crossed_corners.toml)
CROSSED_LINEARITY := ff_hot_low_supply_bcs ff_hot_low_supply_wcs ff_cold_low_supply_bcs ff_cold_low_supply_wcs \
	ss_cold_low_supply_bcs ss_cold_low_supply_wcs ss_hot_low_supply_bcs ss_hot_low_supply_wcs \
	sf_hot_low_supply fs_hot_low_supply

CROSSED_JOBS ?= 3

crossed: logic layout $(STIMULUS) bench/margins.ctl
	rm -rf build/crossed
	mkdir -p build/crossed
	{ for corner in $(CROSSED_LINEARITY); do echo crossed linearity $$corner; done; \
	  for corner in $(CROSSED_CORNERS); do \
	    for bench in startup settling loop supply psrr bias_loops; do echo crossed $$bench $$corner; done; \
	    echo crossed_array array $$corner; \
	  done; } | \
	xargs -P $(CROSSED_JOBS) -L 1 sh -c 'signoff sim bench/$$0.toml $$1 --corner $$2 --samples 0 -j 1 --out build/crossed/$$2.$$1 \
	  > build/crossed/$$2.$$1.log 2>&1; echo "$$2 $$1 $$?"' | tee build/crossed/exits.txt
	$(PYTHON) bench/crossed_table.py build/crossed > build/crossed/table.md; status=$$?; cat build/crossed/table.md; exit $$status

# output noise at code 128 at every corner, an estimate from .noise on the held code
noise: layout
	for corner in tt ss_cold ss_cold_low_res ff_hot; do \
	  signoff sim bench/noise.toml noise --corner $$corner --out build/noise_$$corner || exit 1; done

# datasheet plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
