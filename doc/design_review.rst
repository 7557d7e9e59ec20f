MAPID design review
===================

The plan was reviewed three times before the work it governs (first round, second round, revised plan), by reading
and hand computation, with nothing simulated; the third round reviewed the runs of the built loop (the benches and
CI runs that each finding names). Each finding below has a failing case, a fix in the plan or the design, and the
test or run that covers it with its state. *Built* names the command that runs the test; *planned* names the part
that it waits for. What is not met or not built stands in ``signoff/pending``. ``signoff sim signoff/mapid.toml
BENCH --corner C`` runs one bench at one corner; ``signoff run signoff/mapid.toml`` runs every bench at the four
corners.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - DR-1
     - After trim the loop peaks 3.0 dB at the fast cold corner; the trim sees K_VCO only, and an NMOS V-I input
       leaves K_VCO near zero below 0.55 V.
     - high
     - Pump unit current k·VDD/R with the filter's resistor type; ζ 0.80 and ω_n 2π·0.95 MHz at tt; LVT or
       level-shifted V-I input; trim on the slope that brackets the target.
     - Built: rows bandwidth_low, bandwidth_high and peaking (bench ``model``); the ratiometric ``iref``
       (bench ``bias``, row bias_iref_ratio); the LVT input (bench ``vco``, ``kvco_slope_ratio_pct``).
       Missed in the CI run of 76aeaad: bandwidth_high at ff_cold, N = 14 (3.06 MHz) and at tt, N = 19 (2.81 MHz). bias_iref_ratio, missed
       there at ff_hot (3.5 %), is met since the amplifier regulates at VDD/3 (0.22 %, bias bench).
   * - DR-2
     - A comparator strobed at the reference edge reads the filtered error at 0.1 to 3.9 times its mean, so the
       boost toggles in lock.
     - high
     - Strobe about T/4 after the reference rises, retime on the inverted reference; forced boost at the
       acquisition events.
     - Built: bench ``controller``, rows on the sample-to-mean ratio of both signs; row boost_off_in_lock
       (bench ``loop``).
   * - DR-3
     - Windows of 0.25 and 0.5 ns are as small as the controller's offsets, so the boost sticks on.
     - medium
     - Windows 0.75 to 2 ns, offset at most 0.2 ns, a preamp, offsets from a fixed-seed mismatch run.
     - Built: bench ``controller_lock``, row controller_lock_mismatch (fixed-seed samples at ±120 ps, comp_hi
       low in each). Missed after three recorded attempts: comp_hi reads high in nine of ten seeds (ctrl_pd's
       offset under mismatch, about 23 mV rms at vpd against a 17 mV window); comparing vf with vfr is planned.
   * - DR-4
     - Controller current while the logic counts moves the forced vctrl by up to 0.25 V.
     - high
     - Boost held low and the OTA filter held at vcm while counting.
     - Built: bench ``logic``, cases boost_low_counting and boost_low_counting_loop.
   * - DR-5
     - A count target of N·W and a trim with an N term count N twice.
     - high
     - Target W; pump code from I_0·Δc_0/Δc with no N term.
     - Built: bench ``logic``, cases count_target, trim_code and trim_code_loop.
   * - DR-6
     - Counts at VC_MID alone refuse reachable range ends.
     - medium
     - End bands counted at VC_HI or VC_LO.
     - Built: bench ``logic``, case band_search with the band tables of the four corners, N = 14 to 22.
   * - DR-7
     - The bank's range cannot absorb the layout factor, and an unbounded ring outruns the prescaler.
     - high
     - Expected layout load on the ring nodes, top step at most 25 %, a V-I current ceiling, divider to the
       bound plus 10 %.
     - Built: bench ``vco`` (``fbound_mhz``); bench ``divider`` at the bound it measures plus 10 %, with its row.
   * - DR-8
     - A lost reference discharges vctrl while lock still reads 1.
     - medium
     - Reference monitor in the FBCLK domain.
     - Built: bench ``logic``, case reference_loss.
   * - DR-9
     - An NDIV change that lands on the counter's reload divides by 31 once.
     - medium
     - P and S change on the falling reference edge and are taken at the counter's own reload.
     - Built: bench ``divider``, row divider_mixed_loads; the logic moves P and S on the falling edge
       (bench ``logic``, case one_step_relock).
   * - DR-10
     - The lock detector cannot see errors below N·f_ref/32.
     - medium
     - Lock also needs comp_hi low for 64 cycles and vctrl inside the window.
     - Built: bench ``logic``, case forced_band_off_target.
   * - DR-11
     - The controller's dumped current overloads the pump's amplifier.
     - high
     - The controller dumps into its own follower.
     - Built: bench ``dump``, row pump_dump_error.
   * - DR-12
     - A fixed controller gain with a trimmed pump leaves the boosted loop overdamped at the slow corner.
     - medium
     - Controller currents copied from the trimmed pump current.
     - Built: row lock_time (bench ``model``) at the four corners.
   * - DR-13
     - The lock-time budget leaves out the step of vctrl when the boost is removed.
     - medium
     - Boost held 16 cycles after each acquisition event, default window 1 ns, the model carries the step.
     - Built: rows lock_time and lock_speedup (bench ``model``), row model_overshoot_agreement (bench
       ``loop``); R shunted to 0.6 R while boost is on (``lf``) and the V/I at 1.4 times its gain, so the boosted
       loop's damping stays near the plain loop's. lock_time is met (1.06 µs at ff_hot, model), the transistor
       lock from presets takes 0.673 to 0.813 µs; lock_speedup (0.86 to 1.63) and the agreement rows are missed
       (figures in the README).
   * - DR-14
     - The transistor loop bench exceeds the CI budget.
     - medium
     - One-thread runs side by side, lengths by cycle counts, faults aimed at short benches.
     - Built: ``.ci/run`` prints its wall time; the README gives the measured time.
   * - DR-15
     - The ring's jitter was budgeted at the nominal loop, not the worst.
     - medium
     - Ring budgeted at the worst loop corner, flicker corner at most 3 MHz, filtered base mirror.
     - Planned: the noise bench (row jitter).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R2-1
     - Two middle bands of 808 and 1002 MHz at VC_MID, the lower ending at 891 MHz: for 900 MHz the search picks
       the lower band by distance at VC_MID, the loop pins vctrl above VC_HI, and the search repeats forever.
     - high
     - Every chosen band is counted again at the preset on the target's side, and the neighbour is taken when
       the target lies beyond it.
     - Built: bench ``logic``, case reach_neighbour.
   * - R2-2
     - At the slow corner the lock point sits 28 mV below VC_HI; a normal 13 % overshoot holds vctrl above VC_HI
       for about ten cycles, restarts the search, and lock is never asserted.
     - high
     - Restart only after vc_low or vc_high has persisted 128 cycles; vcmon thresholds outside the search
       presets by more than the comparator offset.
     - Built: bench ``logic``, cases overshoot_scripted and overshoot_closed_loop; bench ``bias``, row on the
       vcmon thresholds' distance outside the taps.
   * - R2-3
     - The window was fixed at 0.40 to 1.30 V for the benches while the ladder scales with VDD: at 1.71 V the
       real VC_HI is 1.235 V, 24 MHz lower on the top band, so N = 22 finds no band.
     - high
     - The window is the ladder's simulated taps at each corner's supply, in every bench and the model.
     - Built: benches ``vco``, ``model`` and ``loop`` take the ladder's simulated taps; the loop forces its
       presets through the transistor ladder and ``vcforce``.
   * - R2-4
     - Locked at N = 14, a write of N = 15 leaves lock asserted through the transient, since no loss condition
       occurs.
     - medium
     - Lock is cleared and requalified on every accepted NDIV write, relock or loop opening, without the
       lost-lock sticky bit.
     - Built: bench ``logic``, case one_step_relock.

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - RV-1
     - The frequency step of the agreement has no defined size: a lock from preset codes starts a few MHz to
       ±50 MHz off, so its overshoot is mostly the hand-over bump.
     - high
     - The frequency step is the lock_time row's event: a one-step N change within the band, its NDIV write
       forcing boost on, from the settled in-lock state; overshoot in % of the step.
     - Built: bench ``loop``, run ``nstep`` (N 22 to 21), rows model_settling_agreement (met, at most
       11.8 % at ss_hot) and model_overshoot_agreement (met, at most 15.7 % at ff_hot), CI run of commit
       c5525cd.
   * - RV-2
     - A 1 ns phase step engages boost for one sign only at tt (window +1.19/−0.88 ns), and a model with its own
       FSM or seeded offsets takes another path than the transistors.
     - high
     - Phase step at most half the smaller measured window edge (plain loop), boost_on_cycles counted before the
       steps; the model uses the corner's measured thresholds and takes boost_en, hold and codes from the
       SystemVerilog.
     - Built: bench ``loop``, run ``inlock`` (the step is half the smaller measured edge; the bench fails if
       either loop turns boost on after it); the model has no FSM of its own (``model/cosim.py``).
   * - RV-3
     - The trim taken at fixed taps misses the slope where the loop locks: 3.27 dB of peaking at ff_cold, N = 14.
     - high
     - Count on the two neighbouring presets that bracket the target, trim window 2^12; the model takes K_VCO
       and I_CP at each N's lock voltage.
     - Built: rows bandwidth_low, bandwidth_high and peaking over N = 14 to 22 (bench ``model``); bench
       ``logic``, cases trim_code, trim_code_loop and trim_pairs. The bracketing pair of the end presets spans
       the gain's bend, so the trim takes the pair nearest the lock point (``doc/logic.md``): bandwidth 2.07 to
       2.53 MHz at the four corners (model bench, 2026-12-23).
   * - RV-4
     - The extraction arrives after bands and trim are set: the slow corner's top at 1191 MHz leaves 8 %.
     - high
     - The V-I repair raises the slow corner's top to at least 15 % over 1100 MHz on the schematic with stated
       wire loads; the drawn ring re-centres the bank and moves bank_step_wide to the layout script.
     - Built: row range_high on the extracted ring (1189.9 MHz at ss_hot, vco bench, 2026-12-23; 8 % over
       1100 MHz, short of the 15 % wanted: pending ``vco_range_high_margin``), ring_range_high (1189.5 MHz, ring
       bench), the faults bank_step_wide and bank_top_step_wide in the layout script (bench ``vco``) and
       bank_strap_open (LVS). The V-I attempt of 2026-12-23 (``doc/failures.md``) reached 1269.1 MHz only by
       letting bank_step_wide pass, so the repair stays open.
   * - RV-5
     - The CI budget does not close: the long loop runs fill 8 cores for about 45 minutes and each bench
       measures the blocks again.
     - medium
     - Block measurements at most 3 minutes a corner; the settled start pays for the steps; the extracted
       ring's speed measured before it enters CI; the README gives each long bench's share.
     - Built: ``.ci/run`` prints its wall time and core-minutes; the README gives them; the started-in-lock
       run is simulated once and the N step continues its state (``wrnodev``). Missed at first: 85 minutes on 8
       cores in the CI run of commit c5525cd, over the 75-minute budget; met after R3-4.

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R3-1
     - Boost runs in lock on most parts: about 23 mV rms of offset at ``vpd`` against a 17 mV window puts comp_hi
       high at ±120 ps in 9 of 10 seeds, and ``boost_fsm`` turns boost on at every rise of comp_hi.
     - high
     - Cancel the window path's offset (auto-zero while the OTA filter is held at vcm, or a window-offset code
       found by the logic) instead of sizing it.
     - Open: a window-offset code found by the logic met the row at tt and ff_hot on branch hd, but its search is
       held back by the comparator preamp's 40 to 70 ns settling and costs the lock bench 31.5 core-minutes a
       corner; not merged (``doc/failures.md``); row controller_lock_mismatch stays in ``signoff/pending``.
   * - R3-2
     - Boost slows an N step: the V/I's idle current follows vctrl (+0.09 to −0.08 I_CP over the window), so
       lock_speedup reads 0.84 (tt) to 1.16; a flat idle current gives 1.57 to 1.63 at tt in the model.
     - high
     - Null the V/I's net current at zero input over the window (a replica held at vctrl, as in the pump).
     - Open: a replica-held sink reads at most 0.48 % of I_CP at the four corners in decks of ``ctrl_vi`` alone,
       not yet in the schematic (``doc/failures.md``); row vi_idle_max_pct comes with it; lock_speedup stays pending.
   * - R3-3
     - Window and boost gain fall at ff_hot: ctrl_pd's gain is 32 % low there (window 1.47 and 1.50 ns); a
       tracking ctrl_pd limit-cycled the boosted loop through its larger clipping current.
     - medium
     - Gains by resistor ratio, with the V/I's bound and the clipping level unchanged.
     - Open: the loss is in the input pairs (gm·R_S/2 near 1.2); wider inputs read 0.895/0.923 ns at ff_hot and
       0.793/0.810 ns at tt on the controller bench's deck, R_L not re-centred (``doc/failures.md``); rows
       window_edge_pos and window_edge_neg stay pending.
   * - R3-4
     - CI passes or fails by machine speed: the loop bench ran past its 90 minutes at all four corners (113 min,
       574 core-minutes, SIGNOFF FAIL on a clean clone of 8d20ba8); the same circuit took 85 minutes elsewhere.
     - high
     - Run lengths from what each row needs (the lock run ends once lock holds, the phase step continues the
       started-in-lock run, each step lasts the model's settling over 0.8 and two cycles and goes on to twice
       the model's settling only while it has not settled), the runs driven through ngspice's pipe with only the rows' vectors saved, 32 res_xhigh_po made res_high_po, the drawn
       ring's extraction in place of the schematic ring (instructions a cycle −10 %), and the trimmed block
       benches.
     - Built: ``benches/loop.py``; the clean-clone CI run of commit 0e31f9b took 50 minutes on 8 cores and 370
       core-minutes (``.ci/run``); the clean-clone CI runs of 1fa693c and 84f4a86 took 55 and 58 minutes and 380
       and 413 core-minutes, the loop bench at most 45.8 of its 90 minutes, the noise bench 6.1 to 7.9 of its 10
       (over two thirds). Met: with the noise bench's block decks side by side (the oscillator's bands two to a
       deck) and the lock point from a secant of two runs, the clean-clone CI run of 945736f took 50 minutes and
       372 core-minutes, the loop bench at most 39.0 of its 90 minutes and the noise bench at most 5.2 of its 10.
   * - R3-5
     - Port tables gave the pump law unconditionally; lock rows read as the chip's close.
     - low
     - Law stated at nominal res_high_po; lock rows say their runs close from VC_MID.
     - Built: the generator's note, tested in ``tests/unit/test_datasheet.py``; no bench run.
