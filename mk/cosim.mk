# SAR CONTROLLER FOR D_COSIM
NGSPICE ?= ngspice

COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/sar_cal_cosim.so
COSIM_SOURCES := rtl/sar_cal_cosim.v rtl/sar_cal.sv

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names the library after its first .v argument and exits with status 0
# even when Verilator or g++ fails, so the folder is emptied first and the
# library checked afterwards.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module sar_cal_cosim $(abspath $(COSIM_SOURCES)) </dev/null >vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "$@ was not built"; exit 1; }
