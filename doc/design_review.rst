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
     - ``logic`` bench cold starts at N = 12 to 16 with each corner's parameters, and ``model.lock_us``.
   * - R4
     - Gain trim before acquisition reads a saturated TDC, because the residual after search slips the
       divider edge 215 to 286 ps a cycle.
     - Blocks ``lock_time``
     - Acquire first with a coefficient set that is stable over the untrimmed gain spread, then trim in lock.
     - The acquisition set is in the filter and checked in ``tests/test_filter_design.py``. The trim runs in
       lock and is checked by ``tests/rtl/tb_gain.sv`` (gains 0.62 and 1.45 lock, 0.50 and 1.70 fail) and the
       ``logic`` bench cold starts.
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
     - ``tests/test_filter_design.py`` (z-domain, gain error 0.75 to 1.33), and ``model.bandwidth_mhz`` and
       ``model.peaking_db`` from the model's measured phase transfer at N = 12 to 16, both modes, every corner.
   * - R7
     - The whole transistor loop may take about an hour a corner.
     - Risks every loop row and CI time
     - A short run from preset codes with the lock count and NOR window preset by register, and a phase probe
       that sets the starting phase error. Timed at typical when the loop first closed.
     - ``runs/loop-cpu.md``. The fault held: the whole loop took over an hour at typical, so the two-run form
       of the specification stands in at every corner (T1).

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
     - ``logic`` bench case ``drift_lock`` at each parameter set. The supply and temperature ramps of the model
       bench are not built; the case drifts the ring's frequency instead.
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
     - ``divider`` bench at every corner, and the ``loop`` bench, which switches to the NOR counter inside its
       reference cycles at every corner (``loop.count_errors``, ``loop.nor_periods``).

Review after the first landing
------------------------------

The whole transistor loop took over an hour at typical, so the review worked the two-run form through the
landed tree with a cycle-level model of the filter's arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A transistor run that sequences from reset reaches the ring at 258 ns, lock near 434 ns and the switch
       near 706 ns, about 43 CPU minutes with the probe, and whole-period release steps leave up to 500 ps
       of start error against the TDC's 349 ps reach.
     - Breaks 30 minutes a corner
     - The bench top loads the logic's state at release, bias and ring start from ``.ic`` values, the
       reference source is delayed by the probe's residual, and settling and the transistor run are two
       benches.
     - ``loop`` bench at every corner, its CPU time in ``runs/loop-cpu.md``.
   * - T2
     - With a start error of 2 to 3 TDC steps, a one-code difference is 33 to 50 % of it, so the model
       comparison judges rounding.
     - Blocks ``loop_model_agreement``, ``loop_sign``
     - A phase step of about 8 TDC steps, and divider edge offsets compared in place of codes. The sign check
       counts only cycles with at least 2 steps of error.
     - ``loop.model_error_pct`` and ``loop.sign_errors`` at every corner.
   * - T3
     - At slow a 20 MHz residual after search rails the fine code at cycle 159, and a band step at the rail
       with no fine shift hunts. No lock after 48 us.
     - Blocks ``lock_time``
     - The integral is preset from the chosen band's count and the counted fine step. The band steps only after
       32 cycles at a rail, and the integral and fine code are shifted by the measured band step.
     - ``logic`` bench cases ``t3_search_residual`` and ``t3_preset_rail`` at the slow parameters, and
       ``model.lock_us`` at slow.
   * - T4
     - Trials 32, 16, 8, 4, 6, 7 with band 8 5.6 MHz below the target and band 7 40 MHz above keep band 7,
       which the fine code cannot reach.
     - Blocks ``lock_time``
     - The final compare is between the two bands that bracket the target, and the one counted over 64
       cycles is counted again over 128.
     - ``logic`` bench case ``t4_bracket`` with that band placement.
   * - T5
     - After a DIV write from (4, 0) to (3, 3) in lock, or a NOR counter that misdivides once the static one
       has stopped, nothing acts, and the clock stays 4 to 7 % fast with the sequencer in NOR mode.
     - Wrong clock with no flag
     - A loss of lock in NOR mode returns the divider to the static counter. A loss lasting 64 cycles, or a
       DIV write while enabled, returns the output to bypass and restarts band search. Lock detection has
       hysteresis (in within 3 steps for 32 cycles, out after 4 cycles outside 10).
     - ``logic`` bench cases ``div_write_lock``, ``nor_misdivide``, ``nor_switch_edge`` and ``phase_step_8``.
   * - T6
     - The gain trim steps the fine code inside the lock window, so a trim with the flag high can drop it.
     - Risks ``loop_lock_drops``
     - The trim runs before the lock flag rises.
     - The ``logic`` bench checks in every case that the flag stays low through the trim, and
       ``settle.lock_drops`` at every corner.
   * - T7
     - The behavioural ring of the settling run has exactly 50 % duty, so a pulse figure from it proves
       nothing.
     - Hides a glitch
     - ``loop_pulse`` is taken from the transistor run.
     - ``loop.min_pulse_pct`` at every corner.
   * - T8
     - The untrimmed loop gain spans 0.66 to 1.29 of its design value over corners and N.
     - Risks acquisition stability
     - The trim accepts 0.6 to 1.5, and the acquisition set is stable over that span.
     - ``logic`` bench cold starts with each corner's parameters, and its case where calibration cannot succeed.

Faults found while closing the corners
--------------------------------------

These came from the block runs, the crossings and the loop runs after the first landing, and each has its
note in ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The bottom plates of the band bits that are off float and are pumped up over microseconds, so the ring
       creeps by 600 to 1400 ppm after enable and after every band change (``dco-band-plate-drift.md``).
     - Moves the band search's counts
     - A weak long PMOS pulls each off plate of bits 3 to 5 to VDD.
     - ``benches/dco_drift.sp`` at every corner (``runs/ring-drift.md``) and the ``dco`` bench rows.
   * - U2
     - Behind its 200 kOhm and 2 pF noise filter the bias takes 3.8 us to settle, and a PRESET start with the
       longest settle (1 us) slips cycles with the TDC saturated (``bias-filter-settling.md``,
       ``loop-whole-preset-bias.md``).
     - PRESET cannot lock
     - A one-shot bypasses the filter resistors for about 250 ns after enable. The full bias settle is
       32 cycles and the run-in 16.
     - ``benches/dco_drift.sp``, the bias ``.noise`` comparison, ``model.lock_us`` and the ``logic`` bench.
   * - U3
     - After U1 the untrimmed loop gain at slow and N = 12 is 0.61, on the trim's lower limit, and the
       ``logic`` bench's cold start there fails calibration (``dco-fine-gain-margin.md``).
     - Blocks ``lock_time`` at slow
     - Fine DAC unit length 0.21 um (was 0.2 um), which centres the gain spread in the trim's window.
     - ``logic`` bench cold starts at N = 12 to 16 with the parameter sets of ``tests/cases/logic/``.
   * - U4
     - A reset that falls just before a rising ``ck`` clears the ring enable part-way through the next high
       phase, and the spine pulse shrinks to 23 % at fast (``outmux-reset-cut.md``).
     - Runt on the spine
     - The clear reaches the enable flip-flop's slave only through its input gate, at the next low phase.
     - ``glitch`` bench at every corner and at the crossings (``runs/crossings.md``).
   * - U5
     - The transistor run's start phase was wrong by more than the TDC's reach, because the counters release
       the first divider edge four prescaler periods after reset whatever the release time, and one logic
       counter stayed unknown after the load (``loop-start-prescaler-count.md``,
       ``loop-start-unknown-state.md``).
     - No ``loop`` figure
     - Only the reference source is delayed to place the start, the run checks its measured start against
       the plan, and the bench top gives the logic a real reset before the load.
     - ``loop`` bench at every corner, and the phase-plan tests of ``tests/test_loop.py``.
   * - U6
     - The TDC bench at slow and cold ran out of time in the solver's factorisation, because the off devices
       leak so little that pivots become tiny (``tdc-slow-cold.md``).
     - No TDC figure at the crossing
     - The block benches set a 1 TOhm shunt on every node (``.option rshunt``).
     - ``tdc`` bench at slow_cold (``runs/crossings.md``).
   * - U7
     - The ring comes up to speed over about 60 ns after enable (0.23 % at slow, a 20 ns time constant) while
       the pull-ups recharge the off band plates. The transistor run's snapshot was taken 19 ns after enable,
       so its ring sped up under the model's and the comparison missed at slow and fast
       (``loop-start-ring-rise.md``, ``loop-start-model-slow.md``).
     - Misses ``loop_model_agreement``
     - The init run enables the bias and the ring together, as the sequencer does, takes its snapshot at
       280 ns and reads the fine step there, and the model's ring is scaled to the run's own frequency at
       the loaded codes.
     - ``loop`` bench at every corner (``runs/loop-cpu.md``).
   * - U8
     - With no band whose fine range reaches the target, calibration went from band search to acquisition
       and back without end and never raised CAL_FAIL (``logic-cal-fail-band-gap.md``).
     - Calibration never ends
     - ``kr_seq`` counts acquisitions that end without lock and fails calibration at the third, the count
       cleared at enable, on a DIV write and in lock.
     - ``logic`` bench cases ``cal_fail_gap`` and ``cal_retry_clear``.
   * - U9
     - The first drawing of the NOR counter ran every signal on Metal3 at minimum pitch. ``cki``, ``en``,
       ``enb`` and ``q3`` run most of the 43 um row side by side, and ``cki`` extracted at 22.1 fF against
       the 3 fF the schematic had estimated (``nor-layout-track-coupling.md``).
     - Slows the counter that sets f_max
     - ``q2``, ``q3``, ``qb2`` and ``ckb`` run on Metal4 and ``cki`` on Metal5, each over a track that Metal3
       leaves free, which brings ``cki`` to 16.5 fF and the wiring to 58 fF.
     - ``nor`` bench on the extracted counter in ``signoff/kr_presc_nor.toml`` and ``signoff/krinor.toml``,
       and the ``loop`` bench at every corner.
   * - U10
     - Below 10 MHz the ``nor`` walk at times stopped with "Timestep too small" at the bench's clock cells,
       which voids the whole run, and one trap run at 0.03 MHz took over 20 CPU minutes
       (``nor-bench-time-step.md``).
     - No ``nor`` figure
     - Gear below 10 MHz and a floor of 1 MHz, which is under the counter's bottom at fast and 125 C.
     - ``nor`` bench at every corner.
   * - U11
     - EN written soon after power-up starts the band search with ``vdd_ring`` still rising
       (``ldo-powerup-wait.md``).
     - Calibration can fail
     - EN waits 0.3 ms after ``vdd_bias`` settles, as the datasheet states.
     - ``benches/ldo_powerup.sp`` at every corner (``runs/ldo.md``).

Third review, after the logic, model, corners and the drawn NOR counter
-----------------------------------------------------------------------

Three reviewers read the landed tree side by side, each for one kind of failure: the analog netlists and
benches, the integrity of the verification, and the loop's dynamics and jitter budget. A fourth read the TDC,
the counters, the output multiplexer, the spine buffer and the static prescaler. They worked by reading, by hand
and cycle-level arithmetic and by short runs of the bias block and of a scratch copy of the logic bench. Rows
whose test is a run still to come are marked so, and their parts stand in ``signoff/pending`` or in the issue
list until those runs exist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The gain trim read ``2*turn - start - end`` from three rounded TDC codes, so at slow, N = 12 (0.163
       steps a code, an ideal sum of 11.4 to 11.9 against a floor of 11) it resolved the gain to one part in
       11. From 24 acquisition paths a set, the slow set at N = 12 read 11 in 11 starts, and with its fine step
       10 % shorter 11 of 24 starts failed calibration, because one reading outside the window went straight
       to FAIL.
     - Blocks ``lock_time`` under mismatch at slow, N = 12 and fast, N = 16
     - The trim holds the fine code 2 codes off the frozen integral in a triangle of 15, 30 and 15 cycles and
       takes the least-squares slope of all 61 readings, with a constant phase and a constant frequency error
       as the other unknowns. It starts once the integral is steady, accepts 0.50 to 1.75 of the design gain,
       and a reading outside that goes back to acquisition for another, up to three
       (``logic-trim-resolution.md``).
     - ``logic`` bench cases ``trim_spread`` and ``trim_spread_short_fine``: eight starts spread over a TDC step
       at the slow and fast sets, N = 12 and 16, also with the fine step 10 % shorter, each calibrating on its
       first reading with the gain read within a few percent of the set's own; ``cal_fail_gain`` fails three
       readings before CAL_FAIL.
   * - V2
     - Before ``model.compare`` the ``loop`` bench scales the model's ring to the run's frequency, takes the
       divider delays from the run's waveforms and fits the TDC offset to the run's own codes, so the judged
       figure compares the transistors with a model fitted to them. The block fits that the model rows use put
       the TDC offset 36 to 48 ps from what the loop read (CI of 151aec1).
     - ``loop_model_agreement`` does not test the model behind the lock, bandwidth, peaking, jitter,
       flag-drop and holdover rows
     - The judged comparison uses the block fits of the ``model`` bench at that corner, with only the starting
       state taken from the run; the TDC fit drives ``div`` as the counters do.
     - ``loop.model_error_pct`` from the ``model`` bench's own fits (``fit_blocks``), the model started in lock
       on its own ring from the run's band, gain and first divider offset; the re-fitted comparison prints
       beside it as ``model_refit_error_pct``, which no row reads. ``tests/test_loop.py`` shows that the
       model's inputs change with the run's start and with nothing else of the run. With the old TDC fit the
       judged figure read 22.8 % at typical (``doc/notes/loop-model-own-fits.md``); with the keeper's fix and
       the fit driven as the loop drives it, the clean-clone CI of dced7b2 read 12.4, 14.1 and 10.6 % at
       typical, slow and fast (met).
   * - V3
     - The ring pushes 13.0 to 15.7 MHz per 10 mV of its supply (``runs/crossings-dco.md``) while the trimmed
       proportional path corrects about 0.16 MHz a TDC step. Stepping the ring by the measured pushing in a
       scratch copy of the logic bench, 1.5 mV at the typical and fast sets and 2 mV at the slow set railed the
       TDC, dropped the flag and sent the output back to bypass.
     - Loses lock on supply noise that no row simulates
     - The ring's bias decoupled to the ring's own supply, the pushing and a supply step in the model, the
       tolerated supply noise in the datasheet, then at least 28 dB of supply rejection (W4).
     - The ring, its band bank, its code buffers and the ``vbp`` branch of ``kr_bias`` run from ``vdd_ring``,
       which ``kr_ldo`` regulates from ``vdd_dco`` at 0.915 of ``vdd_bias`` (``doc/notes/ldo-design.md``; the
       first form, which followed ``vbn``, failed in the loop, ``doc/notes/ring-regulator-first-form.md``). The
       ``ldo`` bench, which CI runs at every corner for the datasheet, reads 38.3 / 39.8 / 39.0 dB of rejection
       at 1 MHz, 38.1 / 38.7 / 38.9 dB at 3 MHz and 42.6 / 43.0 / 41.9 dB at DC at typical / slow / fast. The
       ``dco`` bench reads a pushing of 0.16 / 0.17 / 0.12 MHz per 10 mV of ``vdd_dco`` against 16.97 / 16.34 /
       15.40 on the bare ring. The ``model`` bench steps the ring in lock by 0.5, 1, 2 and 20 mV of ``vdd_dco``
       through its fitted pushing at N = 12 and 16, both ways (``doc/notes/loop-supply-step.md``), and holds
       every step at every corner: ``supply_step_held_mv`` 20. All from the clean-clone CI of 3431983
       (``runs/ci-cpu.md``).
   * - V4
     - The filter rounds the fine code with no dither, and a cycle-level model of its integer arithmetic settles
       into a limit cycle of 6.5 to 8 ps at typical and about 11 ps at slow, while the budget takes
       quantization as white (4.4 ps at typical). The bias low-pass corner (400 kHz) sits between the integral
       zero and the crossover, and the beta multiplier's core devices make 88 % of the ring's frequency noise at
       100 kHz.
     - Risks ``jitter`` at typical and slow
     - The budget adds a cycle-level run of the loop's arithmetic with its rounding, a first-order sigma-delta
       on the fine code's fraction bits, and the bias corner well below the integral zero (W5).
     - ``model.jitter_ps`` is a cycle-level run of the filter's exact arithmetic (``krinor/cycle.py``, matched
       to the RTL in Icarus by ``tests/test_cycle.py``) with the TDC's rounding and hysteresis and seeded
       device noise, at N = 12 and 16. The tracking set is now 600/1024 and 12/1024 with the fine code
       dithered in tracking (``doc/notes/loop-tracking-set.md``): 10.63, 14.85 and 10.04 ps at typical, slow
       and fast in the clean-clone CI of dced7b2, so the margin at slow is thin. With the bias corner at 30 kHz
       (W5) the model read ``jitter_bias_n12_ps`` 1.33 ps at typical against 8.03 ps before, and ``jitter_ps``
       9.10 and 14.71 ps at typical and slow (2026-12-25, ``runs/ci-cpu.md``). With the ring on its regulator
       and the TDC's flip-flops reset before each decision (X1, ``doc/notes/tdc-memory-reset.md``) it reads 8.80,
       12.11 and 6.55 ps in the clean-clone CI of 3431983, so the 10.7 ps aim is not met at slow after three
       recorded changes (``runs/jitter-sources.md``).
   * - V5
     - With band bits 3 to 5 off, the pull-up holds each bottom plate near VDD while the MIM capacitor couples
       the ring node's swing onto it, so the off switch sees about 1.6 V drain to gate every cycle (1.7 V at
       fast).
     - Reliability of nine thin-oxide switches over the life of the part
     - The off plates of bits 3 to 5 held inside the rails (W2): each plate's PMOS now ties it to its own ring
       node instead of VDD, weighted with the bit (``doc/notes/dco-band-switch-stress.md``).
     - The ``dco`` bench prints ``switch_stress_v``, the largest voltage between two terminals of any band
       switch, plate tie or fine-DAC device every cycle, and ``switch_stress_run_v`` over the whole sweep. The
       off switches of bits 3 to 5 saw 1.183, 1.129 and 1.236 V at typical, slow and fast on ``vdd_dco``, and
       the figure itself 1.265 and 1.327 V at typical and fast, from the on switches, whose plates dip below
       ground through their on-resistance (``runs/dco-plate-tie.md``). With the ring and its code buffers on
       ``vdd_ring`` and a capacitor on each of the band lines of bits 0 to 2, it reads 1.158, 1.111 and
       1.213 V, and 1.178, 1.114 and 1.229 V with code changes (schematic, the clean-clone CI of 3431983;
       ``runs/dco-regulated.md`` has the tries).
   * - V6
     - ``make deps`` ran ``pip install`` into the first ``python3`` on the path, which an externally managed
       distribution Python refuses, and ``make layout`` did not depend on it. The README said two commands
       set up the project and listed three.
     - A first command fails on a fresh machine
     - ``make deps`` makes a virtual environment in ``build/venv`` from the first ``python3`` on the path and
       installs the versions pinned in ``requirements.txt``. Every target runs its Python there, the layout is
       drawn after it, and ``make signoff`` and ``.ci/run`` put ``build/venv/bin`` first on the path for the
       bench commands. The README lists exactly two commands.
     - ``make deps build test`` on a clean clone with an empty HOME and the distribution's Python first on
       the path, and the clean-clone ``.ci/run`` of 2c44088 in the same environment (``runs/ci-cpu.md``).
   * - V7
     - The sets in ``tests/cases/logic/`` came from schematic runs made before the NOR counter was drawn, and
       the extracted counter's clock-to-output is 15 to 20 % longer.
     - Stale inputs to ``logic_bench``
     - The sets are typed in again from named runs, which each file's header names: the ring from the ``dco``
       bench on the regulated ring supply (``runs/dco-regulated.md``), the TDC from the ``model`` bench's fit with
       the reset of the TDC's flip-flops, and the divider from the clean-clone CI run of 151aec1.
     - ``logic`` bench with the three sets.
   * - V8
     - Figures disagreed across the README, some cited runs outside CI, and ``runs/loop-cpu.md`` named a
       machine path for a copied tree.
     - An integrator cannot tell which figure stands
     - Every figure from one named clean-clone CI run, or labelled as a run outside CI; the loop records name
       their tree copies by commit.
     - ``doc/datasheet.md`` is generated by ``make datasheet`` from the run folders of one ``.ci/run`` and
       names it; the README gives no figure of its own and points to it, and ``doc/registers.md`` names its
       runs outside CI with their commands. ``tests/test_datasheet.py`` shows that a figure the run did not
       print stops the datasheet instead of leaving a stale one.
   * - V9
     - The TDC's keeper is meant to be off for the first 200 ps of each sample, but in a cut-down run at fast
       ``keep`` is below mid-supply for only 105 ps and ``keepb`` never crosses it, so the flip-flops decide
       against the keeper and the TDC remembers its last code (boundaries 1.1 to 1.4 steps wide,
       ``doc/notes/tdc-hysteresis.md``).
     - Widens the limit cycle of V4 and the offset gap of V2
     - The keeper's disable taken from the offset chain ahead of ``ck``, both halves off at least 200 ps at
       every corner, aiming under 0.3 step of hysteresis.
     - The keeper's disable now starts from the ``div`` pin ahead of ``ck`` and holds both halves off past the
       decision at every corner. The ``model`` bench's TDC fit sweeps up and down and prints
       ``tdc_width_steps``: 0.45, 0.76 and 0.94 steps at typical, slow and fast, so the 0.3-step aim is not
       met and the remaining cause is open (``doc/notes/tdc-hysteresis.md``). The loop model takes the width.
   * - V10
     - The ``tdc`` bench drives ``div`` through two kit buffers with an 8 ns pulse and sweeps only upwards,
       while in the loop ``div`` comes from the counters' output stage with a two-period pulse and the phase
       comes down from late. Drive and hysteresis explain 23 of the 29 ps offset gap at fast.
     - The model's TDC offset is not the loop's
     - The bench drives ``div`` through the counters' output stage and ``ref`` through the reference path,
       sweeps both ways and prints both offsets.
     - The ``model`` bench's TDC fit and the ``tdc`` bench drive ``div`` through a copy of the counters'
       output stage and ``ref`` with the multiplexer's load, sweep both ways over the same delays and print
       both offsets (``doc/notes/tdc-offset.md``). The fits beside the loop's own offsets are in
       ``runs/loop-cpu.md``. The ``tdc`` bench itself has not been run in this form.

The fixes above were then worked through at the worst corner with short DC and transient runs of the ring and
the bias, with ideal sources on the codes, so their figures are estimates. Five of the fixes as first proposed
would have failed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 28 24 20

   * - #
     - Fix as first proposed
     - Failing case
     - Corrected fix
     - Test or run
   * - W1
     - A longer out-and-back trim ramp
     - A period of 10 overflows the 4-bit count, so the turn is never read. Widened, 10 cycles at 7 codes swing
       25 TDC steps at fast, N = 16, past the TDC's ±16, and a repeated ramp reads the same rounding.
     - A least-squares slope over every cycle of the ramp, the swing within ±12 codes at fast, N = 16, and a
       timeout.
     - The trim cases of V1.
   * - W2
     - Resistors to mid-supply on every band bit
     - Bit 0's 4.35 fF plate needs 180 to 370 kOhm, whose own capacitance in the kit's resistor (2.9 to 5.9 fF)
       grows the steps at codes 7 to 8 until ``dco_overlap`` goes negative.
     - Hold only bits 3 to 5, whose pull-ups lift the plate above VDD.
     - Bits 3 to 5 are tied to their own ring nodes; a resistor in place of each tie slowed band 0 by 15 % at
       fast in a probe. The ``dco`` bench at every corner with the stress printed is in
       ``runs/dco-plate-tie.md``.
   * - W3
     - The ring's inverter PMOS at twice the minimum length
     - At slow, band 0, fine 0 the ring falls from 1495 to about 1003 MHz, and to 869 MHz with 100 mV of
       regulator dropout, against ``dco_high`` of 1000 MHz.
     - Keep the length unless the slow schematic holds 1250 MHz with any dropout, and take the flicker saving
       from the bias.
     - The inverter PMOS keep the minimum length. On the regulated supply (1.04 V at slow) the ring first read
       1206 MHz at slow, band 0, fine 0, so the starving devices were widened
       (``doc/notes/dco-slow-top-band-regulated.md``): the ``dco`` bench reads 1288 MHz there (schematic,
       the clean-clone CI of 3431983). The ring's flicker share is in the ``model`` bench's budget
       (``jitter_ring_n16_ps``); the bench prints no share of its own.
   * - W4
     - A regulated ring supply with rejection "to a few MHz"
     - At fast, N = 12 the trimmed proportional path corrects only 0.091 MHz a TDC step, so a 3 MHz ring step
       peaks at 28.6 steps, past the TDC's range.
     - At least 28 dB from DC to a few MHz, so 20 mV moves the ring at most 1 MHz, judged at fast, N = 12.
     - ``kr_ldo`` (V3): 38.1 to 39.8 dB at 1 and 3 MHz and 41.9 to 43.0 dB at DC at every corner in the ``ldo``
       bench, and the supply-step model case of V3 holds 20 mV at every corner, N = 12 and 16 (clean-clone CI of
       3431983).
   * - W5
     - A 2 MOhm bias filter for a 40 kHz corner
     - At ff, 1.14 V, 125 C leakage drops 14.5 and 21.8 mV across the resistors, about 18 MHz of ring frequency
       that settles with a 4 us tail through band search, and lock takes about 29 to 31 us against 25.
     - The corner set by capacitance where leakage matters, the leakage on the filter nodes cut, and the wait
       sized from that crossing.
     - ``benches/dco_drift.sp`` at every corner puts the ring within one fine step 596 to 772 ns after enable,
       inside the bias settle of 96 cycles, and ``benches/bias_leak.sp`` gives the drops at five corners
       (``runs/ring-drift.md``, ``bias-filter-settling.md``). ``lock_time`` in the model reads 16.86, 18.73 and
       18.99 us at typical, slow and fast, and the ``loop`` bench with the new bias met every row at every corner
       (``model_error_pct`` 17.66, 17.03 and 7.09 %), in the clean-clone CI of 3431983.


Fourth review, after the flow, the faults, the trim and the model's own fits
----------------------------------------------------------------------------

Three reviewers read the landed tree side by side: the TDC and the changed circuits, with the ``tdc`` bench run
at typical and fast in its new form; the logic, the cycle-level model and the flow, with the routed database
timed again; and a scratch copy of the logic bench with held-out cases. The set-up was tried on a clean clone
with an empty HOME, and ``make loop`` ran the whole transistor loop from reset at typical to its end. Rows whose
fix is still to be built say so, and stand open until their runs exist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - An undecided TDC flip-flop keeps its last value: the ``tdc`` bench reads boundary widths of 0.66 step at
       typical and 0.57 at fast, because ``x`` drifts from the old level while the keeper is off and the
       keeper's stack nodes, still driven by the old ``q``, restore it.
     - Widens the limit cycle behind the jitter row
     - Pull ``x`` high inside the keeper-off window before ``ck``, re-centre the line and keep the settling
       inside the capture's budget. Still to be built.
     - The ``tdc`` bench and the model's TDC fit print the width at every corner, under 0.3 step.
   * - X2
     - The TDC fit drives a 5 ns period and 26.5 ps steps and reads other widths than the bench, and the model
       refuses a negative width, which a memoryless TDC can give.
     - The model's hysteresis is not the circuit's
     - Drive the fit as the loop does (16 ns, q read where the logic reads it, half-step spacing) and count a
       width inside the fit's resolution as zero. Still to be built.
     - Fit and bench widths side by side at one corner, and a test with a negative width.
   * - X3
     - Band search measures the band step 23% long at N = 12, fast (5 to 7 counts over 128 cycles), so the
       first band step in lock with the ring drifting drops lock.
     - Every band boundary crossed at low N interrupts the clock
     - Count the step over 512 cycles or more where the counts are small, and correct it from where the
       integral settles after each step. Still to be built.
     - ``drift_lock`` at N = 12 and 16 at every set.
   * - X4
     - In PRESET mode the band step stays at its default of 80 codes, so every band step in lock drops lock.
     - A PRESET start cannot track temperature
     - Measure the step once before lock in PRESET mode. Still to be built.
     - A PRESET drift case at every set.
   * - X5
     - The reference-to-``div`` crossing is bounded at half a reference period, but ``div`` is high for two ck
       periods only.
     - Sign-off accepts a route that could raise a false reference loss
     - Constrain ``div`` with its real waveform. Still to be built.
     - The flow's slack on those paths at slow.
   * - X6
     - The jitter row is taken at one centre fraction of the fine code, and the logic bench's limit cycle is up
       to 2.5 times the cycle model's at the same centre.
     - 1% margin at slow
     - Take the worst over at least 16 centre fractions, and find the difference between the two models.
       Still to be built.
     - ``jitter_ps`` as that worst, with the spread printed.
   * - X7
     - Two testbenches abort under Icarus 12 on ``fork ... join_any; disable fork``.
     - A newcomer's ``make test`` fails
     - Write them without that construct, or check the version. Still to be built.
     - ``make test`` under each Icarus.
   * - X8
     - In ``make loop`` the ring stepped by 1.23 MHz at the hand-over to the spine and by 0.41 MHz when the NOR
       counter was enabled, and the divider edge ran 118 to 129 ps early to the end of the run.
     - 86% of the 150 ps hold limit at typical
     - Keep the ring's load the same whatever the multiplexer selects, measure the pull in a block bench and
       give the settling run's fitted ring those steps. Still to be built.
     - The pull printed by a block bench at every corner, and the whole loop's hold error in
       ``runs/loop-cpu.md``.

Review of the fractional mode
-----------------------------

The fractional mode is later work, and its plan was reviewed before any design work. The rows below are the
faults found in the plan as first written and in its first fixes. None of the mode is built, so each is covered
by a row still to be locked with the work that builds it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 32 24

   * - #
     - Failing case
     - Fix in the plan
     - Test or run
   * - Z1
     - G cannot be learned near an integer word: at fast, 12 + 1/1024 the residue is nearly a ramp and the
       uncancelled sawtooth gives -11 dBc.
     - Calibrate at a word 1/16 further away and slew; in lock update G after a wrap.
     - ``frac_lock_time`` at 12 + 1/1024 and 15 + 1023/1024, every corner.
   * - Z2
     - A canceller held to 1% uses up the spur and jitter rows, and the line's DNL repeats along it.
     - G held within its budget with at least 8 fraction bits, nonlinearity and phase offsets learned.
     - ``frac_spur`` and ``frac_jitter`` by term in the model.
   * - Z3
     - The NOR check freezes M and S, and the NOR window tests N alone.
     - The modulator drives M and S through the check and NOR mode; eligibility needs N and N + 1.
     - The ``divider`` bench alternating (3,3) and (4,0); a logic case at 13.5.
   * - Z4
     - A 128-tap line breaks the capture's timing and takes CI past its limit.
     - Retime ``div`` on the ring edge the residue selects, with 48 taps.
     - The flow's setup row; ``runs/ci-cpu.md``.
   * - Z5
     - FRAC has no address, and a frequency move goes through the bypass.
     - ``addr`` widens to 4 bits, FRAC is double-buffered, N.f is slewed in lock.
     - ``frac_slew`` at every corner.
   * - Z6
     - Retiming on the selected ring edge lets fallback and NOR mode take different edges.
     - Two retiming ranks, each phase with at least half a period less clock-to-q of margin.
     - The ``divider`` bench prints each phase's margin.
   * - Z7
     - Changing M, S and the phase select on the same edge misaligns them by one edge.
     - Hold the select one more cycle.
     - ``frac_jitter`` at 13.5 and near 12.
   * - Z8
     - The residue left after phase selection also creeps near every multiple of 1/6.
     - Calibrate 1/16 away from the nearest multiple of 1/6 and drop unexcited columns.
     - ``frac_lock_time`` at 13.5 + 1/1024.
   * - Z9
     - Holding G to 0.3% takes past the lock time, while 1.5% suffices after phase selection.
     - G to 1.5%, scaled with N.f on every slew.
     - ``frac_lock_time`` and ``frac_spur``.
   * - Z10
     - Subtracting the correction before the filter breaks the capture's half-cycle path.
     - Fold the correction, known a cycle early, into the filter's register-only base.
     - The flow's setup row and the cycle model's bit-exact test.
