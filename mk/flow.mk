# Control logic place and route

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_BUILD := build/flow
FLOW_INPUTS := flow/run.sh flow/config.mk flow/ishmarg_ctrl.sdc $(wildcard flow/*.tcl) ishmarg/flow.py

.PHONY: flow
flow:
	flow/run.sh $(FLOW_BUILD)

# Routed netlist for the benches
$(CTRL_ROUTED): $(CTRL_BUILD)/ishmarg_ctrl.v $(FLOW_INPUTS)
	flow/run.sh $(FLOW_BUILD)
