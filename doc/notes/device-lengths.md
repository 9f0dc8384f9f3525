# Device lengths

## 1 Sweep

The sg13_lv devices have a strong reverse short-channel effect. The NMOS threshold falls from 452 mV at 0.13 um to 225 mV at 1 um, so a longer NMOS is both stronger and leakier up to about 0.5 um. The PMOS effect is much weaker, and its leakage falls steadily with length.

The table below was made by `make devices` (`python3 -m pistil.devices`, written to build/devices.txt). Every device is 1 um wide. The threshold is taken at tt and 27 C with |Vds| = 50 mV at a drain current of 100 nA x W/L. The on current is taken at ss and 0 C with |Vgs| = |Vds| = 0.55 V, and the off current at ff and 70 C with Vgs = 0 and |Vds| = 0.35 V. Both currents are per um of width, and the ratio is on over off.

| Type | L (um) | Vth (mV) | Ion (uA/um) | Ioff (pA/um) | On/off |
|------|-------:|---------:|------------:|-------------:|-------:|
| nmos | 0.13 | 451.9 |  3.166 |  455.41 | 6.95e3 |
| nmos | 0.15 | 420.3 |  4.754 |  661.43 | 7.19e3 |
| nmos | 0.18 | 382.5 |  7.276 | 1084.15 | 6.71e3 |
| nmos | 0.25 | 329.5 | 11.265 | 2146.88 | 5.25e3 |
| nmos | 0.35 | 290.7 | 13.201 | 3275.95 | 4.03e3 |
| nmos | 0.50 | 261.7 | 13.034 | 4091.81 | 3.19e3 |
| nmos | 0.75 | 238.0 | 11.302 | 4370.77 | 2.59e3 |
| nmos | 1.00 | 225.0 |  9.713 | 4223.98 | 2.30e3 |
| pmos | 0.13 | 449.2 |  2.032 | 1176.57 | 1.73e3 |
| pmos | 0.15 | 439.3 |  2.294 |  767.96 | 2.99e3 |
| pmos | 0.18 | 426.4 |  2.467 |  521.58 | 4.73e3 |
| pmos | 0.25 | 406.2 |  2.453 |  323.08 | 7.59e3 |
| pmos | 0.35 | 390.2 |  2.196 |  226.90 | 9.68e3 |
| pmos | 0.50 | 377.7 |  1.814 |  165.93 | 1.09e4 |
| pmos | 0.75 | 367.7 |  1.369 |  118.83 | 1.15e4 |
| pmos | 1.00 | 362.7 |  1.088 |   93.64 | 1.16e4 |

The best on/off ratio is at 0.15 um for the NMOS and at 1 um for the PMOS. The PMOS ratio changes by less than 7 % between 0.5 um and 1 um, while its on current falls by 40 %.

## 2 Bit cell leakage

Narrow devices leak more per um than the 1 um devices above, so the cell is judged at its drawn widths. The same command biases each cell device at ff, 70 C and 0.35 V with its gate off. A cell in retention has one pull-down, one pull-up and one write access device off with the full rail across it, the write access being the one whose node differs from its bitline. The budget is 540 pA a cell. The leakage of each candidate is given in the following table.

| Role | W (um) | L (um) | Leakage (pA) |
|------|-------:|-------:|-------------:|
| Pull-down NMOS    | 0.30 | 0.13 | 144.89 |
| Pull-up PMOS      | 0.15 | 0.25 | 163.23 |
| Pull-up PMOS      | 0.15 | 0.50 |  66.71 |
| Pull-up PMOS      | 0.15 | 0.75 |  41.28 |
| Pull-up PMOS      | 0.15 | 1.00 |  30.14 |
| Write access NMOS | 0.20 | 0.13 | 126.10 |
| Write access NMOS | 0.20 | 0.15 | 191.42 |
| Write access NMOS | 0.20 | 0.18 | 345.59 |
| Write access NMOS | 0.20 | 0.25 | 821.09 |

The cell as drawn in cells/bitcell.sp (pull-down L = 0.13 um, pull-up L = 0.5 um, write access L = 0.18 um) leaks 557.2 pA, which is 17 pA over budget. With the pull-up at 1 um the same cell leaks 520.6 pA and closes. With the pull-up kept at 0.5 um, the longest write access that closes is 0.15 um (403.0 pA).

## 3 Chosen lengths

Devices that switch in active operation take the length with the best on/off ratio. Devices that only leak in sleep take the length that leaks least. The write access takes a longer length only where the cell budget still closes. The lengths that follow from the tables are listed below.

| Role | Rule | Length from the tables (um) | Current choice (um) |
|------|------|----------------------------:|--------------------:|
| Read port access, data and foot NMOS | best ratio | 0.15 | 0.25 |
| Wordline driver NMOS | best ratio | 0.15 | not drawn |
| Wordline driver PMOS | best ratio | 1.0 | not drawn |
| Input latch NMOS | best ratio | 0.15 | 0.18 |
| Input latch PMOS | best ratio | 1.0 | 0.18 |
| Cell pull-down NMOS | least leakage | 0.13 | 0.13 |
| Cell pull-up PMOS | least leakage | 1.0 | 0.5 |
| Header and periphery switch PMOS | least leakage | 1.0 | 0.25 |
| Cell write access NMOS | longest within budget | 0.18 | 0.18 |

The tables disagree with four of the current choices.

1. The read port at 0.25 um has a ratio 27 % below the best. It has 2.4 times the on current of 0.15 um, so moving it to 0.15 um costs read speed.
2. The pull-up at 0.5 um leaks 2.2 times as much as at 1 um and leaves the cell over budget. A 1 um pull-up is weaker still, so the retention SNM at 0.35 V and the write margin must be rechecked with it.
3. The header at 0.25 um leaks 3.5 times as much per um as at 1 um. Its ratio is also better at 1 um, so the longer header stays less leaky for the same drive even after it is widened to match the on current.
4. The input latch NMOS at 0.18 um is only 7 % below the best ratio, but the latch PMOS at 0.18 um has 2.5 times less ratio than at 1 um.

The write access at 0.18 um closes the budget only together with a pull-up of 0.75 um (531.8 pA) or 1 um (520.6 pA).

The longest length swept is 1 um, so the PMOS lengths given as 1 um are the end of the sweep and not a minimum of the leakage.

## 4 Lengths kept in the first cut

The cell keeps the pull-up at 0.5 um, the write access at 0.18 um and the read port at
0.25 um. The table above takes the full rail across one write access device. In sleep the
write bitlines float and settle between the cells that hold 1 and those that hold 0, so the
access devices see much less than the rail: the sleep bench at ff_hot, with the inverse
checkerboard in a full column, gives 215 pA a cell from VDDM (`signoff sim
signoff/pistil.toml sleep --corner ff_hot`). The read port stays at 0.25 um for its 2.4 times
larger current, which the 45 ns discharge budget needs at ss_cold. The header and periphery
switch stay at 0.25 um because their drive sets the rail droop while the bitlines recharge;
the sleep row is met with them at that length.
