======================================
pistil-bank design review findings
======================================

1 Findings and their coverage
=============================

The plan was reviewed before design work by reading and hand arithmetic. The table
below keeps each finding with its failing case, its severity, the fix that was
adopted, and the test or run that covers it. A run named here is a bench of
``signoff/pistil.toml``; a part that is not built yet is named with the work that
will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff_hot, array at 0.35 V: every cell, driver and read stack leaking
       gives 1.0 to 2.5 uA, over the 1 uA limit.
     - serious
     - Periphery on its own rail VDDP, switched off in sleep by P_per.
       Wordlines clamped low from VDD. A footer per column cuts every read
       stack. Write bitlines float. N-wells of the array and header on VDD.
       Cell lengths chosen from the device bench.
     - ``sleep`` (ff_hot, one column scaled by sixteen, prints
       ``leakage_ua`` and ``cell_leak_pa`` for the inverse checkerboard,
       which leaves every write bitline between a 1 and a 0).
   * - R2
     - Wake at ff_hot: a break-before-make gap of one cycle drains VDDM to
       near 0.2 V.
     - serious
     - Gate-level interlock in ``header`` with a dead time of two inverters
       a side, and 2.7 pF of decoupling on VDDM. The wordline clamps follow
       ACTB, so they hold until the array is on VDD.
     - ``wake`` prints ``vddm_min_v``, the least VDDM from sleep to READY.
   * - R3
     - Hold SNM of 85 mV with a sigma of 20 mV fails a corner with a
       probability of 31 to 52 %.
     - serious
     - Pull-down 0.3 um x 0.13 um, pull-up 0.15 um x 0.5 um; at fs_hot the
       30 samples give 72 to 110 mV with a sigma of 8 mV.
     - ``retain``: 30 mismatch samples at all five corners.
   * - R4
     - ss_cold: the margin rests on an unsaturated swing and one replica
       cell, so a 0 reads as 1.
     - serious
     - Read stack of three 0.5 um x 0.25 um devices (1.4 uA at ss_cold,
       0.55 V). Replica of four read ports on a four-column bitline. Strobe
       when the replica bitline is below 0.15 V, plus three gates.
     - ``read_margin``: 30 mismatch samples at five corners.
   * - R5
     - CI does not fit on two cores: 340 to 390 CPU minutes.
     - serious
     - Inverse merged with the march element (80 cycles). Load cells
       collapsed; the whole-circuit array holds only the far row and the
       far column as cells. Each bench sets its minutes. Reset leaves the
       periphery on, so start-up needs five cycles. The measured cost is
       still over the plan's budget (README, section 5).
     - The CPU table in the README, measured per bench, and the CI wall
       time.
   * - R6
     - Read 0xFFFF, then sleep: DOUT falls with its rail and every VDD
       receiver draws current.
     - serious
     - DOUT leaves through a NOR gate on VDD held low by READYB, CMP through
       a NOR gate held low by PERB.
     - ``sleep`` enters sleep after a read of a 1 and prints the DOUT level
       before and during sleep.
   * - R7
     - A latch closing one gate late stores the precharge; a transparent
       latch pulses DOUT.
     - serious
     - ``outlatch`` is a flip-flop on the rising replica strobe, which
       comes inside the low phase, before the next precharge.
     - ``access`` checks that each DOUT makes one transition a read;
       ``store_return`` runs at ff_hot and fs_hot.
   * - R8
     - Unwritten cells start metastable and take half the sleep limit.
     - serious
     - Every cell starts from ``.ic``. Every storage pair of cells and
       flip-flops is checked at measurement start. The check measures
       separation only; a cell that a failed operating point flips passes
       it (see the note on the transient-op fallback).
     - Every transistor bench fails if a pair is closer than 80 % of its
       rail when measurement starts (``*_state.inc``).
   * - R9
     - A write during sleep, swap or trim search corrupts a retained word.
     - serious
     - RE and WE gated by READY in the macro.
     - ``wake`` asks for a write of 0 and a read of a row holding 1 in every
       wake cycle; its first read after READY must return 1.
   * - R10
     - DIN changes 10 ns after the edge and reaches the write driver before
       the wordline closes.
     - serious
     - ADDR, WEN and DIN captured by ``inlatch``. ``wdrv`` delays data by
       three gates and enable by two, so the bitlines move after the
       wordline, which falls one gate after the clock.
     - ``store_return`` drives every input 5 ns after each rising edge.
   * - R11
     - The logic's timing at 0.55 V is never simulated.
     - serious
     - Address and data never pass through standard cells. The d_cosim
       outputs carry 22 ns, the clock-to-output of ``sg13g2_dfrbp_1`` and
       ``sg13g2_buf_1`` at ss_cold.
     - The transistor run of the synthesized control netlist comes with the
       logic bench and the flow, which are not built yet.
   * - R12
     - The trip point lies beyond code 0 or 7 and READY rises anyway.
     - minor
     - A last comparison at the chosen code sets SAT.
     - ``tests/test_ctrl_cosim.py`` runs both ends of the range; the logic
       bench around the model will carry it later.
