MAPID design review
===================

The plan was reviewed twice before design work, by reading and hand computation; nothing was simulated in
either round. Each finding below has a failing case, a fix in the plan or the design, and the test or run that
covers it. The state of each test is tracked in ``docs/review.md``; what is not built stands in
``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - After trim the loop peaks 3.0 dB at the fast cold corner; the trim sees K_VCO only, and an NMOS V-I input
       leaves K_VCO near zero below 0.55 V.
     - high
     - Pump unit current k·VDD/R with the filter's resistor type; ζ 0.80 and ω_n 2π·0.95 MHz at tt; LVT or
       level-shifted V-I input; trim on the slope that brackets the target.
     - rows bandwidth_low, bandwidth_high, peaking
   * - DR-2
     - A comparator strobed at the reference edge reads the filtered error at 0.1 to 3.9 times its mean, so the
       boost toggles in lock.
     - high
     - Strobe about T/4 after the reference rises, retime on the inverted reference; forced boost at the
       acquisition events.
     - controller bench (sample-to-mean ratio); row boost_off_in_lock
   * - DR-3
     - Windows of 0.25 and 0.5 ns are as small as the controller's offsets, so the boost sticks on.
     - medium
     - Windows 0.75 to 2 ns, offset at most 0.2 ns, a preamp, offsets from a fixed-seed mismatch run.
     - controller mismatch samples
   * - DR-4
     - Controller current while the logic counts moves the forced vctrl by up to 0.25 V.
     - high
     - Boost held low and the OTA filter held at vcm while counting.
     - cocotb case
   * - DR-5
     - A count target of N·W and a trim with an N term count N twice.
     - high
     - Target W; pump code from I_0·Δc_0/Δc with no N term.
     - cocotb case; ``tests/unit/test_presets.py``
   * - DR-6
     - Counts at VC_MID alone refuse reachable range ends.
     - medium
     - End bands counted at VC_HI or VC_LO.
     - cocotb case
   * - DR-7
     - The bank's range cannot absorb the layout factor, and an unbounded ring outruns the prescaler.
     - high
     - Expected layout load on the ring nodes, top step at most 25 %, a V-I current ceiling, divider to the
       bound plus 10 %.
     - vco bench (bounded maximum); divider bench
   * - DR-8
     - A lost reference discharges vctrl while lock still reads 1.
     - medium
     - Reference monitor in the FBCLK domain.
     - cocotb case
   * - DR-9
     - An NDIV change that lands on the counter's reload divides by 31 once.
     - medium
     - P and S change on the falling reference edge and are taken at the counter's own reload.
     - divider bench (code change at every instant)
   * - DR-10
     - The lock detector cannot see errors below N·f_ref/32.
     - medium
     - Lock also needs comp_hi low for 64 cycles and vctrl inside the window.
     - cocotb case
   * - DR-11
     - The controller's dumped current overloads the pump's amplifier.
     - high
     - The controller dumps into its own follower.
     - controller bench (dump error)
   * - DR-12
     - A fixed controller gain with a trimmed pump leaves the boosted loop overdamped at the slow corner.
     - medium
     - Controller currents copied from the trimmed pump current.
     - row lock_time
   * - DR-13
     - The lock-time budget leaves out the step of vctrl when the boost is removed.
     - medium
     - Boost held 16 cycles after each acquisition event, default window 1 ns, the model carries the step.
     - rows lock_time and model_overshoot_agreement
   * - DR-14
     - The transistor loop bench exceeds the CI budget.
     - medium
     - One-thread runs side by side, lengths by cycle counts, faults aimed at short benches.
     - CI wall time in the README
   * - DR-15
     - The ring's jitter was budgeted at the nominal loop, not the worst.
     - medium
     - Ring budgeted at the worst loop corner, flicker corner at most 3 MHz, filtered base mirror.
     - row jitter

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - Two middle bands of 808 and 1002 MHz at VC_MID, the lower ending at 891 MHz: for 900 MHz the search picks
       the lower band by distance at VC_MID, the loop pins vctrl above VC_HI, and the search repeats forever.
     - high
     - Every chosen band is counted again at the preset on the target's side, and the neighbour is taken when
       the target lies beyond it.
     - ``tests/unit/test_presets.py`` (reach); the loop bench's preset search; cocotb at every N (planned)
   * - R2-2
     - At the slow corner the lock point sits 28 mV below VC_HI; a normal 13 % overshoot holds vctrl above VC_HI
       for about ten cycles, restarts the search, and lock is never asserted.
     - high
     - Restart only after vc_low or vc_high has persisted 128 cycles; vcmon thresholds outside the search
       presets by more than the comparator offset.
     - cocotb case and a model run at the slow corner (planned)
   * - R2-3
     - The window was fixed at 0.40 to 1.30 V for the benches while the ladder scales with VDD: at 1.71 V the
       real VC_HI is 1.235 V, 24 MHz lower on the top band, so N = 22 finds no band.
     - high
     - The window is the ladder's simulated taps at each corner's supply, in every bench and the model.
     - loop bench counts through the real ladder and ``vcforce``; vco bench
   * - R2-4
     - Locked at N = 14, a write of N = 15 leaves lock asserted through the transient, since no loss condition
       occurs.
     - medium
     - Lock is cleared and requalified on every accepted NDIV write, relock or loop opening, without the
       lost-lock sticky bit.
     - cocotb check of lock after a one-step change (planned)
