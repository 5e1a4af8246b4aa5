PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

# the benches' commands import hallock from the tree, so that a fresh clone needs no install
export PYTHONPATH := $(CURDIR)/python$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all rtl tables test wc

all: rtl

rtl: build/rtl/controller_cosim

# the co-simulated controller, loaded by d_cosim from $ROOT/build/rtl
build/rtl/controller_cosim: rtl/controller_cosim.sv rtl/controller.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

tables:
	$(PYTHON) -m hallock.tables

# the whole circuit at the typical corner
wc: rtl
	$(SIGNOFF) sim signoff/hallock.toml wc --corner tt

test: rtl
	$(PYTHON) -m pytest
	$(SIGNOFF) run signoff/hallock.toml
