PYTHON ?= python3
IVERILOG ?= iverilog

.PHONY: rtl tables test

rtl: build/rtl/controller_cosim

# the co-simulated controller, loaded by d_cosim from $ROOT/build/rtl
build/rtl/controller_cosim: rtl/controller_cosim.sv rtl/controller.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

tables:
	$(PYTHON) -m hallock.tables

test:
	$(PYTHON) -m pytest
