# Verilator model of the trim search for ngspice d_cosim

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/kurtrim_sar_cosim.so
COSIM_SOURCES := benches/cosim/kurtrim_sar_cosim.sv rtl/kurtrim_sar.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen writes into the current folder and names its output after the first
# argument ending in ".v", so it runs in the build folder on a ".v" copy of the
# wrapper. It exits with status 0 even when Verilator fails, so the library is
# removed first and checked for afterwards.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_LIB) $(COSIM_DIR)/kurtrim_sar_cosim_obj_dir
	mkdir -p $(COSIM_DIR)
	cp benches/cosim/kurtrim_sar_cosim.sv $(COSIM_DIR)/kurtrim_sar_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module kurtrim_sar_cosim \
	  --build-jobs 2 kurtrim_sar_cosim.v ../../rtl/kurtrim_sar.sv
	test -f $(COSIM_LIB)
