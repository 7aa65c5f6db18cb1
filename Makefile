PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build stim layout sim test unit logic flow signoff crossings clean

all: build

include mk/cosim.mk

build: cosim stim layout

stim:
	$(PYTHON) -m eistak.stimulus build/stim

# drawn line array (needs the klayout module) and the schematic that LVS matches
layout: build/gds/tdc_lines.gds build/lvs/tdc_lines.spice

build/lvs/tdc_lines.spice: cells/tdc_lines.spice cells/tdc_latch_n.spice layout/lvs_netlist.py
	$(PYTHON) layout/lvs_netlist.py build/lvs cells/tdc_lines.spice cells/tdc_latch_n.spice

build/gds/tdc_lines.gds: layout/tdc_lines.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/tdc_lines.py $@

# calibration by the FSM and one frame in every code at tt, with the CPU time
sim: build
	signoff sim signoff/eistak.toml main --corner tt
	@cat build/signoff/eistak.sim.main/spec/main/tt/post.log
	@grep "Total analysis time" build/signoff/eistak.sim.main/spec/main/tt/run.log

unit:
	$(PYTHON) -m pytest -q tests

logic:
	bash benches/logic/run.sh

# place and route of the logic, in build/flow
flow:
	bash flow/run.sh

# The configurations run side by side, so the array's runs fill the cores
# that the converter's last mismatch samples leave idle.
test: build unit
	@rm -rf build/test && mkdir -p build/test
	@for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/test/$$name.log; \
		code=$$(cat build/test/$$name.status 2>/dev/null || echo 1); \
		[ "$$code" = 0 ] || status=1; \
	done; exit $$status

# outside CI: stage and calibrate benches at the crossings of the ranges
crossings: build
	bash crossings/run.sh

clean:
	rm -rf build
