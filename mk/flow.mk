# ==============================================================================
# flow.mk -- control gate netlist and the stock flow
# ==============================================================================

PYTHON ?= python3

.PHONY: ctrl-gates flow ctrl-routed

# gate netlist, regenerated with the other netlists
netlists: ctrl-gates
ctrl-gates:
	$(PYTHON) tools/gen_ctrl_gates.py

ROUTED_VERILOG := build/flow/results/ihp-sg13g2/pistil_ctrl/base/6_final.v
FLOW_SOURCES   := logic/pistil_ctrl.sv $(wildcard flow/*) mk/flow.mk

# A flow that fails after writing its netlist must not leave it behind as current.
RUN_FLOW = $(PYTHON) flow/run_flow.py || { rm -f $(ROUTED_VERILOG); exit 1; }

# routed block, slack and violations
flow:
	$(RUN_FLOW)

# routed block as kit cell SPICE for the benches
# The flow runs again whenever the logic or its set-up is newer than its final
# netlist, and the SPICE is written on every build, so a clean build always
# carries the routed block of the logic on the branch.
all: ctrl-routed

$(ROUTED_VERILOG): $(FLOW_SOURCES)
	$(RUN_FLOW)

ctrl-routed: $(ROUTED_VERILOG)
	$(PYTHON) tools/gen_ctrl_gates.py --routed $(ROUTED_VERILOG) --output netlists/ctrl_routed.sp
