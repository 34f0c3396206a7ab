Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Open
entries say so.

Mixer and inductor
------------------

- **Bleed servo could not reach the bleed gates.** The servo opamp has an NMOS input pair at
  the mixer output common mode (0.9 V), so its output cannot fall to the bleed gate level
  (about 0.49 V at tt). The opamp now drives a degenerated NMOS into a 1:16 PMOS mirror that
  sets both bleed halves, and the dominant-pole capacitor sits on the opamp output.
- **Tank resonated at 5.65 GHz.** The X node carries 86 fF in the circuit, not the 82 fF
  first estimated. Each inductor half went from 5.74 nH to 5.45 nH, which puts the
  differential resonance at 5.80 GHz at tt (5.71 GHz ss_cold, 5.89 GHz ff_hot).
- **V_M moves during the first nanoseconds of a run.** The operating point is taken with the
  LO held, so the mixer output common mode steps when the LO starts (0.897 V to 0.910 V and
  back to 0.899 V by 58 ns). The step is the same in the three phases of a gain
  measurement, so it cancels there.
- **Open: on switch in triode at the LO peak, ff_hot.** With the LO high level at VDD, the on
  switch's drain-source margin at the LO peak is about Vth less VDD/4 less the IF swing, and
  the switch width does not change it to first order. A 25 Ohm common load above both R_LO
  drops the LO high level by the tail current (55 to 75 mV) and gains that much, but the Gm
  pair loses the same X-node headroom, which leaves 0.109 V against the 0.1 V needed at
  ss_cold. With the largest IF swing of three RF phases at 60 mV the switch margin is
  -37 mV at ff_hot (no load: -52 mV and 20 Ohm: -1 mV, both measured at one RF phase only,
  which understated the swing). compression_low still reads 144 mV at ff_hot. A fix needs an
  LO high level that falls with Vth, which this buffer does not have.
- **Open: the servo and LO-swing opamps run out of output range at ff_hot.** Both outputs sit
  at their lower limit, the loop gains fall to 10 to 13 dB, V_M sits 25 mV high and the LO
  low level 25 mV low. A three-mirror opamp with an output near VSS, or a weaker driver
  stage, is the likely fix.
- **Open: the LO buffer tail touches triode at each LO crossing** (tail node 0.272 V against
  a Vdsat of 0.279 V at tt). The mean tail current still follows the replica within 1.2 %.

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

Bias
----

- **The amplifier that sets V_GRF could not reach it at ff_hot.** An NMOS input pair at the
  replica drain (about 0.6 V) cannot pull its output down to 0.55 V. NMOS followers now
  shift both inputs down into a PMOS pair's range.
- **Gm current spread 0.69 to 1.47 mA over the corners** when the replica followed the
  constant-gm core. The loop now holds VDD/4 across a replica load near 2 RL, so the Gm
  current follows VDD/RL (0.87 to 1.16 mA) like the switch current, and the bleed servo
  needs little range.
- **The replica amplifier has a 13 to 14 mV systematic offset** (4.6 % of the Gm current).
  It is trimmed out at tt through the replica load's length.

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
  2 * sqrt(4.2^2 + 3.3^2) = 10.8 mV, which agrees with the 10.6 mV that the first cut
  measured for the whole mixer alone. The 15 mV in the review of the first cut was read
  from one sample (sample 20 at tt). Longer switches cut the L term (1.7 mV at 0.2 um), and
  so does drawing a switch as separate devices, because the model then draws L for each.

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
- **xschem PMOS pins.** In the kit's PMOS symbol the source is the upper pin and the drain
  the lower one, unlike the NMOS symbol. Labels are placed from the symbol file.
