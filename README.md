# pistil-bank

pistil-bank is a 1 kbit static memory, 64 words of 16 bits, in IHP SG13G2 with sg13_lv
devices only. It reads and writes at 0.55 to 0.65 V from a 4 MHz clock and holds its data
on a 0.35 V retention rail while the radio around it sleeps. Each bit is a decoupled 10-T
cell: a 6-T core written through its own wordline, and a 4-T read port whose internal node
a PMOS keeper holds at the array rail in every unaccessed cell, so read-bitline leakage
always flows into the line whatever the column stores. A static inverter read buffer with a
3-bit pull-down trim sits between the fixed high and low bitline levels, and the trim is
searched at start-up against a replica column of four read ports. A PMOS header pair moves
the array between VDD and VRET, and a third switch turns the periphery rail off in sleep.

Every block is a transistor circuit at schematic level with estimated wiring, the control
logic runs as SystemVerilog through ngspice's d_cosim with a delay that bounds its synthesized
standard cells (the routed block is slower, section 2.3), and the 16 x 16 tile of bit cells is drawn (section 2.2). In the whole-circuit benches
the far column (64 cells) and the far row (16 cells) are transistor cells and every other cell
is a collapsed transistor load; with the extracted tile in its array the macro fails store and
return at tt, ff_hot and fs_hot (section 2.2). A real-number model of the macro, fitted to
block runs at each corner, carries access, margin, trim code and leakage, and the control
logic is verified around it and taken through the kit's stock OpenROAD flow (section 2.3).
The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

The diagram shows one column in full; the other fifteen repeat it.

```
 VDD ─┬──────────┬─────────────┐     VRET
      │          │         ┌───┴────┐
 pistil_ctrl     P_per     │ header │ P_act, P_ret, interlock
 (d_cosim)       │         └───┬────┘
  │              VDDP          VDDM (array rail)
  │ PERB, CMP    (periphery)    │
  ▼              │              │
 inlatch ─────── rowdec ─────── WWL, RWL ──► 64 x 16 bitcell array
 ADDR WEN DIN,   (clamped low                far row and far column as cells,
 READY (held     while ACTB is high)          the rest as loads; tile16 later
 low by ACTB)
                                              │WBL/WBLB          │RBL
                                            wdrv            precharge, column footer
                                                            readbuf ◄─ TRIM[2:0]
 replica (4 read ports, strobe, midpoint, readbuf, compare) ──► STROBE ─► outlatch
                                                     ─► NOR isolation (OUTEN) ─► DOUT
```

## 2 Results

"CI run" is the run of `bash .ci/run` on a clean clone of the commit "Pending reasons of the
transient stops and the reset in sleep after the fourth bisection" on 2026-12-23 (started
20:10 UTC) with an empty HOME. It took 66 minutes of wall time on this 8-core machine, one
ngspice thread a run (about 420 CPU minutes of ngspice time), exited 0, and gave SIGNOFF OPEN
for the macro (`signoff/pistil.toml`, 31 of its 37 rows met, the six missed each on the
pending list, all three planted faults caught) and SIGNOFF PASS for the tile
(`signoff/tile.toml`). It is the first CI run with the routed control block in the sleep bench
and the `ctrl_routed` bench; every row that it shares with the CI run before it (on the commit
"Routed control block without port buffers and with a buf_16 clock tree, its transistor bench
and delay row; 27 ns in the macro decks recorded") gave the same figure, except sleep and the
routed block's delay, which those changes moved. A later CI run, on the commit "Control
benches: supply, clock, inputs and loads in one shared ctrl_stimulus.inc, which the routed
bench now includes instead of a copy; the generator tests read it (ctrl_gates and ctrl_routed
at tt: 200 checks, 0 errors each)" (started 22:43 UTC, 69 minutes, exit 0), gave the same
verdicts and the same figure for every row; its table of values is identical to this run's. Every figure below is from that run unless a row says otherwise. The
macro's rows are judged on the schematic array (the far column and far row as transistor
cells, section 1), with fixed seeds 1 to 30 for the mismatch rows; only the tile's own row
runs on the extracted tile.

| Row | Limit | Figure (worst) | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typical: store and return at tt | 0 bit errors | 0 of 62 checks | tt | schematic | met |
| store_return: every corner | 0 bit errors | 0 of 62 checks at each corner | all five | schematic | met on the schematic, fails on the extracted tile at tt, ff_hot and fs_hot (pending tile16_macro) |
| wake: rail switch to first correct read | at most 4 us | 1.679 us (1.606 to 1.679) | ss_cold | schematic | met on the schematic; with the extracted tile no correct read follows the wake at tt, ff_hot and fs_hot (pending tile16_macro) |
| wake_data (own row): words across a wake, READY and SLEEP edges | 0 errors | 0 | all five | schematic | met |
| wake_saturation (own row): SAT after the wake search | 0 | set at every corner | all five | schematic | missed (pending) |
| read_margin: after trim, least of 30 samples | at least 50 mV | 163.6 mV; 30 of 30 runs give a value at every corner | sf_cold, sample 8 | schematic | met |
| read_margin_fast_low (own row): the same at ff and 0.55 V | at least 50 mV | 162.8 mV | ff_hot at 0.55 V, sample 11 | schematic | met |
| read_margin_untrimmed (stretch): the margin at the reset code | printed | 102.7 mV least | ff_hot | schematic | printed |
| reference_error (own row): reference against the midpoint of the replica's levels at capture | at most 10 mV | 27.3 to 28.7 mV | tt, sample 7 | schematic | missed (pending) |
| trim_saturation (own row): SAT after the search | 0 | set in every run | tt | schematic | missed (pending) |
| trim_spare_top, trim_spare_bottom (own rows): a code left at each end of the range | at least 0 mV | top -46.4 mV, bottom 48.3 mV least | tt, samples 21 and 5 | schematic | top missed (pending), bottom met |
| strobe_slack (own row): strobe after the sample's own cell reaches 0.1 V | at least 0 ns | 17.4 ns | ss_cold, sample 26 | schematic | met |
| retain: hold SNM at 0.35 V, least of 30 | at least 40 mV | 71.6 mV (71.6 to 142.3) | fs_hot, sample 26 | schematic | met |
| access: falling edge to the last DOUT bit | at most 120 ns | 115.4 ns | ss_cold | schematic | met |
| access_schematic (own row): access on the schematic, leaving 20 ns for extraction | at most 100 ns | 115.4 ns | ss_cold | schematic | missed (pending) |
| access_data, access_transitions (own rows) | 0 | 0 and 0 | ss_cold | schematic | met |
| sleep: leakage at 0.35 V | at most 1 uA | 0.710 uA, of which the routed control block 0.228 uA | ff_hot | schematic, routed control block | met |
| power: 4 MHz, reads and writes in turn | at most 8 uW | 2.048 uW | tt | schematic | met |
| low_supply (stretch): bit errors at 0.5 V | 0 | 0 | tt | schematic | met |
| bitline_128 (stretch): bit errors on a 128-cell bitline at 0.55 V | 0 | 2 at tt, ff_hot, sf_cold and fs_hot; ss_cold stopped with "timestep too small" at 0.46 us | | schematic | missed (pending) |
| write_time, write_slack, write_data (own rows): write of a mismatch cell | at most 125 ns; at least 0 ns; 0 | 13.5 ns; 104.1 ns; 0 | ss_cold, samples 2 and 30 | schematic | met |
| rowdec_select (own row) | 0 wrong lines | 0 | all five | schematic | met |
| input_hold, input_set (own rows) | 0 | 0 and 0 | all five | schematic | met |
| model_access, model_access_slow, logic and flow rows | | section 2.3 | | | met |
| ctrl_gates_function, ctrl_gates_delay, ctrl_routed_function (own rows) | | section 2.3 | | | met |
| ctrl_routed_delay (own row): routed control block's clock to output | at most 22 ns | 32.7 ns (section 2.3) | ss_cold | routed block on transistors | missed (pending) |
| tile_store_return (tile configuration): extracted tile, both patterns | 0 bit errors | 0 | all five | extracted tile (capacitance) | met |

The rows that hold at every corner are given per corner below. The store-and-return figure
counts wrong bits in 62 checks (bit 15 of rows 48 to 62 and all sixteen bits of row 63, in
each of the two read passes); the wake figure is the first correct read after the rail
switch, with the trim code and SAT after the wake search.

| Corner | store_return bit errors | wake first read | wake trim code, SAT | wake_data errors | retain, least of 30 | read margin, least of 30 | untrimmed margin, least of 30 |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.616 us | 0, set | 0 | 103.1 mV | 227.3 mV | 192.4 mV |
| ss_cold | 0 | 1.679 us | 0, set | 0 | 117.6 mV | 177.0 mV | 262.8 mV |
| ff_hot | 0 | 1.606 us | 0, set | 0 | 97.5 mV | 175.4 mV | 102.7 mV |
| sf_cold | 0 | 1.637 us | 0, set | 0 | 118.6 mV | 163.6 mV | 232.1 mV |
| fs_hot | 0 | 1.619 us | 0, set | 0 | 71.6 mV | 205.5 mV | 139.9 mV |

The read-margin bench drives its wordlines through a copy of the decoder's read path and
holds its step to 1 ns. The trim search ends at code 0 with SAT set in every read-margin and
wake run, and the strobe waits for the replica's full discharge; these are the open items of
the calibration and strobe work (pending list; note on the replica strobe and trim). The
reference, SAT and spare-code rows ran at tt only in the CI run; the figures at the other
corners in the pending list are from `signoff sim` runs of the corner work. Every figure
above was taken after the array n-well was tied to VDD (design note on the floating n-well).

The sleep figure is the VDD and VRET supply currents, which hold the simulated column,
decoder, drivers, replica, header and, since the sleep bench runs the macro on the routed
control block with the clock stopped, that block too, plus fifteen times the column's current from VDDM and
its current from VDDP where that is positive. It is taken over the last 5 us of a 50 us run,
once VDDP has settled (14.7 mV at ff_hot). In the CI run the parts at ff_hot were 265.0 nA
from VDD, of which the routed block draws 228.0 nA (`ctrl_leak_ua`), 25.0 nA from VRET and
28.0 nA from the column's VDDM (438 pA a cell), with 7.4 nA returned by the column into VDDP.
In the CI run before it, with the co-simulated logic and its kit output inverters in place of
the block, VDD gave 48.8 nA and the row 0.494 uA (note on the sleep figure and the control
block).

### 2.1 Write under mismatch and planted faults

The write bench writes both values into two mismatch cells on the bitlines of a column,
through the real write driver and a wordline driver of the decoder's depth, and times each
write from the wordline at half supply to the crossing of the cell's nodes. The slowest of 30
was 13.5 ns at ss_cold and 4.0 ns at sf_cold, and the least slack against the shortest
wordline pulse measured in the same run was 104.1 ns (ss_cold, sample 30).

The planted circuit fault draws the bit cell's storage pull-downs at 0.5 um instead of
0.13 um (`tests/faults/long_cell_pulldown.patch`); the reverse short-channel effect raises
the cell's leakage about fivefold, and the sleep row at ff_hot reads 2.584 uA against its
1 uA limit in the CI run (0.710 uA without the patch; 2.37 uA against 0.494 uA in the corner
work, with the co-simulated logic in the sleep bench). The planted layout
fault leaves out the tile's well tie (`tests/faults/tile_well_tie.patch`), and the tile's LVS
finds the PMOS bodies unconnected. In the CI run each configuration's faults were caught (3
of 3 for the macro, 1 of 1 for the tile).

### 2.2 Drawn tile

The 16 x 16 tile is drawn by a Magic script (`layout/tile16.tcl`, built by `make layout` into
`build/layout/tile16.gds`). The bit cell has two device rows. The write access and pull-down
devices share one diffusion strip (WBL, WWL, q, VSS, qb, WWL, WBLB), the read stack lies on a
second strip beside it, and the pull-ups and the keeper form the n-well row. The devices are
painted with Magic's own device layers, because the kit's generators cannot share a diffusion
between devices of different widths. WWL and RWL run on Metal2 across the cell, and WBL, WBLB,
RBL, VGC and the VSS and VDDM straps on Metal3 along it. Odd rows are mirrored, so that pairs
share the VSS rail with its substrate tie and the n-well with the VDDM rail, and odd columns
are mirrored, so that pairs share the VSS strap and the well tie. One VNW strap, between the
first two columns, reaches the well ties of every row. The picture shows the lower left
corner of the tile, two cells by two rows (`doc/plots/tile16.png`, written by
`tools/plot_tile16.py`).

![Lower left corner of the drawn tile](doc/plots/tile16.png)

The drawn figures are given below. They come from `signoff run signoff/tile.toml -j 3` on the
commit "Tile script: one VNW strap for the tile, between the first two columns, in place of a
strap in every column pair; fault patch follows the script", and the line capacitances from
`tools/wire_caps.py` on `build/extracted/tile16.spice` of that commit (`signoff extract
signoff/tile.toml tile16`, identical to the run's netlist). The verdict of that run is SIGNOFF
FAIL: DRC, LVS, extraction and the well-tie fault pass, and tile_rw stops at two corners.

| Figure | Value |
|---|---|
| Bit cell | 4.99 um x 2.48 um, 12.38 um² |
| Tile, on the step grid | 79.84 um x 39.68 um, 3,168 um² |
| Tile, bounding box (rails and straps reach past the grid) | 80.47 um x 40.24 um, 3,238 um² |
| DRC, kit's KLayout deck | no violation |
| LVS, Magic extraction and netgen | 2,560 devices and 99 ports match |
| Well-tie fault (`tests/faults/tile_well_tie.patch`) | caught by LVS |
| Extracted wiring capacitance | 1,874 fF in all |

The wiring capacitance of each line is the sum of every capacitor of the extracted netlist
with a terminal on that line, coupling capacitors counted whole, averaged over the 16 lines
of its kind and divided by the 16 cells on a line. Device junction and gate capacitance is
not among these capacitors, because Magic gives diffusion no capacitor and the device models
add it from the extracted sizes and areas. The table below splits each figure into the part
to VSS, VDDM and VNW and the part to other signals.

| Line | Per line (16 cells) | Per cell | To supplies | To signals |
|---|---|---|---|---|
| RWL | 31.95 fF | 2.00 fF | 0.44 fF | 1.56 fF |
| WWL | 31.83 fF | 1.99 fF | 0.61 fF | 1.38 fF |
| RBL | 15.74 fF | 0.98 fF | 0.05 fF | 0.94 fF |
| WBL | 15.60 fF | 0.98 fF | 0.49 fF | 0.49 fF |
| WBLB | 14.27 fF | 0.89 fF | 0.26 fF | 0.63 fF |
| VGC | 15.73 fF | 0.98 fF | 0.07 fF | 0.92 fF |

The tile_rw bench drives the extracted tile at its own ports. It writes the checkerboard into
all 256 cells, holds them for two cycles with VDDM on VRET, reads every row through
precharged read bitlines, then writes and reads the inverse, all at 4 MHz. Each read compares
RBL with half the supply 225 ns into the cycle (512 reads). Its results in the run above are
given below, with ngspice's analysis time from `rusage all`.

| Corner | Result | Analysis time |
|---|---|---|
| tt | 0 bit errors | 237 s |
| ff_hot | 0 bit errors | 233 s |
| fs_hot | 0 bit errors | 218 s |
| ss_cold | no value: "timestep too small" at 1.388 us, in the read of row 0 | 63 s |
| sf_cold | no value: "timestep too small" at 0.390 us, in the write of the odd rows | 48 s |

In the CI run of the commit "Tile configuration at reltol 1e-4 (the compact tile's bench
stopped at ss_cold and sf_cold at 5e-4); access plot drawn again from the model's read-path
reference" (2026-12-24, started 10:40 UTC, 76 minutes, exit 0, SIGNOFF PASS for the tile and
SIGNOFF OPEN for the macro), with the tile configuration at reltol 1e-4, tile_rw gave 0 bit
errors at every corner, and DRC, LVS, extraction and the well-tie fault passed again:

| Corner | Result | Analysis time | Timepoints (accepted, rejected) |
|---|---|---|---|
| tt | 0 bit errors | 417 s | 3,510 and 783 |
| ss_cold | 0 bit errors | 306 s | 2,799 and 503 |
| ff_hot | 0 bit errors | 500 s | 3,897 and 1,150 |
| sf_cold | 0 bit errors | 383 s | 3,246 and 701 |
| fs_hot | 0 bit errors | 363 s | 3,248 and 547 |

At the configuration's reltol 5e-4 of that run the cold corners stopped. They follow the
capacitance between VNW and the switching lines while the bench holds VNW at VDD through
1 ohm (design note on the compact cell). The tile configuration therefore runs at reltol 1e-4,
with which ss_cold and sf_cold gave 0 bit errors (`signoff sim signoff/tile.toml tile_rw
--corner ss_cold,sf_cold` on the merge of the compact cell); the CI run's figures are in
section 6. The drawn cell's wiring per cell is 2.0 fF on RWL and WWL and about 1.0 fF on each
bitline, against the 0.6 fF and 0.4 fF that the schematic levels carry. With the drawn figures
in the schematic array the read at ss_cold took 123.5 ns or read rows wrong, depending on the
replica's load, so the schematic keeps the estimate (note on the drawn wiring in the
schematic, pending item `drawn_wiring`), and the macro's store-and-return run does not use
the extracted tile (pending row `tile16_macro`). With the tile in the array the macro reads a
stored 0 as 1 at tt, ff_hot and fs_hot, because the replica strobe comes before the column
read buffer switches.

### 2.3 Model, logic and flow

The rows below came with the real-number model, the logic bench and the flow. Their figures
are from the CI run and, for the model and logic, equal those of the `signoff sim` runs on the
commits that added them ("Real-number model of the macro with its fitted bench, and the
replica access-length fault" and the commit before it).

| Row | Limit | Figure (worst) | Where | Source |
|---|---|---|---|---|
| model_access: model against transistors on access | at most 15 % | 3.5 to 5.3 % (tt 5.1, ss_cold 3.5, ff_hot 5.3, sf_cold 3.6, fs_hot 5.2) | ff_hot | model against the read path from the clock pin on transistors, `signoff sim signoff/pistil.toml model --corner C` at each corner on the commit "Model access run: a 1 TOhm shunt on every node (at tt the operating point needed source stepping and the run stopped at 36 ns without it)" |
| model_access_slow (own row): the model's read access | at most 120 ns | 108.45 ns | ss_cold | model, `signoff sim signoff/pistil.toml model --corner ss_cold` on the same commit |
| logic_bench: wake, search at and beyond both ends, sleep during wake, reset during sleep | 0 failures | 0 in 22 cases | | logic around the model |
| logic_reset: Icarus reset test | 0 unknown outputs | 0 | | logic |
| flow_routing, flow_setup, flow_hold, flow_derate | 0; at least 0 ns; at least 0 ns; at least 5 % | 0; 198.24 ns; 0.111 ns; 5 % | hold at the fast Liberty corner | routed control block |
| ctrl_gates_function (own row): synthesized control netlist on transistors | 0 errors | 0 of 200 checks at each corner | all five | standard-cell transistors |
| ctrl_gates_delay (own row): its slowest clock to output | at most 22 ns, the co-simulated delay | 18.4 ns | ss_cold | standard-cell transistors |
| ctrl_routed_function (own row): the routed control netlist on transistors, no wire RC | 0 errors | 0 of 200 checks at each corner | all five | routed block, standard-cell transistors |
| ctrl_routed_delay (own row): its slowest clock to output, clock tree included | at most 22 ns, the co-simulated delay | 32.7 ns | ss_cold | routed block, standard-cell transistors; missed (pending) |

The model's access is the replica's wordline delay, the replica bitline's fall to its detector
level at the fitted current, and the strobe and latch delays. Its transistor reference is the
model bench's own run of the read path from the clock pin. The pin's 2 kOhm source drives the
macro's clock buffer with all 25 input flip-flops, the whole decoder with every wordline's load
and the header, and the far rows of one column feed its read buffer, the output flip-flop
closed by the replica strobe and DOUT. The decoder, replica wordline, strobe and latch delays
are fitted from that run, the worst of a falling and a rising read, each timed from the falling
edge at the pin to DOUT at half supply. The control block (its outputs held by kit inverters,
trim at the reset code) and the other fifteen columns are left out (note on the model's read
path). At ss_cold the run reads 112.43 ns and the model 108.45 ns, against 115.374 ns for the
last of sixteen bits in the whole-macro access bench (CI run of the commit "README and
datasheet: the CI run of the shared-stimulus commit"). The flow's Liberty corners are the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) views, far above the macro's supply, which is why
the synthesized netlist also runs on transistors at the macro's five corners. The flow leaves
the ports unbuffered and builds its two-stage clock tree from sg13g2_buf_1, the size that
leaks least in sleep
(note on the control clock tree). `make all` runs the flow whenever the logic or the flow's
set-up is newer than its final netlist and writes the routed netlist
(`netlists/ctrl_routed.sp`) from it on every build. The `ctrl_routed` bench runs that netlist
on transistors beside the RTL co-simulated through d_cosim, on the same pins, at every corner,
and compares every output each cycle. Its clock-to-output at ss_cold is 32.7 ns (CI run),
against 25.1 ns with sg13g2_buf_16 in the same bench (signoff sim on branch ctrl-routed). The co-simulated logic in the macro benches carries 22 ns, which
bounds the synthesized netlist but not the routed one: with 19, 27 and 39 ns the wake and
access decks stopped with "timestep too small" at some corners (notes on the control
clock-to-output and on the control delay in the macro decks).

Two more planted faults came with these parts. The replica's access devices drawn at 0.15 um
instead of 0.25 um (`tests/faults/replica_access_length.patch`) move the model's access at
ss_cold to 129.55 ns, over the specification's 120 ns (model bench on a patched copy of the
commit "Model access run: a 1 TOhm shunt on every node", by `signoff sim`; 122.4 ns with the
earlier reference of one row of one column). The
search's second step writing its code in reverse bit order (`tests/faults/search_bit_order.patch`)
gives 176 failures in the logic bench.

## 3 Pins and timing

Every input is captured on the rising clock edge by the macro's own flip-flops, READY among
them. The clock high half precharges and decodes, and the low half evaluates a read or drives
a write. The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 4 MHz clock; rising edge captures, low half evaluates |
| RST_N | in | asynchronous reset, active low; periphery on, array on VDD, trim search, READY after the fifth edge |
| SLEEP | in | sampled on the rising edge; high enters sleep, low wakes and searches again |
| WEN | in | 1 writes, 0 reads; every cycle with READY captured high is a read or a write |
| ADDR[5:0], DIN[15:0] | in | address and write data |
| DOUT[15:0] | out | read data, changed at most once a read and held until the next; low while OUTEN is low |
| READY | out | high while requests act; a request taken on an edge where READY is low does nothing |
| VDD, VRET, VSS | supply | periphery and logic rail (0.55 to 0.65 V), retention rail (0.35 V), ground |

The timing at the pins is given below. Setup and hold come from the flip-flop bench, which
rebuilds the macro's clock path (the kit's clock buffer and the load of 24 flip-flops and
the decoder) and drives the inputs through 2 kOhm. Access is timed from the falling edge
that starts the read's evaluate half to the last DOUT bit at half supply.

| Parameter | Value | Condition |
|---|---|---|
| Setup, inputs before the rising edge | 40 ns | ss_cold; the input flip-flops delay D to match the clock insertion |
| Hold, inputs after the rising edge | 5 ns at most; 0.5 ns or less measured | every corner |
| Read access from the falling edge | 120 ns at most (specification) | ss_cold, 0.55 V, 0 C, 10 fF on each DOUT |
| Sleep entry | READY low up to 30.3 ns after edge S (routed control block at ss_cold, ctrl_routed bench; the macro runs carry 22 ns), array on VRET after S + 1, periphery off after S + 2; the clock must then stop low | edge S samples SLEEP high |
| Wake | READY high after the sixth edge from the one that samples SLEEP low | |

## 4 Use

The make targets are listed below. The first two set up and exercise a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | Builds the logic library and runs the store-and-return bench at tt, printing `bit_errors`; the run needs about 52 CPU minutes (section 6) |
| `make test` | Builds the logic library and runs the pytest suite (measurement code and the logic co-simulation) |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/`, as CI does, and fails if any of them fails |
| `make layout` | Draws the 16 x 16 tile with Magic into `build/layout/tile16.gds` (part of `make all`) |
| `make flow` | Takes the control logic through the kit's stock OpenROAD flow and prints routing violations and slack |
| `make ctrl-routed` | Runs the flow if the logic or its set-up changed and writes `netlists/ctrl_routed.sp` from its final netlist (part of `make all`) |
| `make clean`, `make distclean` | Remove what was built, keeping or also removing the Python environment |

The first `make sim`, `make test` or `make signoff` makes a Python environment in
`build/venv` from the machine's `python3` and installs numpy and pytest into it with pip from
PyPI, which needs the network once. Make puts `build/venv/bin` first on the `PATH` of every
command it runs, so the `python3` that the pytest suite and the benches' post-processing and
command lines call is the environment's. The environment is kept through `make clean`, and
`make distclean` removes it. CI (`.ci/run`) installs make, g++, python3 and python3-venv by
apt, then runs `make distclean`, `make all`, `make test` and `make signoff` and prints
`signoff/pending`.

`make devices` prints the channel-length table behind every size (doc/notes/device-lengths.md).
`make netlists` regenerates the tile, array, macro, decoder and stimulus files from their
generators in `tools/`; the generated files are committed and say so in their first lines.

## 5 Tools

The project needs the machine's ngspice 45 (with the kit's OSDI models), Magic for the tile,
Verilator for the d_cosim library and the logic bench, Icarus Verilog for the model and the
reset test, Yosys (with read_slang) and OpenROAD-flow-scripts for the control block, Python 3
with its venv module (numpy and pytest come into `build/venv`, section 4; matplotlib only for
the plot scripts in `tools/`), and `signoff`, the sign-off command installed on this machine.
`signoff run signoff/pistil.toml` judges the specification's rows; its last line is the
verdict, and only SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`,
which CI prints.

## 6 Simulation cost

The benches below were timed in the CI run on this 8-core machine, one ngspice thread a run
and up to eight runs sharing the cores. Each time is ngspice's own analysis time from
`rusage all` (netlist parsing of about 15 s comes on top), with the accepted and rejected
timepoints. The plan's budget is beside it.

| Bench | Scope | Runs in CI | Time a run | Timepoints (accepted, rejected) | Plan's budget |
|---|---|---|---|---|---|
| store_return | macro, start-up and 64 operations, reltol 1e-4 | 5 | 2,698 to 3,305 s (3,014 s at tt) | 23,517 and 9,698 at tt | 20 min |
| wake | slice, 21 cycles | 5 | 261 to 316 s | 3,798 and 1,461 at tt | 3 min |
| read_margin | four cells, replica, decoder's read path, search and read transients, four DC sweeps, 1 ns step; 30 at ff and 0.55 V as well | 180 | 13.8 to 23.1 s | | 20 s |
| write_mismatch | two mismatch cells written through the write driver, 4 cycles | 60 | 1.5 to 3.2 s | | |
| retain | one cell, two DC sweeps | 150 | under 1 s wall (no rusage in its deck) | | 5 s |
| access | macro, start-up and 7 cycles | 1 | 413 s | 2,156 and 854 | 5 min |
| sleep | slice with the routed control block, 50 us | 1 | 215 s | 1,608 and 322 | 5 min |
| power | slice, 17 cycles at 0.6 V and at 0.5 V, reltol 1e-4 | 2 | 432 s and 399 s | 5,226 and 2,120 at 0.6 V | 5 min |
| bitline_128 | four cells on a 128-cell column | 5 | 2.7 to 4.0 s | | 2 min |
| rowdec_unit | decoder, 130 cycles over all addresses | 5 | 187 to 227 s | 10,308 and 2,177 at tt | |
| inlatch_unit | flip-flops on the macro's clock path | 5 | 37 to 59 s | 2,635 and 133 at tt | |
| ctrl_gates | synthesized control netlist, 20 clock edges | 5 | 29 to 36 s | 1,345 and 140 at tt | |
| ctrl_routed | routed control netlist beside d_cosim, 20 clock edges | 5 | 63 to 86 s | 3,097 and 1,028 at tt | |
| model | three block runs, the fit and the model in Icarus | 5 | 38 to 41 s of ngspice analysis a corner | 1,635 and 62 in the access run at ss_cold | 4 min |
| logic | Yosys read, Icarus reset test, Verilator bench of 22 cases | 1 | 17 s wall | | 10 min with the flow |
| flow | stock flow of the control block on two cores, two slack runs | 1 | 75 s wall | | with the logic |
| tile_rw | extracted compact tile, 39 cycles, reltol 1e-4 (tile configuration; CI run of the commit "Tile configuration at reltol 1e-4", 76 minutes) | 5 | 306 to 500 s (417 s at tt) | 3,510 and 783 at tt | tile, 12 min in all |

The store-and-return run misses its budget by about 2.5 times (50 minutes at tt) and the wake
run by up to 1.8 times, the read-margin runs take up to 1.15 times the plan's 20 s, and the
tile_rw runs of the compact tile at reltol 1e-4 take about 33 CPU minutes for five corners
against the 12 minutes planned for the tile; all stand in the pending list. The whole CI run
(66 minutes; 76 minutes for the commit "Tile configuration at reltol 1e-4") misses the
specification's 30-minute aim: the five store-and-return runs, started together 2.5 minutes
into the run, take 45 to 55 minutes each, and the tile configuration runs after the macro's
(about 9 minutes, at reltol 1e-4 too, since its five runs go together). The store-and-return run needs reltol 1e-4, because at
5e-4 it stopped with "timestep too small" at three corners (design note on tolerance and
solver); at 5e-4 the tt run took 1,852 s.
The cause of those stops is not found. Two short reproducers (`make repro-store-return`,
`make repro-wake-routed`, neither part of CI) and seven recorded attempts (settings, circuit,
whole decks, a shunt on every node with the co-simulated logic's output ramps, one tolerance
of 1e-4 for every deck, a buffer before the input flip-flops' master and a sharper local clock
in them) are in the note on the bisection of the transient stops:
SPARSE stops where KLU does, the trapezoidal rule and the first-order method each carry a
reproducer through but stop or overrun on whole decks, decoupling of 1 pF or 1 nF on VDD
removes one stop while 10 pF keeps it, reltol 1e-4 in every deck stopped the wake deck at
ss_cold and failed its operating point at sf_cold, and the buffer removed two reproduced stops
that fall where many input flip-flops switch at once but stopped the access deck at ss_cold.

## 7 Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block; `tile16.sp` and `rowdec.sp` are generated |
| `netlists/` | Levels above the cells (array, column, slice, macro) and the initial-state, save and state-check files, generated by `tools/gen_netlists.py`; `ctrl.sp` wraps the logic; `ctrl_gates.sp` and `ctrl_routed.sp`, the synthesized and routed control block as kit cells, are written by `tools/gen_ctrl_gates.py` |
| `benches/` | Plain ngspice decks, one a specification bench; `benches/unit/` holds the decoder and flip-flop benches behind the project's own rows |
| `logic/` | `pistil_ctrl`, its d_cosim wrapper and the logic and reset testbenches (`logic/tb/`) |
| `model/` | `pistil_model.sv`, the real-number model of the macro; its bench is `benches/model/` |
| `flow/` | The stock-flow configuration, constraints and slack script of the control block |
| `pistil/` | Measurement code (hold SNM, read margin, device sweep, ngspice log values) |
| `tests/` | pytest suite; `tests/cases/` holds the inputs the project writes |
| `signoff/` | The configuration, the locked limits and the pending list |
| `layout/` | `tile16.tcl`, the Magic script that draws the bit cell and steps the tile |
| `doc/` | Datasheet, design review table, design notes and the plots (`doc/plots/`, each written by a script in `tools/`) |
