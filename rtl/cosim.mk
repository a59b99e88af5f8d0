# ---------------------------------------------------------------------------
# cosim.mk  Verilated bs_cal model for ngspice d_cosim
# ---------------------------------------------------------------------------

COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/bs_cal.sv rtl/bs_cal_cosim.sv
COSIM_MODEL   := $(COSIM_DIR)/bs_cal_cosim.so

.PHONY: cosim
cosim: $(COSIM_MODEL)

# vlnggen names its library after the first .v argument and writes it to the
# working directory; with .sv sources the name is just ".so", so it runs in
# the build folder and the library is renamed. ngspice exits 0 when vlnggen
# fails, hence the check for the library.
#
# --x-initial-edge makes Verilator see rst_n low at time zero as a falling
# edge; without it the model leaves reset only at the first clock edge.
$(COSIM_MODEL): $(COSIM_SOURCES) rtl/cosim.mk
	rm -f $@ $(COSIM_DIR)/.so
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -n vlnggen -- --top-module bs_cal_cosim \
	    --x-initial-edge -Wall $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; \
	    echo "cosim: vlnggen made no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@
