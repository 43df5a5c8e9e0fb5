======================
liftring design review
======================

1. Findings
===========

The plan was reviewed before any circuit was drawn, and the first closed loop was reviewed
again once it had landed. Each finding below is given with the case that fails, its
severity, the fix (or the reason for none) and the bench, row or run that covers it. A
cover marked "pending" names a part that is not built yet; it is listed in signoff/pending
and printed by CI.

Severity is high where the part would miss a row of the specification or fail in use, and
medium where a row is met only by chance or a check can pass a wrong design.

1.1 Review of the plan
----------------------

The first table holds the findings of the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Band coverage budgeted by a flat share a corner. Frequency moves with 1/(R C), ×1.56 at
       ff_cold, so a 2.8 GHz slowest band at tt sits above 3.5 GHz there, and the fastest band
       falls below 5.0 GHz at ss_hot with doubled wires.
     - high
     - Budget by the product of the factors. Switched MOS capacitors in the bank (capbank).
       tt covers 2.5–7.4 GHz, each band about 25% over the window.
     - vco bench, rows vco_range_low, vco_range_high, vco_band_overlap, vco_band_order at
       every corner and both temperature ends, judged in the doubled-wire view
       (doc/wire-loads.md gives the single-load figures).
   * - DR-2
     - Divider sized for the locked 2.5 GHz. During band search the fast codes reach about
       10 GHz at ff_cold and the counter miscounts.
     - high
     - The TSPC and counter count to f_hi × 1.1 at every condition.
     - vco bench, row divider_margin. The flow's fb clock is pending.
   * - DR-3
     - The band search keeps a band whose top is below the target, and code 0 is never
       counted, so a correct band 0 raises cal_fail.
     - high
     - Search at 0.4 VDD, steps at most 9% against a 25% span, vmon read after the loop
       closes, cal_fail only at code 0 with lo or code 15 with hi, or on the time-out.
     - Model cold start at every N and corner (row lock_time); logic bench case of a
       calibration that cannot succeed; row vco_band_order.
   * - DR-4
     - The pump follows vctrl by design (±10–15% across the window), so a faithful bench
       fails pump_window.
     - medium
     - pump_window is judged with the pump's bias held at its mid-window copy. The reference
       leg holds its drain at vctrl.
     - pfdcp bench, window runs at trims 0, 8 and 31 with the bias held (row pump_window,
       every corner). Tracking judged by the bandwidth rows.
   * - DR-5
     - A 32-cycle lock count locks onto a loop that slips once in 200 cycles, and the
       sequencer has no time-out.
     - high
     - Lock after 128 consecutive cycles with one fb edge each and vctrl inside the window.
       Loss of lock on any other count or 32 cycles at a window end. Sequencer time-out.
     - Logic bench cases of a slow slip and a pinned control; the model's lock assertion.
   * - DR-6
     - A sticky loss-of-lock flag with auto-recalibration loops forever or misses the next
       loss, and fires on the error left at the hold's release.
     - high
     - lockdet off during hold and after an accepted change of N or an enabled override.
       A one-cycle lol event from locked only, with a write-1-to-clear status bit.
     - Logic bench cases of an N change with auto-recalibration, of a cold start without lol
       and of a second loss after a recovery.
   * - DR-7
     - An unretimed ratio change can stop fb. A ref-started fb-domain counter then reads a
       frozen count, and a ref-edge synchroniser dithers by one count in lock.
     - high
     - The counter loads a new M at terminal count and starts itself from any state. A
       free-running Gray counter in the fb domain is sampled on ref's falling edge and counts
       by differences.
     - vco bench (recovery from all unused counter states, a mid-count ratio change); logic
       bench cases of a stopped fb and of fb on ref's sampling edge.
   * - DR-8
     - The first count began before the preset had settled, and the preset switch's leakage
       adds 40 ps or more of static phase error.
     - high
     - hold from reset release, preset source resistance at most R/10, divider off when
       released, leakage at most 0.25% of I_CP at 125 °C.
     - Model cold start with the measured preset; pfdcp bench at ss_hot with the preset
       present and off (row static_phase_error over 16 mismatch seeds).
   * - DR-9
     - A whole transistor loop costs 40–80 min a corner and CI would near its limit.
     - high
     - The loop's cost is measured. Over 30 minutes a corner, CI runs the two-run form and the
       whole run is a recorded make target.
     - doc/loop-full.md (whole loop at tt); CI judges the doubled-wire view alone and
       ``make wire-loads`` runs the single loads outside CI; CI's time and CPU-minutes in the
       README.
   * - DR-10
     - With the zero at f_c/5 and the pole at 5 f_c, 12 MHz at ss_hot leaves 55.6° of margin.
     - medium
     - Zero at f_c/6, pole at 6 f_c (C1/C2 = 35).
     - Rows phase_margin, loop_bandwidth_min and loop_bandwidth_max at every corner and N
       (model bench).

1.2 Second review of the plan
-----------------------------

The second table holds the cases found by a second reading of the plan, by arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The V-to-I and replica-bias pole is missing from the phase margin.
     - medium
     - The pole and delay are measured (1.56–2.58 GHz plus about 30 ps, 0.33–0.55° at 12 MHz)
       and enter the model's VCO.
     - Project row vco_control_lag (vco bench, at most 3°); the model bench's parameters.
   * - 2
     - The sequencer moves the band on a normal acquisition pulse of vctrl past a window end.
     - high
     - vmon is synchronised to ref and acted on only after 32 consecutive cycles at a window
       end.
     - Logic bench case of an acquisition pulse (band kept); cold starts over several phases.
   * - 3
     - The window monitor trips inside the window under offset.
     - medium
     - Thresholds at 0.2 and 0.8 VDD, more than three sigma of the offset outside the window.
     - vmon's trip points over 16 mismatch seeds in the pfdcp bench (project rows
       vmon_lo_trip and vmon_hi_trip, every corner).
   * - 4
     - The bias and ring start-up were never simulated.
     - medium
     - Start-up measured from en (1.3–4.3 ns for the ring). The pump's bias needs 20–25 ns,
       inside the sequencer's 32-cycle settle.
     - Project row vco_startup (at most 64 ns); start-up in the model's parameters.
   * - 5
     - With vctrl at the rail the VCO outruns the divider.
     - high
     - A current limit in the V-to-I bounds code 15 at VDD (7.2–8.5 GHz).
     - Project row divider_at_rail (vco bench).

1.3 Review of the first loop
----------------------------

The third table holds the findings of the review of the landed netlists and benches of the
first closed loop.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-1
     - Run (i) writes its own instance lines and run (ii) checks only the sign of the
       correction, so a trim bus reversed on the pump (code 8 read as code 1, f_c about
       5.8 MHz) still gives locked = 1.
     - high
     - Both runs take every transistor block from the same netlist text. Run (ii) judges the
       charge against I_CP times the summed error, with the free-running drift taken out.
     - Loop bench at every corner; the reversed-trim run, recorded in doc/loop-full.md.
       Since the trim at tt and ss_hot became 4 and 10, which read the same reversed,
       ``make loop-reversed-trim`` runs at ff_cold, where 2 reads as 8.
   * - RL-2
     - The whole deck has no operating point at ss_hot and ff_cold (singular matrix inside
       capbank's MOS capacitors).
     - high
     - The deck starts as the chip starts, with reset released in the transient.
     - Loop bench, row lock_transistors_every_corner.
   * - RL-3
     - No device gives junction areas, so the cards add no junction capacitance and every
       frequency is optimistic.
     - medium
     - Areas and perimeters for every device from its fin count by one rule
       (doc/junction-areas.md).
     - vco bench and loop bench remeasured with the areas.
   * - RL-4
     - With every bench and fault the run would pass CI's 120 minutes on a two-core machine.
     - high
     - At most 200 CPU-minutes in all (150 after the logic, model and corners). .ci/run prints
       the figure.
     - CI's CPU-minutes in the README, read against the yardstick that .ci/run prints (RR-1):
       268.3 CPU-minutes and 26.3 yardsticks in CI's run of commit 246e68b, within the budget
       of 50 (doc/attempts/ci_cpu_budget.md).
   * - RL-5
     - e = d ln f / d ln I runs from 0.26 (ss_hot, 125 °C) to 0.64 (ff_cold, −40 °C), so a
       trim table fitted at tt gives f_c of about 6 to 12 MHz.
     - high
     - The sequencer measures the picked band's gain with the preset at 0.40 and 0.70 VDD and
       sets the trim from it.
     - Rows loop_bandwidth_min and loop_bandwidth_max at every corner and N (model bench,
       with the logic's own trim); logic bench case of the trim at each corner.
   * - RL-6
     - A trim of 0.5–1.44× cannot reach about 10 MHz at ss_hot N = 18 or ff_cold N = 14.
     - high
     - Five trim bits, 0.5–2.44× of the base current.
     - Bandwidth rows; the pump window at the top code (pfdcp bench, row pump_window); the
       acquisition ripple against vmon at trim 31 and ss_hot, printed by the pfdcp bench
       (doc/acquisition-ripple.md).
   * - RL-7
     - A gain interpolated from four table points errs by +11% and −18% at ss_hot, where the
       tuning curve bends at the lock point.
     - medium
     - The model bench measures the gain at each lock point with a small control step.
     - Model bench at ss_hot and ff_cold; row model_agreement.
   * - RL-8
     - A rejected write of N re-runs calibration and drops lock for about 2 µs.
     - high
     - Only an accepted write that changes N, or an enabled override, re-runs calibration.
     - Logic bench cases of a rejected and a same-value write while locked.
   * - RL-9
     - The recorded whole-loop run is not what ``make loop-full`` gives, and the PFD drove DN
       for 2 ns after the pump's enable, so the step was 606 ps, not 400 ps.
     - medium
     - Every transistor run that judges a phase step starts from a known PFD state, and the
       record is the make target's own run. The PFD's enable, tied to pump_en, holds both
       flip-flops reset while the pump is off, so the chip starts from that state too.
     - doc/loop-full.md; row pfd_start_error (pfdcp bench, a stray fb edge while the pump
       is off, at every corner).

1.4 Review of the layout step
-----------------------------

The fourth table holds the findings of a review of the bias chain at eight times its
current, the PFD's enable, the jitter budget's method and the plain decks. The review read
the netlists, the model's PFD, the budget and the decks, and ran small decks of its own; it
ran no bench.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LS-1
     - The sequencer raised pump_en on ref's rising edge, so the PFD left reset just after
       that edge and swallowed it. With fb 0.4 ns late the first fb edge then set DN for
       3.7 ns, and the start run passed only because it enabled 0.5 ns after ref.
     - medium
     - pump_en is registered on ref's falling edge, half a period from the reference edges,
       and the start run enables there too.
     - Row pfd_start_error (20.3 ps at tt with the falling-edge enable); a logic bench check
       in every case that pump_en moves on ref's falling edge only (a rising-edge register
       fails it in 25 places).
   * - LS-2
     - The budget refers only the tail current's noise to vctrl; the replica's own noise on
       vbp (about 9 nV/√Hz at 10 MHz referred to vctrl at tt, 16 at ss_hot) is left out.
     - low
     - Refer a weighted sum of tail current and vbp, with weights from two small steps.
       Done: the noise on vbn and vbp is weighted by the ring's measured gains to each.
     - Model bench, the referral check vco_bias_kvco_ratio at every corner (row
       random_jitter; 2.80 ps at tt, model bench at commit 8c00a05).
   * - LS-3
     - The stage's own tail device is counted in the stage's .noise and again in the bias
       chain's (10.0 of 31.2 nV/√Hz at 10 MHz). At tt LS-2 and LS-3 roughly cancel.
     - low
     - Take the bias chain's current as the mean of the four tails, or leave out the one
       measured. Done: the stage's devices are counted in the stage's own .noise alone.
     - Model bench, the referral check vco_bias_kvco_ratio at every corner.
   * - LS-4
     - benches/model/ring.sp, ring_div.sp and benches/noise/kicks.sp instantiate vco
       without including it, so they do not run by themselves in ngspice.
     - low
     - The decks include netlist/vco.sp themselves and the scripts stop adding it.
     - Model bench at tt, every ring figure as before the change.
   * - LS-5
     - The V-to-I's follower loop peaks about 1 dB more than before the scaling (5.4 dB at
       11 GHz at ff_cold, about 30° of margin), since its amplifier's load did not scale
       with its transconductance.
     - low
     - None needed for the rows (far above the loop's bandwidth); recorded.
     - vco bench's control step (row vco_control_lag) at every corner.
   * - LS-6
     - The V-to-I's header gave the noise's fall with current as the square root.
     - low
     - Reworded.
     - Reading.

1.5 Review of the complete build
--------------------------------

The fifth table holds the findings of a review of the build that met every row at three
corners. It read the loop, model, pfdcp and vco benches, the jitter budget, the logic with
its bench and flow, and the tests of the measuring code, and it ran short cases of its own
against the model and the logic.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB-1
     - The agreement row compares the model with run (i), whose ring is fitted from the
       same gain as the model, so an error in the ring's gain cancels. Against run (ii)'s
       transistor cycles the model departs by 16.3% of the step at ss_hot, mostly the
       pump's −12.6 ps timing offset, which the model lacked.
     - high
     - The model is also started from run (ii)'s state at its step and compared with its
       transistor cycles, the pre-step error and the drift taken out; the worse of the two
       comparisons is the row's figure. The model carries the pump's timing offset measured
       at the corner.
     - Row model_agreement (loop bench, both comparisons printed, each naming its run).
       ``make loop-model-gain`` (the model's gain ×0.62 on a copy) run on commit 096d649:
       30.7% against run (ii), the row fails. ``make loop-reversed-trim`` rerun on the same
       commit: 32.5% against run (ii) and locked = 0. Both in doc/loop-full.md.
   * - RB-2
     - The transistor runs use trim 8 at every corner, while the logic picks 18 at ss_hot
       and 4 at ff_cold, and band 9 at ff_cold where the logic picks 8.
     - high
     - Both transistor runs take the band and trim that the logic computes at the corner
       from the run's own block measurements.
     - Loop bench at every corner (band and trim printed with the model run that gave them:
       8 and 8 at tt, 8 and 18 at ss_hot, 8 and 4 at ff_cold).
   * - RB-3
     - A write of N during a band search or gain count is dropped by band_sar and trim, so
       seq takes the old search's result (cal_fail, a trim of 30, or a band with vctrl
       outside the window).
     - high
     - A request restarts both sub-blocks from idle.
     - Logic bench cases of N written about 100 and 200 cycles after reset release at the
       three parameter sets.
   * - RB-4
     - The overrides case checks hold half a cycle after the write, before hold could rise,
       so a write that recalibrates with the override off passes.
     - medium
     - hold and busy are watched for 20 cycles after every write, and a different override
       value is written with its enable off.
     - Fault logic_ovr_write_recal (logic bench).
   * - RB-5
     - A loop 0.5% off frequency with vctrl pinned at 0.7–0.8 VDD asserts lock 49 times in
       40 µs, and each brief lock clears the time-out.
     - high
     - The time-out is cleared only after 1024 cycles of lock; a second loss within one
       calibration re-searches the band and a third sets cal_fail. The bench judges every
       rise of lock against the lock definition.
     - Logic bench, slipping-loop case at the three parameter sets.
   * - RB-6
     - A bench run that dropped a group of cases would still meet logic_cases.
     - medium
     - The bench compares the cases run with its own list.
     - Logic bench (a missing case is a failure).
   * - RB-7
     - With the reference stopped, lock stays asserted and DN drains vctrl to 0 V (the VCO
       falls 19.5%).
     - high
     - A detector in the fb domain drops lock, raises a status bit and drops pump_en
       without a reference edge, so the PFD is held in reset and vctrl holds. With en
       low the pump takes every leg's source to the far rail, so its off legs are
       reverse-biased (holdover drift 27.4 mV at ss_hot before, 1.5 mV after). The PFD
       itself stops DN once it has stayed high to fb's next rise, or to fb's fall with ref
       low at both of fb's edges, and the same for UP, so a lost reference drains C1 for
       half an fb period (stopped low) or one (stopped high) rather than until pump_en
       falls.
     - Logic bench reference-gap cases; rows ref_loss_droop (the larger of a reference
       stopped low and one stopped high) and holdover_drift (pfdcp bench, every corner
       and the crossings).
   * - RB-8
     - The bandwidth leaves 8–12 MHz when the temperature moves after calibration.
     - high
     - The model bench measures the ring's gain and the pump's current at both
       temperature ends and moves a calibrated model between them, both directions at
       every N. The circuit that holds the bandwidth is not built yet. A band search
       that keeps a band only three counts under the target kept the lock point inside
       the window both ways, but cost the transistor loop its hold at ss_hot and was
       withdrawn.
     - Rows bandwidth_after_drift_min, bandwidth_after_drift_max,
       phase_margin_after_drift and lock_through_drift (model bench, every corner). The
       two bandwidth rows are unmet and pending (record of the bandwidth after a
       temperature move), and so is lock_through_drift (record of the lock held through a
       temperature move).
   * - RB-9
     - The flicker noise rests on the models' default coefficients, one to two orders
       below published FinFET figures.
     - medium
     - The datasheet gives the jitter against the flicker's scale.
     - ``make flicker-sensitivity`` (datasheet, random jitter section: 2.94 ps at ×10,
       3.22 ps at ×30, 4 ps at ×95.8). The case with a published FinFET flicker figure is
       not done, because no numeric figure was found in the sources searched; it stays on
       the pending list (flicker_published_case).
   * - RB-10
     - The spur was computed at trim 8; STATUS resets to 0x20, not 0x00 as the register map
       said; LS-2 and LS-3 open; the whole-loop record predated the doubled wires; CI's
       CPU-minutes rise to 240 beside other runs.
     - low
     - The spur at the logic's trim; the register map corrected; the bias chain referred
       through vbn and vbp; ``make loop-full`` rerun; CPU measured on a quiet machine.
     - Row ref_spur at the logic's trim (pfdcp bench, −49.14 dBc at trim 18 at ss_hot, CI's run of commit 246e68b);
       doc/registers.md; row random_jitter; doc/loop-full.md; the CPU in yardsticks
       (RR-1).
   * - RB-11
     - 10 of 21 mutations of the code that picks the row figures survived every test.
     - high
     - Every combination that makes a row's figure is a named function with tests.
     - tests/README.md (the mutations and the test that catches each, misses listed).
   * - RB-12
     - The ring's tails leave saturation at high current (ss, 125 °C, R ×0.8), which sets
       the first crossing's 0.87% overlap.
     - high
     - The tail's drain sits at VDD less the input device's V_GS, so the input pair is
       widened to 40 fins and the tails set at 4/3 of a 72-fin diode. That lifts tt's gain,
       so the V-to-I runs at four times its current to lower its noise (jitter at tt 2.96
       ps). The pump's noise is fitted over the band, since its replica loop rolls part of
       it off at ss_hot.
     - vco and model benches at the crossing (``make crossings``: overlap 5.80%, 9.58–11.36
       MHz); the crossing's reference-loss droop, 28.0 mV with the PFD's stops, is met
       (SS-4; doc/attempts/crossings.md, attempts 7 to 10).
   * - RB-13
     - ``make loop-full`` stopped at the loop bench's 90 minutes; the README gave two CPU
       figures for one CI; the counter's ratio check passed a counter that loads M
       mid-count, and 8 ↔ 9 was not run; the V-to-I's clamp comment.
     - low
     - The target runs with its own patience; the README corrected; every period counts
       the ratio held at its first edge, and the ratio run includes 8 ↔ 9; the comment
       gives the measured conduction.
     - doc/loop-full.md; vco bench (div_ratio_change_ok at every corner).

1.6 Review of the next step's plan
----------------------------------

The sixth table holds the findings of a review by arithmetic of the plan for the margin
between the corners and for spread spectrum and fractional-N.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SS-1
     - Settling run (ii) before its step would cost about 20 CPU-minutes a corner.
     - medium
     - No settling. The error left from the enable and the drift are taken out.
     - Row model_agreement (run (ii) comparison).
   * - SS-2
     - After a 40 ps step a ring gain ×0.8 or ×1.25 moves the trajectory by only 10% of the
       step.
     - high
     - Run (ii) judges the ring's gain directly against the model's K_VCO.
     - Row loop_ring_gain (loop bench).
   * - SS-3
     - The rotator's switching window is T/4, and a fixed delay after ck2 spreads ×1.8 over
       the corners.
     - high
     - Each select change is timed from the phases themselves.
     - Pending (the spread-spectrum step is not built).
   * - SS-4
     - A lost reference detected after 16 fb periods leaves vctrl at 0.17–0.27 VDD.
     - high
     - Detection within two fb periods (three with a synchroniser), masked while hold = 1.
       The PFD's slip and half-period stops end DN before the detector acts (RB-7), which
       brought the droop at ss, 0.665 V, 125 °C with R and C ×0.8 from 37.6 to 28.0 mV.
     - Row ref_loss_droop (pfdcp bench); logic bench reference-gap cases.
   * - SS-5
     - A pump copy proportional to absolute temperature holds the bandwidth only for
       e_cold/e_hot within about 1.42–2.0.
     - medium
     - e is measured at both temperature ends of each corner before a way is chosen.
       The loop gain falls to 0.73–0.79 of its calibrated value in a part calibrated
       cold and warmed, and rises 1.38–1.50 times in one calibrated hot and cooled, so a
       pump factor of about 1.3–1.55 from −40 to 125 °C would hold both, and one
       proportional to absolute temperature (×1.71) would not.
     - Drift check in the model bench (datasheet, section 4.1); the rows stay pending.
   * - SS-6
     - In the new modes a check of fb against f_ref cannot see a lost rotator step.
     - medium
     - Lock judged on the VCO output against (N + F(t)) f_ref as well.
     - Pending (the spread-spectrum step is not built).
   * - SS-7
     - The shaper's noise was low by half, and phase mismatch is a position error that the
       shaper does not move.
     - medium
     - The figures corrected and the position error budgeted at 1.5 ps rms.
     - Pending (the spread-spectrum step is not built).

1.7 Review of the repairs
-------------------------

The seventh table holds the findings of the review of the complete build's repairs.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - The same commit read 268.3 CPU-minutes on one machine and 109.5 on another, with the
       vco bench at tt and −40 °C taking 10.2 and 3.5, so the absolute budget measured the
       machine and work on the benches could not move it.
     - medium
     - The budget is 50 yardsticks, the yardstick being the vco bench at tt and −40 °C in the
       same run; .ci/run prints it with the ratio, and fails without it.
     - .ci/run's yardstick line; doc/attempts/ci_cpu_budget.md, section 9 (26.3 in CI's run
       of commit 246e68b, 31.3 in the run of commit ff5839c, 30.9 in CI's run of commit 87ecbae).
   * - RR-2
     - Run (ii) ends ten comparisons after the step with its error still moving (tt −0.30,
       −2.12, −3.49 ps; ss_hot −10.26, −11.26 ps), so the hold in locked at every corner
       rested on run (i), whose ring is behavioural.
     - medium
     - Run (ii)'s last four comparisons are judged by the lock definition's three bounds
       (10 ps peak to peak, mean within 100 ps, fb within 0.1%), four cycles in place of 16,
       and the result is part of locked. Run (ii) is not lengthened.
     - Rows lock_transistors_typical and lock_transistors_every_corner (loop bench, figures
       hold_pp_ps, hold_mean_ps, hold_ferr_ppm and hold_ii beside locked): 5.66, 4.97 and
       4.97 ps peak to peak at tt, ss_hot and ff_cold, hold_ii = 1 at every corner (runs of
       commit d4d53c4, The closed loop on transistors, section 5); tests/test_loop.py
       (hold tests).
   * - RR-3
     - A reset in the band search at ff_cold settles in band 8 where a clean start picks 9,
       and N = 20 written 37 or 333 reference cycles after the release at tt settles in
       band 11 where a clean start picks 12.
     - low
     - No change to the logic. The two searches part at one trial whose mean count lies
       less than one count below the threshold (63.79 for band 9 at ff_cold, N = 16, and
       63.20 for band 12 at tt, N = 20), and fb's phase at the window start decides
       between 63 and 64. The preset had settled within 0.4 mV. Either band locks inside the
       control window within 2.484 µs of the release or the write, so the rule is stated in
       the register description and in band_sar.
     - Logic bench cases restart_n20_at_37, restart_n20_at_333 and reset_in_search_n16 at
       the three parameter sets, which accept a different band only by that rule, and
       check that the band below reaches the target inside the window.
   * - RR-4
     - At tt, with vctrl held at 0.75 VDD and the reference 0.5% off, lock rose once with a
       1311 ps phase error. The drift rule acted only after a slip from lock, so the first
       closure on a slipping loop locked between two slips (16 of 16 closures at 0.70 and
       0.75 VDD at each parameter set).
     - high
     - A zero crossing that ends a run begun at a slip or at the closure holds lock off for
       112 cycles, unless the sign comes back more than three cycles later. Every loop
       0.45% or more off frequency is blocked. Slower slips and a closure transient that
       turns the phase round stay as listed misses. The model's noiseless cold start at tt,
       N = 16, locks at 2.909 µs (2.473 µs before).
     - Logic bench, case held_slip at the three parameter sets (control held at 0.70, 0.75
       and 0.80 VDD, 0.5% slow and fast); listed misses held_slip_slow and
       held_slip_reversal; row lock_time (model bench).
   * - RR-5
     - The datasheet gave the slow, cold crossing's static phase error as unread and the
       slow-passives droop as missed.
     - low
     - Both as last measured: 105.8 ps against 100, missed; 28.0 mV, met.
     - Pending list, crossings; the datasheet, section 9.
