# ==============================================================================
# logic.mk -- pistil_ctrl shared library for d_cosim
# ==============================================================================

COSIM_DIR     := build/cosim
COSIM_TOP     := pistil_ctrl_cosim
COSIM_SOURCES := logic/pistil_ctrl_cosim.sv logic/pistil_ctrl.sv
COSIM_LIB     := $(COSIM_DIR)/$(COSIM_TOP).so

# Without --x-initial-edge the asynchronous reset waits for the first clock edge.
COSIM_FLAGS   := -Wall --x-initial-edge --top-module $(COSIM_TOP)

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v argument, so .sv sources give a
# bare ".so", which is renamed. It exits 0 on failure, which the mv catches.
$(COSIM_LIB): $(COSIM_SOURCES) mk/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- $(COSIM_FLAGS) $(abspath $(COSIM_SOURCES)) < /dev/null
	mv $(COSIM_DIR)/.so $@
