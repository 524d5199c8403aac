.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case
and the plan was changed for it. The figures in the failing cases are the
review's own hand calculations from the kit's device models, not runs of this
project. The last column names the test or run of
this project that covers the finding. A second set of cases, found later by
reading the plan and the specification, follows as S1 to S4. R11 to R15 come
from the review of the drawn core, and D1 to D5 are findings of that work
which changed the architecture. H1 to H4 come from runs of the landed design
on cases its own benches did not hold (the worst code history, mismatch of
the whole loop, a wider PA), and R16 to R20 from the review of the plan that
answered them. C1 collects datasheet statements found wider than the
circuit. The figures in D1 to D5 come from runs of this
project, and the design note on each names its bench, its corner and whether
the OTA and the storage array were extracted.

The table below lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Offset at 200 mV, ss, 1.62 V, -40 C: a 16 um2 lvt pair gives 3.9 mV,
       about 26 of 40 seeds inside 2 deg.
     - serious
     - Input pair of 1000 um2 each, sinks and sources sized for mismatch.
     - Row offset, 40 seeds at the slow corner on the OTA schematic.
   * - R2
     - With a fixed I cell the range is bounded by gain times swing, 47.7 deg
       at typical and about 40 deg at fast.
     - serious
     - Range set by the Q to I current ratio of 1.4 through matched mirrors,
       full steering within 0.2 V of VREF.
     - Rows shifter_range and shifter_amplitude at every corner.
   * - R3
     - A 0.20 V output floor needs weak-inversion sinks that break the offset
       row, while sinks sized for offset leave the floor near VREF.
     - serious
     - Write window 0.30 V to 0.75 V with VREF at 0.525 V.
     - Rows window_low and window_high (window bench at the slow corner),
       and shifter_range over the same window.
   * - R4
     - Timing the step to the absolute residual never enters the 1 deg band
       when the static error is 1.2 deg.
     - serious
     - Settling and overshoot taken against the final value, the mean of
       the last 100 ns of a 1.2 us record; a miss prints more than 600 ns.
     - Rows lock_time, lock_overshoot and loop_stability; the step tests of
       the measurement library.
   * - R5
     - Three whole-circuit benches at three corners and the fault reruns
       exceed the CI time.
     - serious
     - Codes locked from 7 down, the step bench runs the preset and code 7
       only, sine LO and REF, faults aimed at the shifter rows.
     - CPU time of each bench in the README; the time of the CI run.
   * - R6
     - At ss, 1.62 V, -40 C a 0.9 V LO bias pulls the Q-cell mirrors to
       0.0 V to 0.2 V at the LO crossings.
     - serious
     - LO bias near 1.15 V, shifter common mode near 1.29 V, lvt CML pair.
     - The shifter bench prints tail_margin_mv, the smallest tail margin at
       the LO crossings.
   * - R7
     - At 0.45 V common mode a pfet_01v8 input leaves no tail headroom.
     - moderate
     - VCM 0.40 V and a pfet_01v8_lvt input pair.
     - Row offset and residual_full at the slow corner.
   * - R8
     - A start-up figure taken from 90% of a 10 us ramp can be negative, or
       follow the ramp.
     - moderate
     - Larger of a 50 ns ramp and the end of a 100 us ramp, 0 when already
       in band.
     - Row bias_startup at every corner and the bias check of each bench.
   * - R9
     - OTA enabled across a select change shares about 50 mV, near 14 deg,
       into the next entry.
     - moderate
     - OTA_EN low in every break and settle cycle.
     - Icarus testbench of the sequencer; revisit windows of the loop
       bench; row enable_charge.
   * - R10
     - Code 3 sat at 200 mV; revisit read late; switch resistance; model
       terms; route estimates.
     - minor
     - Code picked from the measured feedback; a window before OTA_EN
       rises; switch of 10/0.5; route estimates kept at the top level.
     - Loop bench (low_code, held windows); droop bench; the model is not
       built yet and is listed as pending.
   * - S1
     - A bias that never starts carries only leakage, which is also its
       final value, so the start-up figure reads 0 us.
     - serious
     - The current is timed against the healthy operating point at full
       supply of the same corner; a ramp that never reaches it fails.
     - Row bias_startup; time_to_band tests of the measurement library.
   * - S2
     - Droop converted at a window end, where the shifter slope is nearly
       zero, reads almost 0 deg.
     - serious
     - The drift is converted by the largest slope anywhere in the write
       window, simulated in the same bench.
     - Row hold_droop (droop bench).
   * - S3
     - Code changes every three clocks average the stored corrections
       through the bus charge sharing.
     - serious
     - A new CODE_IN is taken only after OTA_EN has been high for
       MIN_REFRESH_CYCLES (15).
     - Icarus testbench (CODE_IN changing every clock); loop bench, whose
       codes 3 and 7 alternate every three clocks before they are judged.
   * - S4
     - The step rows pass when the loop stops short of lock, because the
       phase is steady there.
     - serious
     - Both step figures fail unless the final phase is within 1 deg of the
       locked phase before the step.
     - Rows lock_time, lock_overshoot and step_return; the step tests of the
       measurement library.
   * - R11
     - The offset bench wired the OTA inputs opposite to the core, so it
       added the OTA offset to the detector's with the wrong sign.
     - serious
     - The bench instantiates the detector and OTA as the core does. Rerun,
       it gave 37 of 40 seeds (D1).
     - Row offset, 40 seeds at the slow corner, in the loop's and the OTA's
       configurations.
   * - R12
     - The extracted OTA draws every device anew, so a count of 38 of 40
       seeds can turn red after any layout edit.
     - serious
     - Margin held on the signed null, its mean within 0.5 deg and its sigma
       at most 0.6 deg.
     - Rows offset_null_mean and offset_null_sigma, 40 seeds at the slow
       corner, in the loop's and the OTA's configurations.
   * - R13
     - A model with no dynamics passes a record whose lock transient is only
       2 deg.
     - serious
     - The agreement record starts 15 deg from lock and judges a held window
       between entries 15 deg apart.
     - Row model_agreement; the model is not built yet and is listed as
       pending.
   * - R14
     - A broken centroid fails no check, a missing contact fails only on a
       single-contact net, and a fault on an unlabelled net crashes its bench.
     - serious
     - The layout fault is a dummy gate drawn onto its neighbour's net, and
       every port and ENTRY0 to ENTRY7 are labelled on metal in the top cell.
       No check covers the OTA's common centroid.
     - Fault array_dummy_gate (LVS of the storage array).
   * - R15
     - A resistor in series with the OTA output adds no zero, and a zero
       inside the array forces a redraw.
     - moderate
     - The loop-filter resistor sits in the top level between the OTA and
       shifter node and the array's CTRL port (D2).
     - Rows lock_overshoot and loop_stability.
   * - D1
     - With the bench rewired, the slow corner gave 37 of 40 seeds. The
       input degeneration held Gm near 19 uS while the folding sinks' gm was
       near 101 uS, so their mismatch reached the input five times over.
     - serious
     - Degeneration removed, sinks doubled to 135 um2, OTA bias lowered to
       0.75. The spread is set by the OTA (0.39 deg) more than by the
       detector (0.17 deg).
     - Rows offset, offset_null_mean and offset_null_sigma.
   * - D2
     - Without degeneration the loop crossed over near the detector's hold
       pole, and a 15 kOhm filter held a limit cycle at 13 MHz.
     - serious
     - 8 kOhm loop-filter resistor with the OTA bias at 0.75.
     - Rows lock_overshoot and loop_stability at every corner.
   * - D3
     - The bench PA's limiter switched within 12 ps, so the phase read at FB
       wobbled by about 2.5 deg peak to peak with the beat of the time grid.
     - serious
     - The bench limiter's knee widened to 100 mV.
     - Rows lock_time and step_return (a wobble keeps the step out of its
       1 deg band).
   * - D4
     - Any XSPICE instance made ngspice reject about 30% of its time points,
       so the loop bench cost about 30 CPU minutes a corner.
     - serious
     - The loop bench runs with reltol 2e-3, chgtol 1e-13 and a 30 ps step
       limit (within 0.033 deg of a 20 ps run), its record ends at 6.2 us,
       and the step bench drives its selects from sources.
     - CPU time of each bench in the README.
   * - D5
     - At the fast transistor and cold crossing the detector's own null
       reaches -0.76 deg, because the switch conductance is highest there.
     - minor
     - None yet. A 4 pF hold capacitance brought it to -0.54 deg but raised
       the step overshoot at the slow corner from 12% to 17%.
     - The crossed-corner table and its pending row.

   * - H1
     - Code 7 revisited straight after code 0 (20 deg apart on the bench PA)
       holds +1.69 deg at slow and +1.91 deg at fast before OTA_EN rises,
       against 0.73 deg after code 3, because the bus side and CTRL share
       8% to 9% of the difference into the entry.
     - serious
     - The bus is precharged to the new entry by a follower in the break,
       the loop bench revisits code 7 straight after code 0, and a history
       bench on a PA with 40 deg between codes 0 and 7 revisits codes 3 and
       7 straight after code 0.
     - Rows function, residual_full and residual_low on the new revisit,
       and history_max at every corner.
   * - H2
     - Four mismatch seeds of the whole loop at slow give a worst held
       window of 1.76 deg on average with a sigma near 0.5 deg, so the mean
       plus three sigma is about 3.3 deg.
     - serious
     - The precharge removes code 0's share of its null from the next code.
     - Row history_mismatch (two seeds at slow in CI) and the 40-seed record
       of the history bench in the datasheet.
   * - H3
     - The model reused falling-edge charges with the opposite sign on rising
       edges, and its single held point hid the difference.
     - serious
     - Select, preset and enable charges fitted from rising and falling
       edges apart, off conductance held at zero or above, and a second held
       point of the opposite sign in the agreement record.
     - Row model_agreement at every corner.
   * - H4
     - Nothing bounded the time between visits of an entry, which drifts
       3.1 deg to 4.4 deg in 1 ms at the fast corner.
     - moderate
     - The sequencer raises STALE past MAX_AGE_CYCLES, set from the droop
       bench (see C1).
     - STALE checks in the Icarus testbench and in the sequencer bench
       around the model (row sequencer_bench).
   * - R16
     - A bus precharged while CODE still holds the old code puts the whole
       code difference, up to 40 deg, on the phase for the precharge.
     - serious
     - CODE moves on the first precharge cycle.
     - The order checks of the Icarus testbench and the sequencer bench, and
       row history_settle.
   * - R17
     - The first held-window budget equalled its row and left no droop line.
     - serious
     - Budget per corner with the fitted null and a droop line of 0.15 deg
       at fast, history_max at 1.5 deg.
     - Row history_max at every corner.
   * - R18
     - A sense line along the row keeps the last sensed entry and shares
       about 21 fF of it into the next.
     - serious
     - The sense switches sit at the follower's input, whose pair has its
       own well on the tail, so the sense node holds only drains and gate
       overlap.
     - Row history_max on the wide PA. The sense node's extracted value
       waits for the follower's layout and is listed as pending.
   * - R19
     - A history bench that calibrates all codes at three corners with
       three seeds and new leaf configurations would take CI past its limit
       on a 2-core machine.
     - serious
     - The history bench locks and revisits only codes 0, 3 and 7, two
       seeds run in CI and 40 in a make target. The model bench stays whole,
       because both locked model rows take their figures from one bench
       name, which the model fault reruns (design note on the model bench
       split).
     - CPU time of CI against the run before this work, in the README.
   * - R20
     - A core configuration fails LVS on the ideal route estimates.
     - serious
     - The route estimates leave the core for a wrapper on the bench side
       when the core is assembled.
     - Not built yet. The core assembly is listed as pending.
   * - C1
     - Datasheet too wide: shifter lag at sf, 1.62 V, -40 C; codes under
       200 mV at slow; droop taken with the sense node at the bus, not near
       ground as in the core.
     - minor
     - Claims narrowed, interval withdrawn.
     - None.
