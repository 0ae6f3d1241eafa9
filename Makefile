# scopesine build: schematic netlists, tools, tests and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_cgm load_xc cm_loop integ_lossless integ_lossy peak_det agc_ota comp_sq
PYTHON := build/venv/bin/python

.PHONY: all netlists rtl noise model venv test signoff plot check clean crossings mismatch

all: venv netlists rtl noise model

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem needs its own folder, and undo in memory when several start at once
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $${HOME:-/tmp}/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

include rtl/Makefile.inc
include flow/flow.mk
include layout/layout.mk
include layout/rules.mk

rtl: $(RTL_COSIM)

# behavioural loop for the model bench, compiled here and never committed
model: build/model/scopesine.osdi

build/model/scopesine.osdi: model/scopesine.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Seeded noise into OUT0 over the first 100 us for the macro and agc benches: a density of
# 6 pA/rtHz at f0, the current noise referred to OUT0 that .noise gave near f0 for the two
# integrators at tt (with 1 uA ideal bias and the steering at its start-up end). Samples are
# 500 ns apart, with the rms raised by 1/sinc^2 of f0 times the step for the interpolation.
noise: build/noise/macro_noise_500ns.spice

build/noise/macro_noise_500ns.spice: analysis/noise_pwl.py build/venv/.done
	@mkdir -p build/noise
	$(PYTHON) analysis/noise_pwl.py --seed 1 --density 6.0e-12 --f0 160e3 --step 500e-9 --stop 100e-6 \
	  --node 0 out0 --name inoise --out $@

test: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/scopesine.toml

clean:
	rm -rf build

# The datasheet's plots, from the macro at the four corners and the model at tt, with
# the extracted integrators
MACRO_RUN := build/signoff/scopesine.sim.macro/spec/macro
MODEL_RUN := build/signoff/scopesine.sim.model/spec/model
plot: all layout
	signoff sim signoff/scopesine.toml macro --corner tt,slow,fast,slow_hot --samples 0
	signoff sim signoff/scopesine.toml model --corner tt --samples 0
	$(PYTHON) analysis/plot_outputs.py $(MACRO_RUN)/tt \
	  --out doc/outputs_tt.png --title "scopesine at tt, 1.2 V, 27 C (extracted integrators, signoff sim macro --corner tt)"
	$(PYTHON) analysis/plot_datasheet.py --macro $(MACRO_RUN) --model $(MODEL_RUN) --doc doc

check: test
	bash .ci/run

# Outside CI: the macro and each block's shortest bench at the crossings of the specification's ranges
CROSSING_BENCHES := macro bias load cm integ_lossless integ_lossy detector ota comp pd
CROSSING_CORNERS := ff_low_hot,ss_cold_passives_bcs,ff_hot_passives_wcs,ss_low_hot
crossings: all layout
	@mkdir -p build/crossings
	@failed=""; for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
	    > build/crossings/$$bench.log 2>&1 || failed="$$failed $$bench"; cat build/crossings/$$bench.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: a row missed or a run failed in:$$failed (build/crossings/)"; exit 1; fi

# Outside CI: the macro's fixed-seed mismatch run, 10 samples at tt, slow, fast and slow_hot
# (the sample count of the mismatch rows)
mismatch: all layout
	@mkdir -p build
	set -o pipefail; signoff sim signoff/scopesine.toml macro --corner tt,slow,fast,slow_hot | tee build/mismatch.log
