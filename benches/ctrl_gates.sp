* bench: control logic as sg13g2_stdcell transistors
* ==============================================================================
* ctrl_gates.sp -- synthesized control through reset, search, sleep and wake
* ==============================================================================

.include "../netlists/ctrl_gates.sp"

Xctrl clk rst_n sleep cmp trim0 trim1 trim2 cal actb retb perb ready outen sat vdd 0 ctrl_gates

* supply, clock, inputs and loads
.include "ctrl_stimulus.inc"

* checks against the RTL's vectors
.include "ctrl_gates_checks.inc"

.end
