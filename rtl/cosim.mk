# Verilator build of the range logic for d_cosim

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/slitau_ctrl.sv rtl/slitau_cosim.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/slitau_cosim.so

# vlnggen names its library after the first *.v argument. Our sources are
# *.sv, so ngspice 45 writes a bare .so that we rename.
$(COSIM_DIR)/slitau_cosim.so: $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module slitau_cosim $(abspath $(COSIM_SOURCES))
	mv $(COSIM_DIR)/.so $@
