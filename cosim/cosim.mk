# Verilator build of the calibration logic for d_cosim
COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/calibration.so
COSIM_SOURCES := rtl/calibration.sv cosim/calibration_cosim.sv
COSIM_TOP     := calibration_cosim
NGSPICE       ?= ngspice

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first .v file among its arguments. With .sv sources
# alone the name is empty (it writes ".so"), so we rename it. vlnggen exits with 0 on a
# failed build too, and the missing library is what stops make.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module $(COSIM_TOP) -Wall $(abspath $(COSIM_SOURCES))
	mv $(COSIM_DIR)/.so $@
