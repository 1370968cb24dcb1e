PYTHON ?= /usr/bin/python3
CONFIGS := $(sort $(filter-out %.limits.toml %.benches.toml,$(wildcard signoff/*.toml)))
COSIM := build/cosim/sialo_test_cosim.so

.DELETE_ON_ERROR:

.PHONY: all wake check test-python test-rtl test-model model-corner test-cosim cosim signoff pending spiral layout extracted clean

all: spiral cosim

# main job: one wake at the typical corner, code 0 and the nominal Q, judged on the
# specification's wake rows
wake: spiral extracted
	signoff sim signoff/job/wake.toml wake --corner tt --at code=0 --at qscale=1 --samples 0

# the pending list is printed even when a configuration fails, and the failure is kept
check: test-python test-rtl test-model test-cosim cosim
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/sialo_test_tb
	vvp -n build/rtl/sialo_test_tb

build/rtl/sialo_test_tb: rtl/sialo_test.sv tests/rtl/sialo_test_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sialo_test.sv tests/rtl/sialo_test_tb.sv

# the model's known answers, and every corner file read by Icarus and Verilator
test-model: build/model/sialo_model_tb build/model/sialo_model_corners
	vvp -n build/model/sialo_model_tb
	vvp -n build/model/sialo_model_corners
	verilator --lint-only --timing -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY -I. \
	  tests/model/sialo_model_corners.sv model/sialo_model.sv

build/model/sialo_model_tb: model/sialo_model.sv tests/model/sialo_model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ model/sialo_model.sv tests/model/sialo_model_tb.sv

build/model/sialo_model_corners: model/sialo_model.sv tests/model/sialo_model_corners.sv $(wildcard model/corners/*.svh)
	mkdir -p build/model
	iverilog -g2012 -Wall -I. -o $@ model/sialo_model.sv tests/model/sialo_model_corners.sv

# copy the corner file of a model bench run at qscale 1 into model/corners, for example
# make model-corner RUN=/tmp/runs/tt/spec/model/tt_qscale_1.0
model-corner:
	@test -n "$(RUN)" || { echo "name the run folder: make model-corner RUN=..."; exit 1; }
	@set -- $(RUN)/*.svh; test $$# -eq 1 -a -f "$$1" || { echo "no single corner file in $(RUN)"; exit 1; }; \
	head -n 1 "$$1" | grep -q ' at qscale 1, ' || { echo "$$1 is not from a run at qscale 1"; exit 1; }; \
	cp "$$1" model/corners/ && echo "copied $$1 to model/corners"

spiral: spiral/sialo_spiral.spice

spiral/sialo_spiral.spice: spiral/spiral.py
	$(PYTHON) spiral/spiral.py --output $@

cosim: $(COSIM)

# vlnggen names the library after its first .v source and exits 0 when the
# build fails, so the wrapper is copied with that suffix and the library is
# checked afterwards
$(COSIM): rtl/sialo_test.sv rtl/sialo_test_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/sialo_test_cosim.sv build/cosim/sialo_test_cosim.v
	cd build/cosim && ngspice -- /usr/local/share/ngspice/scripts/vlnggen \
	  --top-module sialo_test_cosim ../../rtl/sialo_test.sv sialo_test_cosim.v \
	  > vlnggen.log 2>&1 < /dev/null
	test -f $@ || { tail -n 30 build/cosim/vlnggen.log; exit 1; }

test-cosim: $(COSIM)
	cd build/cosim && ngspice -b ../../tests/cases/cosim_smoke.sp > cosim_smoke.log 2>&1 \
	  || { tail -n 20 cosim_smoke.log; exit 1; }
	grep -E '^(count|valid) =' build/cosim/cosim_smoke.log

# magic exits 0 after a script error, so each log is searched and each gds checked
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))

layout:
	rm -rf build/mag $(DRAWN:%=build/gds/%.gds)
	mkdir -p build/mag build/gds
	@for cell in $(DRAWN); do \
	  echo "magic layout/$$cell.tcl"; \
	  (cd build/mag && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/$$cell.tcl > ../layout_$$cell.log 2>&1 < /dev/null); \
	  ! grep -B2 -A8 'Error' build/layout_$$cell.log || exit 1; \
	  test -s build/gds/$$cell.gds || { echo "no build/gds/$$cell.gds"; exit 1; }; \
	done

# the netlist of the core that the benches simulate: signoff's extraction with the parallel
# fingers of each device merged into one, which halves the run time
extracted: layout
	rm -rf build/extracted
	signoff extract signoff/sialo_core.toml sialo_core -D core_netlist= --to build/extracted
	$(PYTHON) layout/fingers.py build/extracted/sialo_core.spice --output build/extracted/sialo_core_merged.spice

# the first configuration runs on every core while the others run one after another on
# two more, so that their short runs fill the cores that its long stop and model runs
# leave idle; a lower priority would starve them past signoff's time-outs; each log is
# printed once all have ended
signoff: spiral cosim extracted
	@mkdir -p build/logs; status=0; \
	signoff run $(firstword $(CONFIGS)) > build/logs/$(basename $(notdir $(firstword $(CONFIGS)))).log 2>&1 & first=$$!; \
	for config in $(wordlist 2,$(words $(CONFIGS)),$(CONFIGS)); do \
	  signoff run $$config -j 2 > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$first || status=1; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
