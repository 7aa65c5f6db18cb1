# CALIBRATION FSM FOR NGSPICE D_COSIM

COSIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COSIM_DIR := $(COSIM_ROOT)/build/cosim
COSIM_LIB := $(COSIM_DIR)/tdc_cal_cosim.so
COSIM_SOURCES := $(COSIM_ROOT)/rtl/tdc_cal_cosim.sv $(COSIM_ROOT)/rtl/tdc_cal.sv
COSIM_NGSPICE ?= ngspice
COSIM_VERILATOR_FLAGS ?= -Wall --top-module tdc_cal_cosim

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# vlnggen names its library after the first argument ending in .v, so the
# wrapper is staged under that name. It also exits with status 0 when
# Verilator or g++ fails, so the library itself is checked afterwards.
$(COSIM_LIB): $(COSIM_SOURCES) $(lastword $(MAKEFILE_LIST))
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp $(COSIM_ROOT)/rtl/tdc_cal_cosim.sv $(COSIM_DIR)/tdc_cal_cosim.v
	cd $(COSIM_DIR) && MAKEFLAGS= $(COSIM_NGSPICE) vlnggen -- $(COSIM_VERILATOR_FLAGS) \
		tdc_cal_cosim.v $(COSIM_ROOT)/rtl/tdc_cal.sv < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ was not built" >&2; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)
