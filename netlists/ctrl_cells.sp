* ==============================================================================
* ctrl_cells.sp -- routed control block as the ctrl subcircuit
* ==============================================================================

* Takes the place of ctrl.sp in a deck that includes ctrl_routed.sp, so that
* the macro runs on the flow's own cells instead of d_cosim.
.subckt ctrl CLK RST_N SLEEP CMP T0 T1 T2 CAL ACTB RETB PERB READY OUTEN SAT VDD VSS

* supply ammeter, i(v.xmac.xctrl.vsupply) from the deck
Vsupply VDD vdd_cells 0

Xcells CLK RST_N SLEEP CMP T0 T1 T2 CAL ACTB RETB PERB READY OUTEN SAT vdd_cells VSS ctrl_routed

.ends ctrl
