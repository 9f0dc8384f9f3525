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

The co-simulated logic in the macro decks keeps its 22 ns, which bounds the synthesized
netlist's 18.4 ns; the control gate bench runs that netlist at every corner, and its row
holds it within the same 22 ns. Carrying the routed figure, 39 ns, made the wake and access
decks stop at some corners (note on the control delay in the macro decks). The routed figure
comes from one run by hand at ss_cold, not from a bench of the configuration, so it stays on
the open list.

| Netlist                  | Corner  | Clock to output (ns) |
|--------------------------|---------|---------------------:|
| synthesized, 75 cells    | ss_cold | 18.36                |
| routed, 98 cells, no RC  | ss_cold | 38.70                |
