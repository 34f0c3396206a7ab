Design review
=============

The plan was reviewed before design work by reading and calculation, in three independent
passes (ordinary operation, limits and mode changes, budgets), and a second review added the
cases C1 to C5. Neither review ran a simulation; the runs named below are the project's own.
The first cut was then reviewed device by device with short runs of its own, which gave
the cases E1 to E12. The drawn core, its layouts and CI's cost were reviewed once more, which
gave F1 to F9, and a reading of the plan that followed gave G1 to G5. G2 concerns the
assembled die and comes with it.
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
     - row offset_sigma_high (30 mismatch samples); the model's offset (project row
       model_offset) carries the quad's conversion from a block run with a Vth step on one
       switch
   * - R3
     - A CML buffer's swing grows fast and hot, and the on switch goes into triode at each
       LO peak.
     - serious
     - The LO buffer's tail follows a replica of R_LO whose drop an opamp holds at VDD/3.
       Switch saturation is checked over the whole LO cycle with the low range's IF swing.
     - headroom row switch_headroom at every corner (least 37 mV, ff_hot); row
       compression_low at ff_hot; project rows lo_swing_loop_stability and
       lo_level_loop_stability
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
     - rows conversion_gain_high and conversion_gain_low at every corner; row
       model_agreement, whose model takes eta from the switch conductances over one LO
       period against the X node's admittance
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
     - row seq_bench (cases for a request during a gap, on the last cycle of a gap and
       toggled back before the gap); project row range_step_settling (the channel with
       lobmix_seq in the loop, both directions, every corner)
   * - R9
     - Frozen-phase .noise at 2 MHz misses the RF tank partition and refers the IF noise far
       too high.
     - moderate
     - The noise bench splits at the switch sources: RF-side sources by held-LO .noise at
       5.8 GHz at X, both sidebands, the rest by .noise at 16 frozen LO phases at 2 MHz, all
       referred through its own three-phase gain. The model uses the same split.
     - stretch rows noise_figure (nf bench) and flicker_corner (model); project row
       model_noise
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
     - Both cells are drawn, and every row of lobmix.toml runs with both extracted. Its
       netlists are Magic's with the parallel fingers merged (tools/merge_fingers.py), which
       costs a third of the CPU. The kit's model gives merged devices less gate capacitance,
       so the LO edge rows run on Magic's own netlist in lobmix_fingers.toml. Each cell also
       has an analog configuration that runs the gain row with that cell alone extracted.
     - every row of signoff/lobmix.toml; signoff/lobmix_fingers.toml,
       signoff/lobmix_mixer.toml and signoff/lobmix_lobuf.toml
   * - C3
     - ready rises 1.28 us after reset while the channel may take up to 10 us to settle.
     - serious
     - Rule for lobmix_seq: ready stays low for at least 640 cycles after reset, which is
       released only after VDD reaches 95 %; 64 cycles after a range change.
     - rows seq_bench and seq_reset
   * - C4
     - After reset the first chirp can run in the wrong range with ready high.
     - serious
     - Rule for lobmix_seq: the range follows the synchronised range_req while ready is
       low after reset, whatever chirp_gap does (the one-time load first planned here is E12).
     - row seq_bench (power-up with range_req at 1)
   * - C5
     - The LO swing loop's stability, and any loop around the Gm replica, is never shown.
     - moderate
     - Both loops are opened in the stab bench with the same double injection as the others.
     - project rows lo_swing_loop_stability and replica_loop_stability, both ranges, every
       corner
   * - E1
     - The switch quad was said to give about 15 mV of the 17.7 mV output offset sigma, and
       to be 2 to 3 times more sensitive than a clean LO crossing predicts.
     - serious
     - Diagnostic runs (doc/design_notes.rst, Offset) found the conversion at 1.8 times the
       crossing estimate and nearly independent of the LO edges: the pair's Vth difference
       stands on its common source as an LO-rate square wave that the X node does not
       follow. The kit's 2 nm L sigma per instance adds about as much as the Vth term. With
       mismatch in one block at a time (30 samples each) the quad gives 8.6 mV and all the
       rest 9.8 mV. As drawn, each quad finger has its own L draw, so the L term averages.
       The mixer's LO tracks run between VSS shields, which took its systematic offset from
       7.8 mV to -0.08 mV.
     - make offset200: 13.38 mV over 200 samples on Magic's netlists of both drawn cells,
       15.36 mV on the merged netlists that CI runs; row offset_sigma_high (30 samples in
       CI, 14.98 mV)
   * - E2
     - The LO pull-up was too slow: 69 ps rise against 35 ps fall at the switch gates at
       ss_cold, and a 64 mV dip of the gate common mode at each crossing.
     - serious
     - R_LO of 81 Ohm with a 5 mA tail and a 32 um pair; the common load is a PMOS whose
       gate a second loop sets from a switch replica, so the LO high level falls with the
       switch Vgs (72 mV below VDD at ss_cold, 157 mV at ff_hot). With both drawn cells
       extracted the gates rise in 35 to 44 ps and fall in 25 to 28 ps. The edges are fast
       but not alike, and the crossing now sits above the level between crossings.
     - project rows lo_rise, lo_fall, lo_dip at every corner (lo bench), judged on Magic's
       netlist of both drawn cells in signoff/lobmix_fingers.toml
   * - E3
     - if_input_headroom covered only the low range.
     - moderate
     - The row takes the least of both ranges.
     - project row if_input_headroom at every corner (headroom bench)
   * - E4
     - The zero-IF benches never showed that the output had settled.
     - moderate
     - Every zero-IF gain is also taken one 20-period window earlier, and fails when the two
       differ by more than 1 %; each bench prints settle_pct.
     - tests test_settle_* in tests/test_measure.py and tests/test_post.py
   * - E5
     - The planted Miller fault applied only with fuzz.
     - moderate
     - Remade against the current IF half; git apply and GNU patch accept it cleanly.
     - faults check of signoff/lobmix.toml
   * - E6
     - The nf bench was missing, so noise_figure was not measured.
     - serious
     - Built as R9 says, with a short .noise of one rppd against 4kTR (project row
       resistor_noise) before the figure is trusted.
     - stretch row noise_figure; project row resistor_noise
   * - E7
     - The LO-swing opamp's output device sat 42 to 89 mV into triode fast, and the bias
       cell's opamp tail and the bleed driver 11 to 13 mV slow and hot.
     - moderate
     - The LO-swing opamp drives the tail through a follower (M7 keeps 59 mV at ff_hot),
       and the replica amplifier's input pair is 32u/1u, so its tail keeps 67 mV at ss,
       85 C. The bleed servo's OTA is now a PMOS input pair behind NMOS followers, fed
       from vbp, with a lightly degenerated driver, so every servo device keeps at least
       113 mV above saturation at the seven corners run (schematic).
     - project row servo_headroom (headroom bench); crossing runs (make crossings),
       recorded in doc/design_notes.rst
   * - E8
     - The leaf schematics carried a label on every pin and no wires.
     - moderate
     - Every leaf cell is drawn with wires. lobmix_mixer, lobmix_servo and lobmix_lobuf
       were checked by a sorted comparison of the netlists. lobmix_bias, lobmix_ifhalf,
       lobmix_cmfb and lobmix_rangebuf were checked with tools/netlist_compare.py, which maps
       the renamed internal nets and found every device, model, parameter and terminal equal.
       The IF mirror M3/M4 was resized after that redraw, for the flicker corner.
     - netlist comparison before and after each redraw
   * - E9
     - CI took 124 CPU-minutes before extraction and the later runs.
     - serious
     - A 10 ps step limit on every transient bench but headroom (cg at tt within 0.011 dB of
       the 2 ps run), validated at the other corners against the 2 ps CI figures.
       lobmix.toml runs Magic's netlists with the parallel fingers merged, a third of the
       CPU of one device per finger, and transients use the trapezoidal method at reltol
       2e-4 (cg at tt within 0.003 dB of gear at 1e-4, a quarter less CPU).
     - CI run of commit f5754b2: 111 CPU-minutes and 27 minutes wall on a fresh clone with
       an empty HOME, every configuration whole and pytest
   * - E10
     - The headroom bench read devices by instance name, which extraction renumbers.
     - serious
     - Probe devices in the bench, driven from the channel's labelled nets, give every
       margin; they agree with the former device readings within 1 uV at tt and ff_hot.
     - headroom rows on the extracted cells; tests of a probe off its nets
   * - E11
     - The estimated wire loads in lobmix_core were routes between cells, which no
       single-cell extraction holds.
     - moderate
     - Routes between cells stay in lobmix_core. The wiring inside a drawn cell comes from
       its extraction, or, in an analog configuration that simulates the other drawn cell as
       a schematic, from an estimate equal to that cell's extracted wiring
       (spice/wires_*_drawn.spice).
     - lo rows and cg on the extracted cells; the two analog configurations
   * - E12
     - A one-time load of range_req straight after reset reads the synchroniser's reset
       value, so a request made during the 640-cycle hold waits for a rising chirp_gap and
       the first chirp runs in the old range with ready high.
     - serious
     - While ready is low after reset, range follows the synchronised request every cycle.
       ready rises when 640 cycles have passed since reset and 64 since the last change.
     - row seq_bench (requests during the hold, late in the hold and toggled back during
       the hold); planted fault seq_load_once
   * - F1
     - Every LO buffer net was one 0.5 um Metal3 track up to 484 um long with one via3 cut
       a riser. The 4.9 mA CML current crossed about 70 Ohm of lotop and 0.25 V of tail
       strap, at 9.8 mA/um against the kit's 2 mA/um, and 1.2 mA through one via3 cut.
       Capacitance-only extraction sees none of it.
     - serious
     - The CML core is one column with every high-current strap at most 15 um long and
       sized for its current at ff_hot, with via arrays where the current changes layer.
       The worst strap carries 0.90 of the kit's limit.
     - current tables in the design notes (every strap above 0.2 mA against the kit's
       limits); `make rc-record`, the drawn cells extracted with resistance
   * - F2
     - The buffer's script placed devices in schematic order and gave every net a track with
       automatic spans: 37,329 um2, 13 % devices, 1,520 fF of wiring.
     - serious
     - Hand placement and hand straps in a short script: 137.0 x 68.2 um.
     - cell area and wiring in lobmix_lobuf.toml
   * - F3
     - The buffer's LO outputs left 11 um inside the cell, the mixer's LO pins sat on its RF
       edge, and the 5 fF route estimate between them could not be drawn.
     - moderate
     - The LO outputs leave the buffer as an adjacent pair between VSS shields on the edge
       that faces the mixer, whose LO entry moved to the facing edge. The route estimate
       comes from a shielded pair between facing pins 5 um apart. Inside the buffer each LO
       output still carries 37 to 41 fF, against 15 fF asked, which is open in
       signoff/pending.
     - extracted wiring per LO phase; lo rows in lobmix_fingers.toml
   * - F4
     - The mixer's supply straps carried 1.7 times the kit's limit, the X tracks were 0.4 um
       at up to 1 mA, every Gm unit dropped through one via3 cut, the Gm pair, RL and bleed
       halves were ABAB with centroids 3 to 8 um apart, and the RL dummies were bare poly.
     - moderate
     - Straps and via arrays sized for current, ABBA units, dummies drawn as real shorted
       devices. The quad stays a two-row common centroid.
     - current table; device centroids; lvs of lobmix_mixer and its planted fault
   * - F5
     - The LO level replica's sink sat at 0.94 to 1.02 V while the tail that it copies sat at
       0.22 to 0.27 V, so the X nodes sat up to 120 mV above the level loop's target.
     - serious
     - The swing and level replica sinks hang below LO-gated copies of the pair, so their
       drains sit at the tail node, and the switch replica's sink is made of the tail's own
       fingers.
     - project rows lo_level_error and x_node_error at every corner; switch_headroom and
       gm_headroom at every corner and at the crossings
   * - F6
     - The LO buffer drew 5.27 of the channel's 8.71 mA, and its passive rise kept 1.4 ps of
       its 45 ps limit at ss_cold.
     - serious
     - A study of rise against current, swing, switch width and a doubled gate load on the
       per-finger extraction. The tail stays at 4.9 mA. The rise keeps 3.4 ps at ss_cold and
       the buffer draws 5.47 mA, both open in signoff/pending.
     - the study in the design notes; lo rows; supply_current; offset_sigma_high
   * - F7
     - The LO level loop's amplifier tail was 60 to 106 mV into triode, and the loop gain
       spread 15 dB over the corners.
     - moderate
     - The amplifier's PMOS pair sits in a well of its own, so every device is saturated.
     - headroom rows of the LO buffer; lo_level_loop_stability
   * - F8
     - The CMFB's sense-side input device was 54 mV into triode at ff_hot in the low range;
       the common-mode loop gain fell to 14.3 dB and the output CM sat 27 mV above its
       reference.
     - serious
     - RL2 is gone, so the sense device's drain is the output vr; RL, the mirror and the
       pair were resized.
     - project rows cm_loop_gain, output_cm_error and the CMFB headroom row, both ranges,
       every corner
   * - F9
     - CI took 45 minutes of wall time and 267 CPU-minutes on one machine of this kind.
     - moderate
     - The configurations run side by side; the p1db ladder keeps the points that bracket
       compression; the analog configurations of the drawn cells simulate the merged
       netlists.
     - CI wall time and CPU per bench (tools/bench_cpu.py) in the README
   * - G1
     - At 4 mA the buffer's rise at ss_cold would be 42 to 59 ps unless the switch load
       fell by about 30 %.
     - serious
     - The study sets the budget in the order rise within 40 ps at ss_cold, offset at or
       below 14.50 mV, then the least current. A 40 ps rise needs about 5.35 mA of tail with
       today's LO wiring or 4.9 mA with 15 fF; both are open in signoff/pending.
     - the study in the design notes; lo rows; offset_sigma_high; supply_current
   * - G3
     - Both circuit faults patched only the IF half's schematic, which an extracted IF half
       no longer simulates.
     - serious
     - Each circuit fault patches the schematic and the layout script together and rebuilds
       both, so lvs passes and the extraction carries the slip.
     - faults check of lobmix.toml
   * - G4
     - CI's CPU would take more than 120 minutes on a 2-core machine once more cells are
       drawn.
     - serious
     - As F9; the small configurations run beside lobmix.toml.
     - CI wall time and CPU per bench in the README
   * - G5
     - headroom.sp read the IF opamp and the range PMOS by instance name, which fails on an
       extracted IF half; a saturation margin on the LO buffer's common load would have
       lowered the LO high level.
     - serious
     - Every reading comes from probe copies at labelled nets, with a test that holds each
       probe's W, L and ng to the netlist. The common load and its replica are checked for
       the same region.
     - headroom rows on the extracted IF half; tests/test_probes.py
