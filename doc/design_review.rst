Design review
=============

The plan was reviewed before design work by reading and calculation, in three independent
passes (ordinary operation, limits and mode changes, budgets), and a second review added the
cases C1 to C5. Neither review ran a simulation; the runs named below are the project's own.
Each row gives the failing case, its severity, what the design does about it
and the test or run that covers it. A case whose part is not built yet is on
signoff/pending under that part.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Open-loop switch current (Gm less bleed) falls to a third when the Gm replica sits at a
       different Vds than the pair, which pushes V_M and the IF virtual ground out of range.
     - serious
     - The bleed servo holds the load drop at VDD/4, so the switch current is VDD/(4 RL).
       The Gm replica's drain sits at a replica X node made by a replica switch with its gate
       at VDD.
     - headroom bench (switch_current, vm_v at every corner); stab row bleed_loop_stability;
       rows conversion_gain_high, conversion_gain_low, compression_low
   * - R2
     - A DC-joined centre tap lets the two switches of one LO phase split the current by
       their Vth mismatch, about 20 mV of output offset sigma on its own.
     - serious
     - The tap is split by Cmid (1.02 pF cmim, 12 times C_X) and each side has its own bleed
       half, so X+ and X- are apart at DC.
     - row offset_sigma_high (30 mismatch samples). The model's offset term is not built
       yet.
   * - R3
     - A CML buffer's swing grows fast and hot, and the on switch goes into triode at each
       LO peak.
     - serious
     - The LO buffer's tail follows a replica of R_LO whose drop an opamp holds at VDD/3.
       Switch saturation is checked over the whole LO cycle with the low range's IF swing.
     - headroom row switch_headroom at every corner, still open at ff_hot (-37 mV, on
       signoff/pending); row compression_low at ff_hot (met); project row
       lo_swing_loop_stability
   * - R4
     - A range PMOS at the virtual ground has almost no overdrive slow and cold, so the low
       range's gain leaves its window.
     - serious
     - The range PMOS sits at the mixer-output end of Rin_b (source at V_M, its own n-well)
       and the range changes Rin, not Rf.
     - headroom rows range_switch_drive and if_input_headroom; row conversion_gain_low at
       ss_cold
   * - R5
     - A 1 uF RF coupling leaves the gates unbiased for milliseconds, and a failed operating
       point silently becomes a transient one that still prints a gain.
     - serious
     - Transient benches couple RF through 20 pF. Every transient bench fails when a gate is
       more than 1 mV off V_GRF at t = 0, and every bench fails when ngspice falls back to a
       transient operating point.
     - lobmix.post checks on every run; tests test_gate_off_bias_fails and
       test_operating_point_fallback_fails
   * - R6
     - The gain budget took the RF current partition eta as 0.9, against 0.61 to 0.85.
     - serious
     - Gains are set with eta from the circuit (measured channel gain, not a budget).
     - rows conversion_gain_high and conversion_gain_low at every corner. The model and its
       row model_agreement are not built yet.
   * - R7
     - The low range's loop factor (0.64) sets the compensation, worst at ff_hot.
     - moderate
     - The Miller capacitance is switched up in the low range.
     - rows if_loop_stability and cmfb_stability, both ranges, both loads, every corner
   * - R8
     - A range change on the last cycle of a gap opens a chirp while the IF path recovers.
     - moderate
     - Rule for lobmix_seq: a pending change is applied only at the rising edge of
       chirp_gap, and ready is low for 64 cycles after it.
     - not built yet (lobmix_seq and the range-step run are on signoff/pending)
   * - R9
     - Frozen-phase .noise at 2 MHz misses the RF tank partition and refers the IF noise far
       too high.
     - moderate
     - The noise bench will split at the switch sources.
     - not built yet (the nf bench is on signoff/pending)
   * - C1
     - A dead bias cell settles to steady wrong values, and "within 2 % of final" measured
       against the same run's end would pass it.
     - serious
     - The start-up bench takes its reference from the operating point of the working
       channel at the same corner, fails when that point draws no current, and fails when
       any quantity ends more than 2 % from it.
     - row startup at both ramps; test test_startup_dead_reference_fails
   * - C2
     - No bench runs the binding rows on the extracted core.
     - serious
     - The gain, flatness, bandwidth and compression rows are to run on the channel with
       both extracted cells at every corner, counted in the CI budget.
     - not built yet (the drawn mixer core and LO buffer are on signoff/pending)
   * - C3
     - ready rises 1.28 us after reset while the channel may take up to 10 us to settle.
     - serious
     - Rule for lobmix_seq: ready stays low for at least 640 cycles after reset, which is
       released only after VDD reaches 95 %; 64 cycles after a range change.
     - not built yet (on signoff/pending)
   * - C4
     - After reset the first chirp can run in the wrong range with ready high.
     - serious
     - Rule for lobmix_seq: the synchronised range_req is loaded once after reset, before
       the ready count starts, whatever chirp_gap does.
     - not built yet (on signoff/pending)
   * - C5
     - The LO swing loop's stability, and any loop around the Gm replica, is never shown.
     - moderate
     - Both loops are opened in the stab bench with the same double injection as the others.
     - project rows lo_swing_loop_stability and replica_loop_stability, both ranges, every
       corner
