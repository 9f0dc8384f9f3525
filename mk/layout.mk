# ==============================================================================
# layout.mk -- drawn tile from the Magic script
# ==============================================================================

LAYOUT_DIR := build/layout
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
all: layout
layout: $(LAYOUT_DIR)/tile16.gds

# Magic exits 0 after an error in its script, so the GDS is written under a
# temporary name and its absence fails the rule.
$(LAYOUT_DIR)/tile16.gds: layout/tile16.tcl mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	rm -f $@ $@.tmp
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/tile16.tcl $@.tmp < /dev/null > $(LAYOUT_DIR)/tile16.log 2>&1
	mv $@.tmp $@
	@grep '^tile16 ' $(LAYOUT_DIR)/tile16.log
