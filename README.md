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

This release is the first cut: every block is a transistor circuit at schematic level with
estimated wiring, the control logic runs as SystemVerilog through ngspice's d_cosim, and no
block is drawn yet. In the whole-circuit benches the far column (64 cells) and the far row
(16 cells) are transistor cells and every other cell is a collapsed transistor load; the
16 x 16 tile (`cells/tile16.sp`) joins the macro runs once it is drawn and extracted.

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

## 2 Pins and timing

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
| Read access from the falling edge | 120 ns at most (specification) | ss_cold, 0.55 V, 0 C |
| Sleep entry | READY low 22 ns after edge S, array on VRET after S + 1, periphery off after S + 2 | edge S samples SLEEP high |
| Wake | READY high after the sixth edge from the one that samples SLEEP low | |

## 3 Results

Each row below is a row of the specification. "CI run" is the run of `bash .ci/run` on a
clean clone of the commit "Far row and far column as cells in the macro array" on 2026-12-21 (`signoff run signoff/pistil.toml`, schematic
netlists, fixed seeds 1 to 30 for the mismatch rows). Its verdict was SIGNOFF FAIL,
because the four rows that it found unmet (function_typical, store_return, read_margin
and access) were added to `signoff/pending` only after it; wake, retain, sleep and power
were met.

| Row | Limit | Figure (worst) | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| function_typical: store and return at tt | 0 bit errors | not measured: the run needs about 150 CPU minutes and was stopped at 80 | tt | schematic | open (pending) | CI run |
| store_return: every corner | 0 bit errors | not measured, as above | all five | schematic | open (pending) | CI run |
| wake: rail switch to first correct read | at most 4 us | 1.249 us (1.238 to 1.249) | ff_hot | schematic | met | CI run |
| wake: least VDDM from sleep to READY | at least 0.34 V (plan) | 0.3495 V | fs_hot | schematic | met | CI run |
| read_margin: after trim, least of 30 samples | at least 50 mV | 103.8 mV from the samples that ran clean; 14 of the 150 runs gave no value: at ss_cold 7 samples read a cell wrong after a failed operating point and others did not converge | ss_cold | schematic | open (pending) | CI run |
| read_margin_untrimmed (stretch) | printed | 110.0 mV | ss_cold | schematic | printed | CI run |
| retain: hold SNM at 0.35 V, least of 30 | at least 40 mV | 71.6 mV | fs_hot, sample 26 | schematic | met | CI run |
| access: clock edge to DOUT | at most 120 ns | no figure: the bench's edge-counting measures fail and ngspice rejects one of its lines; DOUT15 crossed 116 ns after the falling edge of a read of 0, and 17 of 18 bit checks 5 ns before the next edge were wrong | ss_cold | schematic | open (pending) | CI run |
| sleep: leakage at 0.35 V | at most 1 uA | 0.729 uA (one column x 16 plus the simulated decoder, drivers, replica and header; 215 pA a cell) | ff_hot | schematic | met | CI run |
| power: 4 MHz, reads and writes in turn | at most 8 uW | 2.13 uW (one column x 16, 1.19 uW of it, plus the simulated periphery), 0 bit errors | tt | schematic | met | CI run |
| bitline_128 (stretch) | 0 bit errors at 0.55 V | 0 at tt, ss_cold, sf_cold and fs_hot; 2 at ff_hot, where the low level at the strobe is still 0.19 V | all five | schematic | printed | CI run |
| low_supply (stretch) | 0 bit errors at 0.5 V | 3 bit errors | tt | schematic | printed | CI run |
| model_access | at most 15 % | not built | | | open (pending) | |
| logic_bench, logic_reset | 0 failures, 0 unknowns | not built | | | open (pending) | |
| flow_routing, flow_setup, flow_hold, flow_derate | 0, 0 ns, 0 ns, 5 % | not built | | | open (pending) | |

At every corner the trim search ended at code 0 with SAT set, because the midpoint
reference at the strobe lies above the read buffer's trim range (design note on the trim range).
The hold SNM ranges from 97.5 to 126.7 mV at ff_hot, 71.6 to 109.5 mV at fs_hot,
118.6 to 139.1 mV at sf_cold, 117.6 to 142.2 mV at ss_cold and 103.1 to 133.3 mV at tt.

## 4 Use

Two commands set up and exercise a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Builds the logic library and runs the store-and-return bench at tt, printing `bit_errors`; the run needs about 150 CPU minutes and the bench stops it at 45 (section 6) |
| `make test` | Builds the logic library and runs the pytest suite (measurement code and the logic co-simulation) |

`make devices` prints the channel-length table behind every size (doc/notes/device-lengths.md).
`make netlists` regenerates the tile, array, macro, decoder and stimulus files from their
generators in `tools/`; the generated files are committed and say so in their first lines.

## 5 Tools

The project needs the machine's ngspice 45 (with the kit's OSDI models), Verilator for the
d_cosim library, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command
installed on this machine. `signoff run signoff/pistil.toml` judges the specification's
rows; its last line is the verdict, and only SIGNOFF PASS is signed off. Open items are
listed in `signoff/pending`, which CI prints.

## 6 Simulation cost

The benches below were timed on this 8-core machine, one ngspice thread a run.

Each figure is the wall time of one ngspice run in the CI run, with eight runs sharing the
eight cores, so it is close to the CPU time of the run. The plan's budget is beside it.

| Bench | Scope | Runs in CI | Time a run | Plan's budget | Over by |
|---|---|---|---|---|---|
| store_return | macro, start-up and 86 cycles | 5 | not finished: stopped after 80 min; about 150 min from the access run's 1.7 min a cycle | 15 min | about 10 times |
| wake | slice (one column), 20 cycles | 5 | 14 to 20 min (848 to 1179 s) | 3 min | 5 to 7 times |
| read_margin | four cells on a column, replica, five transients | 150 | 44 to 51 s | 20 s | 2.5 times |
| retain | one cell, two DC sweeps | 150 | 1 s | 5 s | |
| access | macro, start-up and 7 cycles | 1 | 1225 s | 5 min | 4 times |
| sleep | slice, 48 cycles | 1 | 583 s | 5 min | 2 times |
| power | slice, 25 cycles, at 0.6 V and at 0.5 V | 2 | 1039 s at 0.6 V | 5 min | 3.5 times |
| bitline_128 | four cells on a 128-cell column | 5 | 8 to 14 s | 2 min | |

The whole CI run took 87 minutes of wall time (640 CPU minutes) on this 8-core machine, with the
five store-and-return runs stopped by hand after 80 minutes; the bench now stops them at 45. That is over the
specification's aim of 30 minutes, and the store-and-return runs alone would take more
than the 120-minute limit on a two-core machine; both are findings of the design review's
CPU item that stay open (see `signoff/pending`).

## 7 Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block; `tile16.sp` and `rowdec.sp` are generated |
| `netlists/` | Levels above the cells (array, column, slice, macro) and the initial-state, save and state-check files, generated by `tools/gen_netlists.py`; `ctrl.sp` wraps the logic |
| `benches/` | Plain ngspice decks, one a specification bench; `benches/unit/` holds block benches with no row |
| `logic/` | `pistil_ctrl` and its d_cosim wrapper |
| `pistil/` | Measurement code (hold SNM, read margin, device sweep, ngspice log values) |
| `tests/` | pytest suite; `tests/cases/` holds the inputs the project writes |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table and design notes |
