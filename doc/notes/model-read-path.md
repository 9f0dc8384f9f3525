# The model's transistor reference left out most of the read path

## 1 Failure

Design review R37 found that the model bench's own transistor run (`benches/model/access.inc`)
was not the macro's read path. At ss_cold it read 106.0 ns for one row of one column, while
the macro access bench gave 115.4 ns for the last of sixteen DOUT bits, and the model's
101.0 ns lay 4.7 % from the first and 12.5 % from the second.

## 2 Cause

The run was the column parts of the read-margin bench. Its kit clock buffer drove only the
decoder's read path for four rows, the read clock and the replica, so it carried none of the
25 input flip-flops, the rest of the decoder or the header's drop on VDDP. The replica
wordline then rose 36.1 ns after the falling edge (replica run at ss_cold) against 43.4 ns in
the macro, and the far wordline 22.1 ns against 32.4 ns (note on the access bench), and the
model was fitted to those early delays.

## 3 Fix

The access run now starts at the clock pin. The pin's 2 kOhm source drives the macro's clock
buffer, which carries all 25 input flip-flops, the whole decoder with every wordline's load
and the port enables. The address flip-flops are driven from their pins, 5 ns after the rising
edge as in the macro bench. The periphery runs from VDDP through the header, and rows 60 to 63
of one column with sixty collapsed cells, its precharge, read buffer, output flip-flop and DOUT
gate sit on the far end of the decoder. The strobe carries fifteen more output flip-flops, and
the precharge and footer lines carry the gates of fifteen more columns. The control block is
replaced by kit inverters holding its outputs (trim at the reset code 4, CAL low).

Row 63 (0) and then row 62 (1) are read, and each read is timed from the falling edge at the
clock pin to DOUT at half supply, as the macro bench times it. The decoder, replica wordline,
strobe and latch delays of the model are the worst of the two reads, measured by
`pistil.model_fit.read_path_timing` from the run's waveforms. The stages at ss_cold are listed
below beside the macro's (note on the access bench, row 63, bit 15).

| Stage, from the falling edge | Read path run, row 63 | Read path run, row 62 | Macro access bench |
|---|---|---|---|
| Far RWL at half supply | 32.82 ns | 32.81 ns | 32.4 ns |
| Replica wordline | 43.16 ns | 43.13 ns | 43.4 ns |
| Replica detector | 80.72 ns | 80.63 ns | 81.9 ns |
| Strobe | 92.53 ns | 92.43 ns | 94.3 ns |
| DOUT | 108.48 ns (falls) | 112.43 ns (rises) | 111.2 ns (DOUT15 falls), 115.4 ns (last bit) |

The run's figures are from `signoff sim signoff/pistil.toml model --corner ss_cold` on the
commit "Model access run: a 1 TOhm shunt on every node (at tt the operating point needed source
stepping and the run stopped at 36 ns without it)". The control block, the other fifteen
columns and the drawn tile are still left out, and the run times one DOUT bit.

## 4 Failures met on the way

The first whole-path run stopped at ss_cold at 422.214 ns with "timestep too small" and trouble
with node "vdd", 46 ns after the falling edge of the read of row 62, as the replica wordline
rose. Its `tran` line gave no step limit, so the step was at most 5 ns (the print step). With a
step of at most 1 ns it ran through at ss_cold, tt, sf_cold and fs_hot, but stopped at ff_hot
at 132.865 ns, 7 ns after the first falling edge, again at node "vdd". With 0.5 ns the
operating point at tt needed source stepping (dynamic and true gmin stepping failed) and the
run stopped at 36.3 ns, again at node "vdd". With 0.5 ns and a 1 TOhm shunt on every node
(`rshunt=1e12`, as in the fourth bisection of the note on the transient stops) the operating
point converges in dynamic gmin stepping and the run goes through at all five corners, so the
deck sets both. The shunt moved the access at tt from 22.431 to 22.534 ns (runs of the deck at
1 ns without it and at 0.5 ns with it). The cause is not found. Three reproducers
are the run's own deck (the `access.sp` that the bench writes in its run folder) with one change
to `access.inc` each, run by ngspice on the header and cells of that folder.

| Corner | Change to `access.inc` | Stop | ngspice time |
|---|---|---|---|
| ss_cold | `tran 5n 450n 0 5n` | 171.261 ns, node "vdd", 65 accepted timepoints | 43 s |
| ff_hot | `tran 5n 200n 0 1n` | 132.865 ns, node "vdd", 170 accepted timepoints | 39 s |
| tt | the `.options rshunt=1e12` line taken out | 36.3 ns, node "vdd", after source stepping, 77 accepted timepoints | 49 s |

Without the shunt the ss_cold reproducer stopped at 422.214 ns (190 accepted timepoints), and
there a supply source of 1 mOhm in place of 1 Ohm stopped at the same instant and reltol 1e-4
stopped earlier, at 233.672 ns. The tt reproducer with the run cut to 100 ns
(`tran 5n 100n 0 0.5n`) goes through, so the stop there depends on the end of the run.

Address flip-flops held by `.ic` at row 62 made the operating point fail at ss_cold (dynamic
gmin, true gmin and source stepping each failed), and held by `.nodeset` they made it need
source stepping at tt, after which the run stopped at 34 ns. So the flip-flops start where the
operating point leaves them, and the timed reads are the third and fourth cycles, after a
read of row 62 has set DOUT high. A run in which DOUT does not move exactly once in a timed
read fails the fit instead of giving a figure.

A window that ended at the next rising edge gave no figure with the planted replica fault,
whose DOUT moves 130 ns after the falling edge. Each read is now timed up to 25 ns before the
next falling edge, as in the macro bench, and the run ends 225 ns after the last timed edge.
With the fault the model gives 129.55 ns at ss_cold and the run 133.72 ns (error 3.1 %), from
`signoff sim signoff/pistil.toml model --corner ss_cold` on a copy of the commit "Model access
run: a 1 TOhm shunt on every node (at tt the operating point needed source stepping and the
run stopped at 36 ns without it)" with `tests/faults/replica_access_length.patch` applied, so
the fault still fails model_access_slow.
