IVERILOG ?= iverilog
SIGNOFF ?= signoff

# the project's venv, made on first use; signoff's command benches run python3 from PATH
VENV = .venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the benches' commands import hallock from the tree, so that a fresh clone needs no install
export PYTHONPATH := $(CURDIR)/python$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all rtl tables test wc crossings venv

all: rtl

rtl: build/rtl/controller_cosim

# the co-simulated controller, loaded by d_cosim from $ROOT/build/rtl
build/rtl/controller_cosim: rtl/controller_cosim.sv rtl/controller.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

tables: venv
	$(PYTHON) -m hallock.tables

# the whole circuit at the typical corner
wc: rtl venv
	$(SIGNOFF) sim signoff/hallock.toml wc --corner tt

# each block's shortest bench at the crossings of process, passives, supply and temperature that
# no CI corner holds, run by hand and never by CI
CROSSINGS_OUT = build/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS_BENCHES = tuning pushing startup lockrange lna_stability mute bias_level prescaler pll_stability step
CROSSINGS = slow_cold_1v08 slow_cold_1v32 fast_hot_1v08 slow_bcs_0c slow_bcs_85c fast_wcs_0c fast_wcs_85c

# configuration, corner, supply, temperature
crossing_slow_cold_1v08 = signoff/hallock.toml slow_cold 1.08 0
crossing_slow_cold_1v32 = signoff/hallock.toml slow_cold 1.32 0
crossing_fast_hot_1v08 = signoff/hallock.toml fast_cold 1.08 85
crossing_slow_bcs_0c = crossings/crossings.toml slow_bcs 1.08 0
crossing_slow_bcs_85c = crossings/crossings.toml slow_bcs 1.08 85
crossing_fast_wcs_0c = crossings/crossings.toml fast_wcs 1.32 0
crossing_fast_wcs_85c = crossings/crossings.toml fast_wcs 1.08 85

# signoff prints each crossing's table at the end of build/crossings/NAME.log
crossings: $(CROSSINGS:%=crossing-%)

.PHONY: $(CROSSINGS:%=crossing-%)

# a missed row or a failed bench must not stop the other crossings; each log ends with
# signoff's table of rows, where a missed or unmeasured row says so
$(CROSSINGS:%=crossing-%): crossing-%: rtl venv
	mkdir -p $(CROSSINGS_OUT)
	-/usr/bin/time -f "cpu_s %U %S wall_s %e" -o $(CROSSINGS_OUT)/$*.time \
		$(SIGNOFF) sim $(word 1,$(crossing_$*)) $(CROSSINGS_BENCHES) --samples 0 \
		--corner $(word 2,$(crossing_$*)) --at vdd=$(word 3,$(crossing_$*)) --at temp=$(word 4,$(crossing_$*)) \
		-j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/$* > $(CROSSINGS_OUT)/$*.log 2>&1

test: rtl venv
	$(PYTHON) -m pytest
	$(SIGNOFF) run signoff/hallock.toml
