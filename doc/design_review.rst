Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan by hand calculation. A second reading of the plan added three cases (11 to 13), and a review of the closed loop with measurements of it added cases 14 to 19. A run of slow transistors with best-case passives added case 20, and a reading of the documents case 21. The table gives each failing case, its severity, the fix taken into the design, and the test or run that covers it. Where that run does not exist yet, the table says so, and the item is on the open list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A C_Error step enters ahead of the tank's 7.8 us envelope pole, so a pure integrator decays no faster than e^(-t/15.6 us) and leaves 2.5 to 3 degrees at 25 us.
     - blocks residual_phase, settling
     - PI loop filter with its zero on the tank pole; K first about 120 krad/s, now about 280 krad/s (case 14).
     - loop bench rows residual_phase, settling, function
   * - 2
     - C_S·x/A is the charge-swing ratio, not the fundamental that tunes the tank; over 0 to A it is 5.3% off a line.
     - blocks ceq_linearity
     - V_TH range clamped to 0 to 0.7·A (1.9%); C_EQ taken as the fundamental current over ω·V.
     - model bench (not built yet, listed as pending)
   * - 3
     - SENSE_N sits at VMID, so a triode-degenerated first stage sees the whole signal on one side (THD about 30%).
     - blocks agc_amplitude
     - rsil 2:1 attenuator, fixed rsil-degenerated first stage, then the V_CTRL stage.
     - agc bench, amplitude_dev_pct and thd_pct; vga bench
   * - 4
     - VGA lag and comparator delay move the window about 4 degrees late, so each closing puts about 12 V across the switch.
     - degrades margin
     - Lead in tm_vga against the fixed delay.
     - loop bench figures window_skew_deg and switch_step_v
   * - 5
     - At 63 mV the detector offset grows (hysteresis, delay mismatch, unequal divider impedances) to 2.5 degrees.
     - blocks ped_offset
     - Hysteresis at most 0.5 mV, identical slicers, both dividers at 200 ohm Thevenin; the row runs at 63 and 200 mV.
     - ped bench, row ped_offset
   * - 6
     - Slicer delay mismatch and hysteresis take the test-mode code budget to 1.09 degrees.
     - blocks testmode_code
     - Detector share at most 0.25 degree at 200 mV.
     - testmode bench, row testmode_code
   * - 7
     - With RSTN released before the half-bridge starts, or a long drive pause, V_OEA winds up to a rail and recovers in 215 to 415 us.
     - blocks function after a late drive
     - V_OEA clamped to the V_TH range; a self-timed hold after 2 us without drive edges.
     - restart_gap bench and project row (200 us drive gap); the row with RSTN released 200 us ahead of the drive is not built yet and is listed as pending
   * - 8
     - Leaving test mode with TCLK stopped left FREEZE set; a synchronous reset left it unknown with TCLK never started.
     - blocks function after test
     - FREEZE and the V_TH mux select come straight from the TSTROBE pin in the analog; every flop of the controller has an asynchronous reset.
     - logic bench cases with TCLK stopped; restart_strobe bench and project row (strobe released with TCLK stopped)
   * - 9
     - At the fast corner switch leakage into V_OEA (1 to 20 nA) moves the phase by up to 1.9 degrees and droops a held V_OEA.
     - can fail residual_phase at fast
     - Freeze by steering the OTA current, guarded switches, leakage at most 1 nA.
     - residual_phase at fast; project row hold_droop (ped_block freeze_leak_na within ±1 nA at every corner: -0.01, +0.03 and -0.70 nA at typical, slow and fast on the schematic)
   * - 10
     - Mid-rail transmission gates barely conduct at slow, 1.08 V, 0 C, and comparator kickback disturbs V_TH.
     - degrades margin
     - Long-L switches in the DAC tree and mux; 2 pF of cmim on V_TH.
     - function at xt = -267.8 at every corner; tdac bench settling at slow; testmode duty figures
   * - 11
     - A strobe lowered and raised while TCLK is stopped kept the controller in its done state, so TDONE showed the old TPHASE as valid; a strobe dropped during the wait shortened the next wait.
     - a bad element could pass
     - The sequencer, counters, strobe synchroniser and TDONE are reset asynchronously whenever RSTN or TSTROBE is low, and released in step with TCLK.
     - logic bench sequences with TCLK stopped between strobes
   * - 12
     - At the ends of the reactance spread only an undefined locked flag was judged, so a loop parked at 4.7 degrees could pass.
     - a detuned element could pass
     - locked is 1 only if the error is within 3 degrees before the first C_Error step and every C_Error half-period settles within 3 degrees in 25 us and stays there over its last 5 us, on the true tank nodes.
     - loop bench measurement (tools/loop_phase.py) and its tests; row function at both spread ends
   * - 13
     - No bench checked that TCODE sets the switch duty, so a swapped TCODE bit or a mux stuck on V_OEA would pass testmode_code.
     - wrong duties in production test
     - The testmode bench measures the PWM duty at codes 0, 1, 2, 4, 8, 16 and 31 against the duty of each ladder tap.
     - testmode bench figure duty_err_lsb, project row testmode_duty
   * - 14
     - The closed loop had K near the tank pole: after each C_Error step the error peaked at 2.9 to 3.2 degrees and was still 0.9 to 1.5 degrees 25 us later, so the stretch row missed and settling passed by 0.1 degree.
     - degrades margin, misses the stretch row
     - K about 280 krad/s with the zero kept on the tank pole, through a proportional path with its own degenerated transconductor (gain 1.04 to 1.08) and prefilter.
     - loop bench at nine corner and spread points (table in the README); stability bench loop ped_phase. The margin at 1.6 K (46.6 to 55.1 degrees against 60) is listed as pending
   * - 15
     - A resistive sum with weights adding to 1 cannot give the 0.9 to 1.2 V/V that the zero on the pole needs at that K.
     - blocks case 14
     - The second transconductor of case 14; vsum = V_OEA + gm2·R_s·(filtered xo - vcm).
     - ped_block figures prop_gain, follower_gain and zero_tau_us at every corner
   * - 16
     - A crossing of the specified ranges outside the locked corners held a 10 degree error with V_OEA on its lower clamp.
     - can fail function inside the specified range
     - make crossings runs the loop and the block benches at the six crossings; a crossing that fails keeps a row with at set to its supply and temperature.
     - doc/crossings.rst
   * - 17
     - Agreement on the locked error cannot tell a model with half the loop gain from a right one.
     - weakens model_agreement
     - Project rows on the difference of the step's peak and settling time.
     - agreement bench, not built yet (listed as pending)
   * - 18
     - ceq_linearity from the analytic law measures no circuit.
     - weakens ceq_linearity
     - The model's window is the C_EQ table measured on the transistors (window_ceq bench gives K_C at three levels now).
     - model bench, not built yet (listed as pending)
   * - 19
     - The logic bench tolerated a one-cycle slip of the counting window.
     - a logic fault could pass
     - Check TDONE's exact cycle and an exact count for a known XORQ pattern.
     - logic bench, exact window case: copies with a window of 1023 or 1025 cycles fail it (testmode notes)
   * - 20
     - Best-case rsil and MIM with slow transistors shorten the drive-pin RC; the 63 mV null falls to −1.7 degrees.
     - misses ped_offset
     - A cmim on the drive slicer's first stage, slewed by its tail, replaces the RC.
     - row ped_offset_rc_bcs of signoff/ped_passives.toml
   * - 21
     - The loop rows and crossings held at the nominal sense level only, and the testmode_code figure is one TCLK phase.
     - overstates residual_phase_stretch and testmode_code margins
     - The README and crossings notes name the nominal sense level and the 63 mV case; the testmode notes say the code can read one step lower.
     - documents only
