# Sense slice layout

LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout
layout: $(LAYOUT_BUILD)/ishmarg_sa_slice.gds doc/ishmarg_sa_slice.png

# Draw the slice
# Magic exits with status 0 even when the script stops on an error, so
# the GDS is removed first and its absence is the failure.
$(LAYOUT_BUILD)/ishmarg_sa_slice.gds: layout/ishmarg_sa_slice.tcl
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_BUILD)/magic.log 2>&1 < /dev/null
	@test -s $@ || { grep -A4 -i "error" $(LAYOUT_BUILD)/magic.log; echo "layout: no GDS written, see $(LAYOUT_BUILD)/magic.log"; exit 1; }
	@grep -E "^(placed|drew|ishmarg_sa_slice:) " $(LAYOUT_BUILD)/magic.log

# Snapshot for the docs
doc/ishmarg_sa_slice.png: $(LAYOUT_BUILD)/ishmarg_sa_slice.gds layout/snapshot.py
	klayout -b -rd gds=$< -rd png=$@ -rd lyp=$(KLAYOUT_LYP) -r layout/snapshot.py
