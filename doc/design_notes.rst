Design notes
============
Each entry is a failure met while the first cut was built, with its cause and the fix. Open
entries say so.

Mixer and inductor
------------------

- **Bleed servo could not reach the bleed gates.** The first servo opamp had an NMOS input
  pair at the mixer output common mode (0.9 V), so its output could not fall to the bleed
  gate level (about 0.49 V at tt). The opamp now drives a degenerated NMOS into a 1:16 PMOS
  mirror that sets both bleed halves, and the dominant-pole capacitor sits on the opamp output.
- **Tank resonated at 5.65 GHz.** The X node carries 86 fF in the circuit, not the 82 fF
  first estimated. Each inductor half went from 5.74 nH to 5.45 nH, which puts the
  differential resonance at 5.80 GHz at tt (5.71 GHz ss_cold, 5.89 GHz ff_hot).
- **V_M moves during the first nanoseconds of a run.** The operating point is taken with the
  LO held, so the mixer output common mode steps when the LO starts (0.897 V to 0.910 V and
  back to 0.899 V by 58 ns). The step is the same in the three phases of a gain
  measurement, so it cancels there.
- **On switch in triode at the LO peak, ff_hot (closed in the LO buffer).** With the LO high
  level at VDD, the on switch's drain-source margin at the LO peak is about Vth less VDD/4 less
  the IF swing, and the switch width does not change it to first order. A 25 Ohm common load
  above both R_LO dropped the LO high level by 55 to 75 mV, but the Gm pair lost the same
  X-node headroom and kept 0.109 V against the 0.1 V needed at ss_cold, while the switch
  margin stayed at -37 mV at ff_hot. The LO buffer now sets its high level from a switch
  replica (see LO buffer below).
- **The servo's output range did not cover the corners.** The first OTA had an NMOS input
  pair at V_M, so its output could not fall below about 0.65 V at ff_hot, where the
  degenerated driver M10 needed its gate lower. Its output device sat 48 mV into triode there
  and V_M ended 9 mV high (87 mV and 20 mV at ff devices, wcs passives, 85 C, 1.26 V). At ss,
  85 C and at ss devices with bcs passives at -20 C, the driver's source sat 0.24 V up on a
  5 kOhm R5 and the driver was 9 to 18 mV short of saturation. Widening the driver only traded
  one case against the other.

  The OTA now has a PMOS input pair behind NMOS followers. M11 and M12 shift the sensed
  common mode and vref_m down by one Vgs into the pair's range. The pair M16/M17 sits in its
  own n-well on the tail and works into the NMOS mirror M18/M19, and its tail M15 is fed from
  the bias cell's vbp, which is a new port of lobmix_servo. The OTA output now reaches from
  about 0.2 V up to the pair's source less its Vdsat, which covers the driver gate (0.41 to
  0.54 V) at every corner. The driver is 8u/1u over a 1.3 kOhm R5, so its source sits about
  60 mV up and it keeps at least 0.15 V above its Vdsat.

  The headroom bench holds the servo with the project row servo_headroom (at least 50 mV).
  Its figure is the least \|Vds\| - \|Vdsat\| of the eleven servo devices, read from probe
  devices at the servo's net voltages over the low range's three 60 ns runs and at the high
  range's operating point. The bench also prints V_M less vref_m (the larger of the last 20 LO
  periods of each run and the high range's operating point) and the servo's supply current.

  .. list-table::
     :header-rows: 1

     * - Corner
       - servo_headroom
       - V_M less vref_m
       - bleed_loop_stability
       - Servo supply
     * - tt
       - 175 mV
       - -1.48 mV
       - 66.3 deg
       - 59 uA
     * - ss_cold
       - 174 mV
       - -2.24 mV
       - 68.5 deg
       - 51 uA
     * - ff_hot
       - 130 mV
       - -0.70 mV
       - 63.7 deg
       - 71 uA
     * - ss, 85 C, 1.14 V
       - 113 mV
       - -0.69 mV
       - 71.6 deg
       - 52 uA
     * - ff, -20 C, 1.26 V
       - 192 mV
       - -0.96 mV
       - 59.4 deg
       - 68 uA
     * - ss, bcs, -20 C, 1.14 V
       - 148 mV
       - -1.34 mV
       - 64.0 deg
       - 62 uA
     * - ff, wcs, 85 C, 1.26 V
       - 116 mV
       - -0.90 mV
       - 68.4 deg
       - 58 uA

  The first three rows come from `signoff sim signoff/lobmix.toml headroom --corner C` and
  the same for stab, the others from `signoff sim crossings/lobmix_crossings.toml` with the
  crossing corners, all on the schematic. The phase margin is the worse of both ranges and
  both loads.

  V_M is still settling at the end of each 60 ns run, because the LO start steps it at t = 0
  and the servo crosses over near 4 MHz. The same deck run for 400 ns at ss_cold (phase 0,
  ngspice outside signoff) reads -1.90 mV over the last 20 LO periods before 60 ns, -1.23 mV
  before 100 ns and -1.00 mV from 200 ns on, which is the -1.0 mV of the operating point with
  the LO held. At the seven corners V_M settles 0.6 to 1.0 mV below vref_m (operating points of
  the stab bench's netlist, low range, LO held), so only the 60 ns reading at ss_cold passes
  2 mV.

  The servo draws 4 uA more than the old one at tt (55 uA), most of it the 45 uA of the bleed
  mirror diode. The cg bench at tt in the high range gives 26.326 dB and 8.621 mA, against
  26.332 dB and 8.618 mA with the old servo (base commit fd8678b, same command).

  With V_M now held, the switches lose the extra drain voltage that the old servo's error
  gave them at the fast corners: switch_headroom reads 36 mV at ff_hot and 20 mV at ff, wcs,
  85 C (against 43 mV and 36 mV on commit 9529261), still above its 0 V limit. At ss, 85 C the
  old servo left V_M about 8 mV low, which lowered the IF virtual ground. With V_M held,
  if_input_headroom there reads 50.4 mV against its 50 mV limit (55 mV on commit 9529261).

- **Lighter degeneration tripled the servo's loop gain.** The servo's loop gain goes with the
  driver's degenerated gm over M9's gm, that is with M9's overdrive over the drop across R5.
  With R5 cut from 5 kOhm to 1.3 kOhm the bleed loop crossed at 14 MHz with 22 degrees at tt.
  A 1:32 bleed mirror with half the driver current changed it little, because M9's gm fell
  with the current. The OTA's tail is now 1/8 of the vbp unit (1u/2u, about 1.2 uA), which
  puts the crossover near 4 MHz with 59 to 72 degrees over the seven corners.
- **The new OTA's mirror gave a systematic offset.** With 2u/4u mirror devices at 0.6 uA each
  the diode sat 0.15 to 0.2 V below the OTA output, and with the kit's low Early voltage V_M
  sat 3.2 to 4.5 mV below vref_m at every corner (operating point with the LO held). Narrow
  long devices (0.5u/4u) lift the diode to within 48 to 93 mV of the output, and V_M then
  sits 0.6 to 1.0 mV low at the operating point.
- **Centring V_M cost the IF input pair its margin at ss, 85 C.** A 0.5u/6u mirror moves the
  diode closer to the OTA output and puts V_M 0.6 mV low to 0.1 mV high at the operating
  points (60 ns reading at most 1.92 mV, at ss_cold, over the six corners run before the
  seventh was stopped). The higher V_M lifts the IF virtual
  ground, and if_input_headroom at ss, 85 C fell to 49.98 mV against its 50 mV limit. The
  mirror stays at 0.5u/4u, which keeps that row at 50.4 mV and V_M 0.6 to 1.0 mV low.
- **A wide single-finger PMOS has a higher threshold.** A 64 um pair drawn as one finger
  showed \|Vth\| of 0.59 V at ss, 85 C against 0.49 V for 32 um in one finger (body on the
  source in both), and its tail lost its margin. The pair is 32 um in eight 4 um fingers.

- **Servo nets lost their names in the redrawn schematic.** xschem names a net that
  carries no label net1, net2 and so on, so the wired servo netlisted sense, servo_mirror,
  servo_tail and driver_source under new names. A net name on the wire (lab_wire) keeps the
  netlist equal to the one drawn with labels.
- **Generator gates could not be reached on Metal1.** The generator's guard ring is a
  closed Metal1 ring (glc, grc and gtc at 0 leave it closed), and the 0.16 um gate bar
  inside it is too narrow for a Via1. The units are drawn with viagate 100, which puts both
  gate bars on Metal2. Drains and sources then leave through Via2 on their stripes to Metal3
  bars and drop to their tracks on Metal4.
- **pSD.j with one gate contact.** With botc 0 the generator shifts the device inside its
  ring, and the kit's deck flags the pSD spacing to the ring. Both gate contacts are kept.
- **M2.b in the bleed units.** With viagate 100 the PMOS generator ends its Metal2
  source and drain stripes 0.105 um from the gate bar stubs. The bleed units are drawn with
  80 % via coverage, which leaves 0.59 um.
- **TV1.d at the Cpole top plates.** A 1.8 um TopVia1 area inside a 2 um TopMetal1 tab left
  the outer cuts 0.1 um from the tab's edge, against the 0.42 um enclosure the kit asks for.
  The via area is now 1 um square, centred in the tab.
- **Cpole plates open in the first LVS.** Two of the via stacks to the plates sat past the
  ends of the mp and mn tracks, and the Metal5 landing of the right capacitor's top plate
  did not reach the mn track. The tracks were lengthened and the landing spans both.
- **X-node wiring is 45 fF against a 10 fF estimate, and the tank sat at 4.92 GHz.** The
  extraction gives 44 to 46 fF of wiring on each X node (about 17 fF to VSS and 8 fF each to
  the other X node, mp and mn). Most of it is the coupling between drain and source stripes
  inside the multi-finger devices. With the extracted core the differential impedance at
  X peaked at 4.92 GHz (.ac with a current injected at X+ and X-, LO held, tt). Each inductor
  half went from 5.45 nH to 3.79 nH and Cmid from 1.02 pF to 1.26 pF, which puts the peak
  at 5.79 GHz with the extracted core. The schematic core with its wiring estimate peaks at
  6.06 GHz, because the extraction also gives the devices larger junctions than the
  schematic's.
- **The drawn cells' inner wiring was either counted twice or missing.** A route between
  two cells stays an estimate in lobmix_core, but the wiring inside a drawn cell is in its
  extraction, and in an analog configuration the other drawn cell is a schematic with no
  extraction. Each configuration now includes its own lobmix_inner_wires
  (spice/wires_*.spice), which holds the extracted wiring of every drawn cell that this
  configuration simulates as a schematic.
- **The LO tracks coupled unevenly to X+ and M-.** The channel between the two quad rows
  held its tracks in the order mp, mn, logp, logn, xp, xn, so logp ran beside mn and logn
  beside xp for 18 um. The LO then reached X+ and M- with a component at the LO frequency,
  which the quad mixed down to DC. With the mixer core extracted and the LO buffer as a
  schematic, the offset bench without mismatch read 7.94 mV at tt. The LO pair now lies
  between two VSS tracks over its whole run, tied to the substrate spines on both sides of
  the quad, so both phases have the same neighbours. The channel grew by 1.6 um and the cell
  is 60.4 x 63.2 um.

  .. list-table::
     :header-rows: 1

     * - Coupling (fF)
       - logp before
       - logn before
       - logp after
       - logn after
     * - to xp
       - 1.06
       - 2.98
       - 1.06
       - 1.05
     * - to xn
       - 1.05
       - 1.04
       - 1.05
       - 1.04
     * - to mp
       - 1.10
       - 1.13
       - 1.10
       - 1.13
     * - to mn
       - 2.93
       - 1.02
       - 1.00
       - 1.02

  The couplings come from ``signoff extract signoff/lobmix_mixer.toml lobmix_mixer``. The
  offset was read with ``signoff sim CONFIG offset --corner tt --samples 0``, where CONFIG is a
  copy of signoff/lobmix.toml that gives lobmix_mixer a layout key (the GDS of the old script
  for the value before) and includes spice/wires_mixer_drawn.spice. It went from 7.94 mV to
  -0.01 mV. With both drawn cells extracted (layout keys for both, and a lobmix_inner_wires
  with no capacitors) it went from 7.79 mV to -0.08 mV. The cg bench in the first
  configuration (``--corner tt --at hirange=1``) gives 26.309 dB before and 26.306 dB after.
  The shields add 1.7 fF to each LO net (19.0 and 18.5 fF in all) and 0.9 and 0.3 fF to xp
  and xn (46.7 and 44.6 fF), 298 fF of wiring in all. ``signoff run
  signoff/lobmix_mixer.toml`` ends SIGNOFF PASS with 25.62 to 26.90 dB over the three
  corners, and the planted quad fault is still caught by LVS.

Mixer core layout
-----------------

layout/lobmix_mixer.tcl draws the core in rows, from the bottom: the VSS strap, rfp and rfn,
the Gm pair, the X tracks of the Gm pair, the first quad row, its M tracks, the LO pair
between two VSS shields, the X tracks of the second quad row, the second quad row, the M
tracks under RL and the two Cpole halves, the VDD strap, the bleed halves, and ctp, ctn and
bleed_gate. RF and vgrf enter on the west edge. The LO pair enters on the east edge, where
the LO buffer abuts, and runs west to the quad between its shields. It ends 10 um east of
the gate-bias resistors and 19 um above the rfp and rfn tracks, where the LO pins sat on the
west edge 18 um from RF before. The cell is 60.4 x 71.0 um (4,291 um2, 3,820 um2 before).

The Gm pair, RL and the bleed halves are ABBA with a dummy at each end (D M1 M2 M2 M1 D,
D R3 R4 R4 R3 D, D M7 M8 M8 M7 D), so the two centroids of each pair coincide on the cell's
axis. From the unit positions in the GDS, the centroid offsets are 0.00 um for all three
pairs, against 3.1, 3.2 and 8.1 um in the ABAB rows before. A MOS dummy is the same
generated unit with every terminal on its guard ring. An RL dummy is the same rppd cell
(2 x 18.2 um) with a Metal2 strap from end to end, tied to VDD; the extraction lists it as
rppd VDD VDD and LVS drops it as shorted. The quad is the two-row common centroid of before.

Every unit joins its drain stripes and its source stripes on Metal3 bars with a column of
Via2 cuts on each stripe, and drops to its track on a Metal4 riser with a Via3 array at both
ends. The Gm and switch bars are 1.6 um tall (four cuts a stripe) and the bleed bars 0.8 um
(two cuts); the Gm units have their sources on the three outer stripes and a 1.2 um source
riser, and every other riser is 0.8 um. The straps are sized for the currents at ff_hot from
the operating point of ``signoff sim records/lobmix_rc_c.toml mixer_op --corner ff_hot
--schematic`` (high range, LO held): 1.107 mA in each Gm device, 0.826 mA in each bleed
half, 0.281 mA in each on switch, 2.214 mA from VDD to VSS. The table lists every strap
above 0.2 mA, each at its most loaded segment, against the kit's limits for eleven years at
105 C (SG13G2 Process Specification, section 2.15): 2 mA/um on Metal3 and Metal4, 0.6 mA on
Metal2 from 0.2 to 0.3 um, 0.4 mA a via cut.

.. list-table::
   :header-rows: 1

   * - Net
     - Strap
     - Current at ff_hot (mA)
     - Layer
     - Width (um)
     - Cuts
     - Ratio to the limit
   * - VSS
     - strap under the Gm row, to the pin
     - 2.21
     - Metal3
     - 2.4
     -
     - 0.46
   * - VSS
     - Gm unit source bar and riser
     - 0.55
     - Metal3, Metal4
     - 1.6, 1.2
     - 12 Via3 at the bar, 18 at the strap
     - 0.23 (cuts 0.12)
   * - xp, xn
     - track under the Gm row
     - 1.11
     - Metal3
     - 1.2
     -
     - 0.46
   * - xp, xn
     - Gm unit drain bar and riser
     - 0.55
     - Metal3, Metal4
     - 1.6, 0.8
     - 8 Via3 at the bar, 6 at the track
     - 0.35 (cuts 0.23)
   * - xp, xn
     - Gm drain stripe into its bar (two fingers)
     - 0.28
     - Metal2
     - 0.2
     - 4 Via2
     - 0.46 (cuts 0.17)
   * - VDD
     - strap over RL, to the pin
     - 2.21
     - Metal3
     - 2.4
     -
     - 0.46
   * - VDD
     - bleed unit source bar and riser
     - 0.41
     - Metal3, Metal4
     - 0.8
     - 4 Via3 at the bar, 12 at the strap
     - 0.26 (cuts 0.26)
   * - ctp, ctn
     - track over the bleed row
     - 0.83
     - Metal3
     - 1.0
     -
     - 0.41
   * - ctp, ctn
     - bleed unit drain bar and riser
     - 0.41
     - Metal3, Metal4
     - 0.8
     - 4 Via3 at the bar, 4 at the track
     - 0.26 (cuts 0.26)
   * - mp, mn
     - track under RL, switch drains to RL
     - 0.28
     - Metal3
     - 0.4
     -
     - 0.35

The worst ratio is 0.46, on the supply straps, the Gm-side X tracks and the Gm drain
stripes (0.6 mA for Metal2 from 0.2 to 0.3 um). A switch unit (0.14 mA), an RL unit
(0.14 mA), the X and M joins between the quad rows (0.14 mA) and the gate and LO wiring
carry less than 0.2 mA; their drops still have two cuts or more. The cuts were counted in
the GDS. Before, VDD and VSS were 0.6 um at 2.2 mA (1.8 times the limit), the X tracks
0.4 um at 1.1 mA (1.4 times) and each Gm unit dropped through one Via3 cut at 0.55 mA (1.4
times).

Extracted wiring (``signoff extract signoff/lobmix_mixer.toml lobmix_mixer``; each figure is
every capacitor on the net, to VSS and to other nets), against the layout of commit 0fd9cb9:

.. list-table::
   :header-rows: 1

   * - Net (fF)
     - before
     - now
   * - logp / logn
     - 19.0 / 18.5
     - 19.53 / 19.00 (0.53 apart)
   * - xp / xn
     - 46.7 / 44.6
     - 50.44 / 49.76 (0.68 apart)
   * - mp / mn
     - 47.0 / 49.0
     - 52.90 / 53.33 (0.43 apart)
   * - all wiring
     - 298
     - 319

- **The LO shields loaded one side of each pair.** With the straps widened, xp carried
  51.2 fF against 48.4 fF on xn, and mn 52.0 fF against 49.8 fF on mp, almost all of it to
  VSS. The LO pair's shields sat 0.4 um from mnb and xpb, the only M and X tracks with a VSS
  track beside them; the same cause gave the 2.0 and 2.1 fF of the old layout. The shields
  now stand 1.2 um off the M and X tracks, which took the differences to 0.4 and 1.0 fF and
  the cell's height up by 1.6 um.
- **A BAAB Gm row shorted xp and xn.** To take the rest of the xp excess, M2 was tried at
  the ends of the Gm row. The drain riser of an outer M2 unit, which climbs to the upper X
  track, then overlapped the Metal4 source riser of the xp quad unit above it. The row stays
  ABBA with M1 outside.

With the redrawn core, ``signoff run signoff/lobmix_mixer.toml`` ends SIGNOFF PASS on
commit 36ef2e9: conversion_gain_high 26.32 dB at tt, 26.91 dB at ss_cold and 25.66 dB at
ff_hot (25.65 to 26.89 dB with the old core), and LVS still catches the planted quad fault,
whose patch was remade against the new script. The run took 8.6 CPU-minutes.

LO route between the cells
~~~~~~~~~~~~~~~~~~~~~~~~~~

The LO buffer will sit east of the mixer core with its LO outputs on its west edge as an
adjacent pair between VSS shields, facing the core's east-edge pins. The buffer's GDS with
those pins did not exist yet (its build still has logp and logn inside the cell, at x = 377
to 384 um), so the estimate assumes facing pins at the same height and a 5 um gap: a
straight continuation of the core's LO pair, 0.4 um Metal3 tracks at 0.8 um pitch between
VSS shields. Magic's extraction of 20 um of that pair with the kit's set-up gives 2.09 fF to
the other phase, 2.09 fF to the shield and 0.20 fF to the substrate for each track, that is
0.105 fF/um between the phases and 0.114 fF/um to VSS. For 5 um lobmix_core now carries
0.57 fF from each phase to VSS and 0.52 fF between the phases (cw_logp, cw_logn, cw_lopair),
against 5 fF to VSS on each phase before. The estimate is to be sized again from the drawn
pin positions once the buffer is redrawn.

With that estimate, ``signoff run signoff/lobmix_fingers.toml`` ends SIGNOFF PASS on commit
36ef2e9: rise 38.63, 43.46 and 35.13 ps, fall 26.08, 27.31 and 25.33 ps, dip 0.49, 0.52 and
0.45 mV at tt, ss_cold and ff_hot. With the old 5 fF estimate and the first cut of the new
core the rise was 43.56 ps at ss_cold.

Wire estimates of the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In an analog configuration the drawn cell that is simulated as a schematic carries the other
cell's extracted wiring. ``make wires`` writes both files into build/wires from the
extractions (tools/wire_totals.py): wires_lobuf_drawn.spice holds the core's totals on logp,
logn, xp, xn, mp and mn, and wires_mixer_drawn.spice the buffer's on logp and logn, each the
sum of every capacitor on the net, lumped to VSS. signoff/lobmix_mixer.toml and
signoff/lobmix_lobuf.toml include them, and make test builds them, so a redraw cannot leave
them stale. From the current buffer the script gives 38.37 and 42.29 fF, the values that
were typed before.

Resistance record
~~~~~~~~~~~~~~~~~

``make rc-record`` runs outside CI. It simulates the lo_levels bench (records/lo_levels.sp,
the lo bench with V(X+) and V(X-) averaged over its last nanosecond) and cg, high range, at
ss_cold and ff_hot, once with both drawn cells as Magic extracts them with capacitance only
(records/lobmix_rc_c.toml, on the per-finger netlists of signoff/lobmix_fingers.toml) and
once with wire resistance (records/lobmix_rc.toml, parasitics = "rc" for both cells).
tools/rc_record.py writes the differences to records/lobmix_rc.txt and fails when a level
moves by more than 10 mV or the gain by more than 0.1 dB. records/lobmix_rc_mixer.toml
gives wire resistance to the mixer core alone, so that its share can be told from the
buffer's (``signoff sim records/lobmix_rc_mixer.toml lo_levels cg --corner ss_cold,ff_hot``).
The core's RC netlist has 1,269 wire resistors and the buffer's 2,212. They also hold 15 and
37 resistors of 1e15 ohm from floating pieces to ground, which carry no current.

On commit 8703e7d, with the redrawn LO buffer and the redrawn core (records/lobmix_rc.txt),
the fall of about 210 mV in the LO levels is gone, but the levels now rise with resistance
and the gain still falls:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - LO high level at the switch gates
     - 1064.5 to 1076.9 mV (+12.4)
     - 980.7 to 1020.4 mV (+39.7)
   * - V(X+)
     - 389.8 to 398.2 mV (+8.3)
     - 455.5 to 487.5 mV (+32.0)
   * - LO rise at the switch gates
     - 41.5 to 45.8 ps (+4.3)
     - 32.6 to 34.6 ps (+2.0)
   * - conversion gain, high range
     - 26.77 to 26.37 dB (-0.40)
     - 25.21 to 24.93 dB (-0.28)

Every level and both gains are over the record's bounds, and the rise at ss_cold passes the
lo_rise limit of 45 ps. The levels and V(X) rise together, which suggests that the level
loop's replica, in the small-signal rows away from the common load, does not see the drops
along the core's straps; that was not checked. This is not mended yet and is listed in signoff/pending. The
resistive cg run at ss_cold did not finish within signoff's 30 minutes while three other
records shared the machine; records/lobmix_rc.toml now has patience = 3, and that run was
repeated alone and joined to the others, as the record's first line says.

On commit 36ef2e9 with the LO buffer of the first drawing (differences against capacitance only):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Capacitance only
     - Both cells resistive
     - Core alone resistive
   * - LO high level at the switch gates (mV)
     - ss_cold
     - 1091.0
     - 879.9 (-211.1)
     - 1089.6 (-1.4)
   * -
     - ff_hot
     - 1112.9
     - 895.6 (-217.3)
     - 1111.7 (-1.2)
   * - V(X+) (mV)
     - ss_cold
     - 411.4
     - 229.2 (-182.2)
     - 410.2 (-1.3)
   * -
     - ff_hot
     - 565.8
     - 382.5 (-183.3)
     - 564.4 (-1.4)
   * - LO rise at the switch gates (ps)
     - ss_cold
     - 43.46
     - 49.17 (+5.71)
     - 43.90 (+0.44)
   * -
     - ff_hot
     - 35.13
     - 39.21 (+4.07)
     - 35.62 (+0.49)
   * - conversion gain, high range (dB)
     - ss_cold
     - 26.904
     - 25.032 (-1.872)
     - 26.477 (-0.427)
   * -
     - ff_hot
     - 25.651
     - 24.133 (-1.518)
     - 25.203 (-0.448)

The record took 26.9 CPU-minutes (15 minutes of wall time, two simulations at a time) and
the core-alone run 12.0 CPU-minutes.

- **Open: with the LO buffer's wire resistance the LO levels fall by about 210 mV and the
  gain by 1.5 to 1.9 dB.** V(X) falls by 183 mV and the supply current from 7.37 to 5.64 mA
  at ss_cold (10.31 to 7.96 mA at ff_hot). With the core alone resistive the LO high level
  moves by 1.4 mV at most and V(X) by 1.8 mV, so the drop is the buffer's
  wiring, the F1 finding that its redraw mends. The record is to be run again once the new
  buffer has landed.
- **The Gm sources had 3.8 ohm to VSS.** The first record, with the core alone resistive,
  lost 0.62 dB at ss_cold and 0.65 dB at ff_hot, and the supply current fell by 0.07 and
  0.10 mA, while the LO levels and V(X) moved by 2 mV at most. In the RC netlist the sources
  of one Gm device (equal currents in its eight fingers) sat 3.8 ohm from the VSS pin. That
  degenerates gm, and at the schematic's fixed V_GRF it also lowers the Gm current. Magic
  takes 9 ohm a via cut and 17 ohm a contact, and most of the 3.8 ohm was in the two Via2
  cuts on each source stripe and the four Via3 cuts at each source bar. The Gm units now put
  their sources on the three outer stripes (the drains on the two inner ones), with 1.6 um
  bars, four Via2 cuts a stripe, a 1.2 um source riser with 12 and 18 Via3 cuts, and the VSS
  pin at the centre of its strap: 1.9 ohm. With it the core-alone run loses 0.43 dB at
  ss_cold and 0.45 dB at ff_hot, and the supply current falls by 0.04 and 0.05 mA. This is
  still above the 0.1 dB bound and stays open. A split at ff_hot (cg alone, on the core's RC
  netlist with the wire resistors of some nets set to 1 mOhm, given to signoff through an
  ``extracted`` key in a scratch configuration that was not kept) puts 0.25 dB on VSS, which
  also holds the whole fall of the supply current, 0.03 dB on rfp and rfn, 0.02 dB on logp
  and logn, and by difference about 0.17 dB on xp, xn, mp and mn. On VSS, the contacts and
  Via1 cuts inside the generated device (about 0.4 ohm for a device) and the rest of the
  Via2, Via3 and strap resistance remain. Two ways on were not tried: a Gm source path with
  no Via3 (source bars strapped to VSS on Metal3, with rfp and rfn moved off Metal3), and a
  V_GRF replica drawn with the same source wiring for each unit of width, so that the Gm
  current holds on silicon as it does in the schematic. The X and M share was not looked
  into.

IF amplifier
------------

- **Input pair near triode at high VG.** The first PMOS mirror and second-stage devices
  were too narrow, so their Vsg left too little room for the input pair's drains. Both
  were widened to a Vsg of about 0.46 V.
- **A fixed Miller capacitor gave about 20 degrees in the low range.** The input pair's gate
  capacitance with Rf || Rin_a makes a pole near 68 MHz, right at the low range's
  crossover. A second Miller capacitor is switched in for the low range.
- **The first Miller switch did not turn on at ss_cold.** An NMOS switch at the output
  (0.62 V) has almost no gate drive at 1.14 V. The capacitor is split in two with the
  switch between the halves, held at 0 V by two 200 kOhm resistors.
- **CM loop had 40 degrees.** The sense node (100 kOhm with 0.18 pF, near 9 MHz) and the
  mirror pole of large long-L PMOS both added lag. Bypass capacitors across the sense
  resistors and a smaller mirror gave about 60 degrees.
- **Output CM 13 to 37 mV low.** The CMFB's input pair sat at unequal drain voltages, which
  with the kit's low Early voltage acts as an offset. A matching resistor now equalises
  the drains.
- **Open: high-range IF gain is 0.28 dB short of Rf/Rin.** The opamp reaches 46 dB, because
  the lv NMOS has an Early voltage near 3 V even at 1 to 2 um and the 5 kOhm half-load
  limits the second stage.

- **The redraw of the IF half broke both of its planted faults.** The Miller and input-pair
  patches were made against the sheet with a label on every pin, and their context no longer
  matched the wired sheet, so signoff's faults check stopped with a rejected hunk (run of
  commit b34f3df). Both patches were remade against the wired sheet: the Miller capacitor is
  rewired to the mirror diode's gate line, and the stab bench at tt then gives 2.2 and -77.8
  degrees; the input-pair patch was remade again after the mirror resize, because its
  context holds the mirror's line. signoff's faults check applies every patch in each run,
  so a stale patch fails CI rather than passing unseen.

Bias
----

- **Replica amplifier tail in triode at ss, 85 C, 1.14 V.** The PMOS input pair (8u/1u) needed
  so much Vsg that its tail (M15) sat 11 mV into triode there (operating point of the channel
  with both drawn cells extracted). The pair is now 32u/1u, deeper in weak inversion, and the
  tail keeps 67 mV at ss, 85 C and at least 89 mV at the other corners and crossings.

- **The amplifier that sets V_GRF could not reach it at ff_hot.** An NMOS input pair at the
  replica drain (about 0.6 V) cannot pull its output down to 0.55 V. NMOS followers now
  shift both inputs down into a PMOS pair's range.
- **Gm current spread 0.69 to 1.47 mA over the corners** when the replica followed the
  constant-gm core. The loop now holds VDD/4 across a replica load near 2 RL, so the Gm
  current follows VDD/RL (0.87 to 1.16 mA) like the switch current, and the bleed servo
  needs little range.
- **The replica amplifier has a 13 to 14 mV systematic offset** (4.6 % of the Gm current).
  It is trimmed out at tt through the replica load's length.

LO buffer
---------

The buffer is a CML pair with rppd loads R_LO (81 Ohm, ten 2 x 6 um units per side) and a
5 mA tail. A replica of R_LO (four units in series), of the on pair device and of the tail,
each 1/40 of the real one, holds the swing at VDD/3 as before. The common load above both
R_LO is now a PMOS in triode (M11), and a second loop sets its gate so that a switch replica
(M14, one tenth of a switch at the switch's current density) fed from a 1/40 copy of M11 puts
its source at 4/11 VDD. The LO high level is therefore the target X voltage plus the switch
Vgs, and falls with the threshold.

- **Switch-gate rise of 62 ps (tt) to 70 ps (ss_cold).** R_LO of 159 Ohm pulled up the switch
  gates, the wire estimate and the pair's drains. Lowering R_LO to 114 Ohm with a 56 um pair
  left the rise at 63 ps, because the wider pair added drain and Miller capacitance and turned
  off more slowly. A 32 um pair (2 um fingers) with 81 Ohm and 5 mA gives 26 to 31 ps rise and
  18 to 19 ps fall at the three corners. A 24 um pair no longer switched the tail fully (low
  level about 35 mV high).
- **Gate common mode at the crossing.** The old buffer's common mode rose 11 to 12 mV at the
  crossing, because the pair's input edge couples up through Cgd before the output falls.
  With the new buffer the crossing sits 50 to 65 mV above the level between crossings
  (crossing_cm_mv of the lo bench, both cells extracted), which adds to the Gm pair's margin
  there. The row lo_dip holds the lowest common mode around each crossing against the level
  halfway to the neighbouring crossings; it reads 0.4 to 0.5 mV at the three corners.
- **Rise and fall are fast but not alike.** With both cells extracted the rise is 35 to 43 ps
  and the fall 25 to 27 ps, so the rise at ss_cold keeps only 1.5 ps of its 45 ps limit. The
  rise is set by R_LO and the gate load, the fall by the pair's current.
- **A fixed common load cannot serve both corners.** With the 5 mA tail and a 17 Ohm common
  load the LO high level dropped 72 mV at ss_cold and 91 mV at ff_hot. The Gm pair kept
  0.131 V at ss_cold but the switch margin at ff_hot was -26 mV, and a larger resistor moves
  both by the same fraction of VDD. A shunt current that rises with the threshold would by
  estimate have needed about 2.5 mA at ff_hot. The switch-replica loop gives a drop of 72 mV
  at ss_cold and 157 mV at ff_hot (operating point of the channel). As a further attempt on switch_headroom
  the headroom bench on the schematic gives a switch margin of +32 mV at ff_hot (met) and a
  Gm-pair margin of 0.134 V at ss_cold.
- **Common-load replica in saturation.** With a 200 um M11 and a 5 um replica, the replica
  sat near saturation at ff_hot and dropped 0.27 V against 0.155 V across M11. M11 went to
  400 um so that both stay in triode, and the switch replica's drain went to VDD so that its
  current no longer passes through the common-load replica.
- **Tail copied 22 % low at ss_cold.** The 400 um tail had 4 um fingers and its replica one
  10 um finger. Tail, swing replica and common-load sink now all use 20 um fingers.
- **Swing opamp output in triode.** The opamp output drove the tail gates directly, so it sat
  at the tail Vgs while its input pair's source sat at 2/3 VDD less one Vgs (42 mV into triode
  at ff, -20 C, 1.26 V; 89 mV at ff_hot). An NMOS follower (M16, 80 uA from M17) now sits
  between the loop break ti and the tail gates, and the input pair is 2/2 um. The follower
  first added a pole near the crossover and left 22 degrees. With 80 uA in the follower and
  1600 um2 of cmim on ti (two 28.3 um squares) the swing loop has 75 to 80 degrees and the
  high-level loop 71 to 91 degrees. The opamp's output devices now keep 59 mV (M7, ff_hot)
  and 77 mV (M9, ss_cold) above Vdsat.
- **Tail in triode at each crossing.** The tail node fell below the tail's Vdsat at the
  crossing (-29 mV at ff, -20 C, 1.26 V with a 240 um tail). The tail is 800 um at 0.5 um, and
  the margin at the crossing is now 12 mV at ss_cold and 24 mV at ff_hot.
- **Offset with the faster edges.** The offset bench at tt gives a sigma of 12.3 mV over 30
  samples (17.7 mV before). The new devices move every later mismatch draw, so the two sample
  sets differ, and 30 samples fix a sigma only to about 13 %.
- **Supply current.** The channel draws 8.58 mA at tt (cg bench), against 5.89 mA before.
  The tail went from 2.5 to 5 mA for the faster rise, which is most of the increase. The two
  replicas, the follower, the second opamp and its divider add about 0.3 mA.

LO buffer layout
----------------

The notes in this section are from the first drawing, which is replaced by the second drawing
described under LO buffer revision. In the first drawing the devices stood in two rows with a
channel of Metal3 tracks between them, one track a net, and every terminal reached its track on
a Metal4 riser. Multi-finger devices take a riser from every
source and drain stripe, except the pair units, which are strapped inside. The LO pair (four four-finger units a side in
abba abba order with a dummy at each end) and the R_LO array (ten units a side interleaved,
a dummy at each end) form the upper row, so that logp and logn reach their tracks in a few
microns.

- **Gate vias of long devices.** With gate vias on, the generator leaves the gate-via Metal2
  0.15 um from the source and drain stripes for every length above 0.13 um (156 M2.b errors).
  The source and drain vias now cover 80 % of the finger, which shortens the stripes.
- **Small Metal2 pieces.** The gate bars of one-finger devices and the stripes of the 0.8 um
  replica are under the Metal2 minimum area; each gets a Metal2 patch.
- **rppd ends.** The generator already puts Via1 and Metal2 on each resistor end, and an added
  Via1 overlapped its cuts (V1.a, V1.b). The risers start at that Metal2.
- **cmim size.** The generator draws at most 30 x 30 um, so the 40 x 40 um swing-loop
  capacitor came out smaller and LVS failed. It is two 28.3 x 28.3 um capacitors in the
  schematic and the layout.
- **Switch-gate wiring.** The first floorplan had one row with the tracks above it, and the
  pair's drain risers ran 35 um beside its source risers: extraction gave 199 and 205 fF on
  logp and logn. With the pair and R_LO above the channel and wider spacing around their
  tracks it gave 55 and 65 fF, and the rise with the extracted buffer was 43.5 ps at ss_cold.
  Most of the rest was drain risers beside source risers in the pair units, so each unit now
  joins its drains and its sources on Metal3 straps inside the device and takes one riser for
  each, at opposite ends: 38 and 42 fF, and 41.5 ps at ss_cold. This is on top of the 25 fF
  estimate for the route to the mixer, which stays in lobmix_core.
- **Stale cell.** Magic loads a saved lobmix_lobuf.mag from an earlier run and adds to it,
  and the GDS write then failed. The script deletes saved cells before it starts.

LO buffer revision
------------------

The second LO buffer keeps the CML core's R_LO (ten 2 x 6 um units a side) and its 32 um pair,
doubles the tail to 1600 um and changes what sets the levels. Every replica sink now sits at the
Vds of the tail that it copies: the swing replica (M5), the level replica (M13) each hang
below a pair of 0.8 um devices gated by lop and lon, one fortieth of a pair half, so their
drains sit where the tail node sits at every LO phase. The level loop's amplifier has its PMOS
pair (16/2 um) in a well of its own at the source and a 2.5 uA tail, so every device is
saturated. The common load M11 and its replica M12 are narrower (160 and 4 um) so that both
stay in triode at ff_hot, where the load drops 0.31 V. The follower's sink is a 15 um rppd
instead of a MOS, because no MOS sink biased from vbn keeps 50 mV above Vdsat at tg at ff_hot.
Internal nets carry names (lotop, tail, tg, rtop, level_tail, replica, replica_tail, rx, vk
and the amplifier nets), labelled in the schematic and the layout, so that benches can read
them on the extracted cell.

- **Replica sinks at the wrong Vds (F5).** M13 sat at about 1 V while the tail sat at 0.22 to
  0.27 V, and the level replica carried 29 to 46 % more than 1/40 of the tail. With the
  LO-gated copies the error is under 3 % and the X nodes sit within 13 mV of vk (table below).
  A third copy under the switch-replica sink M15 was tried and dropped: its drain, rx, sits
  at 0.44 V, below the pair's drain, so the copy went into triode and moved M15 further off.
  M15 is now made of the tail's own 20 um fingers (the 4 um finger copied 60 to 77 % of its
  share, by the narrow-width effect), and M14 is four 3.5 um fingers. Its drain stays at rx,
  about 0.2 V above the tail's Vds, which leaves a spread of about 23 mV in the X error
  between ss_cold and ff_hot; M14's width puts that spread around zero.
- **Level amplifier tail in triode (F7).** With the pair's well at VDD the pair's source sat
  near 1.0 V and XM20 had 0.12 to 0.19 V. In its own well, 16/2 um, the tail keeps 0.13 V
  above Vdsat at ss_cold. The loop gain rose and the level loop kept 45.2 degrees at ff_hot
  with a 10 uA tail; at 2.5 uA it keeps 58 degrees.
- **Common load leaving triode.** At 400 um M11 was 6 mV from saturation at ff_hot while its
  replica sat 15 mV inside it, and the level error reached 16 mV. At 160 um both are 40 to
  60 mV inside triode.
- **Tail in triode at the LO crossing.** With the 800 um tail the headroom bench gave 22 mV
  of Vds - Vdsat at tt at the crossing (low range, 60 mV RF). A pair 1.5 times wider raised the
  tail node and gave 86 mV in the lo bench at tt, but slowed the rise by 4 ps. A tail twice as
  wide, with each replica sink two fingers so that the current stays, gave 66 mV at tt and
  67 mV at ss_cold in the lo bench and left the rise as it was; the tail is now 80 fingers of
  20 x 0.4 um.
- **Swing amplifier output at ff_hot.** The wider tail needs less Vgs, so tg and with it the
  amplifier output (one follower Vgs above tg) fell, and M7 went 65 mV into triode at ff_hot.
  The follower M16 is now one 8 um finger, whose larger Vgs lifts the output: M7 keeps 54 mV
  at ff_hot and M9 78 mV at ss_cold at the operating point.
- **Level capacitor size.** The generator draws at most 30 um a side, so a 40 x 10 um C3 came
  out 30 x 10 um and LVS failed. C3 is two 20 x 10 um halves in the schematic and the layout.

From `signoff sim signoff/lobmix.toml stab --corner C` on both drawn cells (merged), LO held,
high range, commit 29f1697 (13 to 44 s of wall time a corner):

+-----------+-------------------+-----------------+-------------------+-------------------+
| Corner    | lo_level_error    | x_node_error    | level loop margin | swing loop margin |
+===========+===================+=================+===================+===================+
| tt        | 2.4 mV            | 8.7 mV          | 79.6 deg          | 67.3 deg          |
+-----------+-------------------+-----------------+-------------------+-------------------+
| ss_cold   | 0.5 mV            | 15.6 mV         | 94.6 deg          | 70.4 deg          |
+-----------+-------------------+-----------------+-------------------+-------------------+
| ff_hot    | 16.3 mV           | 7.1 mV          | 54.0 deg          | 66.6 deg          |
+-----------+-------------------+-----------------+-------------------+-------------------+

The X error has the opposite sign at ss_cold (X below vk) and ff_hot (above). signoff at first
refused the level error at ss_cold (0.42 mV against a 20 mV limit looked like a figure in the
wrong unit); the stab bench now lists both errors under as_printed. The swing loop
lost about 15 degrees to the narrower follower and keeps more than 66.

The level error at ff_hot comes from the pair: there the on device is in triode with its drain
at the LO low level (0.54 V), while the copies over M5 and M13 have their drains at 0.83 and
0.93 V, so their sources sit a few tens of mV higher than the tail node.

Headroom of the buffer's devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/headroom.sp carries a copy of every buffer device that has a region to keep
(benches/probes_lobuf.inc), driven from the buffer's labelled nets in the runs that the bench
already makes: the low range at 60 mV RF over the last 20 LO periods at three RF phases, and
the high range at its operating point. lobuf_headroom is the least |Vds| - |Vdsat| of the
devices that must be saturated (tail, the three replica sinks, the switch replica M14, both
amplifiers with their bias devices, the follower). The pair and its 0.8 um copies switch and
are not checked. M11 and M12 are meant to be in triode; lobuf_load_region counts the samples at
which they are not in the same region. From `signoff sim signoff/lobmix.toml headroom --corner C`
(both drawn cells extracted, merged), commit 29f1697, CPU about 240 s a corner:

+-----------+------------------+------------------+-------------------------+----------------+
| Corner    | gm_headroom      | switch_headroom  | lobuf_headroom (device) | load region    |
+===========+==================+==================+=========================+================+
| tt        | 0.115 V          | 0.166 V          | 0.053 V (M3)            | 0, both triode |
+-----------+------------------+------------------+-------------------------+----------------+
| ss_cold   | 0.107 V          | 0.162 V          | 0.047 V (M5)            | 0              |
+-----------+------------------+------------------+-------------------------+----------------+
| ff_hot    | 0.126 V          | 0.169 V          | 0.040 V (M3)            | 0              |
+-----------+------------------+------------------+-------------------------+----------------+

The switches got back the margin that F5 found missing (0.037 V at ff_hot before, now 0.169 V),
and the Gm pair gave some of it up, because the X nodes now sit at the loop's target instead of
8 to 120 mV above it (0.131 V at ss_cold before, now 0.107 V). lobuf_headroom misses its 0.05 V
at ss_cold (the swing replica's sink M5, which follows the tail node at each crossing) and at
ff_hot (the tail at the crossing, 40 mV). This is open. The next devices are M13 (59 mV,
ss_cold), M22 and M7 (48 and 53 mV, ff_hot).

LO buffer layout, second drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

layout/lobmix_lobuf.tcl places every device at a given point and draws each strap itself.
The CML core is one column on the west: the tail row (two 20-finger halves of M3 around the
three replica sinks, a dummy at each end) over a VSS Metal3 plate, the pair above it (abba,
eight-finger units, abutted guard rings, a dummy at each end), the logp and logn buses with a
VSS shield between them, one row of R_LO (pnnp repeated, a dummy at each end), the lotop
strap and M11, with C2 beside M11 and its top plate on lotop 1.5 um from the R_LO tops. logp
and logn leave the west edge as an adjacent pair of 0.5 um Metal3 between two VSS shields. The
small-signal devices stand in three rows east of the core under C1 and C4, whose bottom
plates (VSS, joined on Metal5 with those of C2, C3 and C5) cover them. Each of their terminals
rises on Metal4 to a Metal3 strap whose height and span the script gives; the script stops if
a terminal meets no strap or two risers of different nets meet.

The cell is 137.0 x 68.2 um (9,339 um2, against 37,329 um2 before). Magic's extraction (`make
extracted` on commit f029513) gives 40.4 fF on logp and 36.7 fF on logn (every capacitor on the
net, to VSS and to every other net), against 38.4 and 42.3 fF before; 10.8 and 10.5 fF are to
the tail (the pair's drain and source stripes), 15.6 and 13.7 fF to VSS, 6.0 fF between the
two, 3.6 and 2.2 fF from logp to lop and lon, and 4.0 fF from logn to lop. The target of 15 fF
an output, with logp and logn within 1 fF, is not met; see the study below.
On commit 29f1697 `signoff run signoff/lobmix_lobuf.toml` ends SIGNOFF PASS (drc, lvs, pex, cg
from 25.23 dB at ff_hot to 26.80 dB; 651 s of CPU), and so does signoff/lobmix_fingers.toml.

- **logp shorted to logn.** The a units' drain straps cross bus P on Metal4 and met the logp
  stubs of the R_LO units above them. Each a-unit strap now sits midway between the two logp
  stubs around it.
- **Replica lanes crossing.** The three replica drains leave the tail row on Metal4 lanes
  under the core; a lane that turned up west of a lower lane crossed it. The lowest lane now
  turns up furthest east.
- **Metal2 notches at the pair.** Stripes lengthened to 0.9 um from the centre came 0.18 um
  from the generator's gate-contact Metal2; they stop at 0.86 um.
- **Metal3 space beside the pair's bars.** Each pair unit's drain and source bars, 0.75 um
  wide, stood 0.22 um apart over 3.26 um, where a line wider than 0.39 um needs 0.24 um beside
  it over a run above 1 um (SG13G2 Layout Rules, section 5.17, rule Mn.e). Neither the kit's
  KLayout deck as signoff runs it nor its full deck reported those four spaces, so no check in
  CI guards this rule. The bars are 0.74 um wide and 0.24 um apart, with the same via cuts.

Currents at ff_hot from an operating point of the channel (schematic, LO held, high range;
tail 5.80 mA, all of it through one R_LO side and one pair side; the figures below use 5.73 mA,
from the 800 um tail, and move by about 1 %), against the kit's limits
for eleven years at 105 C. Straps under 0.2 mA are left out.

+------------+---------------------------------+---------+----------+-------+------+-------+
| Net        | Strap                           | mA      | Layer    | Width | Cuts | Ratio |
+============+=================================+=========+==========+=======+======+=======+
| VDD        | rail from the pin to M11        | 5.73    | Metal3   | 3.2   |      | 0.90  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| VDD, lotop | M11 source or drain stripe      | 0.29    | Via2     |       | 3    | 0.24  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| lotop      | strap along the R_LO tops       | 2.9     | Metal3   | 3.0   |      | 0.48  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| lotop,     | R_LO unit end                   | 0.57    | Via2     |       | 2    | 0.72  |
| logp, logn |                                 |         |          |       |      |       |
+------------+---------------------------------+---------+----------+-------+------+-------+
| logp       | R_LO stub, unit end to bus P    | 0.57    | Metal4   | 1.0   | 2, 4 | 0.72  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| logn       | R_LO stub, unit end to bus N    | 0.57    | Metal3   | 1.1   |      | 0.26  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| logp, logn | bus P, bus N (largest segment)  | 2.3     | Metal3   | 1.5   |      | 0.77  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| logp, logn | pair unit drain strap           | 2.87    | Metal4   | 1.6   | 8, 8 | 0.90  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| logp, logn | pair drain bar                  | 1.07    | Metal3   | 0.74  |      | 0.72  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| logp, logn | pair drain stripe               | 0.72    | Via2     |       | 2    | 0.90  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| tail       | pair source stripe              | 0.72    | Via2     |       | 2    | 0.90  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| tail       | pair unit source to tail strap  | 2.87    | Metal4   | 2.0   | 10,  | 0.72  |
|            |                                 |         |          |       | 36   |       |
+------------+---------------------------------+---------+----------+-------+------+-------+
| tail       | tail drain bar                  | 1.5     | Metal3   | 5.1   |      | 0.15  |
+------------+---------------------------------+---------+----------+-------+------+-------+
| VSS        | plate from the tail to the pin  | 5.73    | Metal3   | 12    |      | 0.24  |
+------------+---------------------------------+---------+----------+-------+------+-------+

Widths in um. Cuts were counted in the GDS (a pair of numbers: each end of the strap). The
worst ratio is 0.90, on the VDD rail, the pair's drain straps and the pair's stripe vias.
Capacitance-only extraction still sees none of the resistance; the resistance record of commit 8703e7d is under Mixer core layout.

Study of the LO edges
~~~~~~~~~~~~~~~~~~~~~

The lo bench at ss_cold on Magic's per-finger netlists of both drawn cells (the decks of
`signoff run signoff/lobmix_fingers.toml`, commit 2318a4a), with the netlists edited per point:
tail fingers and R_LO units in the ratio that keeps the swing at VDD/3 (current), tail fingers
alone (swing and current together), switch fingers per switch (width), every switch finger
doubled (the gate load of a second quad), and the extracted capacitors on logp and logn
scaled to 36 % (about 15 fF an output). Tail currents are at tt.

+-----------------------------------------------+-------------+------------+------------+
| Point                                         | Tail (tt)   | Rise (ps)  | Fall (ps)  |
+===============================================+=============+============+============+
| 8 units a side, 32 tail fingers               | 3.9 mA      | 56.1       | 31.1       |
+-----------------------------------------------+-------------+------------+------------+
| 10 units, 40 fingers (as drawn)               | 4.9 mA      | 43.3       | 27.9       |
+-----------------------------------------------+-------------+------------+------------+
| 11 units, 44 fingers                          | 5.4 mA      | 39.4       | 26.9       |
+-----------------------------------------------+-------------+------------+------------+
| 12 units, 48 fingers                          | 5.9 mA      | 36.3       | 26.2       |
+-----------------------------------------------+-------------+------------+------------+
| 14 units, 56 fingers                          | 6.9 mA      | 31.7       | 25.3       |
+-----------------------------------------------+-------------+------------+------------+
| swing 0.9 VDD/3 (36 fingers)                  | 4.4 mA      | 45.3       | 27.4       |
+-----------------------------------------------+-------------+------------+------------+
| swing 1.1 VDD/3 (44 fingers)                  | 5.4 mA      | 41.9       | 28.4       |
+-----------------------------------------------+-------------+------------+------------+
| switches 16 um (4 fingers)                    | 4.9 mA      | 40.3       | 25.9       |
+-----------------------------------------------+-------------+------------+------------+
| switches 32 um (8 fingers)                    | 4.9 mA      | 46.5       | 30.1       |
+-----------------------------------------------+-------------+------------+------------+
| gate load doubled                             | 4.9 mA      | 53.0       | 34.1       |
+-----------------------------------------------+-------------+------------+------------+
| gate load doubled, 11 units, 44 fingers       | 5.4 mA      | 47.9       | 32.6       |
+-----------------------------------------------+-------------+------------+------------+
| gate load doubled, 12 units, 48 fingers       | 5.9 mA      | 43.9       | 31.4       |
+-----------------------------------------------+-------------+------------+------------+
| buffer LO wiring at 36 % (about 15 fF)        | 4.9 mA      | 36.4       | 23.8       |
+-----------------------------------------------+-------------+------------+------------+
| tail 80 fingers, replica sinks 2 fingers      | 4.9 mA      | 43.3       | 30.0       |
+-----------------------------------------------+-------------+------------+------------+
| pair 1.5 times wider (tt)                     | 4.9 mA      | 41.4       | 27.1       |
+-----------------------------------------------+-------------+------------+------------+

Each point took 14 to 17 s of CPU. The rise follows R_LO and the load: a 40 ps rise at
ss_cold needs about 5.35 mA of tail with the LO wiring as drawn, or today's 4.9 mA with the
buffer's LO wiring cut to 15 fF. Narrower switches buy about 3 ps for a third less width, at a
cost in gain and offset that was not run. A doubled gate load (a quadrature channel) costs
about 10 ps at the same current and needs about 6 mA of tail to stay within 45 ps.

We keep the tail at 4.9 mA and the committed mixer sizes. With the tail doubled in width
(same current) and the pair moved, the extracted LO wiring fell to 40.6 and 36.9 fF, and
signoff/lobmix_fingers.toml gives (commit 29f1697, 60 s of CPU):

+-----------+-----------+-----------+-----------+
| Corner    | lo_rise   | lo_fall   | lo_dip    |
+===========+===========+===========+===========+
| tt        | 35.9 ps   | 28.1 ps   | 2.0 mV    |
+-----------+-----------+-----------+-----------+
| ss_cold   | 41.6 ps   | 29.7 ps   | 1.9 mV    |
+-----------+-----------+-----------+-----------+
| ff_hot    | 32.8 ps   | 26.0 ps   | 0.8 mV    |
+-----------+-----------+-----------+-----------+

The rise at ss_cold keeps 3.4 ps of its 45 ps (commit 29f1697), short of the 5 ps that we want;
the margin needs the LO wiring of this cell brought to about 15 fF, or about 0.3 mA more tail.
The buffer draws 5.47 mA at tt at the channel's operating point, LO held (5.27 mA before; M15
at the tail's finger size and M14 add about 0.23 mA, the follower draws 0.09 mA less), and the
channel 8.67 mA there; the cg bench's transient with the buffer extracted gives 8.69 mA. The
offset row (offset_sigma_high, 30 samples) was not run after these changes.

Crossings
---------

`make crossings` on commit 8703e7d (four drawn cells extracted, merged; 31 CPU-minutes) no
longer meets every row. The redrawn LO buffer and the X nodes held at the level loop's target
gave the switches their margin back and took it from the Gm pair and the buffer's own devices:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot
     - ff_cold
     - ss_bcs_cold
     - ff_wcs_hot
   * - gm_headroom (at least 0.1 V)
     - 0.091 V, missed
     - 0.143 V
     - 0.095 V, missed
     - 0.144 V
   * - switch_headroom
     - 0.162 V
     - 0.175 V
     - 0.175 V
     - 0.160 V
   * - if_input_headroom
     - 0.051 V
     - 0.143 V
     - 0.087 V
     - 0.112 V
   * - cmfb_headroom
     - 0.051 V
     - 0.148 V
     - 0.111 V
     - 0.079 V
   * - lobuf_headroom (at least 0.05 V)
     - 0.000 V, missed
     - 0.076 V
     - -0.042 V, missed
     - -0.008 V, missed
   * - lobuf_load_region (0 samples)
     - 0
     - 0
     - 0
     - 5404, missed
   * - output_cm_error (at most 15 mV)
     - 17.9 mV, missed
     - 7.3 mV
     - no figure
     - 6.5 mV
   * - lo_level_error (at most 20 mV)
     - 0.02 mV
     - 7.7 mV
     - no figure
     - 26.6 mV, missed
   * - least phase margin
     - 56.8 deg (CMFB)
     - 48.3 deg (IF halves)
     - no figure
     - 52.0 deg (LO level)
   * - startup
     - 4.04 us
     - 3.81 us
     - 4.20 us
     - 3.80 us

At ss_bcs_cold the stab bench gave no figure at all: one loop's gain at the lowest frequency
was 0.953, below 1, in both ranges, so its post script refused a margin. The run folder was
overwritten by the next crossing before the loop was found; the LO buffer's tail, 42 mV into
triode there, is the first suspect. At ff_wcs_hot the common load left triode while its replica
stayed in it, which is the case that lobuf_load_region was made for, and the LO level error
followed. These are open in signoff/pending.

The first crossings run, on commit f5754b2 with two drawn cells, is kept below.

On commit f5754b2 `make crossings` ran the headroom, stab and startup benches once, with both
drawn cells extracted (merged), at ss, 85 C, 1.14 V (ss_hot); ff, -20 C, 1.26 V (ff_cold); ss
devices with bcs passives at -20 C, 1.14 V (ss_bcs_cold); and ff devices with wcs passives at
85 C, 1.26 V (ff_wcs_hot). Every row was met. The least figures:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot
     - ff_cold
     - ss_bcs_cold
     - ff_wcs_hot
   * - gm_headroom
     - 0.139 V
     - 0.243 V
     - 0.115 V
     - 0.268 V
   * - switch_headroom
     - 0.104 V
     - 0.063 V
     - 0.146 V
     - 0.021 V
   * - if_input_headroom
     - 0.050 V
     - 0.142 V
     - 0.087 V
     - 0.110 V
   * - servo_headroom
     - 0.113 V
     - 0.192 V
     - 0.148 V
     - 0.116 V
   * - if_loop_stability
     - 64.5 deg
     - 53.6 deg
     - 57.6 deg
     - 61.5 deg
   * - bleed_loop_stability
     - 71.9 deg
     - 59.9 deg
     - 64.3 deg
     - 68.7 deg
   * - lo_level_loop_stability
     - 85.3 deg
     - 65.0 deg
     - 94.0 deg
     - 59.4 deg
   * - startup
     - 4.11 us
     - 3.99 us
     - 4.16 us
     - 3.86 us

The IF input pair at ss_hot (50.4 mV against 50 mV) and the switches at ff_wcs_hot (21 mV)
have the least room. Both shrank when the new servo put V_M on its target; the IF input pair
in lobmix_ifhalf is the place to add margin.

Offset
------

- **The switch quad converts its mismatch about 1.8 times more strongly than a crossing
  shift predicts, and faster LO edges do not reduce it.** Diagnostic runs at tt, high range,
  with no mismatch anywhere else, put a 5 mV source in series with the gate of M3 (the same as
  a 5 mV Vth step on that switch) and read the output after 60 ns. The crossing-shift estimate
  is 4 I_X dt/T with I_X = 0.25 mA, a differential LO slope of 27.9 mV/ps at the gates and
  dt = 0.18 ps, which gives about 1.0 mV at the mixer output. The circuit gives 1.78 mV.

  .. list-table::
     :header-rows: 1

     * - Case (5 mV on M3 unless noted)
       - Output offset
     * - channel as it stands
       - -9.59 mV
     * - ideal symmetric LO at the gates, 10, 25 and 50 ps edges
       - -10.40, -9.07, -8.70 mV
     * - 50 fF more at each X node
       - -12.44 mV
     * - tank Q of 5 and 20 instead of 10
       - -11.04, -8.73 mV
     * - centre taps bypassed to VSS by 2 pF each
       - -11.32 mV
     * - Gm pair 48u/0.2u with its replica scaled
       - -9.74 mV
     * - switches 12u/0.13u, and 24u/0.2u
       - -10.60, -9.70 mV
     * - L of M3 2 nm longer, switches at 0.13 um and at 0.2 um
       - +3.33, +1.74 mV

  Folding the switch currents over one LO period (ideal 25 ps LO) shows where the error
  arises. It is not at the crossings. M3 carries 3 to 6 uA less over the whole of its half
  period and M4 2 to 5 uA more over its own, because X+ follows only 3.3 mV of the 5 mV step
  while M3 is on (0.5 mV while M4 is on). The pair puts an LO-rate square wave of its Vth
  difference on its common source, the X node (tank, C_X, and the other side's switches
  through the coupled inductor) does not follow it, and the rest stands across the switch's
  Vgs for the whole half period. This conversion, about 1.9 mV at the output per mV, hardly
  moves with the edges, the switch width or the Gm pair's length, and grows as the X node
  is loaded more at the LO frequency. The slow, lopsided pull-up of E2 is therefore not the
  cause, and the LO buffer's faster edges leave this term as it is.

- **The kit varies L by 2 nm per instance, whatever its area.** The mismatch model draws L
  with a 2 nm sigma for each instance, not for each finger and not scaled with W*L. At
  L = 0.13 um that gives 3.3 mV at the output for one switch, against 4.2 mV from its Vth
  sigma of 2.2 mV (24 um by 0.13 um). The quad's share is therefore about
  2 * sqrt(4.2^2 + 3.3^2) = 10.8 mV by these sensitivities, and 8.6 mV from 30 samples with
  mismatch in the quad alone (below), not the 15 mV that the review of the first cut gave.
  Longer switches cut the L term (1.7 mV at 0.2 um), and so does drawing a switch as
  separate devices, because the model then draws L for each.

- **Split of the offset by block.** With mismatch left on in one block at a time (the kit's
  mismatch models with the other devices' mm_ok set to 0, 30 samples at tt each, one 60 ns
  run a sample, the schematic after the servo split with the first-cut LO buffer), the output
  offset sigma is:

  .. list-table::
     :header-rows: 1

     * - Mismatch in
       - Sigma
     * - switch quad
       - 8.6 mV
     * - Gm pair and its gate-bias resistors
       - 0.55 mV
     * - RL pair
       - 2.8 mV
     * - bleed halves and the servo
       - 0.04 mV (13 samples)
     * - every block but the quad
       - 9.8 mV
     * - every block
       - 14.2 mV

  The IF amplifier, the bias cell and the LO buffer were not run one at a time; together
  they give about 9.4 mV (every block but the quad, less the Gm, RL and bleed terms in
  quadrature). The Gm pair's mismatch is a DC current at X, which the quad moves to the LO
  frequency, so it hardly reaches the output.

- **200 samples on the drawn channel: 15.4 mV merged, 13.4 mV as drawn.** `make offset200`
  (signoff sim of the offset bench at tt with 200 samples, both drawn cells extracted, commit
  f5754b2 with the shielded mixer and the new servo) gives 15.36 mV on the merged netlists
  that CI runs and 13.38 mV on Magic's netlists (records/lobmix_offset_fingers.toml). The
  kit draws L once per instance, so as drawn each of the quad's six fingers per switch has a
  draw of its own and the L term averages, while the merged switch carries the schematic's
  single draw. The figure as drawn meets the 15 mV this work aimed at, and the merged one,
  which CI's 30-sample row sees (14.98 mV), is 0.36 mV above it. An earlier run on commit
  628b26c (old servo, unshielded mixer, Magic's netlists) gave 13.70 mV. No device was
  resized for either.

- **The drawn mixer core had a systematic offset of 7.8 mV.** The same bench without
  mismatch gives 7.79 mV at tt with both cells extracted (the mean of the 200 samples is
  9.5 mV), against under 0.1 mV on the schematic. With the mixer core as a schematic and the
  LO buffer extracted it reads -0.05 mV, and with the LO buffer as a schematic and the mixer
  extracted 7.94 mV, so the mixer's layout holds the cause. Its extraction couples logn to
  xp with 2.98 fF against 1.06 fF from logp, and logp to mn with 2.93 fF against 1.02 fF from
  logn: in the track channel between the two quad rows the LO pair lies between mn and xp
  (mp, mn, lop, lon, xp, xn from bottom to top). The LO then reaches X+ and M- unevenly and
  the quad mixes it with itself. The sigma row does not count a mean, so it does not show
  this offset. The LO pair now runs between VSS tracks (Mixer and inductor above), and the
  channel reads -0.08 mV with both cells extracted.

- **Output offset sigma at the 20 mV limit.** The first whole run gave 18.1 mV over 30
  samples, and the run after the LO common load was added gave 20.1 mV. Adding a device
  moves every later mismatch draw, so the two sample sets differ, and 30 samples only fix a
  sigma to about 13 %. With mismatch left on in one block at a time, the mixer gave 10.6 mV,
  the IF amplifier with its bias 10.3 mV and the LO buffer nothing measurable. The RL pair
  (2 x 9 um, 0.47 % pair sigma, about 7.7 mV at the output) went to 4 x 18.2 um, and the IF
  input pair from 24 um to 40 um wide at 1 um. The low range's loop then has 55 degrees at
  ff_hot instead of 65, and the 30 samples give 17.7 mV. That is still 88 % of the limit
  with a 13 % uncertainty, so a later issue should take the switch quad and Gm-pair terms
  apart.

Benches and measurement
-----------------------

- **The p1db ladder ended below the compression point at ff_hot.** With the new LO buffer the
  low range at ff_hot lost less than 1 dB at 160 mV, and the bench failed with no figure
  (CI run of commit 9529261; tt gave 148.5 mV and ss_cold 137.8 mV). The ladder now goes on to
  220 and 300 mV.
- **The extracted drawn cells made every channel run about five times slower.** Magic
  extracts one device for each finger, so the channel held about 300 transistors with both
  drawn cells extracted against 85 on the schematic. A 60 ns run cost about 2.9 CPU-minutes
  against 0.6 at the same 10 ps step (the flatness bench at tt, five runs in 14.5 minutes),
  and one whole run of lobmix.toml with both layout keys (a fresh clone of commit 3669061, on
  a machine loaded by other runs) took 338 CPU-minutes before flatness, p1db and beat reached
  their 30-minute limit. lobmix.toml now takes each drawn cell's netlist from
  tools/merge_fingers.py, which merges the fingers that share gate, bulk, diffusion nets,
  length and finger width into one device (w and ng summed, diffusion areas and perimeters
  added) and leaves out the dummies, whose terminals all sit on one rail. Every wiring
  capacitance is kept. The cg bench at tt (both ranges, both cells extracted, before the
  servo and shield changes) gives 26.300 and 8.184 dB merged against 26.294 and 8.177 dB with
  one device per finger, and 8.616 against 8.613 mA, for 284 CPU-seconds against 809 on the
  same loaded machine.
- **Separate quad fingers cost three quarters more CPU.** The kit draws its L and W mismatch
  once per instance, so a merged switch carries the whole 2 nm L sigma where six separate
  fingers average it. Keeping the quad's 24 fingers separate and merging the rest gave an
  offset sigma of 13.2 mV over 30 samples at tt, but the cg bench at tt took 399 CPU-seconds
  against 225 with every finger merged (idle machine, one job). CI cannot carry that, so the
  quad is merged like the rest, and the offset row is judged with the schematic's mismatch
  (see Offset).
- **A merged device has a third less gate capacitance.** The kit's model gives one 24 um
  switch written with ng=6 and the extraction's diffusion areas (pre_layout=0) 16.4 fF of gate
  capacitance at tt, against 24.3 fF for the same six fingers written apart, and 22.9 fF for
  the schematic device (pre_layout=1). Written as one finger of 24 um it has the gate
  capacitance of the six fingers but 61 % more drain current, so ng must stay. With both cells
  merged the LO rise at the switch gates read 33.5 ps at tt and 36.9 ps at ss_cold, against
  38.8 and 43.5 ps on Magic's netlist; the mixer and the LO buffer each give about half of
  the difference. The gain, which hardly depends on the LO edges, agrees within 0.01 dB. The
  lo rows therefore run in signoff/lobmix_fingers.toml, on Magic's netlist of both cells,
  where the 2 ns lo bench costs little, and lobmix.toml runs every other row merged.
- **Gear integration took a quarter more CPU than needed.** With both cells merged, the
  trapezoidal method at reltol 2e-4 in place of gear at 1e-4 takes the cg bench at tt from
  300 to 225 CPU-seconds (one job, idle machine) and the p1db, flatness, beat, headroom, lo
  and nf benches at tt from 2425 to 1713. The figures move by at most 0.009 dB (cg 26.298 to
  26.301 dB, beat 26.316 to 26.325 dB, flatness ripple 0.070 to 0.074 dB), 0.3 mV in p1db
  (149.97 to 150.26 mV), 0.002 dB in the noise figure, 1.8 mV in a headroom margin and
  0.04 ps in the LO rise. At reltol 1e-3 the gain fell by 0.17 dB, which is too much.
- **The operating point with both drawn cells extracted failed at ss_cold.** Gmin and source
  stepping failed and ngspice fell back to a transient operating point, which the post
  scripts reject. A 1 TOhm shunt from every node to ground (rshunt in the fixture's options)
  lets source stepping converge.
- **Gate bias shifted for the whole run.** A sine source with a phase starts at a nonzero
  value, so the operating point charges the 20 pF coupling capacitors to it, and that charge
  decays with 0.2 us. Each RF tone now starts at zero, with its phase set by a start delay
  of under one period, and the echo of the beat bench arrives after its delay.
- **Saved device parameters went wrong after a reset.** With `save @n...[vds]` ahead of
  `alterparam` and `reset`, the headroom runs returned Vds values that did not match the
  node voltages (up to 0.28 V off), and the switch currents contradicted the load drops. The
  saves now follow each reset, and the post script checks that the two switches on one X
  node differ in Vds by exactly v(mp) - v(mn).
- **The headroom bench first ran one RF phase.** At zero IF the swing at the switch drains
  goes with the RF phase, and phase 0 gave about half of the largest swing. It now runs
  phases 0, 120 and 240 degrees and takes the least margin, which is within 30 degrees of the
  largest swing.
- **ngspice's `ac lin 2 f1 f2` gave one point.** The gain carried to 2 MHz now comes from two
  single-point runs.
- **A loop that turned the wrong way read a phase margin above 180 degrees** (the planted
  Miller fault in the high range). The margin is now 180 degrees less the lag at crossover,
  with the lag taken between 0 and 360 degrees, so such a loop reads negative.
- **The zero-IF figures never showed that the output had settled.** At ss_cold in the high
  range the phase-120 output still moved 0.7 % between the 50 ns and 60 ns windows. Every
  zero-IF gain (cg, flatness, p1db, nf) is now also taken from the 20 LO periods before the
  averaging window and fails when the two differ by more than 1 %. The three-phase magnitude
  is compared, not a single phase's mean, which can sit near zero. The headroom bench does the
  same with the switch current of each side and V_M. Each bench prints the change as
  settle_pct. The largest reading met so far is 0.42 % (p1db at ss_cold, over its ladder),
  with 0.17 % for cg and 0.18 % for flatness in the high range at ss_cold.
- **The planted Miller fault applied only with fuzz.** Its context had moved when the IF half
  gained its size notes. It was remade against the current schematic and now applies cleanly
  with git apply and GNU patch.
- **The headroom bench read the mixer's devices by instance name.** Extraction renumbers the
  devices of a drawn cell, so every margin would have failed once the mixer carries its
  layout. The bench now copies the channel's labelled nets (rfp, xp, mp, logp, ctp,
  bleed_gate and the others) with bench-side sources onto probe devices of the schematic
  sizes, which load nothing in the channel, and reads the probes. The IF amplifier halves
  stay schematics and are still read by name. The post script checks that each probe's Vds
  equals the nets within 1 mV at every point. Its Vgs is compared as a window mean, because
  the kit's gate resistance lets the internal gate of a switch lag its pin by up to 2.4 mV at
  each LO edge (in the probe as in the channel). On the schematic with the 2 ps step, the
  probe figures match the former device readings within 1 uV for every margin and within
  1 nA for the switch current, at tt and at ff_hot.
- **if_input_headroom covered only the low range.** The high range's higher virtual ground
  leaves the input pair less room: 98 mV at tt against 192 mV in the low range. The figure
  is now the least of both ranges, with the high range taken at its operating point.
- **The noise figure needs each device's share of the noise.** ngspice writes the shares
  only when a noise run is given summary points, and then names each device and each of
  its noise sources, with spaces in some names and some names twice. The nf bench writes
  ASCII raw files, which the post script reads by their tab-separated variable lines, and
  it keeps the device totals only, which must add up to the total within 1 %.
- **Frozen-phase .noise at 2 MHz is dominated by the RF side.** With the LO frozen, the
  gate-bias resistors and the Gm pair reach the output at 2 MHz through the held switches
  (about 92 % of the output noise at a flat LO level, 75 % at a crossing). A commutating
  mixer moves that noise away from the IF, so these shares are taken out of the
  frozen-phase runs and counted only at 5.8 GHz. The RF-side devices are found by their
  connections in the run's cell netlist (gate on rfp or rfn, resistor to vgrf, PMOS drain on
  ctp or ctn), because an extracted mixer's devices are renumbered. At tt the estimate is
  13.4 dB SSB: 6.0 source units from the RF side and 15.9 from the switch, load and IF side.
- **The nf bench's transient operating point failed at ss_cold.** Its first deck wrote the
  LO sources with parameters (PULSE({lolow} {lohigh} ...)) so that the frozen levels could
  be set by alterparam. At ss_cold gmin and source stepping then failed and ngspice fell back
  to a transient operating point, which the post script rejects, although the same values
  written as numbers converge by source stepping. The bench now uses the gain bench's
  literal LO sources and sets their dc values for the frozen levels with alter.
- **CI needed 124 CPU-minutes before extraction.** A 10 ps step limit in place of 2 ps moves
  the gain at tt (high range) from 26.548 dB to 26.539 dB, and against the CI run at 2 ps
  it moves p1db by at most 0.3 mV, the flatness ripple by 0.004 dB and the beat gain by
  0.01 dB at the corners run. It cuts the transient benches by 20 to 25 %. Above 10 ps the local error control
  sets the step, so 20 ps gives the same 23,460 points per run as 10 ps. The headroom bench
  keeps 2 ps: its figures are minima over the LO cycle, and at 10 ps they read 1.3 mV high
  with no saving in CPU. The runs stay 60 ns long, because the high-range gain at ss_cold
  still rises by 0.06 dB between 50 ns and 60 ns (settle_pct 0.49 % at 50 ns, 0.17 % at
  60 ns), more than the 0.05 dB allowed for the step.
- **CI took 45 minutes of wall time and 267 CPU-minutes on one machine of this kind (F9).**
  The same commit took 26 minutes and 138 CPU-minutes on another. Four changes cut it
  without dropping a row, corner or sample:

  - The configurations run side by side under `make signoff`, because each writes only its
    own build/signoff/NAME, and tools/bench_cpu.py charges the CPU time of every process in a
    bench's run folder to that bench, which gives the README's table.
  - The p1db ladder keeps 10, 120, 160 and 220 mV (was also 60, 90 and 300 mV). The 1 dB
    point of every corner lay between 120 and 220 mV, so the bracketing runs and the figures
    are the same. A coarser bracket reads low on a gain curve that falls ever faster, which
    errs on the safe side, and a point beyond 220 mV fails the bench.
  - Flatness runs stop at 50 ns. At ss_cold, the slowest corner to settle, the ripple reads
    0.0758 dB against 0.0745 dB at 60 ns, with a settle error of 0.45 % against 1 % allowed,
    for 242 CPU-seconds against 287. Each zero-IF gain now takes its windows from its own
    run's stop time.
  - The analog configurations of the mixer and the LO buffer simulate the merged netlists,
    as lobmix.toml does: cg at tt took 90 CPU-seconds against 168 per finger, at 26.322 dB.

  The sampler first charged every build/signoff run folder on the machine, so runs of
  another checkout showed up in its table; it now charges only folders under the project's
  own root.

  Two more were tried and dropped. KLU took 5 % off cg at tt with the same figures, but it
  breaks .noise. The offset runs cannot be shortened: of three mismatch samples at tt, two
  still moved by 0.5 and 0.6 mV between 40 ns and 60 ns.
- **The extraction needed the merged netlist that it makes.** Once the analog configurations
  of the mixer core and the LO buffer took build/merged as their extracted netlist,
  `signoff extract signoff/CELL.toml` on a fresh clone failed, because that file does not exist
  before the extraction. The Makefile now writes build/extract/CELL.toml, which lists the cell
  and its layout only, and extracts from it.
- **CI with four extracted cells took 160 CPU-minutes.** Run C (`bash .ci/run` on a fresh clone
  of commit 8703e7d, 23.6 minutes of wall time on the 8-core machine) spent 149 CPU-minutes in
  the benches (README). cg at tt on an idle machine took 274 CPU-seconds for its six
  transients, about 46 s a 60 ns run, against 31 s with two extracted cells, at the same
  14,000 time points a run. The extracted IF halves and CMFB bring 78 rppd units, each an
  OSDI instance, and about 890 wiring capacitors; the cost was not split by cell. Joining
  series resistor units and dropping shorted resistor dummies in tools/merge_fingers.py is the
  next step, and the row stays open in signoff/pending.
- **xschem PMOS pins.** In the kit's PMOS symbol the source is the upper pin and the drain
  the lower one, unlike the NMOS symbol. Labels are placed from the symbol file.

Sequencer
---------

- **The reset test counted every check as unknown.** In Icarus 13, $isunknown of a
  concatenation of two known variables returns 1 (a two-line test with 0 and 1 gives 1,
  while $isunknown(2'b01) gives 0), so all 2451 checks failed on a clean design. The test now
  compares the reduction XOR of the outputs with 1'bx. With a copy of the RTL whose range or
  ready register has no reset, it counts 2427 and 16 unknown checks.
- **First bench run: ten failures, all in the testbench.** The power-up task moved range_req
  on a clock edge, which the bench's own edge guard reported, and the count of cycles with
  ready low started one edge early. range_req now moves 3.3 ns after an edge, and the count
  starts after the edge that applies the change.
- **Mutations of the RTL that the bench catches.** Each was tried once on a copy: the change
  taken at the falling edge of chirp_gap (81,537 failures), at a high chirp_gap rather than
  its rising edge (62,742), one request flop dropped (2471), ready after 63 cycles (219), a
  639-cycle hold (13), no following during the hold (6945) and the settle count restarted at
  64 during the hold (7219). The planted fault seq_load_once also gave 6945 with this first bench, because its
  one-time load reads the synchroniser's reset value and so never moves range.
- **Three RTL slips passed the first bench.** A review of the bench found that restarting
  the 64 cycles only during the hold, leaving the hold one cycle late, and a ready that never
  rises (the bench then hung) all gave failures = 0 or no end. The bench now has a case with
  a second change at a rising chirp_gap inside the 64 cycles, two cases with a request on the
  last cycle of the hold and on the first cycle after it, and a 3000-cycle bound on every wait
  for ready. The three slips give 19, 170 and 212,092 failures on a scratch copy of the RTL,
  and seq_load_once gives 7015 (169,576 checks in all).
- **The synchroniser's first flop was unconstrained.** range_req and rst_n had a maximum
  delay but no input delay, so the timer started no path at them and check_setup reported
  req_meta/D as an unconstrained endpoint. Both now have a zero input delay on clk, which
  only starts the path, and the flow counts any check_setup problem as a violation. Note
  that OpenSTA's check_setup returns 1 when it finds nothing.
- **The flow's KLayout deck reports 15 density markers on the block.** They are the global
  Activ, GatPoly and metal density rules and the 800 um window coverage rules, judged on the
  110 um die alone. USE_FILL = 1 left all 15 in place, so the flow does not fill. They are
  printed as chip_density_markers and left to the chip's fill. Routing DRC, antennas and
  every other KLayout rule are clean.
- **The kit's cell models do not compile in Icarus 13**, which has no ifnone with an
  edge-sensitive path. Without the specify blocks, the delayed input wires of each cell are
  undriven and every register reads X. A run-time copy with the specify blocks removed and
  each delayed wire tied to its pin ran the bench and the reset test once on the routed
  netlist, outside CI, with no failure.

Range step
----------

The rangestep bench runs the channel with lobmix_seq in the loop: Icarus runs the RTL
through ngspice's d_cosim, the LO is held, and a 2 MHz tone of 5 mV peak sits at the RF pins.
The request is raised from power-up, dropped during a chirp and raised again, and the
sequencer applies each change at the next rising chirp_gap. After each change the 2 MHz
amplitude and the output CM must stay within 1 % of their values late in the same range from
64 cycles (1.28 us) on, when ready rises.

- **d_cosim ran no Verilog and gave no error.** The first deck's outputs stayed at 0 and
  Icarus printed nothing. A module compiled without a timescale runs in units of 1 s, and the
  shim's clock never reached the first edge. The wrapper around lobmix_seq
  (benches/rangestep_seq.sv) sets 1 ns/1 ps and is compiled first.
- **The run stopped with "time reversal in Icarus Shim VPI" at tt and ff_hot.** d_cosim
  shortens an analog step that has passed an output edge of the logic, and when ngspice then
  cuts that step again it asks Icarus to go back, which it cannot. The sequencer's outputs now
  have a 5 ns delay, longer than the 4 ns step limit, so an output edge never lands inside a
  step that has already been taken. The delay stands for a flip-flop's clock-to-output time.
- In run B (`signoff run signoff/lobmix.toml` on commit 72e7e24, both drawn cells
  extracted, about 10 CPU-seconds a corner) the bench's settle_us reads 0.11, 0.14 and 0.08 us
  for the output CM at tt, ss_cold and ff_hot and 0.02 us for the amplitude. The tone reads
  23.5 and 188.9 mV in the low and high range at ss_cold, and ready rises 1.28 us after each
  change.

Model
-----

lobmix/model.py holds the channel as equations, and lobmix/model_bench.py feeds it from
small decks of blocks (benches/model/) at the corner that signoff sets, with the run's own
netlist, so both drawn cells are extracted. The high-range conversion gain is::

    cg = (2/pi) gm eta_c |Z_T(2 MHz)|

where gm is the Gm device's transconductance and Z_T the IF output voltage per mixer output
current of one half: RL and twice the pole capacitor at M, Rin into an inverting amplifier
with Rf and the opamp's fitted open-loop gain (gain, dominant and second pole). eta_c is the
share of the RF current at X that reaches the output, taken over one LO period: at each of 32
instants the switches on X+ have conductances g+ and g-, the RF current splits between them
in that ratio, and eta = (g+ + g-)/(g+ + g- + Y_X) against the X node's admittance Y_X (tank,
ro of the Gm device, the node capacitance). The fundamental of eta times the steering, scaled
by pi/4, is eta_c, which equals eta for ideal square-wave steering.

The blocks and what each gives:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - op
     - the channel, LO held
     - node voltages that bias every block below
   * - mixer
     - mixer core, inductor and routes, ports held at the operating point
     - gm, ro, switch conductance and current, X impedance at the LO harmonics, pins to X gain, RF-side noise at X
   * - tank
     - inductor alone
     - tank admittance at the LO harmonics (R_p)
   * - passives
     - each RL, Rf, Rin and pole capacitor of the netlist alone
     - RL, Rf, Rin_a, Rin_b, Cpole
   * - ifhalf
     - one IF half, input driven
     - opamp open-loop gain over frequency, range switch on-resistance, input pair and mirror gm
   * - lo
     - bias cell and LO buffer driving the mixer's gates, 2 ns
     - gate waveforms, crossing slope
   * - switches
     - switch quad at 32 frozen gate levels, X and M held
     - g+ and g- over the LO period
   * - quad
     - bias cell, LO buffer, mixer and inductor, LO running, M held, 8 ns twice
     - output current per volt of Vth step on one switch
   * - gm
     - Gm device, DC sweep of its gate, X held
     - large-signal drain current for the compression
   * - ifnoise
     - mixer, inductor and IF amplifier with the LO frozen at 16 instants
     - switch, load and IF-side output noise from 100 Hz to 10 MHz

The other figures follow the same split:

- Compression (low range): the Gm device's current, a share eta_c of it on top of the switch
  bias current at each X node, clipped at zero, commutated by ideal steering and taken by
  the three-phase method over a rising RF amplitude, as the p1db bench does.
- Offset sigma (high range): the quad, the RL pair, both opamp halves and the Rf/Rin ratio
  in quadrature. Device sizes come from the netlist that is simulated and the coefficients
  from the kit's files: delvto_mm of sg13_lv_nmos and sg13_lv_pmos in the MOS mismatch
  parameters (sg13g2_moslv_mismatch.lib), and smm_rsh, smm_w and smm_l of the rppd
  subcircuit in the kit's resistor mismatch models (resistors_mod_mismatch.lib). The quad's
  conversion comes from the quad deck. The switch from X+ to M+ is given a Vth step of +5 mV
  and then -5 mV through the kit's delvto instance parameter, and the differential current
  into the held outputs is averaged over the last 5 LO periods of each 8 ns run. The
  analytic estimate is still printed (analytic_out_per_mv) and is the sum of two terms. One
  is the crossing shift 4 I_X/(S T), with the crossing slope S from the lo deck. The other
  is the part of the switch's gate drive step that X does not follow, gm sum over odd k of
  4/(pi k)^2 Re(1 - eta_k), with eta_k from the X impedance at harmonic k.
- Noise: RF-side sources (source, tank, Gm pair, gate bias, bleed) from the mixer deck's
  .noise at X at 5.8 GHz, both sidebands, carried to the output by cg over the pins to X gain,
  and the rest from the ifnoise deck less its RF-side shares, averaged over the frozen
  instants. The flicker corner is where the output density is twice its value at 2 MHz.

The block decks find the nets that they read by their connections in the simulated netlist,
as they find the devices. The IF half's inverting input is the gate of the input device that
shares its source with the device on vr. The redrawn lobmix_ifhalf names this net net1.

The model bench (command bench `model`) also runs the channel's own three-phase gain at the
same corner, high range, by the cg bench's method, and prints cg_error_db against it. The
model_figures bench runs the block decks alone.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

From `signoff sim signoff/lobmix.toml model --corner C` and the same for model_figures, run
once at each corner on commit 5718965 (both drawn cells extracted, merged). The transistor p1db, offset and noise
figures are the channel benches' CI figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cg high, model
     - 26.86 dB
     - 27.32 dB
     - 26.29 dB
   * - cg high, transistors (model bench)
     - 26.30 dB
     - 26.89 dB
     - 25.63 dB
   * - cg_error_db (model_agreement, at most 1 dB)
     - 0.57 dB
     - 0.44 dB
     - 0.65 dB
   * - flicker_corner_khz (stretch, at most 200 kHz)
     - 189.5
     - 185.2
     - 204.6
   * - p1db low range, model (model_compression)
     - 153.6 mV
     - 132.9 mV
     - 174.0 mV
   * - p1db low range, transistors
     - 159.7 mV
     - 147.6 mV
     - 165.6 mV
   * - offset sigma, model (model_offset)
     - 13.81 mV
     - 14.03 mV
     - 13.53 mV
   * - quad term, model
     - 10.52 mV
     - 10.90 mV
     - 10.01 mV
   * - quad conversion, quad deck (analytic)
     - 2.38 (3.41) mV/mV
     - 2.47 (3.56) mV/mV
     - 2.27 (3.29) mV/mV
   * - nf_ssb_db, model (model_noise)
     - 13.20 dB
     - 13.17 dB
     - 13.40 dB
   * - nf_ssb_db, nf bench
     - 13.64 dB
     - 13.48 dB
     - 13.93 dB

The offset bench gives 14.98 mV over 30 samples at tt. The model's parts at tt are quad
10.5 mV, opamps 8.0 mV, RL pair 3.8 mV and Rf/Rin 1.3 mV. The model parameters at tt are gm
8.80 mS, ro 1.90 kOhm, switch conductance 3.64 mS, switch current 0.244 mA, C_X 107 fF besides
the tank, R_p 2.02 kOhm, eta 0.776 held and 0.755 over the LO period, RL 1.19 kOhm, Rin
5.01 kOhm, Rf 28.0 kOhm and an opamp of 46.5 dB with poles at 367 kHz and 188 MHz, which
costs 0.29 dB against Rf/Rin.

With the IF mirror at 60 um by 0.75 um (run B, `signoff run signoff/lobmix.toml` on commit
72e7e24) the model bench gives cg_error_db 0.56, 0.43 and 0.65 dB and flicker corners of
142.3, 143.5 and 149.7 kHz at tt, ss_cold and ff_hot. model_figures gives p1db 153.6, 132.9
and 174.0 mV, offset sigma 13.48, 13.71 and 13.16 mV and noise figures of 13.03, 13.03 and
13.20 dB. The offset bench gives 14.50 mV over 30 samples at tt, and the nf bench 13.47,
13.33 and 13.72 dB.

CPU time (user and sys, `/usr/bin/time` around signoff sim, up to three of these jobs at a
time):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - model
     - 93 s
     - 98 s
     - 84 s
   * - model_figures
     - 26 s
     - 28 s
     - 27 s

Most of the model bench is the three 60 ns transients of the channel. The quad deck's two
8 ns runs take about 15 s of model_figures.

Model failures
~~~~~~~~~~~~~~

- **First gain was 0.80 dB high at tt.** With eta taken at the held LO (0.776) and ideal
  square-wave steering, the model gave 27.10 dB against 26.30 dB. The switch gates cross over
  about 30 ps of each 86 ps half period, and while both switches conduct their sum
  conductance falls and the steering is partial. The model now takes eta and the steering
  over the LO period from the lo and switches decks, which gives 26.86 dB (0.57 dB). This
  was the second of the three attempts allowed, and it holds at all three corners.
- **The Gm device was not found in the extracted mixer.** Magic writes the Gm devices with
  VSS first and xp third, so a search for the drain on xp found nothing. Devices are now
  matched by either channel end.
- **The noise sweep came back with one point.** After a .noise run with summary points the
  current plot holds the integrated noise, so `write` saved that. The deck now steps back to
  the density plot before writing.
- **The block decks read the IF half's virtual ground by name.** The op and ifhalf decks
  read v(xdut.xcore.xif.xhalfp.inn) and v(xhalf.inn). The wired redraw of lobmix_bias,
  lobmix_ifhalf, lobmix_cmfb and lobmix_rangebuf kept every device and connection, but xschem
  now names their internal nets itself (net1, net2, ...), so inn no longer exists. The
  model now finds the net by connections, as the gate of the IF input device that shares a
  source with the device on vr. Rf, Rin_a, Rin_b and the input pair are found through it. No
  other bench, script or test reads an internal net of these four cells by name (searched
  for every old internal net name and for net1 to net27 under each instance path).
- **The quad term was about twice the transistors' one.** The model converted a switch's
  Vth step at 3.86 mV out per mV (0.89 from the crossing shift, 2.97 from X not following),
  against 1.92 mV per mV from the diagnostic runs in Offset above. The model's offset sigma
  was 19.24 mV at tt against 14.98 mV from the offset bench. We first checked the two terms
  for a double count. Splitting the X node's response into the part that follows the
  switches at each instant and the rest, the first part gives exactly the crossing-shift
  term and the rest gives the following term with (1 - eta_k) at each harmonic, so the two
  terms do not count one mechanism twice. The harmonic sum is also right. It gives g_sw/2 for
  an X node held at every frequency, which is the switch losing g_sw dVth for half the
  period. Two attempts were made at tt:

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Quad conversion
       - Quad term
       - Offset sigma
     * - before
       - 3.86 mV/mV
       - 17.0 mV
       - 19.24 mV
     * - 1. the Vth step acts through the switch's gm (3.10 mS), not gm + gmb + gds (3.64 mS)
       - 3.41 mV/mV
       - 15.1 mV
       - 17.53 mV
     * - 2. conversion from the quad deck with the LO running
       - 2.38 mV/mV
       - 10.5 mV
       - 13.81 mV

  The first change follows from the circuit, since a Vth step moves the gate drive only, but
  it leaves the analytic estimate 43 % above the block run. The rest of that gap was not
  isolated. Both the held-LO conductance and the crossing term, which takes X as following
  fully while both switches conduct, are likely to overstate it. The model now takes the
  conversion from the quad deck (second attempt), which holds the crossings, the LO
  buffer's own waveform and the X node at every harmonic. In that run the X nodes settle
  over a few ns after the LO starts, and over the last 5 periods of
  8 ns the result still drifts by about 1 %. The block run converts 25 % more strongly than
  the channel diagnostic (1.92 mV per mV). That diagnostic was run on an earlier LO buffer
  and with M loaded by RL and the IF amplifier rather than held. The model's offset sigma is
  now 1.2 mV below the offset bench's, while its quad term (10.5 mV) is above the 8.6 mV
  measured with mismatch in the quad alone. The L term of the quad (2 nm per instance,
  Offset above) is not in the model. The model's other parts add to 8.9 mV against the 9.8 mV
  measured with mismatch everywhere but the quad.
- **The kit's rppd mismatch reads about 10 % above the formula used.** The model takes the
  relative sigma of one rppd as (smm_rsh/100)^2/(W L) + (smm_w/W)^2/L + (smm_l/L)^2/W (W and L
  in um). 80 mismatch samples of two 2 um by 18.2 um rppd (ngspice outside signoff, res_typ
  with mismatch) gave 0.31 % for one resistor against 0.28 % from the formula, and two
  1 um by 108.7 um gave 0.19 % against 0.17 %. The RL and ratio terms are small, so this moves
  the total by under 0.1 mV.
- **The flicker corner was 204.6 kHz at ff_hot**, against the stretch row's 200 kHz
  (189.5 kHz at tt and 185.2 kHz at ss_cold). The shares of the model's output noise at
  ff_hot, from the ifnoise deck averaged over its 16 instants with the RF side as the mixer
  deck gives it (white), are:

  .. list-table::
     :header-rows: 1

     * - Source
       - 10 kHz
       - 31.6 kHz
       - 100 kHz
       - 200 kHz
       - 2 MHz
     * - IF mirror M3/M4 (48 um by 0.5 um PMOS)
       - 62 %
       - 59 %
       - 52 %
       - 45 %
       - 26 %
     * - IF input pair M1/M2
       - 19 %
       - 18 %
       - 17 %
       - 16 %
       - 13 %
     * - mixer switches
       - 16 %
       - 15 %
       - 13 %
       - 10 %
       - 3 %
     * - IF resistors (Rf, Rin)
       - 1 %
       - 3 %
       - 8 %
       - 12 %
       - 25 %
     * - RF side (source, tank, Gm pair, gate bias, bleed)
       - 1 %
       - 4 %
       - 9 %
       - 14 %
       - 28 %
     * - RL pair
       - 0.3 %
       - 0.7 %
       - 1.4 %
       - 2.2 %
       - 4.2 %
     * - output density
       - 648 nV/sqrt(Hz)
       - 379 nV/sqrt(Hz)
       - 237 nV/sqrt(Hz)
       - 190 nV/sqrt(Hz)
       - 134 nV/sqrt(Hz)

  The flicker is therefore set by the IF opamp's PMOS mirror. The model leaves out the
  noise of the bias cell (vbn, vgrf, vref_cm), the LO buffer (logp, logn), the servo
  (bleed_gate) and the range buffer (rng_b), which the noise decks hold with sources. None of
  these was simulated for noise. Each drives both halves or all four switches alike, so at
  first order it gives a common-mode output. vbn, vref_cm, vgrf and bleed_gate reach the
  differential output only through the mismatch between the halves, which is about 1 % of
  their own common-mode noise. A slow change on logp or logn moves one switch on each X
  node, and the two reach M+ and M- with opposite signs, so the quad cancels it except
  through its own mismatch. We expect each of these to add well under 1 % to the output
  density at 200 kHz, so the corner would move by under 1 kHz. Scaling the flicker part
  (the density above its 2 MHz level) of one group at a time gives the corner at ff_hot:

  .. list-table::
     :header-rows: 1

     * - Change (estimate, not simulated)
       - Corner at ff_hot
     * - IF mirror M3/M4 at 48 um by 1 um
       - 144 kHz
     * - IF mirror M3/M4 at 96 um by 1 um
       - 112 kHz
     * - IF input pair at twice its area
       - 187 kHz
     * - switches at twice their area
       - 189 kHz

  The mirror at 1 um length is the change to make. Its current noise falls about four times
  (gm^2 halves and the flicker voltage halves), and its gm against the input pair's falls,
  so the opamp's offset term drops a little. The cost is a higher Vsg at the mirror (its
  overdrive grows by sqrt(2) at the same current), which is taken from the input pair's
  drain headroom (the IF input pair at ss_hot is
  already within 0.4 mV of its 50 mV headroom row), and twice the gate capacitance at the
  diode node, which lowers the mirror pole and so the IF loop's phase margin. The
  headroom, ifbw and stability rows must be rerun with it. No circuit was changed here.

  Three mirror sizes were then run (signoff sim, model and stab at ff_hot, and the crossing
  runs of headroom at ss, 85 C, 1.14 V and of stab at ff, -20 C, 1.26 V, which hold the thinnest
  if_input_headroom and if_loop_stability):

  .. list-table::
     :header-rows: 1

     * - M3/M4
       - Flicker corner, ff_hot
       - IF loop margin, ff_hot low range
       - IF loop margin, ff, -20 C
       - if_input_headroom, ss, 85 C
     * - 48 um by 0.5 um (before)
       - 204.6 kHz
       - 54.9 deg
       - 53.6 deg
       - 50.4 mV
     * - 96 um by 1 um
       - 119.1 kHz
       - 49.0 deg
       - not run
       - not run
     * - 72 um by 0.75 um
       - 143.8 kHz
       - 52.2 deg
       - 50.7 deg
       - 49.98 mV
     * - 84 um by 0.75 um
       - 138.9 kHz
       - 51.8 deg
       - 50.3 deg
       - 49.41 mV
     * - 60 um by 0.75 um (kept)
       - 149.7 kHz
       - 52.6 deg
       - 51.2 deg
       - 50.70 mV

  The input pair's margin at ss, 85 C is set by M2, whose drain sits at the second stage's
  gate. It moved by under 1 mV between these sizes and fell as the mirror grew wider; the
  cause was not taken apart. 60 um by 0.75 um keeps that row above its limit at the crossing
  and brings the corner to 150 kHz.
- **The model's compression curve levels off near -1.5 dB.** Only the side whose current
  falls clips, so above about 250 mV the gain stops falling. The 1 dB point lies on the
  shallow part of the curve, so it moves more with eta and the switch current than a
  hard-limiting curve would.

Model records
~~~~~~~~~~~~~

`make model-records` runs the model at tt, ss_cold and ff_hot (records/lobmix_model_curves.toml)
and writes records/lobmix_model_curves.txt: the compression curve of the low range against
its small-signal gain, the high-range gain from 10 kHz to 100 MHz and the output noise
density from 100 Hz to 10 MHz. On commit 72e7e24 (IF mirror at 60 um by 0.75 um) all three
corners ran. The model's -3 dB IF bandwidth is about 11 MHz at ss_cold (-2.24 dB at 10 MHz)
and above 10 MHz at tt and ff_hot (-1.41 and -0.90 dB at 10 MHz). At 2 MHz the output noise
is 125, 121 and 131 nV/sqrt(Hz) at tt, ss_cold and ff_hot.

Model fault
~~~~~~~~~~~

tests/faults/input_pair_default_length.patch leaves the IF opamp's input pair M1/M2 at the
symbol's default length of 0.13 um instead of 1 um. lobmix_ifhalf is a schematic in
lobmix.toml, so the slip reaches every block deck. The pair's area falls 7.7 times and its
Vth sigma rises 2.8 times. The model's opamp term goes from 8.0 to 19.1 mV and the offset
sigma to 22.1 mV at tt, 22.3 mV at ss_cold and 21.9 mV at ff_hot, past the 20 mV of
model_offset. The patch was applied to a copy of the project, `make netlists` was run and
the row was run at each corner with signoff sim. Without it the row holds at each corner
(table above). After the IF mirror went to 60 um by 0.75 um the patched copy gave 21.8 mV
at ff_hot, its lowest corner, and signoff's faults check of run B (commit 72e7e24) caught it.
The earlier fault, the pair at a quarter of its area, no longer applied to
the redrawn schematic, and with the quad term from the quad deck it gives 19.0 mV at tt, so
it was replaced.

IF amplifier second cut
-----------------------

CMFB level shift
~~~~~~~~~~~~~~~~

- **The CMFB's sense device went into triode at ff_hot (F8).** The mirror of the CM
  amplifier had a level-shift resistor on each side, RL on the diode side and RL2 between
  vr and the drain of the sense device XM2. RL2 held XM2's drain 0.26 V below vr, and at
  ff_hot in the low range vr sits at 0.78 V while XM2's source sits near 0.42 V, so XM2 had
  0.11 V against a Vdsat of 0.16 V. The CM loop's DC gain fell to 14.3 dB there, the output
  CM sat 26 mV above vref_cm, and cmfb_stability read its best value because the gain had
  collapsed. RL2 is gone, so XM2's drain is vr itself. RL stays on the diode side only,
  shortened to 15 um (about 7.8 kOhm), which puts M3's Vsd near M4's. The mirror went to
  32 um by 4 um and the input pair to 48 um by 2 um. Without RL2 the two input drains sit
  apart by vr less the mirror node, which shows as an input offset. This is the offset that
  the matching resistor of an earlier note above was added for; the longer devices take
  about 2 mV of it back, and output_cm_error now watches the rest.
- **Output CM error follows vr, not the loop gain.** Each range needs its own vr (0.70 to
  0.74 V low, 0.82 to 0.90 V high), and the amplifier balances at one vr only. Longer
  mirror devices and a quarter less degeneration each moved the error by 1.5 mV or less.
  At ss_cold in the high range (read on the variant with RL at 17 um) the two sources of the
  pair sit within 3 mV of each other
  while the sense node sits 11.6 mV below vref_cm, so the residue acts as an input offset
  that grows with the input drains' Vds difference. The high range has the larger error
  (about 12 mV at tt and ss_cold against 15 mV).

The variants were run on the stab bench's decks with the CMFB netlist swapped and an
operating point added (schematic, six cases each). Worst figures over tt, ss_cold and
ff_hot, both ranges:

| Variant | CM DC gain | Output CM error | CM phase margin | Least CMFB margin |
|---|---|---|---|---|
| first cut (RL = RL2 = 18.5 um) | 14.3 dB | 26.4 mV | 59.8 deg | -54 mV (XM2) |
| no RL, no RL2 | 23.8 dB | 26.0 mV | 60.2 deg | 68 mV |
| RL 13 um, no RL2 | 23.7 dB | 16.3 mV | 60.1 deg | 65 mV |
| RL 13 um, mirror 32/4 um | 25.5 dB | 14.6 mV | 55.7 deg | 65 mV |
| RL 17 um, RL2 10 um, pair 48/2 um | 25.4 dB | 10.1 mV | 52.4 deg | 49 mV (XM2) |
| RL 15 um, no RL2, mirror 32/4, pair 48/2 um (landed) | 26.4 dB | 11.9 mV | 52.7 deg | 64 mV |

The landed CMFB on the schematic (commit b3a099b, CV still one 48 um device), from
`signoff sim signoff/lobmix.toml stab --corner C` and the same for headroom:

| Corner | cm_loop_gain low / high | output_cm_error low / high | cmfb_stability | if_loop_stability | cmfb_headroom |
|---|---|---|---|---|---|
| tt | 28.4 / 38.2 dB | 3.7 / 11.8 mV | 52.8 deg | 57.4 deg | 0.113 V |
| ss_cold | 29.9 / 40.8 dB | 5.6 / 11.9 mV | 52.7 deg | 62.4 deg | 0.133 V |
| ff_hot | 26.4 / 32.6 dB | 1.6 / 10.8 mV | 53.3 deg | 52.7 deg | 0.064 V |

cmfb_headroom's least device is the mirror output M4 in the high range (0.064 V at ff_hot),
where vr is highest. The IF rows that the CMFB could move still hold at ss_cold: if_bandwidth
15.6 MHz and if_input_headroom 0.094 V, both as before.

Headroom by probes
~~~~~~~~~~~~~~~~~~

The headroom bench no longer reads any device of the IF amplifier by instance name (G5). The
IF halves name their inner nets (vg, mirror, stage1, tail, range_drain) and the CMFB names
sense, mirror, load, reference_source and sense_source, so the nets keep their names once a
cell is extracted. Probe copies in benches/probes.inc sit on B-source copies of those nets:
the input pair and tail of each half, both range PMOS and all six CMFB devices. The range
row reads Vsg - |Vth| and the on-resistance from the weaker of the two range probes. Each
probe's .subckt line is followed by `* copies CELL XMn`, and tests/test_probes.py holds every
probe of every benches/probes*.inc to the W, L and ng of that device in
build/xschem/CELL.spice.

To check the copies, the ff_hot headroom deck was rerun with an operating point in each range
that prints every probe beside the channel device it copies, read by instance name on the
schematic, from a scratch deck that the project does not keep: all 84 pairs of Vds, Vdsat,
Vgs, Vth and gds agreed to the printed digits. In the transient the post-processing
holds each probe's Vds and mean Vgs to the channel's nets within 1 mV.

CMFB layout
~~~~~~~~~~~

layout/lobmix_cmfb.tcl draws the CMFB from the kit's generators, placed and strapped by hand.
The NMOS row holds the input pair as D M1 M2 M2 M1 D (two four-finger units a device, 6 um
fingers) and, beside it, the tails as D M5 M6 D. The PMOS row above holds the mirror as
D M3 M4 M4 M3 D (two two-finger units a device) in one n-well. Units share their guard rings,
and every dummy is the same generated unit with all its terminals shorted to its ring. The
sense resistors are eight 49.25 um units a side, interleaved A B A B between two shorted
dummies; A links sit on Metal3 at the pads and B links 1 um further out, so neither side's
chain crosses the other's. RD is four 32.5 um units in series below the tails and RL one unit
beside the mirror. CS1 and CS2 sit below the sense resistors, and CV is four 24 um units in a
2 x 2 block below the pair, because the generator draws a MIM of at most 30 um a side; the
schematic carries the same four units (CV1 to CV4).

The cell is 112.6 um by 124.3 um (13,995 um2), most of it the sense resistors and CV. Its
extraction holds 382 fF of wiring capacitance. No wire estimate of lobmix_core lies inside the
CMFB (cw_ifp and cw_ifn are routes between cells), so none was dropped.

Every current in the cell is at most 40 uA, so the narrowest straps carry at least 15 times
margin against the kit's limits (SG13G2 Process Specification, section 2.15):

| Strap | Current (ff_hot) | Layer, width | Cuts | Limit |
|---|---|---|---|---|
| VDD, VSS tracks | 40 uA | Metal3, 0.6 um | one via2 a tie | 1.2 mA, 0.4 mA a cut |
| drain and source bars of a pair unit | 10 uA | Metal3, 0.4 um | one via2 a stripe, one via3 | 0.8 mA |
| risers to the tracks | 20 uA at most | Metal4, 0.36 um | one via3 each end | 0.6 mA |
| resistor links and drops | 20 uA | Metal2, 0.38 um; Metal3, 0.4 um | one via2 | 0.6 mA |
| gate drops | none at DC | Metal2, 0.2 to 3.8 um | one via2 | |

While drawing, three faults were met and mended:

- **Gate drops left notches.** A 0.4 um Metal2 drop at the unit's centre sat between two
  fingers' via landings on the gate bar and left 0.1 um notches (M2.b). Each drop now lies
  on one finger and is exactly as wide as that finger's landing.
- **NMOS stripes too close to the gate bars.** With the stripes' vias at 100 % the Metal2
  ends of the 2 um pair came 0.15 um from the gate bars (M2.b). They are at 80 %, as the
  PMOS already were.
- **RD's first unit shorted to VSS.** Its Metal2 drop to reference_source ran through the via
  stack that ties the left tail dummy to VSS, and LVS found reference_source and
  sense_source merged into VSS. RD moved 1 um to the right.

The CMFB's analog configuration, signoff/lobmix_cmfb.toml, lists the cell with its layout
and runs the stab bench with the other cells as schematics. Its inner-wiring file holds
both the mixer core's and the LO buffer's extracted wiring, because neither is extracted
there. It was first typed from the old extractions and is now written by make
(build/wires/wires_core_schematic.spice) from the two generated estimates. `signoff run signoff/lobmix_cmfb.toml` on commit
1a980af with that file gave SIGNOFF PASS: DRC, LVS and extraction passed and
cmfb_stability read 52.6 deg at ss_cold in the high range (six values from 52.6 to 77.0 deg),
in 162 CPU-seconds (159 user, 3 system).

With the CMFB's layout key in signoff/lobmix.toml (mixer, LO buffer and CMFB extracted),
`signoff sim signoff/lobmix.toml stab --corner C` gave:

| Corner | cm_loop_gain low / high | output_cm_error low / high | cmfb_stability | if_loop_stability |
|---|---|---|---|---|
| tt | 28.4 / 38.2 dB | 3.7 / 11.8 mV | 53.3 deg | 57.4 deg |
| ss_cold | 29.8 / 40.8 dB | 5.6 / 11.9 mV | 53.1 deg | 62.4 deg |
| ff_hot | 26.4 / 32.6 dB | 1.6 / 10.8 mV | 53.7 deg | 52.7 deg |

The headroom bench at ff_hot on the same netlists read every CMFB probe through the
extracted cell's labelled nets and gave cmfb_headroom 0.064 V, as on the schematic, and
model_figures at tt ran with the CMFB extracted (model_offset 13.48 mV).

IF half layout
~~~~~~~~~~~~~~

layout/lobmix_ifhalf.tcl draws one IF half in the same manner as the CMFB. The rows, bottom
to top:

- M7 as four ten-finger units on o, below the VSS track.
- The input pair as D M1 M2 M2 M1 D (two four-finger 5 um units a device) and, beside it,
  M5 as D M5 M5 D.
- The mirror as D M3 M4 M4 M3 D (two five-finger 6 um units a device) in one n-well.
- M6 as D M6 M6 M6 M6 D (six-finger 10 um units) in a second n-well.

To the left stand the input resistors, unit for unit in series and interleaved as
D A F A F A A B A A F A F A F A D, with Rin_a (A) nine 21.6 um units, Rf (F) five 21.74 um
units and Rin_b (B) one 21 um unit, all 1 um wide. The range PMOS sits below them in its own
n-well, whose ring is on m, with the Miller switch MS beside it. RY1 and RY2 are eight
49.25 um units each, interleaved as the CMFB's sense resistors. CC2A and CC2B are four
21 um units each in 2 x 2 blocks, and CC (26 um) stands beside them with RZ above it.
LVS matches the four units of CC2A and of CC2B against the schematic's one 42 um device
each, so the IF half's schematic is unchanged; only its inner nets are labelled.

The cell is 151.4 um by 123.8 um (18,749 um2) with 677 fF of extracted wiring. No wire
estimate of lobmix_core lies inside the IF half, so none was dropped. The only fault met
while drawing was the Miller switch's single gate landing, whose Metal2 alone was below the
0.144 um2 minimum area (M2.d); a small Metal2 patch widens it.

The output branch sets the straps. At ff_hot in the high range the schematic's operating
point (the stab deck with an added op, devices read by instance name) gives 0.645 mA in M7,
0.636 mA in M6, 0.126 mA in M5 and 63 uA in each mirror device. The o tracks were first drawn
0.4 um wide, which leaves 0.8 mA against those 0.645 mA; they are 0.6 um now.

| Strap | Current (ff_hot) | Layer, width | Cuts | Limit |
|---|---|---|---|---|
| o tracks | 0.65 mA | Metal3, 0.6 um | | 1.2 mA |
| o riser between the M6 and M7 rows | 0.65 mA | Metal4, 1.2 um | two via3 each end | 2.4 mA, 0.8 mA |
| VDD track above M6, with the pin | 0.76 mA | Metal3, 0.8 um | | 1.6 mA |
| VDD riser to the mirror row | 0.13 mA | Metal4, 1.0 um | two via3 each end | 2 mA, 0.8 mA |
| VSS track | 0.77 mA | Metal3, 0.6 um | | 1.2 mA |
| M6 and M7 unit bars and risers | 0.16 mA | Metal3 0.4 um, Metal4 0.36 um | one via3, one via2 a stripe | 0.8 mA, 0.4 mA a cut |
| pair, M5 and mirror straps | 63 uA at most | as the CMFB's | one via3 | 0.4 mA a cut |

`signoff run signoff/lobmix_ifhalf.toml` on commit 92357f2 gave SIGNOFF PASS: DRC, LVS and
extraction passed and if_loop_stability read 48.3 deg at ff_hot in the low range (six values
from 48.3 to 76.9 deg), in 471 CPU-seconds (464 user, 7 system). The same run on commit
1fc17a3, with the o tracks at 0.4 um, gave 48.3 deg as well. The extracted IF half costs the low range about
4 degrees against the schematic's 52.7 deg.

Circuit faults in the drawn IF half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the IF half is extracted, a patch to its schematic alone no longer reaches any bench
(G3). Both circuit faults therefore patch cells/lobmix_ifhalf.sch and
layout/lobmix_ifhalf.tcl together, so that LVS still passes and the extraction carries the
slip, and their [[fault]] entries build with `make netlists layouts extracted`:

- tests/faults/miller_to_mirror.patch takes CC's top plate off the stage1 strap under the
  capacitor blocks and brings it through a TopVia1 and a Metal5 riser to the mirror track,
  which it lengthens to reach CC. The patched extraction holds `cap_cmim mirror net1`.
- tests/faults/input_pair_default_length.patch sets the pair's unit length to 0.13 um in the
  script as in the schematic. The tracks of the rows above do not follow the pair's pitch, so
  the narrower pair still strapped cleanly. The patched extraction holds the pair at
  l=0.13u, w=40u, ng=8.

Each fault was applied with `patch -p1` to a copy of the worktree at commit 2d5b8f6 (the
model fix of commit 8bc3cd4 copied in for the second), built with
`make netlists layouts extracted` (LVS passed in `signoff extract` for both), and its row's
bench was run with signoff sim at the named corners; `signoff run --only faults` was not run.
On commit cb2a232 both patched copies, and an unpatched export of the commit, were built
again from clean with `make netlists layouts extracted`; all three passed LVS in the
extraction, and the patched extractions hold the slips. Their benches were not rerun there.

| Fault | Command | Figure on the patched copy | Without the patch |
|---|---|---|---|
| miller_to_mirror | `signoff sim signoff/lobmix.toml stab --corner ff_hot` | if_loop_stability -76.5 deg (high range), -5.2 deg (low range) | 49.9 deg |
| input_pair_default_length | `signoff sim signoff/lobmix.toml model_figures --corner tt`, then `--corner ff_hot` | model_offset 22.00 mV at tt, 21.80 mV at ff_hot | 13.48 mV at tt |

Model bench on the extracted IF half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **The model bench stopped on the extracted IF half.** It took the inverting input as the
  gate of the device whose source it shares with the device on vr, but the merged extraction
  writes M5 with its source first, so the tail device also matched and the search found two
  inputs. The partner is now the device of the vr device's width and length that shares a
  channel end with it, and the mirror load is found by either channel end.
- **No single Rf, Rin_a or Rin_b in the extraction.** The layout draws each as units in
  series, and the model looked for one resistor between fb (or m) and the inverting input.
  Series rppd units of one width whose inner net touches nothing else are now joined into
  one device of their summed length before the search. The ends of the inner units are left
  out of the resistance, which moves Rf/Rin by well under 1 %.

With both fixes, `signoff sim signoff/lobmix.toml model_figures --corner tt` with all four
drawn cells extracted gave model_offset 13.48 mV (13.48 mV with the IF half as a schematic)
and `signoff sim signoff/lobmix.toml model --corner tt` gave model_agreement 0.48 dB
(transistors 26.39 dB, model 26.88 dB, Rin 5.01 kOhm, Rf 28.0 kOhm).

Rows with all four drawn cells extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the mixer core, LO buffer, CMFB and IF half extracted in signoff/lobmix.toml (commit
1fc17a3), single benches were run with `signoff sim signoff/lobmix.toml BENCH --corner C`. The IF half's
o tracks were 0.4 um wide in these runs:

| Bench, corner | Figures |
|---|---|
| stab, tt | if_loop_stability 54.5 deg, cmfb_stability 54.4 deg, cm_loop_gain 28.4 / 38.2 dB, output_cm_error 3.7 / 11.8 mV (low / high) |
| stab, ss_cold | if_loop_stability 59.5 deg, cmfb_stability 54.0 deg, cm_loop_gain 29.8 / 40.8 dB, output_cm_error 5.6 / 11.9 mV |
| stab, ff_hot | if_loop_stability 49.9 deg, cmfb_stability 55.0 deg, cm_loop_gain 26.4 / 32.6 dB, output_cm_error 1.6 / 10.9 mV |
| headroom, ss_cold | if_input_headroom 0.094 V, cmfb_headroom 0.133 V, range_switch_drive 0.328 V, every other headroom row as before |
| headroom, ff_hot | if_input_headroom 0.101 V, cmfb_headroom 0.064 V, range_switch_drive 0.613 V, switch_headroom 0.037 V |
| ifbw, ss_cold and ff_hot | if_bandwidth 15.9 MHz (ss_cold, high range) and 27.0 MHz (ff_hot) |
| cg, ss_cold | conversion_gain_low 8.86 dB, conversion_gain_high 26.99 dB |
| model_figures and model, tt | model_offset 13.48 mV, model_agreement 0.48 dB |

With the 0.6 um o tracks (commit 92357f2) the stab bench at ff_hot gave if_loop_stability
49.9 deg and cmfb_stability 55.3 deg.

The headroom bench read every IF and CMFB probe through the extracted cells' labelled nets,
with each probe's Vds and mean Vgs within 1 mV of the channel's nets. The other corners of
headroom, cg and the model, and the flatness, p1db, offset, beat, nf, startup and rangestep
benches, were not run with the IF half extracted.
