PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build stim layout sim test unit logic flow signoff crossings landing design clean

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

# The configurations run one after the other, each with at most SIM_JOBS
# simulations at once. One conversion took 3.5 s of CPU alone on this machine,
# about 5 s with four side by side and 7.6 s with eight, so more simulations
# at once add CPU time faster than they save wall time (bench cost note,
# Simulations side by side).
SIM_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

test: build unit
	@rm -rf build/test && mkdir -p build/test
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config -j $(SIM_JOBS)"; \
		code=0; signoff run $$config -j $(SIM_JOBS) > build/test/$$name.log 2>&1 || code=$$?; \
		cat build/test/$$name.log; \
		[ "$$code" = 0 ] || status=1; \
	done; exit $$status

# outside CI: stage and calibrate benches at the crossings of the ranges
crossings: build
	bash crossings/run.sh

# outside CI: the landing check over the 20 mismatch samples of the inl row
landing: build
	mkdir -p build/landing
	signoff sim signoff/eistak.toml landing --corner tt --samples 20 -j $(SIM_JOBS) > build/landing/samples.txt 2>&1 || true
	python3 crossings/landing_samples.py build/signoff/eistak.sim.landing/spec/landing build/landing/samples.txt > doc/landing.md

# outside CI: the stage pair's device table at tt, and the keeper, bias-kick, bias-carry, power-up and trim-settling decks at every corner
design: build
	signoff sim design/eistak_design.toml devices --corner tt
	signoff sim design/eistak_design.toml keeper --corner tt,ss,ff
	signoff sim design/eistak_design.toml kick --corner tt,ss,ff
	signoff sim design/eistak_design.toml carry --corner tt,ss,ff
	signoff sim design/eistak_design.toml carry_run --corner tt,ss,ff --at period=1e-6,100e-9
	signoff sim design/eistak_design.toml powerup --corner tt,ss,ff
	signoff sim design/eistak_design.toml settle --corner tt,ss,ff

clean:
	rm -rf build
