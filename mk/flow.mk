# ==============================================================================
# flow.mk -- control gate netlist and the stock flow
# ==============================================================================

PYTHON ?= python3

.PHONY: ctrl-gates flow

# gate netlist, regenerated with the other netlists
netlists: ctrl-gates
ctrl-gates:
	$(PYTHON) tools/gen_ctrl_gates.py

# routed block, slack and violations
flow:
	$(PYTHON) flow/run_flow.py
