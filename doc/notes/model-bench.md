# Real-number model and its bench

The transistor reference described here, one row of one column, was replaced by the whole
read path from the clock pin (note on the model's read path). The figures below are those of
the first reference and are kept as its record.

## 1 Model

`model/pistil_model.sv` models the macro around the real control logic (`pistil_ctrl`, instance
`ctrl`). It holds the 64 x 16 array, writes on the falling edge, and closes every read and trim
cycle with the replica strobe. Its parameters are read from a text file named by the plusarg
`+params=PATH`, and a parameter that is missing, repeated or unparsed stops the run.

The read access is the strobe path, because the output flip-flops close on the replica's
strobe. The replica bitline of capacitance C_rep falls from the supply to the detector's trip
level at the equivalent current I_rep, so the access is

    t_access = t_replica_wl + C_rep (VDD - V_detect) / I_rep + t_strobe + t_latch

The column's own read gives the strobe slack. Its bitline falls from the high level to the trip
point of the present code at the cell's equivalent current, so the buffer output is ready at
t_decode + C_rbl (V_high - V_trip) / I_cell + t_buffer. A column that is not ready at the strobe
captures the precharged level, so a cell holding 0 reads as 1. The compare CMP is 1 when the
trip point at the present code lies above the reference, and the trim search of `pistil_ctrl`
runs on it. The read margin is the smaller of trip minus the low level at capture and the high
level minus trip. The sleep leakage adds 1,024 cells (core and write access), sixteen columns and the header's
current from VDD. A column's share is its current from VRET less that of its four real cells,
so it holds the collapsed write-access and read-port loads of sixty cells, and the write access
of those cells is counted twice. The decoder, the isolation gates and the logic are left out.

## 2 Parameters from block runs

The bench `model` (command `python3 benches/model/run.py`) runs three decks at the corner
through the configuration's header and netlist, fits the parameters, runs the model in Icarus
and compares its access with the transistor run. The runs and what they give are listed below.

| Run | Blocks | Parameters |
|---|---|---|
| `dc.inc` | column of four cells and sixty loads, precharge, read buffer, replica, header, one cell | read current against the bitline level (column and replica), bitline capacitances (AC at half supply), trip point at each code, leakage of a cell, a column and the header on VRET |
| `replica.inc` | clock buffer, read clock, decoder read path for one row, replica, sixteen output flip-flops, DOUT gate | decoder delay, replica wordline delay, detector level, strobe chain delay, strobe to DOUT, reference at capture |
| `access.inc` | the read-margin bench's column parts, sixteen flip-flops on the strobe, DOUT gate | the transistor access figure |

The equivalent currents are harmonic means of the swept current over the swing, so that C times
the swing over the current equals the discharge time at that current curve. The high level is
the precharge level, and the read buffer's delay is not measured (it is taken as the strobe
chain's delay, and it sets only the strobe slack).

The transistor figure is the column parts of the read-margin bench reading rows 1 and 2 at the
reset trim code. It leaves out the input flip-flops, the rest of the decoder, the control logic,
the header and periphery switch, the other fifteen columns and the drawn tile, and it times
DOUT0 alone. At ss_cold it reads 106.0 ns, against 115.4 ns for the last of sixteen bits in the
whole-macro access bench.

## 3 Results

The figures below were printed by `signoff sim` with the bench and the row on the model's
access in a private copy of the configuration, one run at each corner on the schematic
netlists.

| Corner | Transistor access | Model access | Error | Trim code, SAT (model) | Model margin | Model sleep | ngspice time |
|---|---|---|---|---|---|---|---|
| tt | 21.28 ns | 20.00 ns | 6.0 % | 0, 0 | 251.2 mV | 0.021 uA | 62 s |
| ss_cold | 106.03 ns | 101.05 ns | 4.7 % | 1, 0 | 251.2 mV | 0.0004 uA | 70 s |
| ff_hot | 8.71 ns | 8.15 ns | 6.4 % | 0, 1 | 277.5 mV | 0.462 uA | 76 s |
| sf_cold | 45.76 ns | 43.07 ns | 5.9 % | 1, 0 | 235.7 mV | 0.006 uA | 57 s |
| fs_hot | 26.04 ns | 24.46 ns | 6.1 % | 0, 1 | 255.8 mV | 0.165 uA | 59 s |

The ngspice time is the sum of the three runs' analysis times from `rusage all`. The model has
no mismatch, so its margin is a nominal figure and is not the specification's least of 30
samples.

The model is early at every corner, by 4.7 to 6.4 %. The equivalent current is taken with the
replica wordline fully on, while in the transient the ports start to conduct as the wordline
rises. That is the likely cause, and no run has checked it.

## 4 Failures met

A first DC deck started the cells from `.nodeset` values and gave a column read current of
0.12 uA at tt, against 4.5 uA once the cell is held. A DC sweep keeps no stored state, so the
read cell most likely did not hold 0. The four cells of the column are now held at the inverse
checkerboard by sources on their storage nodes.

The transistor access run stopped at fs_hot at 150 ns with "timestep too small" at
`xcol.xr0.q`, the node of the read-margin stops (note on the read-margin time-step stops), with
the step held to 1 ns. With the step held to 0.5 ns it runs through at fs_hot, and the access
figure moved by 0.05 ns against a run at reltol 2e-4.

## 5 Planted fault

`tests/faults/replica_access_length.patch` draws the replica's four access devices at 0.15 um,
the length with the best on/off ratio in the device-length table, while the cell keeps 0.25 um.
The replica bitline then falls in 57.5 ns instead of 37.1 ns at ss_cold, and the model's access
there is 122.4 ns against the specification's 120 ns (transistor run 127.3 ns, error 3.9 %),
from `signoff sim` on a patched copy of the project. The
agreement row holds with the fault, because the model follows the slower replica, so the fault
is aimed at the row on the model's own access at ss_cold. With the devices at 0.13 um the strobe
came after the clock's rising edge and the transistor run found no DOUT edge.
