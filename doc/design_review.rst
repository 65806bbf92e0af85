Design review
=============

The plan was read against the specification by reviewers who had no part in it, each working concrete
cases through it by calculation. The table keeps each fault that held, its severity, the fix that the plan or the
design now carries, and the test or run that covers it. A run still to come is named as such, and the part
stands in ``signoff/pending`` until it exists.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The DIV check "M is 3 or 4, S at most M" admits (4, 1) to (4, 4), so a write of (4, 4) locks at
       1.25 GHz at the fast corner with the lock flag high.
     - Overclocks the spine
     - The register block takes only the five pairs with S at most M and 12 to 16 for 4M + S. Every other
       write changes nothing and sets the sticky refused-write flag.
     - ``tests/rtl`` register test writes all 64 pairs, idle and locked.
   * - R2
     - Five band bits cannot span the corners. With a 0.4 MHz fine step at slow, 31 band steps change the
       node capacitance 2.16 times while the ring's delay spreads 1.64 to 1.95 times, so the lowest
       frequency at fast is 800 to 900 MHz.
     - Blocks ``dco_low`` at fast
     - Six band bits, the band step sized from the slow corner's fine range.
     - ``dco`` bench at every corner (``dco_low``, ``dco_high``, ``dco_overlap`` and its mismatch row),
       printing the band codes used at 750 MHz and 1.0 GHz.
   * - R3
     - A 100-cycle count of divider periods resolves 1 % (10 MHz) against a fine reach of 25 MHz, so band
       search can end on a band that the fine code cannot reach.
     - Blocks ``lock_time``
     - Gray counter on the static prescaler output, 64 then 128 cycles, the nearer of the last two bands,
       and a band step in acquisition at a fine rail.
     - Band search is not built yet (pending ``band_search``).
   * - R4
     - Gain trim before acquisition reads a saturated TDC, because the residual after search slips the
       divider edge 215 to 286 ps a cycle.
     - Blocks ``lock_time``
     - Acquire first with a coefficient set that is stable over the untrimmed gain spread, then trim in lock.
     - The acquisition set is in the filter and checked in ``tests/test_filter_design.py``. Gain trim is not
       built yet (pending ``gain_trim``).
   * - R5
     - The prescaler swap moves ``div`` by about 6 TDC steps (static clock-to-Q 236 ps against 90 ps for the
       ratioed stages), so lock drops at the switch.
     - Risks ``loop_lock_drops``
     - ``kr_counters`` retimes ``div`` on a ``ck`` edge that both prescaler paths reach in time.
     - ``divider`` bench prints both prescaler delays and ``ck_to_div_ps``. The loop run prints
       ``switch_error_ps`` over the 8 cycles after the switch.
   * - R6
     - A 2 MHz crossover with 60 degrees of margin peaks 3.6 to 4.3 dB once the 24 ns loop delay is counted.
     - Blocks ``peaking``
     - Tracking set with the crossover near 1.2 MHz and the zero a decade below, and a faster set for
       acquisition.
     - ``tests/test_filter_design.py`` (z-domain, gain error 0.75 to 1.33). The model rows are pending
       ``model``.
   * - R7
     - The whole transistor loop may take about an hour a corner.
     - Risks every loop row and CI time
     - A short run from preset codes with the lock count and NOR window preset by register, and a phase probe
       that sets the starting phase error. Timed at typical when the loop first closed.
     - ``runs/loop-cpu.md``. The fault held: the whole loop still takes over an hour at typical, so
       ``loop_lock_typical`` and ``power`` stay pending, and the substitute runs for slow and fast are pending
       (``substitute_loop_runs``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Locked at 1.0 GHz with the fine code 15 MHz from mid-scale, a supply or temperature drift moves the
       lightly starved ring by more than the 10 MHz left to a rail. The band may step only in search or
       acquisition, so lock is lost, while every row runs at fixed supply and temperature.
     - Loses lock in the field
     - In lock, near a rail, step the band by one and shift the fine code and the integral by the measured
       band step in the same update. Supply and temperature ramps in the model bench, with continuous lock.
     - Not built yet (pending ``tracking_band_step``). It needs the measured band step of band search.
   * - S2
     - The output multiplexer cannot return to bypass once the ring has stopped. If ``sel_ring`` and
       ``dco_en`` fall together, the ring path stays selected and the spine has no clock. At power-up the
       ring-enable flip-flop may wake high.
     - Spine without a clock
     - ``kr_outmux`` has ``rst_n``, which clears the ring path without ``ck``, and ``ack``. ``kr_ctrl`` keeps
       ``dco_en`` high until ``ring_ack`` has fallen.
     - ``glitch`` bench resets the mux with the ring stopped. RTL closed-loop test of the disable sequence.
   * - S3
     - One wire (``sel_nor``) cannot both start the NOR check and select the NOR counter, so the check can
       pass with the NOR counter never running.
     - Puts a misdividing counter in the loop
     - ``run_nor`` starts the NOR counter in step with the static one. ``nor_ok`` is high only while both run
       and have agreed at every prescaler cycle. ``sel_nor`` only selects the output.
     - ``divider`` bench (both switches) and the RTL test of a failing NOR check.
   * - S4
     - The two substitute loop runs never switch prescalers on transistors.
     - Leaves the switch untested at a corner
     - The ten-cycle transistor run is to start in fallback and switch to the NOR counter within its ten
       cycles, checking every divider period. The ``divider`` bench switches in both directions at every corner.
     - ``divider`` bench at every corner. The substitute runs are not built yet (pending
       ``substitute_loop_runs``), so the loop rows at slow and fast stay pending.
