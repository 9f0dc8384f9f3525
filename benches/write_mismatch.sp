* bench: write time of one mismatch sample
* ==============================================================================
* write_mismatch.sp -- writes of both values through the write driver
* ==============================================================================

.include "../netlists/column4.sp"

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

Vdd_src vdd_src 0 {vdd}
Rdd     vdd_src vdd 1

* clock, 4 MHz, rising edges at k * 250 ns
* It starts high, so the operating point is taken with both wordlines low.
Vclk clk_src 0 pulse({vdd} 0 125n 2n 2n 123n 250n)
Rclk clk_src clk 2k
Xclk_b clki clk vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Write wordlines
* ------------------------------------------------------------------------------

* selection, low for the row written in each cycle
* Row 0 in cycles 0 and 2, row 1 in cycles 1 and 3. The selection changes in
* the middle of the clock-high half, as a settled decoder output. Changed
* right after the rising edge, it opened a glitch on the next row at ss_cold,
* before the slow clock path had turned the drivers off.
Vsel0 sel0 0 pwl(0 0      305n 0      307n {vdd}  555n {vdd}  557n 0      805n 0      807n {vdd})
Vsel1 sel1 0 pwl(0 {vdd}  305n {vdd}  307n 0      555n 0      557n {vdd}  805n {vdd}  807n 0
+                1055n 0  1057n {vdd})

* drivers, the decoder's depth from the clock
Xwd_a clk_a clki  vdd 0 sg13g2_inv_1
Xwd_b clk_b clk_a vdd 0 sg13g2_inv_2
Xww0  wwl0  clk_b sel0 vdd 0 sg13g2_nor2_1
Xww1  wwl1  clk_b sel1 vdd 0 sg13g2_nor2_1

* write access gates of the other fifteen cells of each row, and the wiring
Xlw0 0 wwl0 0 0 sg13_lv_nmos w=6u l=0.18u as=1.8p ad=1.8p ps=30u pd=30u
Xlw1 0 wwl1 0 0 sg13_lv_nmos w=6u l=0.18u as=1.8p ad=1.8p ps=30u pd=30u
Cwwl0 wwl0 0 9.6f
Cwwl1 wwl1 0 9.6f

* ------------------------------------------------------------------------------
* Write data
* ------------------------------------------------------------------------------
* Data and enable change 5 ns after each rising edge, as the input latches
* deliver them. The sources are the inverted signals.
* Cycle 0 writes 1 into row 0, cycle 1 writes 0 into row 1, cycle 2 writes 0
* into row 0 and cycle 3 writes 1 into row 1, so every write flips its cell.

Vdata data_b 0 pwl(0 0  255n 0  257n {vdd}  755n {vdd}  757n 0)
Vwe   we_b   0 0
Xdata data data_b vdd 0 sg13g2_inv_1
Xwe   we   we_b   vdd 0 sg13g2_inv_1

Xwd data we wbl wblb vdd 0 wdrv

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The written cells sit on the bitlines of the four read cells and the sixty
* loads, because the short column holds its own write wordlines low.

Xw0  wwl0 wbl wblb 0 rbl vgc vdd vdd 0 bitcell
Xw1  wwl1 wbl wblb 0 rbl vgc vdd vdd 0 bitcell
Xcol 0 0 0 0 wbl wblb rbl vgc vdd vdd 0 column4

* read bitline precharged, footer on
Xpre 0 vdd rbl vgc vdd 0 precharge

* ------------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------------

* written cells opposite to their first write, read cells in the checkerboard
.ic v(xw0.q)={vdd * 0}      v(xw0.qb)={vdd * 1}
.ic v(xw1.q)={vdd * 1}      v(xw1.qb)={vdd * 0}
.ic v(xcol.xr0.q)={vdd * 1} v(xcol.xr0.qb)={vdd * 0}
.ic v(xcol.xr1.q)={vdd * 0} v(xcol.xr1.qb)={vdd * 1}
.ic v(xcol.xr2.q)={vdd * 1} v(xcol.xr2.qb)={vdd * 0}
.ic v(xcol.xr3.q)={vdd * 0} v(xcol.xr3.qb)={vdd * 1}

.save v(clk) v(vdd) v(wwl0) v(wwl1) v(wbl) v(wblb) v(data) v(we)
.save v(xw0.q) v(xw0.qb) v(xw1.q) v(xw1.qb)
.save v(xcol.xr0.q) v(xcol.xr0.qb) v(xcol.xr1.q) v(xcol.xr1.qb)
.save v(xcol.xr2.q) v(xcol.xr2.qb) v(xcol.xr3.q) v(xcol.xr3.qb)

.csparam half_supply = {vdd/2}

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell can start flipped. An operating
* point that fails must stop the run instead.
optran 1 1 1 0 10u 0

set half_volts = "$&half_supply"
tran 1n 1100n

* ------------------------------------------------------------------------------
* Write times
* ------------------------------------------------------------------------------
* From the wordline at half supply to the crossing of the cell's two nodes,
* each from 25 ns before the falling clock edge of its cycle.
* A failed measure keeps whatever value its name held, so each name is set
* to -1 first and a write that never flips is timed at 1000 ns.

let cell0 = v(xw0.q) - v(xw0.qb)
let cell1 = v(xw1.q) - v(xw1.qb)
let write0_s = -1
let write1_s = -1
let write2_s = -1
let write3_s = -1
meas tran write0_s trig v(wwl0) val=$half_volts rise=1 td=100n targ cell0 val=0 rise=1 td=100n
meas tran write1_s trig v(wwl1) val=$half_volts rise=1 td=350n targ cell1 val=0 fall=1 td=350n
meas tran write2_s trig v(wwl0) val=$half_volts rise=1 td=600n targ cell0 val=0 fall=1 td=600n
meas tran write3_s trig v(wwl1) val=$half_volts rise=1 td=850n targ cell1 val=0 rise=1 td=850n

let write_ns = 1e9 * max(write0_s, max(write1_s, max(write2_s, write3_s)))
let unflipped = (write0_s lt 0) + (write1_s lt 0) + (write2_s lt 0) + (write3_s lt 0)
if unflipped > 0
  echo "Error: a written cell does not flip"
  let write_ns = 1000
end

* ------------------------------------------------------------------------------
* Wordline pulses
* ------------------------------------------------------------------------------

let pulse0_s = -1
let pulse1_s = -1
let pulse2_s = -1
let pulse3_s = -1
meas tran pulse0_s trig v(wwl0) val=$half_volts rise=1 td=100n targ v(wwl0) val=$half_volts fall=1 td=100n
meas tran pulse1_s trig v(wwl1) val=$half_volts rise=1 td=350n targ v(wwl1) val=$half_volts fall=1 td=350n
meas tran pulse2_s trig v(wwl0) val=$half_volts rise=1 td=600n targ v(wwl0) val=$half_volts fall=1 td=600n
meas tran pulse3_s trig v(wwl1) val=$half_volts rise=1 td=850n targ v(wwl1) val=$half_volts fall=1 td=850n

* an unmeasured pulse counts as none
let wordline_ns = 1e9 * min(pulse0_s, min(pulse1_s, min(pulse2_s, pulse3_s)))
if wordline_ns < 0
  echo "Error: a wordline pulse is not measured"
  let wordline_ns = 0
end

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------
* Every pair against the value it was set to, before the first wordline
* rises and at the end, where the written cells are back on their first
* values, and the written pair between. A pair held by less than 80% of the rail counts as a wrong cell.

meas tran rail find v(vdd) at=120n
let write_errors = 0
foreach check 120n 1100n
  meas tran held_true find v(xw1.q) at=$check
  meas tran held_false find v(xw1.qb) at=$check
  if (held_true - held_false) / rail < 0.8
    echo "Error: cell xw1 does not hold 1 at $check"
    let write_errors = write_errors + 1
  end
  meas tran held_true find v(xcol.xr0.q) at=$check
  meas tran held_false find v(xcol.xr0.qb) at=$check
  if (held_true - held_false) / rail < 0.8
    echo "Error: cell xcol.xr0 does not hold 1 at $check"
    let write_errors = write_errors + 1
  end
  meas tran held_true find v(xcol.xr2.q) at=$check
  meas tran held_false find v(xcol.xr2.qb) at=$check
  if (held_true - held_false) / rail < 0.8
    echo "Error: cell xcol.xr2 does not hold 1 at $check"
    let write_errors = write_errors + 1
  end
  meas tran held_true find v(xw0.q) at=$check
  meas tran held_false find v(xw0.qb) at=$check
  if (held_false - held_true) / rail < 0.8
    echo "Error: cell xw0 does not hold 0 at $check"
    let write_errors = write_errors + 1
  end
  meas tran held_true find v(xcol.xr1.q) at=$check
  meas tran held_false find v(xcol.xr1.qb) at=$check
  if (held_false - held_true) / rail < 0.8
    echo "Error: cell xcol.xr1 does not hold 0 at $check"
    let write_errors = write_errors + 1
  end
  meas tran held_true find v(xcol.xr3.q) at=$check
  meas tran held_false find v(xcol.xr3.qb) at=$check
  if (held_false - held_true) / rail < 0.8
    echo "Error: cell xcol.xr3 does not hold 0 at $check"
    let write_errors = write_errors + 1
  end
end

* the two written cells after their first writes, before they are written back
foreach check 560n
  meas tran held_true find v(xw0.q) at=$check
  meas tran held_false find v(xw0.qb) at=$check
  if (held_true - held_false) / rail < 0.8
    echo "Error: cell xw0 does not hold 1 at $check"
    let write_errors = write_errors + 1
  end
  meas tran held_true find v(xw1.q) at=$check
  meas tran held_false find v(xw1.qb) at=$check
  if (held_false - held_true) / rail < 0.8
    echo "Error: cell xw1 does not hold 0 at $check"
    let write_errors = write_errors + 1
  end
end

let write_slack_ns = wordline_ns - write_ns

print write0_s write1_s write2_s write3_s
print write_ns wordline_ns write_slack_ns write_errors

rusage all
.endc

.end
