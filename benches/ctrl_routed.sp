* bench: routed control logic as sg13g2_stdcell transistors
* ==============================================================================
* ctrl_routed.sp -- routed control through reset, search, sleep and wake
* ==============================================================================

* The flow's final netlist without wire RC: its clock tree and hold buffers.
.include "../netlists/ctrl_routed.sp"

Xctrl clk rst_n sleep cmp trim0 trim1 trim2 cal actb retb perb ready outen sat vdd 0 ctrl_routed

* supply, clock, inputs, loads and checks
.include "ctrl_gates_checks.inc"

.end
