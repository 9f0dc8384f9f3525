# ==============================================================================
# repro.mk -- short reproducers of the transient stops
# ==============================================================================

# Each reproducer unpacks the commit on which it was cut into build/repro, so
# the stop does not move with later changes. Not part of make all or CI.
REPRO_COMMIT := 9d55c77
REPRO_DIR    := build/repro

.PHONY: repro-store-return repro-wake-routed

# fresh copy of the commit in $(REPRO_DIR)/NAME
unpack = rm -rf $(REPRO_DIR)/$(1) && mkdir -p $(REPRO_DIR)/$(1) && git archive $(REPRO_COMMIT) | tar -x -C $(REPRO_DIR)/$(1)

# store_return at ff_hot, reltol 5e-4, 20 ns maximum step: stops at 275.16 ns
repro-store-return:
	$(call unpack,store_return)
	$(MAKE) -C $(REPRO_DIR)/store_return cosim
	sed -i -e 's/^\.options reltol=1e-4$$/* configuration tolerance/' \
	       -e 's/^tran 20n 17750n$$/tran 20n 320n 0 20n/' $(REPRO_DIR)/store_return/benches/store_return.sp
	cd $(REPRO_DIR)/store_return && $(SIGNOFF) sim signoff/pistil.toml store_return --corner ff_hot

# wake at tt with the routed control block on transistors, 20 ns maximum step:
# stops at 641.88 ns, trouble with node "vdd"
repro-wake-routed:
	$(call unpack,wake_routed)
	sed -i -e 's/^\(Xctrl .* VDD VSS\) ctrl$$/\1 ctrl_routed/' $(REPRO_DIR)/wake_routed/netlists/slice.sp
	sed -i -e 's#"../netlists/ctrl.sp"#"../netlists/ctrl_routed.sp"#' \
	       -e 's/^tran 20n 5250n$$/optran 1 1 1 0 10u 0\ntran 20n 660n 0 20n/' $(REPRO_DIR)/wake_routed/benches/wake.sp
	cd $(REPRO_DIR)/wake_routed && $(SIGNOFF) sim signoff/pistil.toml wake --corner tt
