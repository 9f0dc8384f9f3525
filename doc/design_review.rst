======================================
pistil-bank design review findings
======================================

1 Findings and their coverage
=============================

The plan was reviewed before design work by reading and hand arithmetic. The table
below keeps each finding with its failing case, its severity, the fix that was
adopted, and the test or run that covers it. A run named here is a bench of
``signoff/pistil.toml``; a part that is not built yet is named with the work that
will carry it. Every bench named below ran in the CI run on the commit "Pending reasons of
the transient stops and the reset in sleep after the fourth bisection" (2026-12-23, started
20:10 UTC), among them those behind R15, R16, R18, R24 and R25 and the write under mismatch
(R28); its figures are in the README's results section.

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
       still over the plan's budget (README, section 6).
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
     - Every cell and every flip-flop starts from ``.ic``. Every storage
       pair is checked at measurement start, each cell against the value it
       was set to (R19).
     - Every transistor bench fails if a pair is closer than 80 % of its
       rail when measurement starts (``*_state.inc``).
   * - R9
     - A write during sleep, swap or trim search corrupts a retained word.
     - serious
     - RE and WE gated by READY, captured with the inputs (R17, R22).
     - ``wake`` asks for a write in the wake cycles and reads every written
       word back after READY.
   * - R10
     - DIN changes 10 ns after the edge and reaches the write driver before
       the wordline closes.
     - serious
     - ADDR, WEN and DIN captured by ``inlatch`` with a hold time of at
       most 5 ns at the pins (R26). ``wdrv`` delays data by three gates and
       enable by two, so the bitlines move after the wordline, which falls
       one gate after the clock.
     - ``store_return`` drives every input 5 ns after each rising edge.
   * - R11
     - The logic's timing at 0.55 V is never simulated.
     - serious
     - Address and data never pass through standard cells. The synthesized
       control netlist runs on the kit's standard-cell transistors at every
       corner, and the d_cosim outputs carry 22 ns, which bounds the
       synthesized netlist's clock-to-output at ss_cold (18.4 ns); the
       routed block gives 26.2 ns, and with 27 and 39 ns the wake and
       access decks stopped at some corners (open list; note on the
       control delay in the macro decks).
     - ``ctrl_gates`` at five corners (rows ``ctrl_gates_function`` and
       ``ctrl_gates_delay``); ``flow`` (routing, setup and hold at the slow
       and fast Liberty corners with a 5 % derate); ``ctrl_routed`` at five
       corners on the routed netlist (rows ``ctrl_routed_function`` and
       ``ctrl_routed_delay``, the second missed and on the open list).
   * - R12
     - The trip point lies beyond code 0 or 7 and READY rises anyway.
     - minor
     - A last comparison at the chosen code sets SAT.
     - ``logic`` runs the search around the real-number model with the
       reference inside, at and 30 mV beyond both ends of the range, and
       checks the code and SAT; ``tests/test_ctrl_cosim.py`` runs both ends
       through d_cosim.

2 Findings on the first cut
===========================

The first cut was measured on this machine as netlists, benches and notes. The table keeps
each finding in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The whole-circuit run needs about 75 CPU minutes at tt and cannot
       finish in CI. The operating point takes 332 s by source stepping.
     - serious
     - Every flip-flop starts from ``.ic``, so the operating point converges
       by dynamic gmin stepping; the transient operating point is switched
       off in every deck. ``method=gear reltol=5e-4`` with KLU for every
       bench and 1e-4 for the store-and-return, power and read-margin runs,
       where 5e-4 stops with "timestep too small" (note on the tolerance and
       solver).
       The sequence is 64 operations after start-up. The run still needs
       more than its 20 CPU minutes.
     - ``store_return`` at five corners, with its CPU time in the README's
       cost table; ``ci_time`` in the pending list while CI is over its
       aim.
   * - R14
     - The read-margin trip point was RBL when the buffer output crossed half
       supply in a transient, which measures slope and delay.
     - serious
     - The trip point is the DC switching threshold of the sample's own
       buffer at the applied code, from a DC sweep in the same run. The
       levels are those at the strobe. The access bench times the last DOUT
       bit from the falling edge.
     - ``read_margin`` prints the trip point, the levels and the code;
       ``access`` prints ``tacc_ns`` and the stage times at ss_cold.
   * - R15
     - The midpoint reference sits off the midpoint and the search ends at
       code 0 with SAT at every corner.
     - serious
     - Open. A divider inside the capacitor model's range brought the
       reference within 7 mV of the midpoint, but the compares that let the
       buffer settle made the slice and the macro stop in the search
       cycles, so it did not land (note on the replica strobe and trim).
     - ``read_margin`` prints the reference and the midpoint of the
       replica's levels at capture in every search cycle (rows
       ``reference_error``, ``trim_saturation``, ``trim_spare_top``,
       ``trim_spare_bottom``, 30 samples at five corners) and ``wake``
       prints SAT (row ``wake_saturation``); the ones still missed are
       pending.
   * - R16
     - The strobe waits for the replica's full discharge; DOUT at ss_cold
       lands 116 ns after the falling edge.
     - serious
     - Open. Three replica designs that turned the replica wordline off
       with the strobe were tried and none tracked the cell from ss_cold to
       ff_hot (note on the replica strobe and trim). The read-margin bench's
       wordlines now come from a copy of the decoder's read path.
     - ``read_margin`` prints the strobe against the sample's own 0.1 V
       discharge (row ``strobe_slack``, 30 samples at ss_cold); ``access``
       at ss_cold against 100 ns (row ``access_schematic``); pending.
   * - R17
     - A request on the edge where READY changes acts on the wrong side of
       it.
     - serious
     - READY is captured with ADDR, WEN and DIN on the rising edge, and the
       captured value gates the row enables.
     - ``wake`` applies a write on the edge where READY rises and a read and
       a write on the edge where SLEEP is taken.
   * - R18
     - The sleep figure scales a periphery rail that is only half off.
     - minor
     - The sleep bench prints the current of each rail and VDDP in sleep, and
       says how the figure is scaled. It gives the figure only with VDDM on
       the retention rail.
     - ``sleep`` at ff_hot; the README's sleep paragraph gives the parts.
   * - R19
     - A cell started on the wrong side passes the state check, which
       measured separation only.
     - serious
     - Each cell is compared with the value it was set to; a flip-flop,
       clocked by measurement start, must be fully set.
     - Every transistor bench (``*_state.inc``).
   * - R20
     - The cell beside a 6-T cell of the kit's sizes leaks 30 % more at
       ff_hot.
     - note
     - None needed; the sleep budget closes.
     - ``sleep`` at ff_hot.
   * - R21
     - DOUT shows all ones when READY rises, so a first read of a 1 can
       never fail.
     - serious
     - The first read after wake returns 0 and is timed to the fall of DOUT,
       which only a correct read causes.
     - ``wake`` at five corners.
   * - R22
     - The captured READY sits on VDDP, loses its state in sleep and can
       open a wordline at wake.
     - serious
     - The READY flip-flop is set to 'not ready' from ACTB, in the VDD
       domain, while the array is off VDD.
     - ``wake`` (no stored word changes across the wake).
   * - R23
     - A read taken on the edge where SLEEP is sampled returns zero.
     - serious
     - DOUT's isolation follows OUTEN, a copy of READY one edge later.
     - ``wake`` reads a word on the edge where SLEEP is taken;
       ``tests/test_ctrl_cosim.py`` checks OUTEN against READY.
   * - R24
     - The search compares against a reference that is still moving.
     - serious
     - Open, with R15. A compare latch open for the evaluate half and a
       set-only latch were tried (note on the replica strobe and trim).
     - ``read_margin`` prints the compare's input at the strobe and its
       output where the logic reads it; rows as R15; pending.
   * - R25
     - The macro run with the drawn tile overruns its budget.
     - serious
     - Open. The tile is drawn and extracted and passes its own bench. In the
       macro's array its 256 cells, each held by ``.ic``, kept the operating
       point in gmin stepping past the bench's time limit, and three attempts
       did not mend it (note on the tile in the macro), so the macro runs
       still use the schematic array. Six more attempts with the cells
       written before they are read (R41) did not give a run either.
     - ``signoff/tile.toml`` (``tile_rw`` at five corners on the extracted
       tile); macro run pending (``tile16_macro``).
   * - R26
     - At ss_cold the input flip-flops take the next cycle's inputs, so
       every operation runs one cycle early.
     - serious
     - ``inlatch`` delays D into its master by two stacked inverters whose
       delay tracks the clock path, so the hold time at the pins is at most
       5 ns at every corner.
     - ``inlatch_unit`` (row ``input_hold``) at five corners;
       ``store_return`` at ss_cold.

3 Second review of the plan
===========================

A second reading of the plan and the specification, with no simulation, gave five cases.
Each was checked against the design and the benches; the table keeps those that held.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - No run checks that stored words survive a sleep and a wake through
       the real decoder and clamps. (The clamps already follow ACTB, not the
       SLEEP pin, so they hold until the array is on VDD.)
     - serious
     - The wake bench writes words of both values into the simulated column,
       sleeps, wakes and reads them all back.
     - ``wake`` at five corners.
   * - R28
     - A write may need more than the 125 ns wordline pulse in a weak
       mismatch cell at sf_cold or ss_cold.
     - serious
     - A bench writes both values into two mismatch cells through the real
       write driver and a wordline driver of the decoder's depth.
     - ``write_mismatch`` (rows ``write_time``, ``write_slack``,
       ``write_data``), 30 samples at sf_cold and ss_cold.
   * - R29
     - The replica strobe follows an average cell, and starts from the
       clock while the far RWL rises later.
     - serious
     - Open, with R16. The read-margin bench's wordlines follow the
       decoder's read path, so the strobe is judged against the real
       wordline timing.
     - ``read_margin`` (row ``strobe_slack``); pending.
   * - R30
     - A request made while READY is low can still write, because READY
       gates the row enables live.
     - serious
     - As R17.
     - ``wake``.
   * - R31
     - Store and return never toggles A4 or A5, so a decoder that aliases two
       words passes.
     - serious
     - The decoder's unit bench steps all 64 addresses for reads and writes
       and fails unless exactly the addressed line rises.
     - ``rowdec_unit`` (row ``rowdec_select``) at five corners.
   * - R32
     - A fresh clone's ``make test`` stops with "No module named pytest",
       because only ``.ci/run`` installed the Python packages.
     - serious
     - ``make test``, ``make sim`` and ``make signoff`` make their own
       environment in ``build/venv`` and install numpy and pytest into it;
       ``.ci/run`` calls the make targets and installs no Python package.
     - ``make test`` on a fresh clone with an empty HOME, and the run of
       ``.ci/run`` named in the README.
   * - R34
     - The long transients stop with "timestep too small", and only reltol
       1e-4 carried every deck through.
     - serious
     - Open. Two reproducers (``make repro-store-return``, ``make
       repro-wake-routed``) and seven recorded attempts (settings, circuit,
       whole decks, a shunt on every node with the co-simulated logic's
       output ramps, reltol 1e-4 in every deck, which stopped wake at
       ss_cold and failed its operating point at sf_cold, and a buffer before
       the input flip-flops' master, which removed two reproduced stops and
       brought others, and a sharper local clock in them) are in the note on
       the bisection of the transient stops; the cause is not found. The configuration stays at gear,
       reltol 5e-4 and KLU, and store_return, power, read_margin and the
       model's decks set reltol 1e-4 themselves.
     - The reproducers, run outside CI; the run of ``.ci/run`` named in the
       README for the setting; pending row ``transient_stops``.
   * - R35
     - The calibration still calibrates nothing: the search ends at code 0
       with SAT set, and the reference sits 20 to 35 mV off the midpoint.
     - serious
     - Open. A reference sampled once a search onto the divider and held,
       with a preset of the replica buffer's output and a latch after a
       fixed delay, was built on a branch that did not land; in the read-margin bench
       it held the reference within 5.8 mV at tt and 4.9 mV at ss_cold and
       ended the search inside the range at ss_cold, but its compare stops
       the wake deck at ss_cold and sf_cold (note on the held reference).
     - Pending rows ``pistil:spec:reference_error``,
       ``pistil:spec:trim_saturation``, ``pistil:spec:trim_spare_top`` and
       ``pistil:spec:wake_saturation``; the branch's runs are in the note.
   * - R36
     - A reset taken in sleep drops PERB and ACTB together, so a captured
       READY and WEN that power up high can fire a write wordline into a
       retained word.
     - serious
     - Open. Keeping the array on VRET through reset and swapping the
       headers on the first edge was built and run on a branch with a
       bench that resets from sleep, but its operating point needs a shunt
       on every node, and with it several decks stopped (note on the reset
       from sleep).
     - Pending row ``reset_in_sleep``; not in CI.
   * - R37
     - The model is compared with one row of one column, not the whole
       read path.
     - minor
     - The model bench's access run starts at the clock pin and runs through
       the clock buffer, the input flip-flops, the whole decoder with every
       wordline's load, the header, the far row of one column, the replica
       strobe and the DOUT gate; the decode, replica wordline, strobe and
       latch delays are fitted from it. Its reference at ss_cold is
       112.43 ns against 115.374 ns in the macro's access bench, and the
       model's 108.45 ns is 3.5 % from it (3.5 to 5.3 % at the five
       corners).
     - Rows ``model_access`` and ``model_access_slow``; note on the model's
       read path.
   * - R38
     - The latch decides on a buffer still leaving its precharge level.
     - serious
     - Open, with R35. On that branch the buffer's output is preset to half
       supply and a latch takes its direction about 54 ns after the falling
       edge at ss_cold; its decision lay within 0 to 15 mV of the DC trip at
       five corners in a unit copy, and a wrong trial in the read-margin
       bench lay at most 10.1 mV from the trip at ss_cold.
     - Not on the main line (note on the held reference).
   * - R39
     - The compare ends on the edge that reads it.
     - serious
     - Open, with R35. On that branch the latch decides about 60 ns before the
       edge at ss_cold and 117 ns at ff_hot in the read-margin bench.
     - Not on the main line (note on the held reference).
   * - R40
     - The sleep figure leaves out the routed control block, which stays on
       VDD in sleep.
     - serious
     - The sleep bench runs the routed control block on transistors in place
       of the co-simulated logic, with the clock stopped low after the sleep
       entry, and prints the block's own current. The clock tree is built
       from sg13g2_buf_1, the size that leaks least. ``make all`` runs the
       flow and rebuilds the routed netlist, and the ``ctrl_routed`` bench
       compares it with the co-simulated logic every cycle at every corner.
     - ``sleep`` at ff_hot (``leakage_ua`` and ``ctrl_leak_ua``) and
       ``ctrl_routed`` at five corners in the run of ``.ci/run`` named in
       the README; the block's leakage against the plan's 0.20 uA reserve
       is pending as ``ctrl_sleep_reserve``. The macro decks still carry
       the 22 ns co-simulated delay: the routed block on transistors and a
       33 ns delay both stopped the wake deck (pending
       ``pistil:spec:ctrl_routed_delay``; note on the control delay in the
       macro decks).
   * - R41
     - The longest run has no bounded operating point with the tile.
     - serious
     - Open. With the cells written before they are read and checked after
       the write pass, the access run at ss_cold found its operating point
       in dynamic gmin stepping, but store_return's failed at tt with no
       cell held, with ``.nodeset`` and with no ``.ic`` at all, and a start
       from 0 V stopped the access run with "timestep too small". The macro
       benches keep the schematic array and their cells set by ``.ic``.
     - Pending row ``tile16_macro``; note on the tile in the macro,
       section 4.
   * - R42
     - The wake deck has no ``optran`` line, so a failed operating point
       falls back to a transient one that ignores ``.ic``.
     - minor
     - Every deck turns the transient operating point off before its
       transient.
     - ``tests/test_decks.py`` reads every deck under ``benches/``.
