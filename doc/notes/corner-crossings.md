# Corner crossings

The configured corners keep each process corner at one supply and temperature, and set the
kit's capacitor corner on the same side as the transistors. Each block's shortest bench was run
once more, outside CI, at the crossings that the specification's ranges allow. Every run was
made with `signoff sim` on the schematic netlists of the commit "Write under mismatch: four
writes through the write driver, 30 samples at sf_cold and ss_cold", at reltol 5e-4 (1e-4 in
the read-margin deck), with fixed seeds 1 to 30 where a row has samples.

## 1 Crossings

The crossings and the way each was set are listed below. Slow and cold is the configured
corner ss_cold, whose short benches were run again on this commit, all but sleep, which is
judged at ff only.

| Crossing | Transistors | VDD | Temperature | Resistor, capacitor, HBT corner | Set by |
|---|---|---|---|---|---|
| ss_cold | ss | 0.55 V | 0 C | wcs, wcs, wcs | configured corner |
| ff at low supply | ff | 0.55 V | 70 C | bcs, bcs, bcs | `--corner ff_hot --at vdd=0.55` |
| ss_capbcs | ss | 0.55 V | 0 C | wcs, bcs, wcs | added corner |
| ff_capwcs | ff | 0.65 V | 70 C | bcs, wcs, bcs | added corner |
| tt_capbcs | tt | 0.60 V | 27 C | typical, bcs, typical | added corner |
| tt_capwcs | tt | 0.60 V | 27 C | typical, wcs, typical | added corner |

`signoff sim` sets the capacitor corner only through a named corner, so the four added
corners were run from a copy of the configuration outside the project, which holds the same
rows, includes the locked limits unchanged and adds these four `[[corner]]` entries. In
every kept deck the first line, `.temp`, `.param vdd` and the `.lib` sections were checked
against the table.

## 2 What the capacitor corner moves

The kit's capacitor corner scales the MIM area capacitance (1.5 fF/um2 at typical) and the
extraction capacitor `cparasitic` by 0.9 in bcs and 1.1 in wcs. The MIM perimeter term (40
aF/um), transistor gate and junction capacitance, and the plain capacitors that stand for
wiring in the netlists do not move with it. bcs is therefore the fast capacitor corner and wcs
the slow one.

The schematic holds MIM capacitors in two places, and no `cparasitic`, kit resistor or HBT:

| Cell | MIM capacitors | Use |
|---|---|---|
| replica | two of 5 x 5 um | midpoint divider of the trim reference |
| header | four of 30 x 30 um | decoupling of VDDM and VDDP |

Only the benches that contain the replica or the header can move with the capacitor corner. Of
the short benches these are read_margin, bitline_128 and sleep. The decks of rowdec_unit,
inlatch_unit, retain and write_mismatch hold no kit capacitor, so at a capacitor crossing they
equal the named corner and were not run there.

Because both divider capacitors scale together, the capacitor corner moves the trim reference
only through the fixed load on the midpoint node. In the nominal read-margin runs the reference
at the search's first trial code was 340.2 mV at tt_capbcs, 337.6 mV at tt and 335.5 mV at
tt_capwcs, 301.0 mV at ss_capbcs against 296.8 mV at ss_cold, and 383.0 mV at ff_capwcs against
388.1 mV at ff_hot. The search ended at code 0 in every one of these runs, as at the configured
corners, so the margin moved by 0.1 mV at most. Whether the capacitor corner moves the searched
code cannot be seen until the search no longer ends at code 0.

## 3 Results

The figures at each crossing are given below. "Nominal" is one run without mismatch
(`--samples 0`). The rows with samples were judged over 30 samples where a single run was
close or where a known failure depends on the sample. The 30-sample read margin at ss_cold
(177.9 mV least) comes from the commit "Read margin at reltol 1e-4: 149 of 150 runs give a
value", whose read-margin deck, cells and netlists are unchanged in this commit, and was not
run again.

| Bench | Crossing | Figure | Row and limit | Status |
|---|---|---|---|---|
| rowdec_unit | ss_cold | 0 wrong lines | rowdec_select, 0 | met |
| inlatch_unit | ss_cold | 0 hold errors, 0 set errors | input_hold and input_set, 0 | met |
| retain | ss_cold, 30 samples | 117.6 mV least (sample 26), 142.3 mV most | retain, at least 40 mV | met |
| write_mismatch | ss_cold, 30 samples | slowest write 13.5 ns, least slack 104.1 ns, 0 errors | write_time, write_slack, write_data | met |
| bitline_128 | ss_cold | 0 bit errors | bitline_128 (stretch), 0 | met |
| read_margin | ss_cold, nominal | 220.0 mV | read_margin, at least 50 mV | met |
| rowdec_unit | ff, 0.55 V, 70 C | 0 wrong lines | rowdec_select, 0 | met |
| inlatch_unit | ff, 0.55 V, 70 C | 0 hold errors, 0 set errors | input_hold and input_set, 0 | met |
| retain | ff, 0.55 V, 70 C, 30 samples | 102.7 mV least (sample 26), 129.1 mV most | retain, at least 40 mV | met |
| write_mismatch | ff, 0.55 V, 70 C, 30 samples | slowest write 0.98 ns, least slack 123.4 ns, 0 errors | write_time, write_slack, write_data | met |
| bitline_128 | ff, 0.55 V, 70 C | 2 bit errors | bitline_128 (stretch), 0 | missed |
| bitline_128 | ss_capbcs at 0.55 V | 0 bit errors | bitline_128 (stretch), 0 | met |
| bitline_128 | ff_capwcs at 0.55 V | 2 bit errors | bitline_128 (stretch), 0 | missed |
| bitline_128 | tt_capbcs and tt_capwcs at 0.55 V | 2 and 2 bit errors | bitline_128 (stretch), 0 | missed |
| sleep | ff, 0.55 V, 70 C | 0.501 uA | sleep, at most 1 uA | met |
| sleep | ff_capwcs | no figure, rails still moving | sleep, at most 1 uA | fails |
| sleep | ff_capwcs at 0.55 V | 0.500 uA | sleep, at most 1 uA | met |
| read_margin | ff, 0.55 V, 70 C, nominal | 244.6 mV | read_margin, at least 50 mV | met |
| read_margin | ff, 0.55 V, 70 C, 30 samples | 211.2 mV least of 29 (sample 11), sample 4 stopped | read_margin, at least 50 mV | fails (no value from sample 4) |
| read_margin | ss_capbcs, nominal | 220.0 mV | read_margin, at least 50 mV | met |
| read_margin | ff_capwcs, nominal | 292.5 mV (ff_hot 292.4 mV) | read_margin, at least 50 mV | met |
| read_margin | ff_capwcs at 0.55 V, nominal | 244.5 mV | read_margin, at least 50 mV | met |
| read_margin | tt_capbcs and tt_capwcs, nominal | 264.4 and 264.5 mV (tt 264.5 mV) | read_margin, at least 50 mV | met |

The commands are given below. `CROSS` stands for the copy of the configuration with the added
corners (section 1). The runs through `CROSS` were made from a clean export of the commit, the
others from the project's root. Each ran with `-j 1` and its own `--out` folder.

| Runs | Command |
|---|---|
| rowdec_unit, inlatch_unit, retain, write_mismatch at ff and 0.55 V | `signoff sim signoff/pistil.toml BENCH --corner ff_hot --at vdd=0.55` |
| bitline_128, sleep, read_margin at ff and 0.55 V | `signoff sim CROSS BENCH --corner ff_hot --at vdd=0.55`, with `--samples 0` for the nominal read margin |
| rowdec_unit, inlatch_unit, retain, write_mismatch, bitline_128, read_margin at ss_cold | `signoff sim CROSS BENCH --corner ss_cold`, with `--samples 0` for the read margin |
| bitline_128 at the capacitor crossings | `signoff sim CROSS bitline_128 --corner ss_capbcs,ff_capwcs,tt_capbcs,tt_capwcs` |
| read_margin at the capacitor crossings | `signoff sim CROSS read_margin --corner ss_capbcs,ff_capwcs,tt_capbcs,tt_capwcs --samples 0`, and `--corner ff_capwcs --at vdd=0.55` |
| sleep at the capacitor crossings | `signoff sim CROSS sleep --corner ff_capwcs`, and with `--at vdd=0.55` |

The rowdec_unit run took 337 s of analysis time at ff and 0.55 V (10,087 accepted and 2,018
rejected timepoints) and 403 s at ss_cold. inlatch_unit took 73 s, sleep 250 to 296 s,
read_margin 11 to 21 s a run and bitline_128 about 5 s.

## 4 Failures

### 4.1 Sleep at ff with the slow capacitor corner

At ff_capwcs the sleep bench gives no figure. Over the last 5 us of its 40 us run VDDP still
falls by 0.65 mV and the scaled leakage rises by 1.02 %, against the bench's settling test of
0.5 mV and 1 %. At ff_hot on the same commit the same test sees 0.14 mV and 0.27 % (0.494 uA).
With P_per off, VDDP is discharged by leakage alone, so its decay time scales with the header's
decoupling. With 10 % more MIM capacitance the decay ends about 4 us later, and its last part
has a time constant of about 2.6 us (VDDP at 35, 40, 45 and 50 us was 15.46, 14.82, 14.73 and
14.71 mV), which accounts for a drift 4.7 times that at ff_hot. The leakage in the last window
is 0.493 uA against the 1 uA limit, so the leakage meets its row and the bench is too short
to show it settled. At ff_capwcs and 0.55 V, VDDP starts lower and the test passes (0.20 mV and 0.31 %).

The proposed mend is to idle to 50 us and average over 45 to 50 us, with the earlier window at
40 to 45 us and the settling test unchanged. A scratch copy of the deck changed in exactly this
way settles at ff_capwcs (0.014 mV and 0.02 %) and gives 0.494 uA, in 295 s of analysis time
against 277 s for the 40 us run. The bench now idles to 50 us in this way.

### 4.2 bitline_128 strobed before the output flip-flop can take the buffer's output

At 0.55 V the 128-cell bitline is read wrong in both zero rows at tt, ff_hot and sf_cold, and
at the tt and ff capacitor crossings. The configured corners give the same counts on the commit
of the CI run ("Tolerance note: the two decks that run at 1e-4"), rerun on it. The bench reads
at the reset code, whose trip point is 281 mV at tt and 241 mV at ff and 0.55 V (DC sweeps of
the nominal read-margin runs). At the strobe RBL is at 142 mV at tt and 218 mV at ff_hot, so
the levels are sound and the timing is not. The kept tt, ff_hot and ss_cold decks were rerun by
hand with added measures. At tt the buffer output crosses half supply 2.0 ns before the strobe
and the output flip-flop still keeps the old level, and at ff_hot it crosses 0.35 ns after the
strobe. At ss_cold it leads by 7.3 ns and both zeros read right. The replica's bitline is
loaded like a 64-cell column, so its strobe does not wait for a line twice as long. This is the
strobe placement item of the pending list. The stretch row stays missed until the strobe
follows the column's own buffer, or the 128-cell bench carries a replica loaded like its line.

### 4.3 A read-margin run stops at ff and 0.55 V

In the 30-sample run at ff and 0.55 V, sample 4 stopped with "timestep too small" at
`xcol.xr0.q`, 384.6 ns into the read transient, and gave no value. The other 29 gave at least
211.2 mV. This is the stop that the note "Read-margin runs stop with timestep too small at
reltol 5e-4" leaves open, at another corner, and its cause is still not found. The crossing
is kept as the row `read_margin_fast_low` (30 samples at ff_hot with VDD at 0.55 V), which
stays pending while a run gives no value.