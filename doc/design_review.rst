Design review
=============

The plan was reviewed before any design work by reviewers who had no part
in it, again after the first cut, when the power-down scheme changed, and a
third time after sign-off. The third round read the signed-off design and
ran it where the locked rows do not look, then read the plan's new
sections. Each finding below is a case that failed, worked through the plan
or run on the design. The last
column names the bench, row or run of this project that covers the case, or
says plainly what is not built yet. Rows are those of signoff/melora.toml.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - LO leakage at tt over 30 samples: small switches and a 150 um2 pair
       give sigma(dI) of 20 to 24 uA once the current-factor and length
       draws are counted, 28 to 30 dB against 30 dB.
     - serious
     - Pair of 16 units of 100u/0.5u per side (800 um2), bleeders of 8
       units, switches of 8 units of 12u/0.5u each, no m=. The budget with
       every term is in the design notes.
     - leakage bench, 30 samples at tt (row lo_leakage), on the extracted
       core. The core is drawn with M1/M2 and M3/M4 interdigitated in
       common centroid with dummies and a cross-quad; the core alone is
       held to 40 dB without mismatch (row core_lo_rejection of
       signoff/mixer_core.toml), which the planted uncrossed quad fails.
   * - 2
     - ff_hot, PD high, LO running: self-biased LO input inverters sit at
       their trip point and draw 0.3 to 0.5 mA.
     - serious
     - The input inverters lose their supply, their inputs are clamped and
       their feedback resistors opened in power-down (lo_buffer).
     - powerdown bench at every corner (row powerdown_current), which
       prints the current of each block.
   * - 3
     - ff_hot, PD high: held pair gates keep M1/M2 on, DP/DN sit at 0 V and
       the switches leak 1 to 3 uA.
     - serious
     - Shared short-channel footer under M1/M2 whose gate VFG is pulled to
       VSS in power-down, so DP/DN stay at VG and the switches see negative
       gate drive.
     - powerdown bench at ff_hot, ipd_core_ua.
   * - 4
     - ff_hot, 10 ms of sleep: a series switch in the feedback path leaks
       from the 100 nF capacitor and recovery takes 15 to 35 us.
     - serious
     - RF stays connected with no switch. 12 kohm keepers hold the gates at
       VG, the output of the always-on gate reference, in every mode.
     - system bench, which wakes from the solved sleep state and prints
       gate_step_mv; powerdown prints held_gate_error_mv.
   * - 5
     - ss_cold: the feedback-path switch reaches hundreds of ohms and the
       return loss falls to about 4 dB.
     - serious
     - Removed with the fix of finding 4.
     - return_loss bench at ss_cold.
   * - 6
     - A static LO has no valid operating point, so no loop gain or
       start-up figure can be read, and every LO deck needs about 150 ns
       before the servo settles.
     - serious
     - Stability from step responses of the running circuit. Every LO deck
       starts from the solved sleep state and wakes at 5 ns, so no
       operating point is solved with a static LO, and opens its window
       only when the mean servo error is below 2 mV.
     - stability bench; the guard in benches/measure.py.
   * - 7
     - ss_cold: 100 ns of simulation after release against a 200 ns limit,
       from a sleep state that was not settled.
     - serious
     - Wake-up is taken in the whole-circuit run from the solved sleep
       state, 480 ns after the release, against the gain of the last 40 ns.
     - system bench, wake_ns at every corner (row wakeup).
   * - 8
     - The LO buffer takes 10 to 12 mW, near 27 mW in total.
     - serious
     - Buffer sized from the chosen gate capacitance. The supply power of
       the whole mixer is printed by the transfer bench.
     - transfer bench, supply_mw at tt (row supply_power).
   * - 9
     - The decks add up to 1 to 2 hours on 8 cores.
     - serious
     - Benches merged as planned, shared stimulus, each deck prints cpu_s,
       and the decks open their windows soon after the servo settles.
     - CPU time of each bench in the README. The CI run it names (clean
       clone of c4832f6, with the model bench and its planted fault) took
       36 minutes of wall time and 222 CPU minutes of decks on 8 cores,
       over the 30 and 200 aimed at. The run on 65b685e took 62 and 423
       on a slower machine, the run on f39e670 32 and 211, and the runs on
       10fe8bf (27 and 183), 3477bf4 and e424d62 met the aim. Not met on
       the last run.
   * - 10
     - ss_cold: with a short-channel pair VLOB must exceed the supply.
     - serious
     - Long-channel pair (drain near 0.4 V), switches 0.5 um long, MIM
       coupling into the quad gates.
     - transfer bench prints vlob_v and vlob_headroom_mv at every corner.
   * - 11
     - The detector threshold moves 225 mV over temperature against a 5 to
       15 mV step, and the 100 MHz beat is sampled at one phase.
     - serious
     - The comparator decides on VDET - VREFD against VTH with two input
       pairs, and the detector filters the beat.
     - system bench, check_pass at every corner (row detector_check), and
       its second check with the baseband off (row check_no_signal).
   * - 12
     - A check pulsed with enable samples during wake-up; test mode raised
       TEST_EN without DET_EN.
     - serious
     - A check waits for ready, and det_en is high in test mode.
     - controller tests (tests/ctrl) and the d_cosim block bench.
   * - 13
     - The gain budget left out the output resistance of the pair and the
       bleeders.
     - minor
     - Aimed at 5 dB at tt.
     - transfer bench, cg_db at ss_hot.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 14
     - ss_hot, 1.08 V: the VG window is empty, because the servo's PMOS
       input with DP = VG leaves its tail 0.09 to 0.14 V and VLOB near the
       supply.
     - serious
     - The servo and the footer amplifier take NMOS input pairs, whose tail
       headroom follows the pair's own threshold. Switches widened to 8
       units with the LO drivers scaled. VG comes from a reference whose
       diode is made of 0.5u units of the pair's length.
     - transfer bench at every corner prints vg_v, footer_drop_mv,
       footer_margin_mv, servo_tail_mv, footer_amp_tail_mv, vlob_v,
       vlob_headroom_mv and vfg_headroom_mv.
   * - 15
     - First enable after power-up: a micro-power buffer cannot charge
       2 x 100 nF in the keeper count.
     - serious
     - First-wake period after reset, pd and pre high. PRE bypasses the
       keepers with 40u switches and raises the gate reference's drive.
     - powerup bench at every corner (row first_wake_charge against the
       product count of 100000 clocks); controller tests of the first-wake
       period.
   * - 16
     - A first-wake count of milliseconds makes the whole-circuit deck
       unrunnable.
     - serious
     - The count is a module parameter. The d_cosim build sets it to zero
       and the system deck says why; the product value is tested in
       Icarus.
     - system bench, which fails if pre rises after reset; tests/ctrl at
       the product value.
   * - 17
     - A step at VG moves two loops and the keeper network at once, and the
       new loops had no rows.
     - serious
     - The servo is stepped through its drain common-mode sense node, the
       footer loop through the replica drain, the gate reference alone
       with the core asleep, and the reference starts from a supply ramp.
     - rows servo_stability, footer_stability, gate_reference_stability
       and gate_reference_startup at every corner.
   * - 18
     - The detector check passes a part about 9 dB below nominal, and no
       deck runs the check with the baseband off.
     - serious
     - Detector rebuilt with a Schottky across the outputs and a reference
       that sees the same common mode. VTH chosen from the flip level at
       each corner and the comparator's 30-sample offset run.
     - system bench, second check with the baseband off (row
       check_no_signal); make detector-sweep and make comparator-offset,
       recorded in the design notes.
   * - 19
     - make system CORNER=tt exits 1 on a fresh clone, because
       servo_error_mv was printed with its sign.
     - serious
     - The system bench prints the error's magnitude in mV, which the
       bench entry declares as printed (tens of microvolts are right).
     - row startup at every corner in CI, from the system deck that make
       system runs; make system CORNER=tt run on a clean clone as a new
       user before the change was closed.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 20
     - ss_cold and ss_hot, 30 mismatch samples of the leakage deck on the
       extracted core: 21 and 19 samples fail the 2 mV servo guard, and
       samples with VG 35 to 45 mV low lose 0.75 dB (ss_hot) and 4.4 dB
       (ss_cold) of gain. sigma(VG) is 16 to 20 mV, against about 27 mV of
       footer drop at ss_cold.
     - serious
     - sigma(VG) is held to 4 mV, and the replica footer drop and the VFG
       headroom to their floors in every sample and at 3 sigma, at both
       slow corners. The gate reference takes VG from a diode of its own
       (sixteen 2u/0.5u units) on a large PTAT core through strong-inversion
       mirrors: sigma(VG) is 2.8 mV at ss_cold and 2.3 mV at ss_hot, and the
       footer is centred 46 mV above VGS of the replica at ss_cold.
     - rows bias_window_vg_sigma, bias_window_footer,
       bias_window_footer_3sigma, bias_window_vfg and
       bias_window_vfg_3sigma (30 samples at ss_cold and ss_hot); the
       mismatch transfer run at both slow corners (make mismatch-transfer),
       recorded in the design notes: open, since 12 of 30 ss_hot samples
       stop on the servo guard (signoff/pending).
   * - 21
     - ss_hot transfer: 3.48 dB on the schematic, 2.75 dB extracted. DP
       and DN carry about 525 fF of wiring each and SRC 820 fF, because
       every net runs to straps at the core's sides, and BBN couples 93 fF
       to DN.
     - serious
     - None yet. The core is to be redrawn with the quad beside the pair's
       drains, to the budget of finding 29.
     - Open. Built by the work that follows, the redrawn core with the LO
       buffer drawn.
   * - 22
     - LO buffer block bench at 5.8 GHz: 65 mV of gate swing at tt and no
       edges at ss_hot.
     - serious
     - None yet. A 5.8 GHz LO path with shorter switches and fewer stages.
     - Open. Built by the work that follows, the 5.8 GHz version.
   * - 23
     - ss_hot system run: the gain reads 3.49 dB at 160 ns, 3.11 dB at
       260 ns and 2.93 dB at 540 ns, still falling, while the transfer deck
       reads its gain 200 to 260 ns after the release.
     - minor
     - A gain is read only where two successive windows agree within
       0.05 dB, and the deck fails otherwise.
     - the settled-gain check of the transfer and system decks.
   * - 24
     - The leakage deck sets its input from the nominal gain of 4.5 dB, so
       the worst sample is read at -14.64 dBm, and its last windows move
       from 0.97 to 1.79 mV of LO.
     - minor
     - The level is set from the measured gain, and the last two windows
       must agree.
     - row lo_leakage, at its level from the measured gain.
   * - 25
     - The feedback and gate-reference loops read 72 to 74 degrees from 0.2
       to 0.4 % of overshoot, and a response without overshoot reads a
       fixed 76.3 degrees.
     - minor
     - Loops that do not pass the LO (the footer loop and the
       gate-reference buffer) take their margin from the AC loop gain by
       injection, and the others from steps large enough to resolve.
     - rows footer_stability and gate_reference_stability from AC loop
       gain, servo_stability from a resolved 30 uA step (Miller capacitor
       raised to 6.9 pF). feedback_stability stays open in signoff/pending:
       the loop's return ratio is about 0.6 and has no crossover, and its
       20 mV step resolves no overshoot at tt, ss_hot and ff_hot.
   * - 26
     - The finger regrouping merged a whole group into one device when its
       count stopped matching the schematic, though every instance carries
       its own mismatch draw. The design notes named things that are gone
       (VKEEP, the servo pair in a well of its own, switches widened from 4
       to 6). The start-up row said that the whole-circuit run starts from
       a supply ramp, while its VG starts precharged.
     - minor
     - The regrouping fails on any count mismatch and names the group with
       the counts found and expected. The design notes describe the design
       in the present tense and keep the past in their History section. The
       start-up row's text says what the run does.
     - the finger-count check of layout/merge_fingers.py and its unit test
       (tests/test_merge_fingers.py); the design notes; the text of row
       startup.
   * - 27
     - ss_cold, a sample 4.5 sigma low: a window 4.5 sigma wide holds only
       2.25 sigma on each side, so about one sample in 30 falls out. With
       4 mV of sigma and 7 mV of tracking spread, 4.5 sigma on both sides
       needs 43 mV, and the footer leaves 17 mV above its floor.
     - serious
     - VG is to sit at least 4.5 sigma plus half the spread inside each
       edge, which centres the footer drop at 32 mV or more at ss_cold,
       with the same margin under the upper edge. The rows hold each
       sample and 3 sigma about the mean.
     - bias_window bench and rows.
   * - 28
     - Every corner: with GP = GN = VLOB the servo would need VLOB near
       1.37 V at 1.08 V, so a window bench with the LO stopped prints the
       pair current, footer drop, servo tail and VLOB of a railed loop.
     - serious
     - The window bench reads only VG, VFG and the replica's footer drop
       from its operating point. The figures with the LO running come from
       the transfer deck over mismatch, after its guard.
     - bias_window bench and rows.
   * - 29
     - Redrawn core: M1's 800 um of drain stripe and the sources of the
       bleeders and the quad give about 0.2 pF per net before any strap,
       and DP and DN on one side each would break the interdigitation and
       cross-quad that the leakage budget needs.
     - serious
     - None yet. At most 300 fF per net as extracted totals, straps along
       the array's centre line, interdigitation kept, and at most 0.4 dB
       lost to extraction.
     - Open. Built by the work that follows, the redrawn core with the LO
       buffer drawn.
   * - 30
     - 5.8 GHz, 30 samples at tt: the switch term goes as 1/L whatever the
       width, so 0.13 um switches in place of 0.5 um multiply it by 3.85,
       about 24 dB against 30 dB.
     - serious
     - None yet. The switch length comes from the leakage sum first (about
       0.4 um at 3 mA), the quad current is lowered by more bleeding, then
       the drive is sized for that gate load. If no length both toggles and
       meets the row, the miss is listed.
     - Open. Built by the work that follows, the 5.8 GHz version.
   * - 31
     - ss_cold and ss_hot at 5.8 GHz: VLOB is about DP plus the switch's
       VGS less half the swing, and sits at its floor at 2.4 GHz already.
       Every 0.1 V of swing lost costs 50 mV of VLOB, and the servo rails.
     - serious
     - None yet. VLOB is budgeted with the gate swing of the new chain at
       the slow corners, and the switch width and the buffer are sized
       from it.
     - Open. Built by the work that follows, the 5.8 GHz version.

Faults found after the third review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 32
     - First wake after reset: VG leapt 0.2 V as PRE fell, a clock before
       PD; wake-up 330 ns at tt.
     - serious
     - PRE switches a matched output stage and its sink together; tail
       unchanged.
     - first_wake bench, rows first_wake_wakeup, first_wake_ready.
   * - 33
     - ff, 85 C, wcs passives: VG 40 mV high; footer loop 38.5 deg at
       1.08 V, power-down 2.05 uA.
     - serious
     - 3 kohm Miller zero resistor; sink diode of 0.25u units.
     - crossings rows footer_stability, powerdown_current (make
       crossings).
   * - 34
     - Datasheet: the check fails with the baseband off. A part whose
       detector-diode and comparator offset exceeds VTH passes.
     - minor
     - Datasheet and design notes narrowed to parts without mismatch.
     - None; documents only.
