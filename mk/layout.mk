# Sense slice layout

LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
KLAYOUT_RULES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

.PHONY: layout
layout: $(LAYOUT_BUILD)/ishmarg_sa_slice.gds $(LAYOUT_BUILD)/wide_space.log doc/ishmarg_sa_slice.png

# Draw the slice
# Magic exits with status 0 even when the script stops on an error, so
# the GDS is removed first and its absence is the failure.
$(LAYOUT_BUILD)/ishmarg_sa_slice.gds: layout/ishmarg_sa_slice.tcl
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_BUILD)/magic.log 2>&1 < /dev/null
	@test -s $@ || { grep -A4 -i "error" $(LAYOUT_BUILD)/magic.log; echo "layout: no GDS written, see $(LAYOUT_BUILD)/magic.log"; exit 1; }
	@grep -E "^(placed|drew|ishmarg_sa_slice:) " $(LAYOUT_BUILD)/magic.log

# Space beside wide metal
# The kit's deck, as the sign-off runs it, does not report two wide lines
# closer than rule Mn.e allows, so this check stands in for that rule.
$(LAYOUT_BUILD)/wide_space.log: $(LAYOUT_BUILD)/ishmarg_sa_slice.gds layout/wide_space.drc
	@rm -f $@
	klayout -b -rd gds=$< -rd rules=$(KLAYOUT_RULES) -r layout/wide_space.drc > $@.part 2>&1 || \
		{ cat $@.part; echo "layout: the wide-metal space check failed, see $@.part"; exit 1; }
	@mv $@.part $@
	@tail -n 1 $@

# Snapshot for the docs
doc/ishmarg_sa_slice.png: $(LAYOUT_BUILD)/ishmarg_sa_slice.gds layout/snapshot.py
	klayout -b -rd gds=$< -rd png=$@ -rd lyp=$(KLAYOUT_LYP) -r layout/snapshot.py
