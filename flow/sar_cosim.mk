# d_cosim library of the SAR for ngspice, built with Verilator through vlnggen

SAR_COSIM_DIR := build/sar
SAR_COSIM_LIB := $(SAR_COSIM_DIR)/thrax_sar_cosim.so
SAR_COSIM_RTL := rtl/thrax_sar_cosim.sv rtl/thrax_sar.sv
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: sar-cosim

sar-cosim: $(SAR_COSIM_LIB)

# vlnggen names the library after a source ending in .v, and stops where an
# inputs.h is left over, so it runs in a clean folder on a .v link to the wrapper
$(SAR_COSIM_LIB): $(SAR_COSIM_RTL) flow/sar_cosim.mk
	rm -rf $(SAR_COSIM_DIR)/vlnggen
	mkdir -p $(SAR_COSIM_DIR)/vlnggen
	ln -s $(abspath rtl/thrax_sar_cosim.sv) $(SAR_COSIM_DIR)/vlnggen/thrax_sar_cosim.v
	cd $(SAR_COSIM_DIR)/vlnggen && ngspice -b $(VLNGGEN) -- -Wall thrax_sar_cosim.v \
		$(abspath rtl/thrax_sar.sv) > vlnggen.log 2>&1
	test -f $(SAR_COSIM_DIR)/vlnggen/thrax_sar_cosim.so || { cat $(SAR_COSIM_DIR)/vlnggen/vlnggen.log; exit 1; }
	mv $(SAR_COSIM_DIR)/vlnggen/thrax_sar_cosim.so $@
