# The control clock tree is sized for sleep leakage

## 1 Choice

The control block's flip-flops launch every output on the rising clock edge. The macro needs
CAL and TRIM settled before the evaluate half starts 125 ns later, and samples READY and the
header controls on the next rising edge, 250 ns later. The clock tree of three sg13g2_buf_16
was chosen to bring the clock-to-output near the 22 ns that the co-simulated logic carries in
the macro decks, which is not a need of the macro. The block stays on VDD in sleep, and those
buffers cost about 80 nA of the sleep figure (note on the sleep figure and the control block).

The flow keeps a root and two sink buffers for the 14 flip-flops, since the Liberty's fanout
limit of 8 binds the tree. Each row below is one run of the flow with only `CTS_BUF_LIST`
changed, on a copy of branch ctrl-routed, followed by `signoff sim` of the `ctrl_routed` bench
at ss_cold and of the `sleep` bench at ff_hot on the netlist that it routed. Apart from the
clock buffers, the five routed netlists are the same. Slack is the worst over the kit's slow
and fast Liberty corners with a 5 % derate, and no run had a routing violation.

| Clock buffer | Setup slack (ns) | Hold slack (ns) | Clock to output, ss_cold (ns) | Control block, ff_hot (uA) | Sleep figure, ff_hot (uA) |
|---|---:|---:|---:|---:|---:|
| sg13g2_buf_1  | 198.36 | 0.122 | 32.74 | 0.228 | 0.710 |
| sg13g2_buf_2  | 198.29 | 0.115 | 29.60 | no figure | no figure |
| sg13g2_buf_4  | 198.30 | 0.113 | 29.87 | no figure | no figure |
| sg13g2_buf_8  | 198.24 | 0.111 | 25.81 | 0.266 | 0.748 |
| sg13g2_buf_16 | 198.24 | 0.111 | 25.09 | 0.309 | 0.792 |

The sg13g2_buf_16 row is the netlist committed before the change, with the slack of the CI
run on the commit that brought it and the two benches run on it as above. Its clock-to-output reads
25.09 ns here against 26.16 ns in the bench that compared with stored vectors, because the
d_cosim reference makes ngspice lower its truncation tolerance and the finer steps read the
crossing about 1 ns earlier, as a fixed 0.5 ns step did before (note on the control
clock-to-output).

The tree of sg13g2_buf_1 leaks least and still delivers every output 92 ns before the
evaluate half at ss_cold, so the flow now builds it. The figure has no wire RC, and the
flow's slack includes the routed wires. The ctrl_routed bench found no output of the routed
block differing from the co-simulated RTL at any of the five corners with this tree.

## 2 Failure on the way

With sg13g2_buf_2 and sg13g2_buf_4 in the tree the sleep bench stopped at ff_hot with
"timestep too small" at node "vdd", at 251.21 ns and 251.11 ns, during the clock's rise at
edge 1. These are the stops that the other decks showed when the routed block took the place
of d_cosim. The cause is not found. The trees of sg13g2_buf_1, sg13g2_buf_8 and sg13g2_buf_16
ran through the same deck, so the stop depends on where the block's switching falls and can
return with any change of the logic or the tree.
