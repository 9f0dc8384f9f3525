# ==============================================================================
# flow.mk -- control gate netlist and the stock flow
# ==============================================================================

PYTHON ?= python3

.PHONY: ctrl-gates flow ctrl-routed

# gate netlist, regenerated with the other netlists
netlists: ctrl-gates
ctrl-gates:
	$(PYTHON) tools/gen_ctrl_gates.py

# routed block, slack and violations
flow:
	$(PYTHON) flow/run_flow.py

# routed block as kit cell SPICE, for the ctrl_routed bench; needs the flow's
# final netlist, so it is not part of make netlists
ROUTED_VERILOG := build/flow/results/ihp-sg13g2/pistil_ctrl/base/6_final.v
ctrl-routed: flow
	$(PYTHON) tools/gen_ctrl_gates.py --routed $(ROUTED_VERILOG) --output netlists/ctrl_routed.sp
