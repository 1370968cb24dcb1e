PYTHON ?= /usr/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/sialo_test_cosim.so

.PHONY: all wake check test-python test-rtl cosim signoff pending spiral clean

all: spiral cosim

# main job: one wake at the typical corner
wake: spiral
	signoff sim signoff/sialo.toml wake --corner tt

check: test-python test-rtl cosim signoff pending

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/sialo_test_tb
	vvp -n build/rtl/sialo_test_tb

build/rtl/sialo_test_tb: rtl/sialo_test.sv tests/rtl/sialo_test_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sialo_test.sv tests/rtl/sialo_test_tb.sv

spiral: spiral/sialo_spiral.spice

spiral/sialo_spiral.spice: spiral/spiral.py
	$(PYTHON) spiral/spiral.py --output $@

cosim: $(COSIM)

signoff: spiral cosim
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
