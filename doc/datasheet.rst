==========================================
pistil-bank 64 x 16 near-threshold SRAM
==========================================

1 Description
=============

pistil-bank is a 1 kbit static memory of 64 words by 16 bits in IHP SG13G2, built from sg13_lv
devices only. It reads and writes at 0.55 to 0.65 V from a 4 MHz clock, and it keeps its data
on a 0.35 V retention rail while the radio around it sleeps. Each bit is a decoupled 10-T cell.
A 6-T core is written through its own wordline, and a 4-T read port holds its inner node at
the array rail in every unaccessed cell, so the leakage of a read bitline always flows into the
line, whatever the column stores. A static inverter read buffer with a 3-bit footer trim sits
between the bitline's high and low levels, and the trim is searched at start-up against a
replica column of four read ports. A PMOS header pair moves the array between VDD and VRET, and
a third switch turns the periphery rail off in sleep.

Every figure in this datasheet names the run that made it and whether it comes from the
real-number model, the schematic or the extracted tile. "CI run" is ``bash .ci/run`` on a clean
clone of the commit "Pending reasons of the transient stops and the reset in sleep after the
fourth bisection" (2026-12-23, empty HOME, 66 minutes; the CI run of the later commit "Control
benches: supply, clock, inputs and loads in one shared ctrl_stimulus.inc, ..." gave identical
figures), in which the macro's
array is the schematic array (far column and far row as transistor cells). The figures of the
model, the logic and the flow were taken first with ``signoff sim`` on the commits that added
them and read the same in the CI run.

2 Block diagram
===============

The diagram shows one column in full. The other fifteen repeat it.

.. code-block:: text

    VDD ─┬──────────┬─────────────┐     VRET
         │          │         ┌───┴────┐
    pistil_ctrl     P_per     │ header │ P_act, P_ret, interlock
    (std cells)     │         └───┬────┘
     │              VDDP          VDDM (array rail)
     │ PERB, CMP    (periphery)    │
     ▼              │              │
    inlatch ─────── rowdec ─────── WWL, RWL ──► 64 x 16 array of 10-T cells
    ADDR WEN DIN,   (clamped low                rows 48 to 63 drawn as the tile,
                                                not yet in the macro runs
    READY           while ACTB is high)
                                                │WBL/WBLB          │RBL
                                              wdrv            precharge, column footer
                                                              readbuf ◄─ TRIM[2:0]
    replica (4 read ports, strobe, midpoint, readbuf, compare) ──► STROBE ─► outlatch
                                                        ─► NOR isolation (OUTEN) ─► DOUT

3 Pins
======

The macro's pins are listed below. Every input is captured on the rising clock edge by the
macro's own flip-flops.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - 4 MHz clock. The high half precharges and decodes, the low half evaluates a read or
       drives a write. It must be stopped, low, in sleep (section 7).
   * - RST_N
     - in
     - Asynchronous reset, active low. The periphery is switched on, the array goes to VDD,
       the trim is searched, and READY rises after the fifth edge.
   * - SLEEP
     - in
     - Sampled on the rising edge. High enters sleep, low wakes the macro and searches the
       trim again.
   * - WEN
     - in
     - 1 writes, 0 reads. Every cycle taken with READY high is a read or a write.
   * - ADDR[5:0], DIN[15:0]
     - in
     - Address and write data.
   * - DOUT[15:0]
     - out
     - Read data, changed at most once a read and held until the next. Low while OUTEN is low.
   * - READY
     - out
     - High while requests act. A request taken on an edge where READY is low does nothing.
   * - VDD, VRET, VSS
     - supply
     - Periphery and logic rail (0.55 to 0.65 V), retention rail (0.35 V), ground.

4 Operation and timing
======================

4.1 Read and write cycles
-------------------------

ADDR, WEN, DIN and READY are captured on the rising edge. While the clock is high the row is
decoded, the read bitlines are precharged and, in a write, the write driver puts the data on
WBL and WBLB. On the falling edge the selected RWL or WWL rises. A cell that stores 0
discharges its read bitline through the read port. The replica column reads 0 in every read
cycle, and its detector gives the strobe that closes the sixteen output flip-flops. DOUT then
follows through the isolation gate, and holds until the next read.

4.2 Timing
----------

The timing at the pins is given below. Setup and hold come from the flip-flop bench
(``inlatch_unit``, schematic, CI run), which rebuilds the macro's clock path and drives the
inputs through 2 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Condition
   * - Setup, inputs before the rising edge
     - 40 ns
     - ss_cold
   * - Hold, inputs after the rising edge
     - 5 ns at most
     - every corner
   * - Read access, falling edge to the last DOUT bit at half supply
     - 120 ns at most (specification); 115.4 ns on the schematic (CI run)
     - ss_cold, 0.55 V, 0 C, 10 fF on each DOUT
   * - Control outputs after the rising edge
     - 32.7 ns for the routed block (no wire RC, ``ctrl_routed``, CI run); the macro runs
       carry 22 ns
     - ss_cold, routed control block
   * - Start-up and wake
     - READY after the fifth edge from reset, or the seventh from the edge that samples
       SLEEP low
     - every corner

The timing diagram below shows a read followed by a write (``doc/plots/timing.png``, drawn by
``tools/plot_timing.py --setup 40 --hold 5 --access 120`` from the table above).

.. image:: plots/timing.png

5 Electrical characteristics
============================

5.1 Specification rows
----------------------

The rows of the specification are given below with the worst figure over the corners that
each names. The corners are tt (0.60 V, 27 C), ss_cold (0.55 V, 0 C), ff_hot (0.65 V, 70 C),
sf_cold (0.55 V, 0 C) and fs_hot (0.55 V, 70 C), each with VRET at 0.35 V. Mismatch rows take
the least of 30 fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 16 22 16 16

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
   * - Store and return, 4 MHz
     - 0 bit errors
     - 0 of 62 checks at each corner
     - all five
     - schematic, CI run
   * - Wake, rail switch to first correct read
     - at most 4 us
     - 1.679 us
     - ss_cold
     - schematic, CI run
   * - Read margin after trim
     - at least 50 mV
     - 163.6 mV
     - sf_cold, sample 8
     - schematic, CI run
   * - Read margin at the reset code (printed)
     - none
     - 102.7 mV
     - tt
     - schematic, CI run
   * - Hold SNM at 0.35 V
     - at least 40 mV
     - 71.6 mV
     - fs_hot, sample 26
     - schematic, CI run
   * - Read access
     - at most 120 ns
     - 115.4 ns
     - ss_cold
     - schematic, CI run
   * - Sleep leakage at 0.35 V, control block included
     - at most 1 uA
     - 0.710 uA
     - ff_hot
     - schematic and routed control block, CI run
   * - Active power, 4 MHz
     - at most 8 uW
     - 2.048 uW
     - tt
     - schematic, CI run
   * - Model against transistors on access
     - at most 15 %
     - 5.3 %
     - ff_hot
     - model against the read path on transistors, ``signoff sim`` (section 5.2)
   * - Operation at 0.5 V (stretch)
     - 0 bit errors
     - 0
     - tt
     - schematic, CI run
   * - Control logic around the model: wake, search, sleep, reset
     - 0 failures, 0 unknown outputs after reset
     - 0 and 0
     - 22 cases
     - logic and model, CI run
   * - Control block through the kit's flow
     - no routing violation, no negative slack with a 5 % derate
     - 0 violations; setup 198.36 ns, hold 0.122 ns
     - fast Liberty corner (hold)
     - routed block, sg13g2_buf_1 clock tree, CI run
   * - Synthesized control netlist on transistors
     - 0 errors
     - 0 of 200 checks; clock to output 18.4 ns
     - ss_cold (delay)
     - standard-cell transistors, CI run

Note that the access figure was taken with the schematic array. The specification sets it
after extraction, which the macro runs do not reach yet (section 9). Store and return fails on
the extracted tile at tt, ff_hot and fs_hot (section 9).

5.2 Over the corners
--------------------

The figures that hold at every corner are given per corner below (schematic, CI run). The
hold SNM and the read margin are the least of 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Store and return errors
     - Wake first read
     - Read margin
     - Hold SNM
   * - tt
     - 0
     - 1.616 us
     - 227.3 mV
     - 103.1 mV
   * - ss_cold
     - 0
     - 1.679 us
     - 177.0 mV
     - 117.6 mV
   * - ff_hot
     - 0
     - 1.606 us
     - 175.4 mV
     - 97.5 mV
   * - sf_cold
     - 0
     - 1.637 us
     - 163.6 mV
     - 118.6 mV
   * - fs_hot
     - 0
     - 1.619 us
     - 205.5 mV
     - 71.6 mV

The model's read access is given below beside its transistor reference, the model bench's
run of the read path from the clock pin through the clock buffer, the input flip-flops, the
decoder and the header to the far row, the replica strobe and DOUT (``signoff sim
signoff/pistil.toml model --corner C`` on the commit "Model access run: a 1 TOhm shunt on every
node (at tt the operating point needed source stepping and the run stopped at 36 ns without
it)"). The error is the model's distance from that run. At ss_cold the model gives 108.45 ns
and the macro's access bench 115.374 ns for the last of sixteen DOUT bits (schematic, CI run
of the commit "README and datasheet: the CI run of the shared-stimulus commit").

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Model access
     - Read path on transistors
     - Model error
   * - tt
     - 21.39 ns
     - 22.54 ns
     - 5.1 %
   * - ss_cold
     - 108.45 ns
     - 112.43 ns
     - 3.5 %
   * - ff_hot
     - 8.55 ns
     - 9.03 ns
     - 5.3 %
   * - sf_cold
     - 46.49 ns
     - 48.24 ns
     - 3.6 %
   * - fs_hot
     - 26.10 ns
     - 27.53 ns
     - 5.2 %

The hold butterfly of the nominal cell at VRET is shown below at the five corners
(``doc/plots/butterfly.png``, drawn by ``tools/plot_butterfly.py`` from ``signoff sim
signoff/pistil.toml retain --corner C --samples 0``, schematic).

.. image:: plots/butterfly.png

The read access against supply is shown below (``doc/plots/access.png``, drawn by
``tools/plot_access.py`` from ``signoff sim signoff/pistil.toml model --corner C --at
vdd=0.55,0.60,0.65`` at ss_cold, tt and ff_hot, on the commit that took the model's reference
from the clock pin), the model beside its transistor reference, the whole read path.

.. image:: plots/access.png

5.3 The drawn tile
------------------

The 16 x 16 tile is drawn and judged on its extraction in its own configuration
(``signoff/tile.toml``). Its bench writes the checkerboard into all 256 cells, holds them for
two cycles with the array on VRET, reads every row, then writes and reads the inverse at
4 MHz. With the compact cell (4.99 um x 2.48 um) and the tile configuration at reltol 1e-4 it
gave 0 bit errors at all five corners (extracted, CI run of the commit "Tile configuration at
reltol 1e-4", 2026-12-24, 76 minutes, exit 0). The whole-circuit runs above still use the
schematic array, far column and far row as cells, because the macro's operating point with
the tile in it was not found within the bench's time limit, whether its cells were held at
their initial values or written first (section 9). Store and return fails on the extracted
tile at tt, ff_hot and fs_hot (section 9).

6 Start-up and calibration
==========================

After reset, and after every wake, the control logic searches the read buffers' 3-bit footer
trim against the replica column. Each of three search cycles reads the replica, compares the
replica buffer at the trial code against a midpoint reference, and keeps or clears one bit,
most significant first. A fourth comparison at the final code sets SAT when the trip point lies
beyond either end of the range. The code is then applied to all sixteen buffers and READY
rises. The whole sequence takes five clock edges from reset.

The trip point at each code and the read margin it gives are shown below
(``doc/plots/trim.png``, drawn by ``tools/plot_trim.py`` from the model bench's fitted
parameters at each corner). The trip points come from DC sweeps of the read buffer at each
code, and the margin is taken without mismatch against the precharge level and the fully
discharged bitline.

.. image:: plots/trim.png

Note that on transistors the search ends at code 0 with SAT set at every corner (wake and
read-margin benches), because the reference sits 20 to 35 mV above the midpoint of the
replica's levels and the compare closes while the replica buffer still moves. The read margin
is met there with more than 100 mV to spare, but the trim does not yet do its job. This is
the first open item of section 9.

7 Sleep and wake
================

SLEEP sampled high at edge S drops READY up to 30.3 ns after S (routed control block at
ss_cold, ``ctrl_routed``), puts the array on VRET after S + 1 and switches the periphery off
after S + 2. In sleep the wordlines are clamped low from the VDD domain, the write bitlines
float, and the column footers cut every read stack from ground. VDD must stay powered, because the header gates, the clamps and every n-well hang on
it.

The clock must be stopped, low, at a falling edge after edge S + 2 and kept low until the
wake, because the logic does not gate it. A running clock would switch the control block's
clock tree and flip-flops on VDD every cycle, which costs more than the whole sleep budget.
The sleep bench stops it after edge S + 3. The wake starts at the first rising edge of the
restarted clock that samples SLEEP low. SLEEP sampled low switches the periphery on, swaps the
header pair through a gate-level interlock and runs the trim search. READY rises after the
seventh edge from the one that samples SLEEP low.

The sleep figure is the current of the VDD and VRET supplies in a run with one real column and
the routed control block on transistors, plus fifteen times that column's current from VDDM and
its current from VDDP where that is positive. The clock is stopped low. The VDD and VRET
supplies hold the simulated column, decoder, drivers, clamps, replica, header and control
block. The parts at ff_hot are given below (``sleep`` bench, schematic with the routed control
block, CI run; the same figures came from signoff sim on branch ctrl-routed).

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Part
     - Current
   * - Control block, routed standard cells on VDD (``ctrl_leak_ua``)
     - 0.228 uA
   * - Rest of the VDD supply
     - 0.037 uA
   * - VRET supply
     - 0.025 uA
   * - Fifteen more columns from VDDM
     - 0.420 uA
   * - Sleep leakage
     - 0.710 uA

Note that the control block alone takes more than the 0.20 uA that the budget keeps in reserve
for it.

8 Area
======

The area is given below. The tile is drawn and measured (README, drawn tile). The array is
an estimate of four tiles on the step grid; the periphery is not drawn and its area is not
estimated, so no figure for the whole macro is given.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Size
     - Area
   * - Bit cell, drawn
     - 4.99 um x 2.48 um
     - 12.38 um²
   * - 16 x 16 tile, drawn (bounding box)
     - 80.47 um x 40.24 um
     - 3,238 um²
   * - Array of four tiles on the step grid, estimated
     - 79.84 um x 158.72 um
     - 12,672 um²
   * - Kit SRAM macro RM_IHPSG13_1P_256x8_c3_bm_bist (2 kbit), for comparison
     - 236.80 um x 74.10 um
     - 17,547 um²

The kit's figure comes from its own datasheet of that macro (section "Area"). The cell is drawn
in two device rows, the core and write access devices on one diffusion and the read stack on a
second, with the pull-ups and keeper in the n-well row and mirrored neighbours sharing rails and
wells. The 1 kbit array takes about 72 % of the kit's whole 2 kbit macro.

9 Open items
============

The items below are open, each in the project's open list with its figure and the attempts
made.

- The trim search ends at code 0 with SAT set, and the reference misses the midpoint of the
  replica's levels by 20 to 35 mV against 10 mV.
- The strobe waits for the replica's full discharge, and access on the schematic is 115.4 ns
  at ss_cold against the 100 ns that would leave 20 ns for extraction.
- The extracted tile has not joined the whole-circuit runs, so store and return and access
  are judged on the schematic array. The compact cell's wiring (2.0 fF of RWL and WWL and
  0.9 to 1.0 fF on each bitline a cell) is above the estimate that the schematic array
  carries. With the extracted tile in the array the shipped replica strobes before the column
  read buffer switches, so a stored 0 is read as 1 and store and return fails at tt, ff_hot
  and fs_hot. Replicas resized for the drawn wiring made the read at ss_cold exceed 120 ns or
  read rows wrong (note on the drawn wiring in the schematic).
- A 128-cell read bitline (a stretch goal) reads 2 bits wrong at 0.55 V at four corners, and
  its run at ss_cold stops with "timestep too small" (CI run).
- Reset during sleep drops the periphery and header controls together, so the captured READY
  is not held clear while VDDP rises (found by reading the logic).
- The routed control block's clock-to-output is 32.7 ns at ss_cold (no wire RC, clock tree
  of sg13g2_buf_1 chosen for sleep leakage), and the macro runs carry 22 ns, since with 27 and
  39 ns the wake and access decks stopped with "timestep too small" at some corners.
- The routed control block leaks 0.228 uA at ff_hot in sleep, more than the 0.20 uA reserve
  of the sleep budget.
- The whole-circuit benches take about three times the plan's CPU time, and CI takes well over
  the specification's 30-minute aim.
