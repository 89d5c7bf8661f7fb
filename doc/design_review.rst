Design review
=============

The plan was reviewed before any design work by reviewers who had no part
in it. Each finding below is a case worked through the plan that failed.
A second review of the plan added cases R1 to R5. The last column names the
bench or run of this project that covers the case, or says plainly that it
is not built yet.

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
       units, switches of 6 units of 12u/0.5u each, no m=. The budget with
       every term is in the design notes.
     - leakage bench, 30 samples at tt (row lo_leakage). Common-centroid
       layout is not drawn yet.
   * - 2
     - ff_hot, PD high, LO running: self-biased LO input inverters sit at
       their trip point and draw 0.3 to 0.5 mA.
     - serious
     - The input inverters lose their supply, their inputs are clamped and
       their feedback resistors opened in power-down (lo_buffer).
     - powerdown bench at every corner (row powerdown_current).
   * - 3
     - ff_hot, PD high: held pair gates keep M1/M2 on, DP/DN sit at 0 V and
       the switches leak 1 to 3 uA.
     - serious
     - Shared short-channel footer under M1/M2, open in power-down, copied
       at 1/240 in both replicas of the bias block.
     - powerdown bench at ff_hot.
   * - 4
     - ff_hot, 10 ms of sleep: a series switch in the feedback path leaks
       from the 100 nF capacitor and recovery takes 15 to 35 us.
     - serious
     - RF stays connected with no switch. A 100 kohm keeper holds the gates
       at VKEEP, the voltage of an M1 replica fed by IBIAS.
     - system bench, which wakes from the solved sleep state; powerdown
       prints held_gate_error_mv.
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
       opens its window only when the mean servo error over the preceding
       window is below 2 mV, and fails otherwise.
     - stability bench; the guard in benches/measure.py.
   * - 7
     - ss_cold: 100 ns of simulation after release against a 200 ns limit,
       from a sleep state that was not settled.
     - serious
     - Wake-up is taken in the whole-circuit run from the solved sleep
       state, 480 ns after the release, with the final gain from the last
       40 ns.
     - system bench, wake_ns at every corner.
   * - 8
     - The LO buffer takes 10 to 12 mW, near 27 mW in total.
     - serious
     - Buffer sized from the chosen gate capacitance, supply power of the
       whole mixer printed by the transfer bench.
     - transfer bench, supply_mw at tt.
   * - 9
     - The decks add up to 1 to 2 hours on 8 cores.
     - serious
     - Benches merged as planned, each deck prints cpu_s.
     - CPU time of each deck in the README.
   * - 10
     - ss_cold: with a short-channel pair VLOB must exceed the supply.
     - serious
     - Long-channel pair (drain near 0.38 V at tt), switches 0.5 um long,
       MIM coupling into the quad gates.
     - system bench prints vlob_v at every corner.
   * - 11
     - The detector threshold moves 225 mV over temperature against a 5 to
       15 mV step, and the 100 MHz beat is sampled at one phase.
     - serious
     - The comparator decides on VDET - VREFD against VTH with two input
       pairs, placed in a static preamplifier ahead of the latch; the
       detector filter is 1 pF on 50 kohm.
     - system bench, check_pass at every corner. The case with the
       baseband off is not built yet.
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

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Status
     - Fix as built
     - Covered by
   * - R1
     - A long sleep leaves the input capacitors at the keeper's voltage,
       leakage included, which a bench that presets them at the input
       common mode never shows.
     - fixed
     - The system bench first solves the settled sleep state (PD held
       high) and starts the capacitors at the gate voltages found there
       (sleep_gate_v). The gain after wake can be read against the
       settled running gain of the transfer bench at the same corner.
     - system bench; powerdown prints held_gate_error_mv.
   * - R2
     - At first power-up the input capacitors start at 0 V and need about
       13 us to charge, long after ready.
     - not built yet
     - None yet. A minimum wait after the first enable, or a longer first
       wake count, and a deck that starts from discharged capacitors are
       listed as pending.
     - pending item first-powerup.
   * - R3
     - An IBIAS step also moves the bleeders, so the servo supplies only a
       quarter of the drain step and the second-order relation overstates
       the phase margin.
     - fixed
     - The stability bench injects a current step into VREF alone; the
       bleeder bias is untouched.
     - stability bench, servo_pm_deg.
   * - R4
     - No bench measures gain or LO leakage on the extracted core.
     - not built yet
     - The core is not drawn yet. Its analog configuration and the
       extracted transfer and leakage runs come with the layout.
     - pending items layout and mixer_core-analog.
   * - R5
     - IBIAS keeps 50 uA flowing in power-down, which a row of supply
       current alone does not count.
     - still open
     - The powerdown bench adds the IBIAS current to ipd_ua, so the row
       reads about 50 uA and stays unmet. A sub-microamp keeper reference
       in power-down is not built yet.
     - powerdown bench, ipd_ua and ipd_ibias_ua.
