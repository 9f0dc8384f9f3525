# The routed control block is twice as slow as its synthesized netlist at ss_cold

## 1 Failure

The co-simulated logic in the macro benches delays its outputs by 22 ns. On transistors at
ss_cold, with 10 fF a pin, the synthesized control netlist gives 18.4 ns from the clock pin
to the slowest output, but the flow's routed netlist gives 38.7 ns in the same bench.

## 2 Cause

The synthesized netlist drives every pin straight from a sg13g2_dfrbpq_1. The flow adds a
clock tree of two sg13g2_buf_4 stages and an sg13g2_buf_1 at every port, and each stage
costs several nanoseconds below threshold. The routed figure was taken with a copy of the
bench on the flow's final Verilog, without wire parasitics, so it is a lower bound for the
drawn block.

The bench's own step also moves the figure. With its 10 ns maximum step the worst delay at
ss_cold is 18.36 ns, and with a fixed 0.5 ns step it is 17.20 ns on the same transition, so
the bench reads about 1.1 ns high. The coarse step was kept because it halves the run time.

## 3 Fix

The flow now leaves the ports unbuffered and builds its clock tree from sg13g2_buf_16, and
the routed block gives 26.2 ns at ss_cold. The macro drives the block's inputs and loads its
outputs inside its own boundary, so the port buffers only added a stage. The Liberty's
fanout limit of 8 keeps two clock stages for the 14 flip-flops. Each attempt below was one
run of the flow (`make flow`) and the control gate bench on its final netlist at ss_cold; the
third is what the flow now does.

| Attempt | Flow change | Routed clock to output at ss_cold (ns) |
|---|---|---:|
| first cut | port buffers, two stages of sg13g2_buf_4 | 38.70 |
| 1 | no port buffers | 32.24 |
| 2 | as 1, sink clusters of 16 | 32.24 (CTS still clusters 8) |
| 3 | as 1, sg13g2_buf_16 in the clock tree | 26.16 |

Setup slack stays 198.24 ns and hold slack 0.111 ns, with no routing violation. The
`ctrl_routed` bench now runs the routed netlist (`netlists/ctrl_routed.sp`, written by
`make ctrl-routed`) at every corner, and its delay row holds it against the 22 ns that the
co-simulated logic carries in the macro decks. The row is missed by 4.2 ns and stays on the
open list: the macro decks stopped at 27 ns as they did at 19 and 39 ns (note on the control
delay in the macro decks), so they keep 22 ns, which bounds the synthesized netlist's 18.4 ns.

| Netlist | Corner | Clock to output (ns) |
|---|---|---:|
| synthesized, 75 cells | ss_cold | 18.36 |
| routed, first cut, 98 cells, no RC | ss_cold | 38.70 |
| routed, 86 cells, no RC | ss_cold | 26.16 |
