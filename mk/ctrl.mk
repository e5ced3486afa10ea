# Control logic netlist

CTRL_BUILD := build/ctrl
CTRL_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_ROUTED := build/flow/ishmarg_ctrl_routed.v

.PHONY: ctrl ctrl-routed
ctrl: $(CTRL_BUILD)/ishmarg_ctrl.spice
ctrl-routed: $(CTRL_BUILD)/ishmarg_ctrl_routed.spice

# Map the RTL to kit cells
# Yosys scripts do not expand environment variables, so PDK_ROOT is
# substituted into a copy of the script first.
$(CTRL_BUILD)/ishmarg_ctrl.v: rtl/ishmarg_ctrl.sv synth/ishmarg_ctrl.ys $(CTRL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p $(CTRL_BUILD)
	sed 's|\$$PDK_ROOT|$(PDK_ROOT)|g' synth/ishmarg_ctrl.ys > $(CTRL_BUILD)/ishmarg_ctrl.ys
	yosys -q -l $(CTRL_BUILD)/yosys.log -s $(CTRL_BUILD)/ishmarg_ctrl.ys

# Write the synthesised logic as a subcircuit
# The Icarus benches check this netlist; the transistor benches simulate the
# routed one below.
$(CTRL_BUILD)/ishmarg_ctrl.spice: $(CTRL_BUILD)/ishmarg_ctrl.v synth/write_spice.py $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice
	python3 synth/write_spice.py $< $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice $@ \
		--models $(CTRL_STDCELL)/verilog/sg13g2_stdcell.v

# Write the routed logic for the transistor benches
# The same generator writes it. The clock tree's dummy loads leave buffer
# outputs open, and the kit's Verilog models tell which pins those are.
$(CTRL_BUILD)/ishmarg_ctrl_routed.spice: $(CTRL_ROUTED) synth/write_spice.py $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice
	python3 synth/write_spice.py $< $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice $@ \
		--models $(CTRL_STDCELL)/verilog/sg13g2_stdcell.v
