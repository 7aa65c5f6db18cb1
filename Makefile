PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build stim sim test unit logic signoff crossings clean

all: build

include mk/cosim.mk

build: cosim stim

stim:
	$(PYTHON) -m eistak.stimulus build/stim

# function bench at tt, with its codes and LSB
sim: build
	signoff sim signoff/eistak.toml function --corner tt
	@cat build/signoff/eistak.sim.function/spec/function/tt/post.log

unit:
	$(PYTHON) -m pytest -q tests

logic:
	bash benches/logic/run.sh

test: build unit
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# outside CI: stage and calibrate benches at the crossings of the ranges
crossings: build
	bash crossings/run.sh

clean:
	rm -rf build
